"""The trim procedure with a target slope (--target-slope, ppm/C): the TC
choice takes the code nearest where the interpolated 25..85 C slope equals
the target, clamped and flagged at the range's ends; 0 is the
specification's procedure.

The synthetic curves are those of test_trim_procedure: s(tc) = k (tc - z),
so the slope equals a target g at tc = z + g / k (both signs of k).
"""

import math

import pytest

from test_trim_procedure import Curves, trim_next, walk_cli, write_rows
from trim.procedure import RecordError, choose_tc, next_step, procedure, run_trim


def trim_to(curves, order, target_ppm):
    return run_trim(curves.read, order, die="syn", target_ppm=target_ppm)


# --- known answers on synthetic curves, both orders, both slope signs ------

@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("z, k, target, tc, where", [
    # 10 ppm/C a code rising: +80 ppm/C lies 8 codes above the zero (21.3);
    # twice the target would give 29, its opposite sign 5
    (13.3, +10e-6, +80.0, 21, 21.3),
    (13.3, +10e-6, -80.0, 5, 5.3),
    # falling: the same target lies 8 codes below the zero
    (13.3, -10e-6, +80.0, 5, 5.3),
    (13.3, -10e-6, -80.0, 21, 21.3),
    (16.6, +12.5e-6, +50.0, 21, 20.6),
])
def test_known_tc_code_with_a_target(order, z, k, target, tc, where):
    curves = Curves(z, k, i0=19.3e-6)
    codes, rows = trim_to(curves, order, target)
    assert (codes.tc, codes.tc_clamped) == (tc, False)
    assert codes.tc_zero == pytest.approx(where, abs=1e-9)
    assert codes.mag == curves.nearest_mag(tc)
    # the slopes stay the measured ones, not less the target
    for code, slope in codes.slopes:
        assert slope == pytest.approx(k * (code - z), rel=1e-9)
    assert next_step(rows, order, target) == codes


@pytest.mark.parametrize("order", ["A", "B"])
def test_default_target_is_the_zero_of_the_slope(order):
    curves = Curves(13.3, 10e-6)
    assert trim_to(curves, order, 0.0)[0] == run_trim(curves.read, order, die="syn")[0]
    assert run_trim(curves.read, order, die="syn")[0].tc == 13


@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("k, target, tc", [
    (+10e-6, +500.0, 31), (+10e-6, -500.0, 0), (-10e-6, +500.0, 0), (-10e-6, -500.0, 31),
])
def test_a_target_outside_the_window_clamps_and_flags(order, k, target, tc):
    codes, _ = trim_to(Curves(13.3, k), order, target)
    assert (codes.tc, codes.tc_clamped) == (tc, True)
    assert codes.tc_zero == pytest.approx(13.3 + target * 1e-6 / k, abs=1e-9)


# --- choosing the TC code with a target -------------------------------------

@pytest.mark.parametrize("slopes, target, code, zero", [
    # rising: less +200 ppm/C the slopes are -500, -300, +300: zero at 22
    (((4, -300e-6), (16, -100e-6), (28, 500e-6)), 200.0, 22, 22.0),
    # falling: less -200 ppm/C they are +500, +300, -300: zero at 22
    (((4, 300e-6), (16, 100e-6), (28, -500e-6)), -200.0, 22, 22.0),
    # two crossings of the target, the nearer to the middle code taken:
    # less +80 the slopes are 300, -100, 200: 13 (3 codes off) before 20 (4)
    (((4, 380e-6), (16, -20e-6), (28, 280e-6)), 80.0, 13, 13.0),
    # the same arrangement mirrored: 200, -100, 300: 12 (4 off) and 19 (3)
    (((4, 280e-6), (16, -20e-6), (28, 380e-6)), 80.0, 19, 19.0),
    # the middle code on the target
    (((4, -300e-6), (16, 80e-6), (28, 500e-6)), 80.0, 16, 16.0),
])
def test_choose_tc_with_a_target(slopes, target, code, zero):
    got = choose_tc(slopes, target)
    assert got[:2] == (code, False)
    assert got[2] == pytest.approx(zero)


