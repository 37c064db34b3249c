"""Known answers of the model's node equations."""
import math

import pytest

from model.equations import (Params, Resistor, Triode, ModelError, ekv_f, solve,
                             thermal_voltage, triode_current)

T = Triode(kn25=2e-4, vth25=0.5, alpha=1e-3, mu=1.5, n=1.3)


def test_ekv_limits():
    assert ekv_f(-30) == pytest.approx(math.exp(-30), rel=1e-6)
    assert ekv_f(60) == pytest.approx(30.0 ** 2, rel=0.01)
    assert ekv_f(1000) > 0      # no overflow


def test_weak_inversion_is_exponential():
    ut = thermal_voltage(25)
    vg, vd = 0.2, 0.05          # 0.3 V below threshold
    vp = (vg - T.vth25) / T.n
    ispec = 2 * T.n * T.kn25 * ut ** 2
    known = ispec * math.exp(vp / ut) * (1 - math.exp(-vd / ut))
    assert triode_current(vg, vd, 25, T) == pytest.approx(known, rel=0.01)


def test_strong_inversion_is_the_triode_square_law():
    vg, vd = 1.5, 0.1           # 1 V above threshold, deep triode
    known = T.kn25 * ((vg - T.vth25) * vd - T.n * vd ** 2 / 2)
    assert triode_current(vg, vd, 25, T) == pytest.approx(known, rel=0.01)
    # a factor of 2 in kn shows
    assert triode_current(vg, vd, 25, Triode(2 * T.kn25, T.vth25, T.alpha, T.mu, T.n)) == \
        pytest.approx(2 * known, rel=0.01)


def test_threshold_falls_with_temperature():
    # alpha > 0: Vth lower when hot, so more current near threshold
    assert triode_current(0.5, 0.05, 85, Triode(2e-4, 0.5, 1e-3, 0.0, 1.3)) > \
        triode_current(0.5, 0.05, 25, Triode(2e-4, 0.5, 1e-3, 0.0, 1.3))


def resistive(**kw):
    base = dict(vbg=1.2, rbg=0.0, r_mag=Resistor(1.8e6), rho=(0.4, 0.5), r_tc=Resistor(math.inf),
                k=(0.3,), r1=Resistor(20e3), r_sh=Resistor(5e3), triode=Triode(0.0, 0.5))
    base.update(kw)
    return Params(**base)


def test_resistors_only_give_v_over_r():
    s = solve(resistive(), 25, 1.8, 0, 1)
    assert s.vf == pytest.approx(0.6)
    assert s.i1 == pytest.approx(0.6 / 25e3, rel=1e-9)
    assert s.iout[0] == pytest.approx(0.6 / 25e3, rel=1e-9)
    assert s.vmid == pytest.approx(0.6 * 5 / 25, rel=1e-9)


def test_bandgap_load_and_positive_tc():
    p = resistive(rbg=5e3, r1=Resistor(20e3, tc1=1e-3))
    s = solve(p, 85, 1.8, 0, 0)
    vb = 1.2 / (1 + 5e3 / 1.8e6)
    assert s.vbg_pin == pytest.approx(vb, rel=1e-9)
    assert s.i1 == pytest.approx(0.4 * vb / (20e3 * 1.06 + 5e3), rel=1e-9)
    # a positive tc1 lowers the current when hot, never raises it
    assert s.i1 < solve(p, 25, 1.8, 0, 0).i1


def test_offset_mirror_and_line_term():
    p = resistive(vos25=1e-3, mirror=(1.0, 1.01, 0.99, 1.0), lam=0.01)
    s = solve(p, 25, 1.98, 0, 0)
    i1 = (0.4 * 1.2 + 1e-3) / 25e3
    assert s.i1 == pytest.approx(i1, rel=1e-9)
    assert s.iout[1] == pytest.approx(1.01 * i1 * (1 + 0.01 * 0.18), rel=1e-9)


def test_codes_outside_the_tables_fail():
    with pytest.raises(ModelError):
        solve(resistive(), 25, 1.8, 1, 0)
    with pytest.raises(ModelError):
        solve(resistive(r1=Resistor(-1.0)), 25, 1.8, 0, 0)


