"""Sampled model dies, their trim through the model tester, and the
model-against-transistor comparison (design review S2)."""
import math

import pytest

from benches.model_check import compare
from model.dies import (ModelTester, Outcome, Sigmas, Strings, draw, population, summary,
                        trim_and_judge, worst_error)
from model.equations import Params, Resistor, Triode
from trim.procedure import Request

MAG_UNITS = tuple(800 + 8 * m for m in range(64))
TC_UNITS = tuple(143 + c for c in range(32))
STR = Strings(MAG_UNITS, 2500, 0.36, TC_UNITS, 455, 0.13)
GRID_T, GRID_V = (-40, 25, 85), (1.62, 1.98)


def nominal():
    rho = tuple((u + 0.36) / (2500.36) for u in MAG_UNITS)
    k = tuple((u + 0.13) / (455.13) for u in TC_UNITS)
    return Params(vbg=1.2, rbg=5e3, r_mag=Resistor(1.77e6, 2.9e-4), rho=rho,
                  r_tc=Resistor(8.1e6, 4.8e-4), k=k, r1=Resistor(15.1e3, 5.8e-4, 1.4e-6, 4800),
                  r_sh=Resistor(3.78e3, 5.8e-4, 1.4e-6, 1200),
                  triode=Triode(4.8e-2, 0.623, 3.6e-4, 0.92, 1.48), mirror=(1.0,) * 4, lam=3e-4)


ZERO = Sigmas.plain()
SOME = Sigmas.plain(vth=4e-4, kn=0.002, vos=7e-4, ratio=0.001, r1=(0.003, 0.01), r_sh=(0.006, 0.02),
                    mag_unit=0.029, tc_unit=0.012, process=(0.006, 0.009, 0.035, 0.025), reading=2e-5)


def test_zero_sigma_gives_the_nominal_die_every_time():
    import numpy as np
    rng = np.random.default_rng(1)
    for _ in range(3):
        die = draw(nominal(), ZERO, STR, rng)
        assert die.rho == pytest.approx(nominal().rho, rel=1e-12)
        assert die.k == pytest.approx(nominal().k, rel=1e-12)
        assert die.r1 == nominal().r1 and die.triode == nominal().triode
        assert die.mirror == nominal().mirror


def test_same_seed_same_dies_other_seed_other_dies():
    a = population(nominal(), SOME, STR, 12, 5, "A", GRID_T, GRID_V)
    b = population(nominal(), SOME, STR, 12, 5, "A", GRID_T, GRID_V)
    c = population(nominal(), SOME, STR, 12, 6, "A", GRID_T, GRID_V)
    assert a == b
    assert [o.error for o in a] != [o.error for o in c]


def test_the_tester_keeps_one_temperature_error_an_insertion():
    import numpy as np
    t = ModelTester(nominal(), np.random.default_rng(3), 0.0, 1.0)
    r1 = Request(1, 25.0, 1.8, 16, 32)
    r3 = Request(3, 25.0, 1.8, 16, 32)
    assert t.current(r1) == t.current(r1)
    assert t.current(r1) != t.current(r3)
    ideal = ModelTester(nominal(), np.random.default_rng(3))
    assert ideal.current(r1) == ideal.current(Request(2, 25.0, 1.8, 16, 32))


def test_trim_reaches_20_ua_and_judges_the_grid():
    import numpy as np
    out = trim_and_judge(nominal(), ModelTester(nominal(), np.random.default_rng(0)), "A",
                         GRID_T, GRID_V)
    assert out.passed and 0 < out.tc < 31
    assert out.error == pytest.approx(worst_error(nominal(), out.tc, out.mag, GRID_T, GRID_V))
    assert out.error < 0.03


def test_summary_worst_in_both_orders_and_clamped_losses():
    a = Outcome(0.01, False, 15, 32)
    b = Outcome(0.05, True, 31, 40)
    assert summary([a, b]) == summary([b, a]) == (50.0, 5.0, 50.0)
    assert summary([a, Outcome(math.inf, False, -1, -1)])[0] == 50.0
    with pytest.raises(ValueError):
        summary([])


def test_compare_uses_the_die_codes_and_never_retrims():
    seen = []

    def read(t, v, tc, mag):
        seen.append((tc, mag))
        return (20e-6,) * 4

    def model(t, v, tc, mag):
        seen.append((tc, mag))
        return (20e-6 * (1.004 if (t, v) == (85, 1.98) else 1.0),) * 4

    err, t, v = compare(read, model, 17, 41, GRID_T, GRID_V)
    assert set(seen) == {(17, 41)}
    assert err == pytest.approx(0.004) and (t, v) == (85, 1.98)