def test_choose_tc_with_no_crossing_takes_the_nearest_slope_and_flags():
    # less +80 ppm/C the slopes are 100, 50, 80: neither segment's line
    # crosses the target on its side, so the code of least |slope - target|
    code, clamped, zero = choose_tc(((4, 180e-6), (16, 130e-6), (28, 160e-6)), 80.0)
    assert (code, clamped) == (16, True) and math.isnan(zero)


@pytest.mark.parametrize("bad", ["abc", "", None, math.nan, math.inf, -math.inf, "1e400"])
def test_a_garbled_target_is_refused(bad):
    with pytest.raises(ValueError):
        choose_tc(((4, -1e-4), (16, 0.0), (28, 1e-4)), bad)
    with pytest.raises(ValueError):
        next(procedure("A", bad))


# --- replay: the same record, the same target -------------------------------

@pytest.mark.parametrize("order", ["A", "B"])
def test_a_record_replays_only_with_its_own_target(order):
    curves = Curves(13.3, 10e-6)
    codes, rows = trim_to(curves, order, 80.0)
    assert next_step(rows, order, 80.0) == codes
    # with the specification's target the MAG readings are at the wrong code
    with pytest.raises(RecordError, match="was not asked for"):
        next_step(rows, order)


# --- the production command with --target-slope -----------------------------

@pytest.mark.parametrize("order", ["A", "B"])
def test_cli_walks_a_die_to_its_codes_with_a_target(tmp_path, order):
    curves = Curves(13.3, -10e-6, i0=19.3e-6)
    record, codes_file = tmp_path / "record.csv", tmp_path / "codes.txt"
    result = walk_cli(order, record, codes_file, curves, "--target-slope", "-80")
    expected = curves.nearest_mag(21)
    assert result.stdout.splitlines() == ["tc_code = 21", f"mag_code = {expected}", "tc_clamped = 0"]
    assert "tc_zero = 21.3000" in codes_file.read_text()
    # the same record without the target stops, and writes no codes
    codes_file.unlink()
    result = trim_next("--order", order, record, "--codes", codes_file)
    assert result.returncode == 2 and "not asked for" in result.stderr
    assert not codes_file.exists()


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "", "80ppm"])
def test_cli_refuses_a_garbled_target(tmp_path, bad):
    record, codes_file = tmp_path / "record.csv", tmp_path / "codes.txt"
    write_rows(record, [])
    result = trim_next("--order", "A", record, "--codes", codes_file, "--target-slope", bad)
    assert result.returncode == 2 and result.stdout == ""
    assert "--target-slope" in result.stderr
    assert not codes_file.exists()


def test_cli_refuses_a_missing_target_value(tmp_path):
    record = tmp_path / "record.csv"
    write_rows(record, [])
    result = trim_next("--order", "A", record, "--target-slope")
    assert result.returncode == 2 and "--target-slope" in result.stderr


# --- the trim_target bench's reading of TRIM_TARGET_PPM -----------------------

def test_bench_reads_the_target_from_the_environment(monkeypatch, capsys):
    from benches.trim_target import VARIABLE, given_target
    monkeypatch.delenv(VARIABLE, raising=False)
    assert given_target() is None
    monkeypatch.setenv(VARIABLE, "87.3")
    assert given_target() == 87.3
    monkeypatch.setenv(VARIABLE, "-12.5")
    assert given_target() == -12.5
    for bad in ("abc", "nan", "", "87.3ppm"):
        monkeypatch.setenv(VARIABLE, bad)
        with pytest.raises(SystemExit) as stop:
            given_target()
        assert stop.value.code == 1
        assert "TRIM_TARGET_PPM" in capsys.readouterr().err
