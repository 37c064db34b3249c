"""Known answers for the figure code in benches/measure.py."""

import math

import numpy as np
import pytest

from benches import measure as m

GRID = [-40, -20, 0, 25, 45, 65, 85]


def linear(tc_ppm, i25=20e-6):
    return [i25 * (1 + tc_ppm * 1e-6 * (t - 25)) for t in GRID]


def test_box_tc_of_a_straight_line_is_its_slope():
    assert m.box_tc_ppm(GRID, linear(100)) == pytest.approx(100, rel=1e-9)
    assert m.box_tc_ppm(GRID, linear(-40)) == pytest.approx(40, rel=1e-9)


def test_box_tc_of_a_bow_uses_the_25c_current():
    # I = 20 uA at 25 C, 19.9 uA at both ends: (0.1 / 20) / 125 K = 40 ppm/C.
    bow = [19.9e-6 + 0.1e-6 * (1 - ((t - 25) / 65) ** 2) if t != 25 else 20e-6 for t in GRID]
    bow[0] = bow[-1] = 19.9e-6
    assert m.box_tc_ppm(GRID, bow) == pytest.approx(0.1 / 20 / 125 * 1e6, rel=1e-9)


def test_box_tc_does_not_depend_on_grid_order():
    i = linear(75)
    assert m.box_tc_ppm(GRID[::-1], i[::-1]) == pytest.approx(m.box_tc_ppm(GRID, i))


def test_endpoint_tc_keeps_its_sign():
    assert m.endpoint_tc_ppm(GRID, linear(-50)) == pytest.approx(-50, rel=1e-9)
    assert m.endpoint_tc_ppm(GRID[::-1], linear(30)[::-1]) == pytest.approx(30, rel=1e-9)


@pytest.mark.parametrize("bad", [[], [20e-6] * 6, [20e-6] * 6 + [float("nan")]])
def test_box_tc_refuses_incomplete_or_garbled_input(bad):
    with pytest.raises(m.MeasureError):
        m.box_tc_ppm(GRID, bad)


def test_box_tc_needs_the_25c_point():
    with pytest.raises(m.MeasureError, match="25 C"):
        m.box_tc_ppm([-40, 0, 85], [20e-6] * 3)


def test_error_picks_the_worst_in_either_order():
    assert m.error_pct([20.2e-6, 19.5e-6]) == pytest.approx(2.5)
    assert m.error_pct([19.5e-6, 20.2e-6]) == pytest.approx(2.5)
    assert m.error_pct([20.7e-6, 19.9e-6]) == pytest.approx(3.5)


def test_error_refuses_garbled_input():
    with pytest.raises(m.MeasureError):
        m.error_pct([20e-6, float("inf")])
    with pytest.raises(m.MeasureError):
        m.error_pct([])


def test_line_regulation_known_answer_both_orders():
    # 20 uA at 1.8 V, 0.072 uA more over 0.36 V: 1 %/V.
    v, i = [1.62, 1.8, 1.98], [19.964e-6, 20e-6, 20.036e-6]
    assert m.linereg_pct_per_v(v, i) == pytest.approx(1.0, rel=1e-6)
    assert m.linereg_pct_per_v(v[::-1], i[::-1]) == pytest.approx(1.0, rel=1e-6)
    # a current that falls with supply is judged by its size
    assert m.linereg_pct_per_v(v, i[::-1]) == pytest.approx(1.0, rel=1e-6)


def test_line_regulation_refuses_one_supply():
    with pytest.raises(m.MeasureError):
        m.linereg_pct_per_v([1.8, 1.8], [20e-6, 20e-6])


def test_code_steps_known_answer():
    steps = m.code_steps_pct([20e-6, 20.1e-6, 20.1e-6, 20.05e-6])
    assert steps == pytest.approx([0.5, 0.0, -0.05 / 20.1 * 100])
    assert max(steps) == pytest.approx(0.5)
    assert min(steps) < 0


def test_change_known_answer_both_orders():
    assert m.change_pct([20e-6, 20.1e-6, 19.9e-6]) == pytest.approx(0.2 / 19.9 * 100)
    assert m.change_pct([19.9e-6, 20.1e-6, 20e-6]) == pytest.approx(0.2 / 19.9 * 100)


def test_tc_slope_sign():
    assert m.tc_slope_ppm(20e-6, 20.12e-6) == pytest.approx(100)
    assert m.tc_slope_ppm(20e-6, 19.88e-6) == pytest.approx(-100)


def _settling(t, t_settle, final=20e-6):
    """Exponential approach reaching 1% of final at t_settle, then flat."""
    tau = t_settle / math.log(100)
    return final * (1 - np.exp(-t / tau))


def test_tstart_settling_after_the_edge():
    t = np.linspace(0, 100e-6, 20001)
    s = _settling(t, 40e-6)
    assert m.tstart_s(t, [s], 10e-6, [20e-6]) == pytest.approx(30e-6, abs=0.02e-6)


def test_tstart_settling_before_the_edge_is_zero_not_negative():
    # A 100 us ramp: the macro follows the supply and has settled at 60 us,
    # before VDD reaches 1.62 V at 90 us.
    t = np.linspace(0, 200e-6, 20001)
    s = _settling(t, 60e-6)
    assert m.tstart_s(t, [s], 90e-6, [20e-6]) == 0.0


