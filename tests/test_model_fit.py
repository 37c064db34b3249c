"""Known answers of the model's fits, its parameter file and its noise
reading; missing or garbled inputs fail."""
import json
import math

import pytest

from model import fit, noise
from model.equations import Params, Resistor, Triode, triode_current


def test_through_three_recovers_a_quadratic():
    temps = (-40.0, 25.0, 85.0)
    vals = [1e3 * (1 + 1e-3 * (t - 25) + 2e-6 * (t - 25) ** 2) for t in temps]
    v25, c1, c2 = fit.through_three(temps, vals)
    assert v25 == pytest.approx(1e3)
    assert c1 == pytest.approx(1e-3)
    assert c2 == pytest.approx(2e-6)


def test_resistor_keeps_its_heads_out_of_the_tc():
    temps = (-40.0, 25.0, 85.0)
    body = Resistor(10e3, 6e-4, 1e-6)
    ohms = [body.at(t) + 1200 for t in temps]
    r = fit.resistor_from(temps, ohms, 1200)
    assert r.head == pytest.approx(1200)
    assert r.r25 == pytest.approx(10e3)
    assert r.tc1 == pytest.approx(6e-4)
    assert r.at(85) == pytest.approx(ohms[2])


TRUE = Triode(kn25=4.8e-2, vth25=0.62, alpha=4e-4, mu=1.2, n=1.45)


def synthetic(points):
    return [(t, vg, vd, triode_current(vg, vd, t, TRUE)) for t, vg, vd in points]


def test_triode_fit_recovers_the_channel():
    pts = synthetic([(t, vg, vd) for t in (-40, 25, 85) for vg in (0.4, 0.45, 0.5, 0.55, 0.6)
                     for vd in (0.05, 0.07, 0.1, 0.12, 0.14, 0.16)])
    got = fit.fit_triode(pts)
    for t, vg, vd, i in pts:
        assert triode_current(vg, vd, t, got) == pytest.approx(i, rel=0.01)
    assert got.vth25 == pytest.approx(TRUE.vth25, abs=0.03)


def test_triode_fit_needs_points():
    with pytest.raises(fit.FitError):
        fit.fit_triode(synthetic([(25, 0.5, 0.1)] * 3))


VQS = tuple(0.38 + 0.02 * i for i in range(11))
FORCES = (13e-6, 20e-6, 27e-6, 34e-6)


def rcomp_values(r1=19e3, rsh=4.8e3):
    values = {}
    for name, t, f, vq in fit.rcomp_points(VQS, FORCES):
        lo, hi = 0.0, f * rsh
        for _ in range(100):     # MID balances the shunt and the triode
            mid = 0.5 * (lo + hi)
            if mid / rsh + (triode_current(vq, mid, t, TRUE) if vq else 0.0) > f:
                hi = mid
            else:
                lo = mid
        values[f"{name}_top"] = mid + f * r1
        values[f"{name}_mid"] = mid
    return values


def test_rcomp_from_reads_r1_and_the_shunt():
    r1, rsh, tri, pts = fit.rcomp_from(rcomp_values(), VQS, FORCES, 2400, 600)
    assert r1.at(25) == pytest.approx(19e3, rel=1e-6)
    assert r1.head == 2400 and r1.r25 == pytest.approx(19e3 - 2400, rel=1e-6)
    assert rsh.at(-40) == pytest.approx(4.8e3, rel=1e-6)
    assert r1.tc1 == pytest.approx(0.0, abs=1e-9)
    assert tri.vth25 == pytest.approx(TRUE.vth25, abs=0.03)


def test_rcomp_from_refuses_missing_or_garbled_output():
    values = rcomp_values()
    del values["p3_mid"]
    with pytest.raises(fit.FitError):
        fit.rcomp_from(values, VQS, FORCES, 0, 0)
    values = rcomp_values()
    values["p3_mid"] = math.nan
    with pytest.raises(fit.FitError):
        fit.rcomp_from(values, VQS, FORCES, 0, 0)


def string_values(f_mag=0.36, f_tc=0.13):
    units, total = fit.gen_dac.mag_taps()
    g = fit.gen_dac
    tct = g.TC_BOT + g.TC_WIN + g.TC_TOP
    v = {f"imag_{fit._tkey(t)}": 1.2 / 1.77e6 for t in fit.FIT_TEMPS}
    v.update({f"itc_{fit._tkey(t)}": 1.05 / 8.1e6 for t in fit.FIT_TEMPS})
    v["r_m0"] = (units[0] + f_mag) / (total + f_mag)
    v["r_m63"] = (units[63] + f_mag) / (total + f_mag)
    v["r_t0"] = (g.TC_BOT + f_tc) / (tct + f_tc)
    v["r_t31"] = (g.TC_BOT + 31 + f_tc) / (tct + f_tc)
    return v