def balanced(vmid=0.09, temp_c=25.0, r_tc=1.0e6):
    """Params whose MID balances at vmid by construction, with a finite TC
    string and a live triode: the shunt is chosen last, from the node's
    currents written out here term by term (VBG's node, the TC string's
    current into MID, the triode's current at its gate)."""
    vbg, rbg, r_mag, r1 = 1.2, 5e3, Resistor(1.8e6), Resistor(20e3, 5e-4, 0.0, 2400)
    rho, k, vos = 0.41, 0.35, 1e-3
    tri = Triode(kn25=4.8e-2, vth25=0.62, alpha=4e-4, mu=1.2, n=1.45)
    g_bg, g_mag, g_tc = 1 / rbg, 1 / r_mag.at(temp_c), 1 / r_tc
    vb = (vbg * g_bg + vmid * g_tc) / (g_bg + g_mag + g_tc)     # KCL at the VBG pin
    i1 = (rho * vb + vos - vmid) / r1.at(temp_c)
    i_tc = (vb - vmid) / r_tc                                     # flows into MID
    vq = vmid + k * (vb - vmid)
    i_tri = triode_current(vq, vmid, temp_c, tri)
    rsh = vmid / (i1 + i_tc - i_tri)
    p = Params(vbg=vbg, rbg=rbg, r_mag=r_mag, rho=(rho,), r_tc=Resistor(r_tc), k=(k,), r1=r1,
               r_sh=Resistor(rsh), triode=tri, vos25=vos, mirror=(1.0, 1.01, 0.99, 1.0))
    return p, dict(vb=vb, vq=vq, i1=i1, i_tc=i_tc, i_tri=i_tri)


def test_known_answer_with_the_tc_string_and_a_live_triode():
    p, want = balanced()
    assert want["i_tc"] > 0.5e-6 and want["i_tri"] > 0.5e-6     # both terms matter here
    s = solve(p, 25, 1.8, 0, 0)
    assert s.vmid == pytest.approx(0.09, rel=1e-6)
    assert s.vbg_pin == pytest.approx(want["vb"], rel=1e-9)
    assert s.vq == pytest.approx(want["vq"], rel=1e-6)
    assert s.i_tc == pytest.approx(want["i_tc"], rel=1e-5)
    assert s.i1 == pytest.approx(want["i1"], rel=1e-6)
    assert s.iout[2] == pytest.approx(0.99 * want["i1"], rel=1e-6)



def test_a_swapped_sign_of_the_tc_string_current_fails():
    """The node written with the TC string's current leaving MID (the slip
    of design review T2): its shunt balances MID at 0.09 V only with the sign
    swapped, so solve, which counts the current into MID, lands elsewhere, by
    far more than the known answer's tolerance; and the string's load on the
    VBG pin, swapped, would move VBG' by more than its tolerance too."""
    from dataclasses import replace
    p, want = balanced()
    rsh_swapped = 0.09 / (want["i1"] - want["i_tc"] - want["i_tri"])
    s = solve(replace(p, r_sh=Resistor(rsh_swapped)), 25, 1.8, 0, 0)
    assert abs(s.vmid / 0.09 - 1.0) > 0.05           # 10% here
    right = solve(p, 25, 1.8, 0, 0)
    g_bg, g_mag, g_tc = 1 / p.rbg, 1 / p.r_mag.at(25), 1 / p.r_tc.at(25)
    vb_swapped = (p.vbg * g_bg - right.vmid * g_tc) / (g_bg + g_mag + g_tc)
    assert abs(vb_swapped / right.vbg_pin - 1.0) > 1e-6


def test_the_tc_string_moves_the_answer():
    """With the string's resistance finite, its current moves MID and I1 by
    more than the known answer's tolerance: a model that dropped it fails."""
    from dataclasses import replace
    p, want = balanced()
    with_string = solve(p, 25, 1.8, 0, 0)
    without = solve(replace(p, r_tc=Resistor(math.inf)), 25, 1.8, 0, 0)
    assert abs(without.vmid / with_string.vmid - 1.0) > 0.02   # 4.5% here
    assert abs(without.i1 / with_string.i1 - 1.0) > 0.01       # 1.6% here
