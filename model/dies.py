"""Sampled dies of the model, and their production trim through a model tester.

A die is the fitted nominal Params with its mismatch drawn (fixed seed):
  - every unit segment of both strings, with the kit's res_high_po mismatch
    (SIGMA_RES_UM of a 1 um^2 segment, scaled by 1/sqrt(w l)): the taps
    follow from the drawn units (rho, k) and their foot switches' shares;
  - R1 and the shunt, the triode's threshold, the OTA's offset and each
    output's ratio to IOUT0, with the sigmas of Sigmas (from mismatch runs
    of the same netlist: model.fit.mismatch).
The tester reads IOUT0 as trim/ asks, with a reading noise (relative sigma,
from the output's .noise over the tester's bandwidth) and a temperature error
of up to +-1 C a insertion (uniform); trim/'s own procedure picks the codes.
A die passes when every output lies within 20 uA +-3% over the grid.
"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model.equations import ModelError, Resistor, solve
from trim.procedure import ORDERS, RecordError, TARGET_A, run_trim

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))
import gen_dac  # noqa: E402  (the strings' unit counts and sizes: the schematics' source)

SIGMA_RES_UM = 0.0206        # kit: res_high_po mismatch 2.06% um / sqrt(w l)
MAG_UNIT_WL = float(gen_dac.MAG_W) * float(gen_dac.MAG_L)   # magdac unit, um^2
TC_UNIT_WL = float(gen_dac.TC_W) * float(gen_dac.TC_L)      # tcdac unit, um^2
TEMP_ERROR_C = 1.0           # the tester's temperature error, +- (uniform)
LIMIT = 0.03                 # the specification: 20 uA +- 3%


@dataclass(frozen=True)
class Sigmas:
    """Relative sigmas of R1, the shunt, each output's ratio to IOUT0 (three:
    outputs 1..3); absolute sigmas of the triode's threshold and the OTA's
    offset (V); the tester's relative reading noise; the relative sigma of
    one unit segment of each string (the kit's coefficient by default)."""
    r1: float
    r_sh: float
    vth: float
    vos: float
    ratio: tuple
    reading: float = 0.0
    mag_unit: float = SIGMA_RES_UM / math.sqrt(MAG_UNIT_WL)
    tc_unit: float = SIGMA_RES_UM / math.sqrt(TC_UNIT_WL)


@dataclass(frozen=True)
class Strings:
    """Unit counts of both strings (from xschem/gen_dac.py) and the fitted
    foot switches' shares, in units."""
    mag_taps: tuple
    mag_total: int
    mag_foot: float
    tc_taps: tuple
    tc_total: int
    tc_foot: float


def string_units():
    """The strings' drawn unit counts: (units below each magdac tap by code,
    magdac's total, units below each tcdac tap by code, tcdac's total)."""
    mag_taps, mag_total = gen_dac.mag_taps()
    tc_taps = tuple(gen_dac.TC_BOT + c for c in range(gen_dac.TC_WIN + 1))
    return tuple(mag_taps), mag_total, tc_taps, gen_dac.TC_BOT + gen_dac.TC_WIN + gen_dac.TC_TOP


def _taps(units, taps, foot):
    """Tap ratios of a string of drawn unit values (foot first)."""
    below = np.concatenate([[0.0], np.cumsum(units)])
    total = below[-1] + foot
    return tuple(float((below[n] + foot) / total) for n in taps)


def draw(nominal, sigmas, strings, rng):
    """One die: nominal Params with its mismatch drawn from rng."""
    mag_units = rng.normal(1.0, sigmas.mag_unit, strings.mag_total)
    tc_units = rng.normal(1.0, sigmas.tc_unit, strings.tc_total)
    rho = _taps(mag_units, strings.mag_taps, strings.mag_foot)
    k = _taps(tc_units, strings.tc_taps, strings.tc_foot)

    def scaled(r, s):
        f = 1.0 + rng.normal(0.0, s)
        return Resistor(r.r25 * f, r.tc1, r.tc2, r.head * f)

    ratios = [1.0] + [1.0 + rng.normal(0.0, s) for s in sigmas.ratio]
    mirror = tuple(nominal.mirror[0] * r for r in ratios)
    triode = replace(nominal.triode, vth25=nominal.triode.vth25 + rng.normal(0.0, sigmas.vth))
    return replace(nominal, rho=rho, k=k, r1=scaled(nominal.r1, sigmas.r1),
                   r_sh=scaled(nominal.r_sh, sigmas.r_sh), triode=triode,
                   vos25=nominal.vos25 + rng.normal(0.0, sigmas.vos), mirror=mirror)


class ModelTester:
    """Reads IOUT0 of a model die as the procedure asks: the insertion's
    temperature error and the reading's noise come from rng (none when
    ideal)."""

    def __init__(self, params, rng, reading_sigma=0.0, temp_error_c=0.0):
        self.params, self.rng = params, rng
        self.sigma, self.terr = reading_sigma, temp_error_c
        self.offsets = {}

    def current(self, request):
        off = self.offsets.setdefault(request.insertion,
                                      self.rng.uniform(-self.terr, self.terr) if self.terr else 0.0)
        i = solve(self.params, request.temp_c + off, request.vdd, request.tc, request.mag).iout[0]
        return i * (1.0 + (self.rng.normal(0.0, self.sigma) if self.sigma else 0.0))


def worst_error(params, tc, mag, temps, vdds):
    """The largest |I / 20 uA - 1| over the grid and the four outputs."""
    return max(abs(i / TARGET_A - 1.0)
               for t in temps for v in vdds for i in solve(params, t, v, tc, mag).iout)


@dataclass(frozen=True)
class Outcome:
    error: float          # worst |I/20 uA - 1| after trim (inf: no trim)
    clamped: bool         # the TC code was clamped at an end
    tc: int
    mag: int

    @property
    def passed(self):
        return self.error <= LIMIT


def trim_and_judge(params, tester, order, temps, vdds):
    """Trims one die through tester with trim/'s procedure, then judges it."""
    if order not in ORDERS:
        raise ValueError(f"unknown order {order!r}")
    try:
        codes, _ = run_trim(tester.current, order)
    except (RecordError, ModelError):
        return Outcome(math.inf, False, -1, -1)
    try:
        err = worst_error(params, codes.tc, codes.mag, temps, vdds)
    except ModelError:
        err = math.inf
    return Outcome(err, codes.tc_clamped, codes.tc, codes.mag)


def population(nominal, sigmas, strings, n, seed, order, temps, vdds, tester_errors=True):
    """Outcomes of n dies drawn with seed; the same seed gives the same dies
    (and, with tester_errors, the same tester errors)."""
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(n):
        die = draw(nominal, sigmas, strings, rng)
        trng = np.random.default_rng(rng.integers(1 << 62))
        tester = ModelTester(die, trng, sigmas.reading if tester_errors else 0.0,
                             TEMP_ERROR_C if tester_errors else 0.0)
        out.append(trim_and_judge(die, tester, order, temps, vdds))
    return out


def summary(outcomes):
    """yield %, worst error %, % of dies lost with a clamped TC code."""
    n = len(outcomes)
    if n == 0:
        raise ValueError("no dies")
    passed = sum(o.passed for o in outcomes)
    lost_clamped = sum((not o.passed) and o.clamped for o in outcomes)
    worst = max(o.error for o in outcomes)
    return 100.0 * passed / n, 100.0 * worst, 100.0 * lost_clamped / n
