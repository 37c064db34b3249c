"""The production trim procedure, as a state machine on the tester's record.

TC first, magnitude second (the architecture, section Trim procedure):

  TC readings   IOUT0 at TC = 4, 16, 28, MAG = 32, 1.8 V, at 25 C and 85 C.
  TC choice     slope(c) = (I85(c) - I25(c)) / (60 K * I25(c)), per code c;
                slope is interpolated against code, piecewise linear through
                the three points (the end segments extended); the TC code is
                the nearest code to the zero of slope, clamped to 0..31 and
                flagged when clamped. With a target slope (target_ppm, ppm/C;
                default 0, the specification's procedure) the code is the
                nearest to where the interpolated slope equals the target.
  MAG search    at 25 C and the chosen TC: read MAG = 32, then step 16, 8, 4,
                2, 1 towards 20 uA (up when the last reading is below 20 uA,
                down otherwise); then read the neighbour on the side of 20 uA
                and keep whichever of the two codes reads nearer 20 uA.

Insertions (design review R5): order A is 25 C (kept), 85 C (sets TC), 25 C
(searches MAG); order B is 85 C (kept), then one 25 C insertion that takes the
TC readings, chooses TC and searches MAG. Within one insertion a code pair is
read once; a later need of the same reading uses the one taken.

The procedure is a generator that yields each Request and receives the
current read. next_step() replays a record through it: a record holding
exactly the readings asked for so far, in the order asked, is a valid partial
record and gives the next Request; a complete one gives the Codes. Any other
record raises RecordError naming its line. A record replays to the same
codes only with the same target.
"""

import math
from dataclasses import dataclass

TC_RANGE = (0, 31)
MAG_RANGE = (0, 63)
TC_PROBES = (4, 16, 28)      # TC codes read at both temperatures
TC_DEFAULT = 16
MAG_START = 32               # the MAG search starts here (also the default)
MAG_STEPS = (16, 8, 4, 2, 1)
TARGET_A = 20e-6             # the specification's output current
VDD_TRIM = 1.8               # the tester reads at 1.8 V
T_COLD, T_HOT = 25.0, 85.0
I_MIN_A, I_MAX_A = 10e-6, 30e-6   # a plausible reading of IOUT0
ORDERS = {"A": ((1, T_COLD), (2, T_HOT), (3, T_COLD)),
          "B": ((1, T_HOT), (2, T_COLD))}
_TOL = 1e-6                  # V and C: a record's text against the plan


class RecordError(ValueError):
    """A record that the procedure cannot continue from."""


@dataclass(frozen=True)
class Row:
    """One reading of the record; line is its line in the record file."""
    die: str
    insertion: int
    temp_c: float
    vdd: float
    tc: int
    mag: int
    current_a: float
    line: int = 0


@dataclass(frozen=True)
class Request:
    """The next reading the tester is to take."""
    insertion: int
    temp_c: float
    vdd: float
    tc: int
    mag: int

    def text(self):
        return (f"read insertion={self.insertion} temp_c={self.temp_c:g} "
                f"vdd={self.vdd:g} tc={self.tc} mag={self.mag}")


@dataclass(frozen=True)
class Codes:
    """The procedure's result.

    tc_zero is the interpolated code where the slope equals the target (its
    zero with the default target; nan when it has no such code);
    slopes holds (code, slope per K) at the three TC codes; current_a is the
    25 C reading at the kept codes."""
    tc: int
    mag: int
    tc_clamped: bool
    tc_zero: float
    slopes: tuple
    current_a: float

    def lines(self):
        return [f"tc_code = {self.tc}", f"mag_code = {self.mag}",
                f"tc_clamped = {int(self.tc_clamped)}"]


def slope_at(slopes, x):
    """Slope at code x, piecewise linear through (code, slope) points, the end
    segments extended beyond the outer points."""
    (x0, s0), (x1, s1), (x2, s2) = slopes
    (xa, sa), (xb, sb) = ((x0, s0), (x1, s1)) if x <= x1 else ((x1, s1), (x2, s2))
    return sa + (sb - sa) * (x - xa) / (xb - xa)


