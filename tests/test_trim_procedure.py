"""The production trim procedure on synthetic curves, its record as a state
machine, the record file and the `python3 -m trim next` command.

Synthetic curves (the specification's Production trim):
    I(T, tc, mag) = I0(tc) * m(mag) * (1 + s(tc) * (T - 25 C)),
    s(tc) = k * (tc - z),  m(mag) = 0.8 + 0.4 * mag / 63,
    I0(tc) = i0 * (1 + 0.004 * (tc - 16)),
so the slope is linear in the code with its zero at z and the sign of k, and
the current at 25 C depends on the TC code too (a search at the wrong TC code
finds another MAG code). The nearest MAG code is found by brute force over all
64 codes, apart from the procedure.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from trim.procedure import (Codes, RecordError, Request, Row, choose_tc, next_step,
                            run_trim, slope_at)
from trim.record import HEADER, format_row, parse_record, read_record, write_record

ROOT = Path(__file__).resolve().parents[1]
TARGET = 20e-6


class Curves:
    """A synthetic die: the tester reads I(T, tc, mag) of the law above."""

    def __init__(self, z, k, i0=20e-6):
        self.z, self.k, self.i0 = z, k, i0

    def current(self, temp_c, tc, mag):
        i0 = self.i0 * (1 + 0.004 * (tc - 16))
        return i0 * (0.8 + 0.4 * mag / 63) * (1 + self.k * (tc - self.z) * (temp_c - 25))

    def read(self, request):
        return self.current(request.temp_c, request.tc, request.mag)

    def nearest_mag(self, tc):
        return min(range(64), key=lambda m: abs(self.current(25, tc, m) - TARGET))


def trim_curves(curves, order):
    return run_trim(curves.read, order, die="syn")


# --- the procedure on synthetic curves -------------------------------------

@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("z, k, tc", [
    (13.3, +40e-6, 13), (13.7, +40e-6, 14),     # a higher code, a larger TC
    (13.3, -40e-6, 13), (13.7, -40e-6, 14),     # the opposite sign
    (22.2, +25e-6, 22), (5.6, -60e-6, 6),
])
def test_known_tc_and_mag_codes(order, z, k, tc):
    curves = Curves(z, k, i0=19.3e-6)
    codes, rows = trim_curves(curves, order)
    assert (codes.tc, codes.tc_clamped) == (tc, False)
    assert codes.tc_zero == pytest.approx(z, abs=1e-9)
    assert codes.mag == curves.nearest_mag(tc)
    assert codes.current_a == pytest.approx(curves.current(25, tc, codes.mag), rel=1e-12)
    # the slopes themselves: (I85 - I25) / (60 K * I25) = k (c - z), signed
    for code, slope in codes.slopes:
        assert slope == pytest.approx(k * (code - z), rel=1e-9)
    assert next_step(rows, order) == codes


def test_mag_code_depends_on_the_chosen_tc():
    # I0 moves 0.4% a TC code, so TC 8 and TC 24 need different MAG codes
    low, high = Curves(8.0, 40e-6), Curves(24.0, 40e-6)
    assert low.nearest_mag(8) != high.nearest_mag(24)
    for order in "AB":
        assert trim_curves(low, order)[0].mag == low.nearest_mag(8)
        assert trim_curves(high, order)[0].mag == high.nearest_mag(24)


@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("z, k, tc", [
    (-3.0, +40e-6, 0), (-3.0, -40e-6, 0), (40.0, +40e-6, 31), (40.0, -40e-6, 31),
])
def test_zero_outside_the_range_clamps_and_flags(order, z, k, tc):
    codes, _ = trim_curves(Curves(z, k), order)
    assert (codes.tc, codes.tc_clamped) == (tc, True)
    assert codes.tc_zero == pytest.approx(z, abs=1e-9)


@pytest.mark.parametrize("z, tc", [(-0.4, 0), (31.4, 31)])
def test_zero_just_inside_half_a_code_is_not_clamped(z, tc):
    codes, _ = trim_curves(Curves(z, 40e-6), "A")
    assert (codes.tc, codes.tc_clamped) == (tc, False)


@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("crossing, mag", [(20.3, 20), (20.7, 21)])
def test_mag_keeps_the_nearer_of_the_searched_code_and_its_neighbour(order, crossing, mag):
    # m is linear in the code: 20 uA falls at `crossing`, so the nearer code
    # is 20 in one case and 21 in the other
    i0 = TARGET / (0.8 + 0.4 * crossing / 63)
    curves = Curves(16.0, 40e-6, i0=i0)
    codes, rows = trim_curves(curves, order)
    assert codes.mag == mag == curves.nearest_mag(16)
    searched = [r.mag for r in rows if r.tc == 16 and r.temp_c == 25.0]
    assert {20, 21} <= set(searched)


@pytest.mark.parametrize("i0, mag", [(26e-6, 0), (16e-6, 63)])
def test_mag_search_reaches_both_ends(i0, mag):
    curves = Curves(16.0, 40e-6, i0=i0)
    assert trim_curves(curves, "A")[0].mag == mag == curves.nearest_mag(16)


# --- choosing the TC code from three slopes ---------------------------------

@pytest.mark.parametrize("slopes, code, clamped, zero", [
    (((4, -300e-6), (16, -100e-6), (28, 500e-6)), 18, False, 18.0),   # right segment
    (((4, -300e-6), (16, 100e-6), (28, 500e-6)), 13, False, 13.0),    # left segment
    (((4, 300e-6), (16, 100e-6), (28, -500e-6)), 18, False, 18.0),    # falling slope
    (((4, 200e-6), (16, -100e-6), (28, 500e-6)), 18, False, 18.0),    # two zeros: 12, 18
    (((4, 500e-6), (16, -100e-6), (28, 200e-6)), 14, False, 14.0),    # two zeros: 14, 20
    (((4, 100e-6), (16, 200e-6), (28, 300e-6)), 0, True, -8.0),       # zero below 0
    (((4, -300e-6), (16, -200e-6), (28, -100e-6)), 31, True, 40.0),   # zero above 31
])
def test_choose_tc(slopes, code, clamped, zero):
    got = choose_tc(slopes)
    assert got[:2] == (code, clamped)
    assert got[2] == pytest.approx(zero)


def test_choose_tc_without_a_zero_takes_the_least_slope_and_flags():
    code, clamped, zero = choose_tc(((4, 100e-6), (16, 50e-6), (28, 80e-6)))
    assert (code, clamped) == (16, True) and math.isnan(zero)


def test_slope_interpolation_and_extension():
    slopes = ((4, -300e-6), (16, -100e-6), (28, 500e-6))
    assert slope_at(slopes, 10) == pytest.approx(-200e-6)
    assert slope_at(slopes, 22) == pytest.approx(200e-6)
    assert slope_at(slopes, 0) == pytest.approx(-300e-6 - 4 * 200e-6 / 12)
    assert slope_at(slopes, 31) == pytest.approx(500e-6 + 3 * 600e-6 / 12)


# --- the record as a state machine -----------------------------------------

def full_record(order, z=13.3, k=40e-6):
    return trim_curves(Curves(z, k), order)


@pytest.mark.parametrize("order", ["A", "B"])
def test_each_partial_record_asks_for_the_next_reading(order):
    codes, rows = full_record(order)
    for n, row in enumerate(rows):
        assert next_step(rows[:n], order) == Request(row.insertion, row.temp_c, 1.8, row.tc, row.mag)
    assert next_step(rows, order) == codes


def test_the_first_readings_of_each_order():
    assert next_step([], "A") == Request(1, 25.0, 1.8, 4, 32)
    assert next_step([], "B") == Request(1, 85.0, 1.8, 4, 32)
    _, rows = full_record("A")
    assert [(r.insertion, r.temp_c, r.tc) for r in rows[:6]] == [
        (1, 25.0, 4), (1, 25.0, 16), (1, 25.0, 28), (2, 85.0, 4), (2, 85.0, 16), (2, 85.0, 28)]
    assert next_step(rows[:6], "A") == Request(3, 25.0, 1.8, 13, 32)
    _, rows = full_record("B")
    assert [(r.insertion, r.temp_c) for r in rows[:6]] == [(1, 85.0)] * 3 + [(2, 25.0)] * 3
    assert next_step(rows[:6], "B") == Request(2, 25.0, 1.8, 13, 32)


def test_a_reading_already_taken_in_the_same_insertion_is_used_again():
    # TC code 16 is one of the three TC codes: order B's 25 C insertion has
    # read TC 16, MAG 32 already and goes on to MAG 16 or 48; order A's third
    # insertion reads it anew
    curves = Curves(16.0, 40e-6, i0=19.0e-6)       # below 20 uA at MAG 32: up
    _, rows_b = trim_curves(curves, "B")
    assert next_step(rows_b[:6], "B") == Request(2, 25.0, 1.8, 16, 48)
    _, rows_a = trim_curves(curves, "A")
    assert next_step(rows_a[:6], "A") == Request(3, 25.0, 1.8, 16, 32)
    assert len(rows_a) == len(rows_b) + 1


def replace(row, **changes):
    fields = {name: getattr(row, name) for name in
              ("die", "insertion", "temp_c", "vdd", "tc", "mag", "current_a", "line")}
    fields.update(changes)
    return Row(**fields)


def renumber(rows):
    return [replace(r, line=n + 2) for n, r in enumerate(rows)]


_, _ROWS_A = full_record("A")

BAD_RECORDS = {
    "unrequested": (renumber([replace(_ROWS_A[0], tc=5)]), "line 2: reading insertion=1 tc=5 mag=32 was not asked for"),
    "missing": (renumber([_ROWS_A[0], _ROWS_A[2]]), "line 3: reading insertion=1 tc=28 mag=32 comes before the missing reading insertion=1 tc=16"),
    "duplicate": (renumber([_ROWS_A[0], _ROWS_A[0]]), "line 3: duplicate of line 2"),
    "nan": (renumber([replace(_ROWS_A[0], current_a=math.nan)]), "line 2: current_a is not finite"),
    "inf": (renumber(_ROWS_A[:3] + [replace(_ROWS_A[3], current_a=math.inf)]), "line 5: current_a is not finite"),
    "low": (renumber(_ROWS_A[:1] + [replace(_ROWS_A[1], current_a=9.99e-6)]), "line 3: current 9.99e-06 A outside 10..30 uA"),
    "high": (renumber([replace(_ROWS_A[0], current_a=30.01e-6)]), "line 2: current 3.001e-05 A outside 10..30 uA"),
    "vdd": (renumber([replace(_ROWS_A[0], vdd=1.62)]), "line 2: vdd 1.62 V, the trim reads at 1.8 V"),
    "temperature": (renumber(_ROWS_A[:3] + [replace(_ROWS_A[3], temp_c=25.0)]), "line 5: temperature 25 C, insertion 2 reads at 85 C"),
    "mixed": (renumber(_ROWS_A[:2] + [replace(_ROWS_A[2], die="other")]), "line 4: die 'other' differs from the record's die 'syn' (mixed dies)"),
    "after the end": (renumber(_ROWS_A + [replace(_ROWS_A[-1], mag=_ROWS_A[-1].mag + 1)]), "after the trim ended"),
    "skipped insertion": (renumber(_ROWS_A[:3] + _ROWS_A[6:7]), "line 5: reading insertion=3 tc=13 mag=32 was not asked for; the procedure asked for insertion=2 tc=4 mag=32"),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_a_bad_record_stops_naming_its_line(case):
    rows, message = BAD_RECORDS[case]
    with pytest.raises(RecordError) as error:
        next_step(rows, "A")
    assert message in str(error.value)


def test_an_unknown_order_is_refused():
    with pytest.raises(ValueError, match="order must be A or B"):
        next_step([], "C")


# --- the record file ---------------------------------------------------------

def test_record_file_round_trip(tmp_path):
    codes, rows = full_record("B")
    path = tmp_path / "record.csv"
    write_record(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(HEADER) and len(lines) == len(rows) + 1
    again = read_record(path)
    assert [(r.insertion, r.temp_c, r.tc, r.mag, r.line) for r in again] == \
        [(r.insertion, r.temp_c, r.tc, r.mag, r.line) for r in rows]
    for a, b in zip(again, rows):
        assert a.current_a == pytest.approx(b.current_a, rel=1e-9)
    kept, codes = next_step(again, "B"), next_step(rows, "B")
    assert (kept.tc, kept.mag, kept.tc_clamped) == (codes.tc, codes.mag, codes.tc_clamped)


def test_a_header_alone_is_the_start_of_a_die():
    assert parse_record(",".join(HEADER) + "\n") == []


GARBLED = {
    "empty": ("", "empty record"),
    "blank": ("\n  \n", "empty record"),
    "missing column": ("die,insertion,temp_c,vdd,tc,mag\n", "line 1: header lacks column current_a"),
    "other header": ("die,insertion,temp_c,vdd,mag,tc,current_a\n", "line 1: header has its columns out of order"),
    "short line": (",".join(HEADER) + "\nd1,1,25,1.8,4,32\n", "line 2: 6 fields, expected 7"),
    "not a number": (",".join(HEADER) + "\nd1,1,25,1.8,4,32,2e-5\nd1,1,25,1.8,16,32,2.0e-5x\n",
                     "line 3: current_a '2.0e-5x' is not a number"),
    "not an integer": (",".join(HEADER) + "\nd1,1,25,1.8,4.5,32,2e-5\n", "line 2: tc '4.5' is not an integer"),
    "no die": (",".join(HEADER) + "\n,1,25,1.8,4,32,2e-5\n", "line 2: no die name"),
    "code range": (",".join(HEADER) + "\nd1,1,25,1.8,4,64,2e-5\n", "line 2: code tc=4 mag=64 outside"),
    "blank line inside": (",".join(HEADER) + "\nd1,1,25,1.8,4,32,2e-5\n\nd1,1,25,1.8,16,32,2e-5\n", "line 3: 1 fields"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_record_fails(case):
    text, message = GARBLED[case]
    with pytest.raises(RecordError) as error:
        parse_record(text)
    assert message in str(error.value)


def test_a_binary_file_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_bytes(b"\xff\xfe\x00garbage\x81")
    with pytest.raises(RecordError, match="not text"):
        read_record(path)


# --- the production command ------------------------------------------------

def trim_next(*args):
    return subprocess.run([sys.executable, "-m", "trim", "next", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def write_rows(path, rows):
    path.write_text("\n".join([",".join(HEADER)] + [format_row(r) for r in rows]) + "\n")


def walk_cli(order, record, codes_file, curves, *options):
    """The tester's loop on the production command: from an empty record,
    take each reading asked for from the stand-in curves and write it, until
    the command prints the codes (or 20 steps); no codes file until then.
    Returns the last run's result."""
    write_rows(record, [])
    rows = []
    for _ in range(20):
        result = trim_next("--order", order, record, "--codes", codes_file, *options)
        assert result.returncode == 0 and result.stderr == ""
        if not result.stdout.startswith("read "):
            return result
        assert not codes_file.exists()
        fields = dict(f.split("=") for f in result.stdout.split()[1:])
        request = Request(int(fields["insertion"]), float(fields["temp_c"]), float(fields["vdd"]),
                          int(fields["tc"]), int(fields["mag"]))
        rows.append(Row("die7", request.insertion, request.temp_c, request.vdd, request.tc,
                        request.mag, curves.read(request)))
        write_rows(record, rows)
    return result


