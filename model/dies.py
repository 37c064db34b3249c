"""Sampled dies of the model, and their production trim through a model tester.

A die is the corner's fitted nominal Params with process and mismatch drawn
(fixed seed; design review T3):
  process (die to die, the kit's statistics; model.kit): the nfet's threshold
    and Kn, the res_high_po body's sheet and the heads, shared by every
    resistor of the die;
  mismatch:
  - every unit segment of both strings, with the kit's res_high_po mismatch,
    head (6.3 %/sqrt(w)) and body (2.06 % um/sqrt(w l)) terms weighted by the
    unit's head share: the taps follow from the drawn units and their foot
    switches' shares;
  - R1's and the shunt's bodies and heads apart (the kit's two terms over
    their devices), so that each die's TC moves with its head share;
  - the triode's threshold and Kn, jointly (their covariance from mismatch
    runs of the same netlist: model.fit.mismatch);
  - the OTA's offset and each output's ratio to IOUT0 at -40, 25 and 85 C,
    jointly over the three temperatures (covariances from the same runs).
The tester reads IOUT0 as trim/ asks, with a reading noise (relative sigma,
from the output's .noise over the tester's bandwidth) and a temperature error
of up to +-1 C a insertion (uniform); trim/'s own procedure picks the codes.
A die passes when every output lies within 20 uA +-3% over the grid. The
procedure's target slope (trim.procedure, target_ppm) is 0 unless given: the
specification's procedure.
"""

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import kit
from model.equations import ModelError, Resistor, T0_C, solve
from trim.procedure import ORDERS, RecordError, TARGET_A, run_trim

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))
import gen_dac  # noqa: E402  (the strings' unit counts and sizes: the schematics' source)

MM_TEMPS = (-40.0, 25.0, 85.0)   # the temperatures of the offset's and ratios' draws
TEMP_ERROR_C = 1.0           # the tester's temperature error, +- (uniform)
LIMIT = 0.03                 # the specification: 20 uA +- 3%
PROCESS = (kit.PROCESS_VTH, kit.PROCESS_KN, kit.PROCESS_SHEET, kit.PROCESS_HEAD)


def _diag(*sds):
    return tuple(tuple(sd * sd if i == j else 0.0 for j in range(len(sds))) for i, sd in enumerate(sds))


@dataclass(frozen=True)
class Sigmas:
    """triode: covariance of (dVth in V, dln Kn) of the triode's mismatch;
    vos: covariance of the OTA's offset at MM_TEMPS (V^2); ratio: three
    covariances of outputs 1..3's relative ratio to IOUT0 at MM_TEMPS;
    r1, r_sh: (body, head) relative mismatch sigmas, all devices together;
    mag_unit, tc_unit: relative sigma of one string unit; process: sigmas of
    (Vth V, Kn rel., sheet rel., head rel.); reading: the tester's relative
    noise; measured: figures of the mismatch runs, for the record."""
    triode: tuple
    vos: tuple
    ratio: tuple
    r1: tuple
    r_sh: tuple
    mag_unit: float
    tc_unit: float
    process: tuple = PROCESS
    reading: float = 0.0
    measured: dict = field(default_factory=dict, compare=False)

    @classmethod
    def plain(cls, vth=0.0, kn=0.0, vos=0.0, ratio=0.0, r1=(0.0, 0.0), r_sh=(0.0, 0.0),
              mag_unit=0.0, tc_unit=0.0, process=(0.0, 0.0, 0.0, 0.0), reading=0.0):
        """Independent sigmas: the same at each temperature, fully correlated
        over temperature (vos, ratio), Vth and Kn apart."""
        full = lambda sd: tuple(tuple(sd * sd for _ in MM_TEMPS) for _ in MM_TEMPS)
        return cls(_diag(vth, kn), full(vos), (full(ratio),) * 3, r1, r_sh, mag_unit, tc_unit,
                   process, reading)

    def sd(self, name):
        """Standard deviations of a covariance field, one an entry."""
        c = getattr(self, name)
        cs = c if name != "ratio" else c[0]
        return tuple(math.sqrt(cs[i][i]) for i in range(len(cs)))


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


def _root(cov):
    """A with A A^T = cov (cov symmetric, positive semi-definite)."""
    w, v = np.linalg.eigh(np.asarray(cov, float))
    return v * np.sqrt(np.clip(w, 0.0, None))


def _at(v25, c1, c2, t):
    dt = t - T0_C
    return v25 + c1 * dt + c2 * dt * dt


def _quad(values):
    """(v25, a1, a2) of a quadratic through the values at MM_TEMPS."""
    dt = np.asarray(MM_TEMPS) - T0_C
    c = np.linalg.solve(np.vstack([np.ones(3), dt, dt * dt]).T, np.asarray(values, float))
    return float(c[0]), float(c[1]), float(c[2])