def check_target(target_ppm):
    """The target slope as a float in ppm/C; a non-number or non-finite
    value is a ValueError."""
    try:
        value = float(target_ppm)
    except (TypeError, ValueError):
        raise ValueError(f"target slope {target_ppm!r} is not a number (ppm/C)") from None
    if not math.isfinite(value):
        raise ValueError(f"target slope {target_ppm!r} is not finite (ppm/C)")
    return value


def choose_tc(slopes, target_ppm=0.0):
    """(code, clamped, zero) from the slopes at the three TC codes.

    The slopes less the target (target_ppm * 1e-6 per K) are searched for a
    zero. Each segment's line gives a zero if it falls on that segment's side
    of the middle code: z = xa - sa (xb - xa) / (sb - sa) (or the middle code
    itself when its slope is on the target). Of two, the one nearer the
    middle code is taken. code = round(z) clamped to 0..31; clamped is set when
    round(z) lies outside. With no zero at all the code of least |slope -
    target| is taken and flagged as clamped."""
    target = check_target(target_ppm) * 1e-6
    (x0, s0), (x1, s1), (x2, s2) = ((x, s - target) for x, s in slopes)
    shifted = ((x0, s0), (x1, s1), (x2, s2))
    zeros = [x1] if s1 == 0 else []
    if s0 != s1:
        z = x0 - s0 * (x1 - x0) / (s1 - s0)
        if z <= x1:
            zeros.append(z)
    if s1 != s2:
        z = x1 - s1 * (x2 - x1) / (s2 - s1)
        if z >= x1:
            zeros.append(z)
    lo, hi = TC_RANGE
    if not zeros:
        code = min(range(lo, hi + 1), key=lambda c: (abs(slope_at(shifted, c)), abs(c - x1)))
        return code, True, math.nan
    zero = min(zeros, key=lambda z: abs(z - x1))
    nearest = math.floor(zero + 0.5)
    code = min(max(nearest, lo), hi)
    return code, code != nearest, zero


def _read(book, insertion, temp_c, tc, mag):
    """A reading: taken once per insertion and code pair (generator)."""
    key = (insertion, tc, mag)
    if key not in book:
        book[key] = yield Request(insertion, temp_c, VDD_TRIM, tc, mag)
    return book[key]


def _tc_readings(book, insertion, temp_c):
    currents = {}
    for code in TC_PROBES:
        currents[code] = yield from _read(book, insertion, temp_c, code, MAG_START)
    return currents


def _search_mag(book, insertion, tc):
    code = MAG_START
    current = yield from _read(book, insertion, T_COLD, tc, code)
    for step in MAG_STEPS:
        code += step if current < TARGET_A else -step
        current = yield from _read(book, insertion, T_COLD, tc, code)
    neighbour = code + 1 if current < TARGET_A else code - 1
    if MAG_RANGE[0] <= neighbour <= MAG_RANGE[1]:
        other = yield from _read(book, insertion, T_COLD, tc, neighbour)
        if abs(other - TARGET_A) < abs(current - TARGET_A):
            return neighbour, other
    return code, current


def procedure(order, target_ppm=0.0):
    """The procedure as a generator: yields Requests, is sent currents (A),
    returns Codes. target_ppm: the 25..85 C slope that the TC choice aims at
    (ppm/C; 0 is the specification's procedure)."""
    if order not in ORDERS:
        raise ValueError(f"order must be A or B, not {order!r}")
    target_ppm = check_target(target_ppm)
    book = {}
    (first, t_first), (second, t_second) = ORDERS[order][:2]
    kept = yield from _tc_readings(book, first, t_first)
    other = yield from _tc_readings(book, second, t_second)
    cold, hot = (kept, other) if t_first == T_COLD else (other, kept)
    slopes = tuple((c, (hot[c] - cold[c]) / ((T_HOT - T_COLD) * cold[c])) for c in TC_PROBES)
    tc, clamped, zero = choose_tc(slopes, target_ppm)
    mag, current = yield from _search_mag(book, ORDERS[order][-1][0], tc)
    return Codes(tc, mag, clamped, zero, slopes, current)


