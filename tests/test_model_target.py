"""The design's trim target (model.target): the 25..85 C slope that puts the
trimmed parabola's vertex at the centre of -40..85 C, its parabola fit and
box TC, and the model dies trimmed to it (model.dies, target_ppm)."""

import math

import numpy as np
import pytest

from model.dies import ModelTester, box_tc_ppm, trim_and_judge
from model.equations import ModelError, solve
from model.target import box_tc, design_target, fit_parabola, target_slope
from test_model_dies import GRID_V, nominal

GRID_T7 = (-40, -20, 0, 25, 45, 65, 85)
# IOUT0 after the procedure at tt, 1.8 V (uA), as the datasheet's Trim
# section lists it (extracted, run of commit 8dbb902)
DATASHEET_TT = (20.226, 20.145, 20.077, 20.019, 19.998, 19.997, 20.012)


@pytest.mark.parametrize("b, want", [(1.28e-6, 83.2e-6), (-1.28e-6, -83.2e-6), (0.0, 0.0)])
def test_target_is_65_kelvin_times_the_curvature(b, want):
    # 85 + 25 - (-40) - 85 = 65 K: a factor 2 or a swapped sign misses
    assert target_slope(b) == pytest.approx(want, rel=1e-12, abs=1e-15)


def test_target_on_other_ranges():
    # the vertex at the centre of 0..60 C (30 C), slope read over 25..85 C:
    # 85 + 25 - 0 - 60 = 50 K
    assert target_slope(2e-6, t_lo=0.0, t_hi=60.0) == pytest.approx(100e-6)


@pytest.mark.parametrize("b", [1.21e-6, -0.8e-6])
def test_the_target_gives_the_least_box_tc_and_balances_the_ends(b):
    slopes = np.arange(-300e-6, 300e-6, 0.05e-6)
    boxes = [box_tc(s - 60 * b, b) for s in slopes]
    best = slopes[int(np.argmin(boxes))]
    assert best == pytest.approx(target_slope(b), abs=0.1e-6)
    a = target_slope(b) - 60 * b
    f = lambda x: a * x + b * x * x
    assert f(-65) == pytest.approx(f(60), abs=1e-12)                # the two ends balance
    assert box_tc(a, b) == pytest.approx(abs(b) * 125 / 4, rel=1e-9)  # |b| L / 4


def test_box_tc_known_answers():
    # zero 25..85 C slope: vertex at 55 C, box b (95 K)^2 over 125 K
    assert box_tc(-60e-6, 1e-6) == pytest.approx(9025e-6 / 125, rel=1e-12)
    # a straight line: the ends only
    assert box_tc(100e-6, 0.0) == pytest.approx(100e-6, rel=1e-12)
    # the vertex outside the range: the ends only
    assert box_tc(-200e-6, 1e-6) == pytest.approx(abs(-200e-6 * 125 + 1e-6 * (3600 - 4225)) / 125)


def test_fit_parabola_recovers_a_known_curve_in_any_order():
    i0, a, b = 19.9e-6, -80e-6, 1.2e-6
    curve = [(t, i0 * (1 + a * (t - 25) + b * (t - 25) ** 2)) for t in GRID_T7]
    for points in (curve, curve[::-1], curve[3:] + curve[:3]):
        got = fit_parabola([t for t, _ in points], [i for _, i in points])
        assert got == pytest.approx((i0, a, b), rel=1e-9)


@pytest.mark.parametrize("temps, currents", [
    ((), ()),
    ((25, 85), (20e-6, 20e-6)),                       # two temperatures
    ((25, 25, 85), (20e-6, 20e-6, 20.1e-6)),          # two distinct
    ((-40, 25, 85), (20e-6, 20e-6)),                  # lengths differ
    ((-40, 25, 85), (20e-6, math.nan, 20e-6)),
    ((-40, 25, 85), (20e-6, -20e-6, 20e-6)),
    ((-40, 25, 85), ("a", 20e-6, 20e-6)),
])
def test_fit_parabola_refuses_bad_points(temps, currents):
    with pytest.raises(ModelError):
        fit_parabola(temps, currents)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1e-6", None])
def test_target_refuses_a_bad_curvature(bad):
    with pytest.raises(ModelError):
        target_slope(bad)


def test_target_refuses_an_empty_range():
    with pytest.raises(ModelError):
        target_slope(1e-6, t_lo=85.0, t_hi=-40.0)