def draw(nominal, sigmas, strings, rng):
    """One die: nominal Params with its process and mismatch drawn from rng."""
    p_vth, p_kn, p_sheet, p_head = rng.standard_normal(4) * np.asarray(sigmas.process)
    dvth, dlnkn = _root(sigmas.triode) @ rng.standard_normal(2)
    mag_units = rng.normal(1.0, sigmas.mag_unit, strings.mag_total)
    tc_units = rng.normal(1.0, sigmas.tc_unit, strings.tc_total)
    rho = _taps(mag_units, strings.mag_taps, strings.mag_foot)
    k = _taps(tc_units, strings.tc_taps, strings.tc_foot)

    def resistor(r, s=(0.0, 0.0)):
        body = 1.0 + p_sheet + rng.normal(0.0, s[0])
        head = 1.0 + p_head + rng.normal(0.0, s[1])
        return Resistor(r.r25 * body, r.tc1, r.tc2, r.head * head)

    r1, r_sh = resistor(nominal.r1, sigmas.r1), resistor(nominal.r_sh, sigmas.r_sh)
    r_mag, r_tc = resistor(nominal.r_mag), resistor(nominal.r_tc)
    tri = nominal.triode
    triode = replace(tri, vth25=tri.vth25 + p_vth + dvth,
                     kn25=tri.kn25 * (1.0 + p_kn) * math.exp(dlnkn))
    vos_nom = [_at(nominal.vos25, nominal.vos_tc, nominal.vos_tc2, t) for t in MM_TEMPS]
    vos25, vos1, vos2 = _quad(np.asarray(vos_nom) + _root(sigmas.vos) @ rng.standard_normal(3))
    mirror, mirror_tc = [nominal.mirror[0]], [nominal.mirror_tc[0]]
    for j in (1, 2, 3):
        m, (c1, c2) = nominal.mirror[j], nominal.mirror_tc[j]
        nom = np.array([m * _at(1.0, c1, c2, t) for t in MM_TEMPS])
        m25, a1, a2 = _quad(nom * (1.0 + _root(sigmas.ratio[j - 1]) @ rng.standard_normal(3)))
        mirror.append(m25)
        mirror_tc.append((a1 / m25, a2 / m25))
    return replace(nominal, rho=rho, k=k, r1=r1, r_sh=r_sh, r_mag=r_mag, r_tc=r_tc, triode=triode,
                   vos25=vos25, vos_tc=vos1, vos_tc2=vos2, mirror=tuple(mirror),
                   mirror_tc=tuple(mirror_tc))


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


def box_tc_ppm(params, tc, mag, temps, vdds, t_ref=25.0):
    """The worst box TC over the supplies and the four outputs, ppm/C:
    (max - min) / (I(t_ref) * span) over temps, which must hold t_ref."""
    if t_ref not in temps or max(temps) <= min(temps):
        raise ValueError(f"temperatures {temps} must span a range and hold {t_ref:g} C")
    worst = 0.0
    for v in vdds:
        curves = list(zip(*(solve(params, t, v, tc, mag).iout for t in temps)))
        for c in curves:
            worst = max(worst, (max(c) - min(c)) / (c[list(temps).index(t_ref)] * (max(temps) - min(temps))))
    return 1e6 * worst


@dataclass(frozen=True)
class Outcome:
    error: float          # worst |I/20 uA - 1| after trim (inf: no trim)
    clamped: bool         # the TC code was clamped at an end
    tc: int
    mag: int
    box_ppm: float = math.nan   # worst box TC after trim, ppm/C (when asked)

    @property
    def passed(self):
        return self.error <= LIMIT


def trim_and_judge(params, tester, order, temps, vdds, *, target_ppm=0.0, box=False):
    """Trims one die through tester with trim/'s procedure (target_ppm its
    target slope), then judges it; box: its box TC too."""
    if order not in ORDERS:
        raise ValueError(f"unknown order {order!r}")
    try:
        codes, _ = run_trim(tester.current, order, target_ppm=target_ppm)
    except (RecordError, ModelError):
        return Outcome(math.inf, False, -1, -1)
    try:
        err = worst_error(params, codes.tc, codes.mag, temps, vdds)
        tc_box = box_tc_ppm(params, codes.tc, codes.mag, temps, vdds) if box else math.nan
    except ModelError:
        err, tc_box = math.inf, math.nan
    return Outcome(err, codes.tc_clamped, codes.tc, codes.mag, tc_box)


def population(nominal, sigmas, strings, n, seed, order, temps, vdds, tester_errors=True,
               *, target_ppm=0.0, box=False):
    """Outcomes of n dies drawn with seed; the same seed gives the same dies
    (and, with tester_errors, the same tester errors); target_ppm and box as
    trim_and_judge's."""
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(n):
        die = draw(nominal, sigmas, strings, rng)
        trng = np.random.default_rng(rng.integers(1 << 62))
        tester = ModelTester(die, trng, sigmas.reading if tester_errors else 0.0,
                             TEMP_ERROR_C if tester_errors else 0.0)
        out.append(trim_and_judge(die, tester, order, temps, vdds,
                                  target_ppm=target_ppm, box=box))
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
