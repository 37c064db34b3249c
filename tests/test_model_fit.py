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
    ohms = [body.at(t) + 4 * fit.HEAD_OHM for t in temps]
    r = fit.resistor_from(temps, ohms, 4)
    assert r.head == pytest.approx(1200)
    assert r.r25 == pytest.approx(10e3)
    assert r.tc1 == pytest.approx(6e-4)
    assert r.at(85) == pytest.approx(ohms[2])


TRUE = Triode(kn25=4.8e-2, vth25=0.62, alpha=4e-4, mu=1.2, n=1.45)


def synthetic(points):
    return [(t, vg, vd, triode_current(vg, vd, t, TRUE)) for t, vg, vd in points]


def test_triode_fit_recovers_the_channel():
    pts = synthetic([(t, vg, vd) for t in (-40, 25, 85) for vg in (0.4, 0.45, 0.5, 0.55)
                     for vd in (0.07, 0.1, 0.12)])
    got = fit.fit_triode(pts)
    for t, vg, vd, i in pts:
        assert triode_current(vg, vd, t, got) == pytest.approx(i, rel=0.01)
    assert got.vth25 == pytest.approx(TRUE.vth25, abs=0.03)


def test_triode_fit_needs_points():
    with pytest.raises(fit.FitError):
        fit.fit_triode(synthetic([(25, 0.5, 0.1)] * 3))


def rcomp_values(r1=19e3, rsh=4.8e3):
    values = {}
    for name, t, f, vq in fit.rcomp_points():
        mid = f * rsh
        for _ in range(200):     # MID balances the shunt and the triode
            mid = 0.5 * mid + 0.5 * (f - (triode_current(vq, mid, t, TRUE) if vq else 0.0)) * rsh
        values[f"{name}_top"] = mid + f * r1
        values[f"{name}_mid"] = mid
    return values


def test_rcomp_from_reads_r1_and_the_shunt():
    r1, rsh, tri, pts = fit.rcomp_from(rcomp_values())
    assert r1.at(25) == pytest.approx(19e3, rel=1e-6)
    assert rsh.at(-40) == pytest.approx(4.8e3, rel=1e-6)
    assert r1.tc1 == pytest.approx(0.0, abs=1e-9)
    assert tri.vth25 == pytest.approx(TRUE.vth25, abs=0.03)


def test_rcomp_from_refuses_missing_or_garbled_output():
    values = rcomp_values()
    del values["p3_mid"]
    with pytest.raises(fit.FitError):
        fit.rcomp_from(values)
    values = rcomp_values()
    values["p3_mid"] = math.nan
    with pytest.raises(fit.FitError):
        fit.rcomp_from(values)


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
                  triode=TRUE, vos25=-2e-6, vos_tc=1e-8, mirror=(1.0, 0.999, 1.001, 1.0), lam=3e-4)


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


def mm_sample(k):
    # R1 alternates 19k and 19.2k; outputs 1..3 alternate +-0.1%
    s = 1 if k % 2 else -1
    r1 = 19.1e3 + s * 100
    return {"mm_top0": 0.1 + fit.MC_FORCE_A * r1, "mm_mid0": 0.1, "mm_top1": 0.5, "mm_mid1": 0.09,
            "mm_vos": s * 1e-3, "mm_i0": 20e-6, "mm_i1": 20e-6 * (1 + s * 1e-3),
            "mm_i2": 20e-6, "mm_i3": 20e-6}


def test_sigmas_from_known_spread():
    sig = fit.sigmas_from([mm_sample(k) for k in range(20)], 1.4)
    sd = math.sqrt(20 / 19)          # sample standard deviation of +-1
    assert sig.r1 == pytest.approx(100 * sd / 19.1e3, rel=1e-6)
    assert sig.vos == pytest.approx(1e-3 * sd, rel=1e-6)
    assert sig.ratio[0] == pytest.approx(1e-3 * sd, rel=1e-3)
    assert sig.ratio[1] == pytest.approx(0.0, abs=1e-12)
    assert sig.r_sh == pytest.approx(0.0, abs=1e-12)


def test_sigmas_from_refuses_few_or_dead_dies():
    with pytest.raises(fit.FitError):
        fit.sigmas_from([mm_sample(k) for k in range(5)], 1.4)
    dead = [mm_sample(k) for k in range(20)]
    dead[3]["mm_i0"] = 1e-9
    with pytest.raises(fit.FitError):
        fit.sigmas_from(dead, 1.4)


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