def test_the_datasheet_curve_tilted_to_its_target():
    # the seven trimmed points at tt: a parabola of 1.21 ppm/K^2, its vertex
    # at 58 C; tilted to 65 K * b (78.7 ppm/C) their box TC falls from 91.5
    # to 38.3 ppm/C (the parabola alone: b L / 4 = 37.8)
    t = np.asarray(GRID_T7, float)
    i = np.asarray(DATASHEET_TT) * 1e-6
    _, a, b = fit_parabola(t, i)
    assert b == pytest.approx(1.2105e-6, rel=1e-3)
    assert 25 - a / (2 * b) == pytest.approx(58.1, abs=0.1)
    box = lambda c: (c.max() - c.min()) / (c[3] * 125)
    slope = lambda c: (c[-1] - c[3]) / (60 * c[3])
    assert box(i) == pytest.approx(91.5e-6, abs=0.1e-6)
    s = target_slope(b)
    assert s == pytest.approx(78.7e-6, abs=0.1e-6)
    tilted = i * (1 + (s - slope(i)) * (t - 25))
    assert slope(tilted) == pytest.approx(s, rel=1e-3)
    assert box(tilted) == pytest.approx(38.3e-6, abs=0.1e-6)


# --- the model's dies trimmed to a target -----------------------------------

def _slope(p, tc, mag):
    i25, i85 = (solve(p, t, 1.8, tc, mag).iout[0] for t in (25.0, 85.0))
    return (i85 - i25) / (60 * i25)


def test_model_die_trimmed_to_a_target_lands_within_a_code_of_it():
    p = nominal()
    step = abs(_slope(p, 17, 32) - _slope(p, 16, 32))
    spec = trim_and_judge(p, ModelTester(p, np.random.default_rng(0)), "A", GRID_T7, GRID_V, box=True)
    aimed = trim_and_judge(p, ModelTester(p, np.random.default_rng(0)), "A", GRID_T7, GRID_V,
                           target_ppm=80.0, box=True)
    assert spec.tc != aimed.tc
    assert abs(_slope(p, spec.tc, spec.mag)) <= 0.6 * step
    assert abs(_slope(p, aimed.tc, aimed.mag) - 80e-6) <= 0.6 * step
    assert aimed.box_ppm == pytest.approx(box_tc_ppm(p, aimed.tc, aimed.mag, GRID_T7, GRID_V))
    assert math.isnan(trim_and_judge(p, ModelTester(p, np.random.default_rng(0)), "A",
                                     GRID_T7, GRID_V).box_ppm)


def test_box_tc_ppm_of_a_model_die_is_its_worst_output_and_supply():
    p = nominal()
    want = 0.0
    for v in GRID_V:
        for k in range(4):
            c = [solve(p, t, v, 16, 32).iout[k] for t in GRID_T7]
            want = max(want, (max(c) - min(c)) / (c[3] * 125))
    assert box_tc_ppm(p, 16, 32, GRID_T7, GRID_V) == pytest.approx(1e6 * want, rel=1e-12)
    with pytest.raises(ValueError):
        box_tc_ppm(p, 16, 32, (-40, 0, 85), GRID_V)      # no 25 C point


def test_design_target_of_a_model_die():
    p = nominal()
    d = design_target(p, GRID_T7)
    # the first step: 65 K * b at the specification's code
    spec = trim_and_judge(p, ModelTester(p, np.random.default_rng(0)), "A", GRID_T7, GRID_V)
    currents = [solve(p, t, 1.8, spec.tc, spec.mag).iout[0] for t in GRID_T7]
    b0 = fit_parabola(GRID_T7, currents)[2]
    assert d["steps"][0] == spec.tc
    assert d["first_target"] == pytest.approx(65 * b0, rel=1e-12) and d["first_b"] == b0
    # this die's curvature grows with the code: the target moves up from the
    # first step, and trimmed to it the die lands on the last code, where
    # 65 K * b gives the target again within one code's change of b
    assert d["b"] > b0 and d["target"] > d["first_target"]
    assert d["steps"] == (15, 21, 22)
    aimed = trim_and_judge(p, ModelTester(p, np.random.default_rng(0)), "A", GRID_T7, GRID_V,
                           target_ppm=d["target"] * 1e6)
    assert (aimed.tc, aimed.mag) == (d["tc"], d["mag"])
    assert d["target"] == pytest.approx(65 * d["b"], rel=0.02)
    currents = [solve(p, t, 1.8, d["tc"], d["mag"]).iout[0] for t in GRID_T7]
    assert fit_parabola(GRID_T7, currents)[2] == pytest.approx(d["b"], rel=1e-12)
    assert d["box_target"] == pytest.approx(abs(d["b"]) * 125 / 4, rel=1e-9)
    assert d["box_zero"] == pytest.approx(abs(d["b"]) * 95 ** 2 / 125, rel=1e-9)