def test_compare_picks_the_worst_in_both_orders():
    def read(t, v, tc, mag):
        return (20e-6,) * 4

    for first, second in ((1.002, 0.995), (0.995, 1.002)):
        def model(t, v, tc, mag):
            return (20e-6 * (first if t == -40 else second if t == 85 else 1.0),) * 4
        err, t, v = compare(read, model, 1, 1, GRID_T, GRID_V)
        assert err == pytest.approx(0.005)
        assert t == (85 if second == 0.995 else -40)


def cov3(sds, corr):
    """A covariance over the three temperatures: sds, one correlation."""
    return tuple(tuple(sds[i] * sds[j] * (1.0 if i == j else corr) for j in range(3)) for i in range(3))


SET = Sigmas(triode=((3e-3 ** 2, 0.3 * 3e-3 * 0.02), (0.3 * 3e-3 * 0.02, 0.02 ** 2)),
             vos=cov3((2e-4, 1e-4, 3e-4), 0.5),
             ratio=(cov3((0.002, 0.001, 0.0015), 0.7), cov3((0.001, 0.001, 0.001), 0.9),
                    cov3((0.003, 0.001, 0.002), 0.2)),
             r1=(0.004, 0.02), r_sh=(0.008, 0.04), mag_unit=0.029, tc_unit=0.012,
             process=(0.006, 0.009, 0.035, 0.025))


def test_2000_dies_draw_each_sigma_as_set():
    import numpy as np
    from model.dies import MM_TEMPS
    from model.equations import T0_C
    nom = nominal()
    rng = np.random.default_rng(11)
    dies = [draw(nom, SET, STR, rng) for _ in range(2000)]
    sd = lambda xs: float(np.std(xs, ddof=1))
    p_vth, p_kn, p_sheet, p_head = SET.process
    got, want = {}, {}
    got["vth"] = sd([d.triode.vth25 for d in dies])
    want["vth"] = math.hypot(p_vth, 3e-3)
    got["kn"] = sd([math.log(d.triode.kn25 / nom.triode.kn25) for d in dies])
    want["kn"] = math.hypot(p_kn, 0.02)
    got["r1 body"] = sd([d.r1.r25 / nom.r1.r25 for d in dies])
    want["r1 body"] = math.hypot(p_sheet, 0.004)
    got["r1 head"] = sd([d.r1.head / nom.r1.head for d in dies])
    want["r1 head"] = math.hypot(p_head, 0.02)
    got["shunt head"] = sd([d.r_sh.head / nom.r_sh.head for d in dies])
    want["shunt head"] = math.hypot(p_head, 0.04)
    # R1's rise from 25 to 85 C spreads with its head share: R = H + B g(T),
    # d ln(R85 / R25) = H B (g85 - 1) / (R25 R85) (db - dh), db and dh the
    # body's and the head's relative deviations, drawn apart
    h, b, r25, r85 = nom.r1.head, nom.r1.r25, nom.r1.at(25), nom.r1.at(85)
    g85 = (r85 - h) / b
    got["r1 tc"] = sd([math.log(d.r1.at(85) / d.r1.at(25)) for d in dies])
    want["r1 tc"] = h * b * (g85 - 1.0) / (r25 * r85) * math.hypot(math.hypot(p_sheet, 0.004),
                                                                   math.hypot(p_head, 0.02))
    got["sheet"] = sd([d.r_mag.r25 / nom.r_mag.r25 for d in dies])
    want["sheet"] = p_sheet
    for i, t in enumerate(MM_TEMPS):
        dt = t - T0_C
        got[f"vos {t}"] = sd([d.vos25 + d.vos_tc * dt + d.vos_tc2 * dt * dt for d in dies])
        want[f"vos {t}"] = math.sqrt(SET.vos[i][i])
        for j in (1, 2, 3):
            got[f"ratio {j} {t}"] = sd([d.mirror[j] * (1 + d.mirror_tc[j][0] * dt + d.mirror_tc[j][1] * dt * dt)
                                        / d.mirror[0] for d in dies])
            want[f"ratio {j} {t}"] = math.sqrt(SET.ratio[j - 1][i][i])
    # a tap's ratio spreads as sigma sqrt(n (N - n) / N^3) for n units below it of N
    for name, taps, total, sigma, field in (("mag", STR.mag_taps, STR.mag_total, SET.mag_unit, "rho"),
                                            ("tc", STR.tc_taps, STR.tc_total, SET.tc_unit, "k")):
        for code in (0, len(taps) // 2, len(taps) - 1):
            n = taps[code]
            got[f"{name} tap {code}"] = sd([getattr(d, field)[code] for d in dies])
            want[f"{name} tap {code}"] = sigma * math.sqrt(n * (total - n) / total ** 3)
    for key in want:
        assert got[key] == pytest.approx(want[key], rel=0.10), key