def _tc_plan(order):
    """The TC readings in the order asked: (insertion, tc, mag) keys."""
    return [(ins, c, MAG_START) for ins, _ in ORDERS[order][:2] for c in TC_PROBES]


def _key_text(key):
    return "insertion={} tc={} mag={}".format(*key)


def _check_row(row, request, first, seen, order):
    where = f"line {row.line}"
    if row.die != first.die:
        raise RecordError(f"{where}: die {row.die!r} differs from the record's die {first.die!r} (mixed dies)")
    key = (row.insertion, row.tc, row.mag)
    if request is None:
        raise RecordError(f"{where}: reading {_key_text(key)} after the trim ended (not asked for)")
    if key in seen:
        raise RecordError(f"{where}: duplicate of line {seen[key]} ({_key_text(key)})")
    if not math.isfinite(row.current_a):
        raise RecordError(f"{where}: current_a is not finite ({row.current_a})")
    if not I_MIN_A <= row.current_a <= I_MAX_A:
        raise RecordError(f"{where}: current {row.current_a:.4g} A outside "
                          f"{I_MIN_A * 1e6:g}..{I_MAX_A * 1e6:g} uA (implausible reading)")
    if not math.isfinite(row.vdd) or abs(row.vdd - VDD_TRIM) > _TOL:
        raise RecordError(f"{where}: vdd {row.vdd:g} V, the trim reads at {VDD_TRIM:g} V")
    asked = (request.insertion, request.tc, request.mag)
    if key != asked:
        plan = _tc_plan(order)
        if key in plan and asked in plan and plan.index(key) > plan.index(asked):
            raise RecordError(f"{where}: reading {_key_text(key)} comes before the missing "
                              f"reading {_key_text(asked)}")
        raise RecordError(f"{where}: reading {_key_text(key)} was not asked for; "
                          f"the procedure asked for {_key_text(asked)}")
    if not math.isfinite(row.temp_c) or abs(row.temp_c - request.temp_c) > _TOL:
        raise RecordError(f"{where}: temperature {row.temp_c:g} C, insertion "
                          f"{request.insertion} reads at {request.temp_c:g} C")


def next_step(rows, order, target_ppm=0.0):
    """The next Request for a valid partial record, or the Codes for a
    complete one. rows: Row sequence in record order; target_ppm as
    procedure's. Raises RecordError."""
    plan = procedure(order, target_ppm)
    step = next(plan)
    seen = {}
    for row in rows:
        _check_row(row, step if isinstance(step, Request) else None, rows[0], seen, order)
        seen[(row.insertion, row.tc, row.mag)] = row.line
        try:
            step = plan.send(row.current_a)
        except StopIteration as end:
            step = end.value
    return step


def run_trim(read, order, die="die", *, target_ppm=0.0):
    """Trims one die through a tester: read(Request) -> IOUT0 in A; target_ppm
    as procedure's (default 0, the specification's procedure).

    Returns (Codes, rows); each reading is checked as a record line is, so an
    implausible reading raises RecordError."""
    rows = []
    while True:
        step = next_step(rows, order, target_ppm)
        if isinstance(step, Codes):
            return step, rows
        current = float(read(step))
        rows.append(Row(die, step.insertion, step.temp_c, step.vdd, step.tc, step.mag,
                        current, line=len(rows) + 2))


def trim_die(die, order, *, target_ppm=0.0):
    """(Codes, rows) of the procedure on a die that reads IOUT0 at a Request
    through die.current(request) (trim.die.SimulatedDie); target_ppm as
    procedure's (default 0, the specification's procedure)."""
    return run_trim(die.current, order, die.name, target_ppm=target_ppm)