def test_strings_from_finds_the_foot_switches():
    r_mag, rho, r_tc, k, notes = fit.strings_from(string_values())
    assert notes["foot_units_mag"] == pytest.approx(0.36)
    assert notes["foot_units_tc"] == pytest.approx(0.13)
    assert r_mag.at(25) == pytest.approx(1.77e6)
    assert len(rho) == 64 and len(k) == 32
    assert rho[0] < rho[32] < rho[63]


def test_strings_from_refuses_a_wrong_far_end():
    v = string_values()
    v["r_m63"] *= 1.01
    with pytest.raises(fit.FitError):
        fit.strings_from(v)
    del v["itc_25"]
    with pytest.raises(fit.FitError):
        fit.strings_from(v)


def params():
    return Params(vbg=1.2, rbg=5e3, r_mag=Resistor(1.77e6, 3e-4), rho=tuple(0.3 + i / 300 for i in range(64)),
                  r_tc=Resistor(8.1e6, 5e-4), k=tuple(0.31 + i / 455 for i in range(32)),
                  r1=Resistor(15e3, 6e-4, 1e-6, 4800), r_sh=Resistor(3.8e3, 6e-4, 1e-6, 1200),
                  triode=TRUE, vos25=-2e-6, vos_tc=1e-8, vos_tc2=-3e-11, mirror=(1.0, 0.999, 1.001, 1.0),
                  mirror_tc=((0.0, 0.0), (1e-6, 0.0), (-1e-6, 1e-9), (0.0, 0.0)), lam=3e-4,
                  lam_tc=(1e-6, 2e-9))


def test_parameter_file_keeps_the_triode_residual(tmp_path):
    pts = synthetic([(t, vg, vd) for t in (-40, 25, 85) for vg in (0.4, 0.45, 0.5, 0.55, 0.6)
                     for vd in (0.05, 0.07, 0.1, 0.12, 0.14, 0.16)])
    p = params()
    p = Params(**{**p.__dict__, "triode": fit.fit_triode(pts)})
    path = tmp_path / "p.json"
    fit.save(p, path)
    assert fit.load(path) == p and p.triode.corr


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.json"
    fit.save(params(), path)
    assert fit.load(path) == params()


@pytest.mark.parametrize("garble", ["missing", "not json", "no key", "nan", "short table", "text"])
def test_parameter_file_garbled_fails(tmp_path, garble):
    path = tmp_path / "p.json"
    fit.save(params(), path)
    d = json.loads(path.read_text())
    if garble == "missing":
        path.unlink()
    elif garble == "not json":
        path.write_text("r1 = 15k\n")
    else:
        if garble == "no key":
            del d["triode"]["n"]
        elif garble == "nan":
            d["vos25"] = float("nan")
        elif garble == "short table":
            d["k"] = d["k"][:31]
        elif garble == "text":
            d["r1"]["r25"] = "15k"
        path.write_text(json.dumps(d))
    with pytest.raises(fit.FitError):
        fit.load(path)


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.include x.spice\n.option seed=1 reltol=1e-5\n.temp 25\n"


def test_mismatch_header_switches_mismatch_on_with_the_seed():
    text = fit.mismatch_header(HEADER, 117)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=117 reltol=1e-5" in text
    with pytest.raises(fit.FitError):
        fit.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 3)
    with pytest.raises(fit.FitError):
        fit.mismatch_header(HEADER.replace("MC_MM_SWITCH", "X"), 3)


MM_VQ = (0.42, 0.56)
MM_RSH, MM_R1 = 4.8e3, 19.1e3
UNIT = (1.0, 6.5)
HEADS = {UNIT: (299.5, 299.5 + 2300.0), (1.0, 1.0): (299.5, 800.0), (0.35, 17.0): (680.0, 16700.0)}


def mm_nominal():
    return Params(**{**params().__dict__, "notes": {"heads": HEADS, "groups": {"R1": [UNIT] * 8,
                                                                                  "RSH": [UNIT] * 2}}})