@pytest.mark.parametrize("order", ["A", "B"])
def test_cli_walks_a_die_to_its_codes(tmp_path, order):
    curves = Curves(13.3, -40e-6, i0=19.3e-6)
    record, codes_file = tmp_path / "record.csv", tmp_path / "codes.txt"
    result = walk_cli(order, record, codes_file, curves)
    expected = curves.nearest_mag(13)
    assert result.stdout.splitlines() == ["tc_code = 13", f"mag_code = {expected}", "tc_clamped = 0"]
    written = codes_file.read_text().splitlines()
    assert written[:4] == ["die = die7", "tc_code = 13", f"mag_code = {expected}", "tc_clamped = 0"]


def test_cli_prints_the_next_reading(tmp_path):
    _, rows = full_record("A")
    record = tmp_path / "record.csv"
    write_rows(record, rows[:6])
    result = trim_next("--order", "A", record)
    assert (result.returncode, result.stdout, result.stderr) == \
        (0, "read insertion=3 temp_c=25 vdd=1.8 tc=13 mag=32\n", "")


@pytest.mark.parametrize("case", ["unrequested", "missing", "duplicate", "nan", "low", "vdd", "mixed"])
def test_cli_stops_on_a_bad_record_and_writes_no_codes(tmp_path, case):
    rows, message = BAD_RECORDS[case]
    record, codes_file = tmp_path / "record.csv", tmp_path / "codes.txt"
    write_rows(record, rows)
    result = trim_next("--order", "A", record, "--codes", codes_file)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("error: ") and result.stderr.count("\n") == 1
    assert message in result.stderr
    assert not codes_file.exists()


@pytest.mark.parametrize("case", ["empty", "short line", "missing column"])
def test_cli_stops_on_a_garbled_record_and_writes_no_codes(tmp_path, case):
    text, message = GARBLED[case]
    record, codes_file = tmp_path / "record.csv", tmp_path / "codes.txt"
    record.write_text(text)
    result = trim_next("--order", "B", record, "--codes", codes_file)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert not codes_file.exists()


def test_cli_stops_on_a_missing_record(tmp_path):
    result = trim_next("--order", "A", tmp_path / "none.csv")
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_codes_lines():
    codes = Codes(7, 40, True, -1.0, ((4, 1e-4), (16, 2e-4), (28, 3e-4)), 20e-6)
    assert codes.lines() == ["tc_code = 7", "mag_code = 40", "tc_clamped = 1"]