def test_tstart_takes_the_slowest_signal_in_either_order():
    t = np.linspace(0, 100e-6, 20001)
    fast, slow = _settling(t, 20e-6), _settling(t, 50e-6)
    assert m.tstart_s(t, [fast, slow], 0, [20e-6] * 2) == pytest.approx(50e-6, abs=0.02e-6)
    assert m.tstart_s(t, [slow, fast], 0, [20e-6] * 2) == pytest.approx(50e-6, abs=0.02e-6)


def test_tstart_never_settling_is_an_error():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(m.CircuitFailure, match="still outside"):
        m.tstart_s(t, [_settling(t, 200e-6)], 0, [20e-6])


def test_tstart_refuses_garbled_input():
    t = np.linspace(0, 100e-6, 11)
    with pytest.raises(m.MeasureError):
        m.tstart_s(t, [np.full(10, 20e-6)], 0, [20e-6])
    with pytest.raises(m.MeasureError):
        m.tstart_s(t, [np.full(11, 20e-6)], 0, [0.0])


def test_first_crossing_interpolates():
    assert m.first_crossing_s([0, 1e-6, 2e-6], [0, 1.0, 2.0], 1.62) == pytest.approx(1.62e-6)
    with pytest.raises(m.MeasureError):
        m.first_crossing_s([0, 1e-6], [0, 1.0], 1.62)


def _injections(tv, ti):
    """The probe's two readings for a loop whose voltage and current ratios are tv and ti."""
    b = -1 / (np.asarray(tv) + 1)
    c = -np.asarray(ti) / (1 + np.asarray(ti))
    return b, c


def test_loop_gain_of_an_ideal_driver_is_the_voltage_ratio():
    b, c = _injections([100.0], [1e12])
    assert m.loop_gain(b, c)[0].real == pytest.approx(100, rel=1e-6)


def test_loop_gain_combines_both_ratios():
    # T = (Tv Ti - 1) / (Tv + Ti + 2) = (81 - 1) / 20 = 4
    b, c = _injections([9.0], [9.0])
    assert m.loop_gain(b, c)[0].real == pytest.approx(4.0, rel=1e-9)


def _three_pole(f, a0=1000, poles=(1e3, 1e6, 3e6)):
    s = 1j * np.asarray(f)
    t = a0 * np.ones_like(s)
    for p in poles:
        t = t / (1 + s / p)
    return t


def _bisect(fn, lo, hi):
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if fn(lo) * fn(mid) > 0 else (lo, mid)
    return math.sqrt(lo * hi)


def test_margins_of_a_three_pole_loop():
    f = np.logspace(0, 9, 3000)
    poles = (1e3, 1e6, 3e6)
    mag = lambda x: abs(_three_pole(x, poles=poles)) - 1
    phase = lambda x: sum(math.degrees(math.atan(x / p)) for p in poles) - 180
    fu, f180 = _bisect(mag, 1e3, 1e8), _bisect(phase, 1e3, 1e9)
    pm_expected = 180 - sum(math.degrees(math.atan(fu / p)) for p in poles)
    gm_expected = -20 * math.log10(abs(_three_pole(f180, poles=poles)))
    pm, gm = m.margins(f, _three_pole(f, poles=poles))
    assert pm == pytest.approx(pm_expected, abs=0.3)
    assert gm == pytest.approx(gm_expected, abs=0.1)


def test_margins_refuse_positive_feedback():
    f = np.logspace(0, 9, 300)
    with pytest.raises(m.CircuitFailure, match="positive feedback"):
        m.margins(f, -_three_pole(f))


def test_margins_refuse_a_loop_that_never_crosses_unity():
    f = np.logspace(0, 2, 30)
    with pytest.raises(m.CircuitFailure, match="0 dB"):
        m.margins(f, _three_pole(f))


BAND = (19.4e-6, 20.6e-6)


def test_a_macro_that_never_restarts_fails_though_settled():
    # all four outputs settled at leakage after EN rose again
    with pytest.raises(m.CircuitFailure, match="IOUT0 ends at 0.002 uA"):
        m.check_band("after the enable", [2e-9] * 4, *BAND)


def test_band_catches_the_one_output_outside_in_either_order():
    with pytest.raises(m.CircuitFailure, match="IOUT3"):
        m.check_band("after the ramp", [20e-6, 20e-6, 20e-6, 20.7e-6], *BAND)
    with pytest.raises(m.CircuitFailure, match="IOUT0"):
        m.check_band("after the ramp", [19.3e-6, 20e-6, 20e-6, 20e-6], *BAND)
    m.check_band("after the ramp", [19.41e-6, 20.59e-6, 20e-6, 20e-6], *BAND)


def test_a_macro_that_en_does_not_turn_off_fails():
    on = [np.full(50, 20e-6)] * 4
    with pytest.raises(m.CircuitFailure, match="still carries 20.000 uA"):
        m.check_off("EN low", on, 0.2e-6)
    off = [np.full(50, 5e-9)] * 3 + [np.linspace(1e-9, 0.25e-6, 50)]
    with pytest.raises(m.CircuitFailure, match="IOUT3"):
        m.check_off("EN low", off, 0.2e-6)
    m.check_off("EN low", [np.full(50, 5e-9)] * 4, 0.2e-6)


def test_band_and_off_refuse_garbled_input():
    with pytest.raises(m.MeasureError):
        m.check_band("after the ramp", [20e-6, float("nan")], *BAND)
    with pytest.raises(m.MeasureError):
        m.check_off("EN low", [np.array([])], 0.2e-6)