def mm_sample(k):
    """Die k: the triode's threshold +-2 mV and Kn +-1% (independent
    patterns), the offset +-0.1 mV (twice that at 85 C), output 1 +-0.1%."""
    s1, s2 = (1 if k % 2 else -1), (1 if (k // 2) % 2 else -1)
    tri = Triode(TRUE.kn25 * math.exp(0.01 * s2), TRUE.vth25 + 2e-3 * s1, TRUE.alpha, TRUE.mu, TRUE.n)
    out = {"mm_top0": MC_F * (MM_R1 + MM_RSH), "mm_mid0": MC_F * MM_RSH}
    for n, vq in ((1, MM_VQ[0]), (2, MM_VQ[1])):
        lo, hi = 0.0, MC_F * MM_RSH
        for _ in range(100):
            mid = 0.5 * (lo + hi)
            if mid / MM_RSH + triode_current(vq, mid, 25.0, tri) > MC_F:
                hi = mid
            else:
                lo = mid
        out[f"mm_top{n}"], out[f"mm_mid{n}"] = mid + MC_F * MM_R1, mid
    for t in fit.FIT_TEMPS:
        key = fit._tkey(t)
        out[f"mm_vos_{key}"] = s1 * 1e-4 * (2 if t == 85 else 1)
        out[f"mm_i0_{key}"] = 20e-6
        out[f"mm_i1_{key}"] = 20e-6 * (1 + s2 * 1e-3)
        out[f"mm_i2_{key}"] = out[f"mm_i3_{key}"] = 20e-6
    return out


MC_F = fit.MC_FORCE_A


def test_sigmas_from_known_spread():
    sig = fit.sigmas_from([mm_sample(k) for k in range(40)], mm_nominal(), *MM_VQ)
    sd = math.sqrt(40 / 39)          # sample standard deviation of +-1
    vth, kn = sig.sd("triode")
    assert vth == pytest.approx(2e-3 * sd, rel=0.03)
    assert kn == pytest.approx(0.01 * sd, rel=0.03)
    assert sig.sd("vos") == pytest.approx((1e-4 * sd, 1e-4 * sd, 2e-4 * sd), rel=1e-6)
    assert math.sqrt(sig.ratio[0][1][1]) == pytest.approx(1e-3 * sd, rel=1e-3)
    assert sig.ratio[1][0][0] == pytest.approx(0.0, abs=1e-15)
    # the resistors' sigmas are the kit's two terms over their devices
    assert sig.r1[0] == pytest.approx(0.0206 / math.sqrt(6.5) / math.sqrt(8), rel=1e-9)
    assert sig.r1[1] == pytest.approx(0.063 / math.sqrt(8), rel=1e-9)
    assert sig.r_sh[1] == pytest.approx(0.063 / math.sqrt(2), rel=1e-9)


def test_sigmas_from_refuses_few_or_dead_dies():
    with pytest.raises(fit.FitError):
        fit.sigmas_from([mm_sample(k) for k in range(5)], mm_nominal(), *MM_VQ)
    dead = [mm_sample(k) for k in range(20)]
    dead[3]["mm_i0_85"] = 1e-9
    with pytest.raises(fit.FitError):
        fit.sigmas_from(dead, mm_nominal(), *MM_VQ)


class FakeDie:
    """Writes the values file that a deck's print lines would write."""
    def __init__(self, workdir, lines):
        self.workdir, self.lines, self.body = workdir, lines, None

    def run(self, name, body, dut=True, consumers=True, dc=False):
        self.body = body
        if self.lines is not None:
            (self.workdir / f"{name}.values").write_text("\n".join(self.lines) + "\n")
        return {}, self.workdir / f"{name}.log"


def test_op_steps_keep_each_value_in_its_own_plot_and_print_at_the_end(tmp_path):
    lines = fit.op_steps([(["alter v1 dc=1"], {"a": "v(x)"}), ([], {"b": "i(v1)", "c": "v(y)"})], "out")
    assert lines == ["alter v1 dc=1", "op", "let a = v(x)", "op", "let b = i(v1)", "let c = v(y)",
                     "setplot op1", "print a >> out", "setplot op2", "print b c >> out"]
    die = FakeDie(tmp_path, ["a = 1.5e-01", "", "b = -2.0e-05", "c = 3"])
    assert fit.run_steps(die, "d", ["* t"], [([], {"a": "v(x)"})]) == {"a": 0.15, "b": -2e-5, "c": 3.0}
    assert die.body[:2] == ["* t", ".control"]


@pytest.mark.parametrize("lines", [None, ["a = 1.5e-01", "b = 7.98Note: Starting dynamic gmin"],
                                   ["a = x"], ["a = 1", "garbled"]])
def test_run_steps_refuses_a_missing_or_garbled_values_file(tmp_path, lines):
    with pytest.raises(fit.FitError):
        fit.run_steps(FakeDie(tmp_path, lines), "d", [], [([], {"a": "v(x)"})])


def test_noise_spot_and_reading():
    freqs = [10.0, 100.0, 1000.0]
    dens = [1e-10, 1e-11, 1e-12]
    out = noise.noise_from({"nz_total": 1e-9, "nz_tester": 1e-10}, freqs + [1e5], dens + [1e-12])
    assert out["nz_10"] == pytest.approx(1e-10)
    assert noise.spot(freqs, dens, 10 ** 1.5) == pytest.approx(10 ** -10.5, rel=1e-9)
    assert out["nz_1000"] == pytest.approx(1e-12)


@pytest.mark.parametrize("case", ["missing", "zero", "no spectrum", "outside"])
def test_noise_garbled_fails(case):
    values = {"nz_total": 1e-9, "nz_tester": 1e-10}
    freqs, dens = [10.0, 1e3, 1e5], [1e-10, 1e-11, 1e-12]
    if case == "missing":
        del values["nz_tester"]
    elif case == "zero":
        values["nz_total"] = 0.0
    elif case == "no spectrum":
        freqs, dens = [], []
    elif case == "outside":
        freqs, dens = [20.0, 1e3, 1e5], [1e-10, 1e-11, 1e-12]
    with pytest.raises(noise.NoiseError):
        noise.noise_from(values, freqs, dens)


PRODUCT_UNITS = (tuple(800 + 8 * m for m in range(64)), 2500, tuple(143 + c for c in range(32)), 455)
FAULT_UNITS = (PRODUCT_UNITS[0], 2500, tuple(183 + c for c in range(32)), 455)


@pytest.mark.parametrize("units, vq_hi", [(PRODUCT_UNITS, 174 / 455 * 1.2 + 281 / 455 * 0.2 + 0.02),
                                          (FAULT_UNITS, 214 / 455 * 1.2 + 241 / 455 * 0.2 + 0.02)])
def test_sweep_follows_the_strings_units(monkeypatch, units, vq_hi):
    """The rcomp sweep from the strings of the netlist being fitted: the
    lowest tap at MID = 0 to the highest at MID_MAX_V (0.2 V), 20 mV beyond;
    a longer foot (the model fault) moves both ends up."""
    monkeypatch.setattr(fit, "string_units", lambda: units)
    vqs, forces = fit.sweep(1.2)
    assert vqs[0] == pytest.approx(units[2][0] / 455 * 1.2 - 0.02, rel=1e-9)
    assert vqs[-1] == pytest.approx(vq_hi, rel=1e-9)
    assert len(vqs) == fit.SWEEP_POINTS
    span = 1304 / 800
    assert forces[0] == pytest.approx(0.9 * 20e-6 / span, rel=1e-9)
    assert forces[-1] == pytest.approx(1.1 * 20e-6 * span, rel=1e-9)


def swept(vq=(0.2, 0.8), amps=(1e-6, 80e-6), box=(0.2, 0.8, 0.0, 0.4)):
    """params() with a sweep's notes and a zero residual over box."""
    from dataclasses import replace
    from model.equations import corr_basis
    zero = tuple(0.0 for _ in corr_basis(0.0, 0.0, (0, 1, 0, 1)))
    tri = replace(TRUE, corr=((-40.0, 25.0, 85.0), box, (zero,) * 3))
    return replace(params(), triode=tri, notes={"sweep_vq": vq, "sweep_a": amps})


def test_cover_passes_codes_inside_and_returns_their_range():
    lo, hi, a_lo, a_hi = fit.cover(swept())
    assert 0.2 < lo < hi < 0.8 and 1e-6 < a_lo < a_hi < 80e-6
    assert hi - lo > 0.03                       # the window's 31 codes and both temperatures


@pytest.mark.parametrize("where", ["vq_lo", "vq_hi", "a_lo", "a_hi", "box_vq", "box_mid"])
def test_cover_refuses_a_code_outside_the_sweep_or_the_fit(where):
    lo, hi, a_lo, a_hi = fit.cover(swept())
    bad = {"vq_lo": dict(vq=(lo + 1e-3, 0.8)), "vq_hi": dict(vq=(0.2, hi - 1e-3)),
           "a_lo": dict(amps=(a_lo * 1.01, 80e-6)), "a_hi": dict(amps=(1e-6, a_hi * 0.99)),
           "box_vq": dict(box=(0.2, hi - 1e-3, 0.0, 0.4)),
           "box_mid": dict(box=(0.2, 0.8, 0.0, 0.01))}[where]
    with pytest.raises(fit.FitError):
        fit.cover(swept(**bad))
