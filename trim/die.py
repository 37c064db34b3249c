"""A simulated die: the macro in ngspice, one run a reading.

A die is a corner and a seed: the header ($SIGNOFF_HEADER) and the netlist of
the leaf cells ($SIGNOFF_NETLIST) that signoff writes for it, with the macro's
top (spice/iref.spice), the bench fixture, the macro's instance and the
consumer models. Each reading is its own `ngspice -b` operating point with the
codes as source values and the temperature by `.temp` after the header; the
same header and netlist give the same mismatch draw.

Guards (design review R12), by count, never by time:
  - every reading: supply current less the four outputs >= 3 uA and each
    output >= 1 uA, else the bias did not start (DeadDie);
  - once a die, before its first reading: a transient with VDD ramped from
    0 V to the reading's supply in 10 us (EN high), 150 us long; the first
    operating point must agree with its final IOUT0 within 0.5%, else the
    operating point sits on another state (DeadDie);
  - an ngspice error line, a failed run, a missing or non-finite printed
    value, or an operating point that fell back to ngspice's transient op
    (DieError).
Each failure names the run's log. ngspice's output goes to that log in the
work folder, never to stdout.
"""

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .procedure import MAG_RANGE, TC_RANGE

ROOT = Path(__file__).resolve().parents[1]
BIAS_MIN_A = 3e-6          # supply current less the four outputs
OUTPUT_MIN_A = 1e-6        # each output
POWERUP_AGREE = 0.005      # first operating point against the power-up transient
RAMP_S, POWERUP_S, TSTEP_S = 10e-6, 150e-6, 0.1e-6
TIMEOUT_S = 600            # a guard against a hung process only

_ERROR = re.compile(r"\berror\b|transient op|aborted|timestep too small|singular matrix", re.I)
_VALUE = re.compile(r"^\s*([a-z0-9_#().]+)\s*=\s*(\S+)\s*$", re.I)
_READ = ["i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "i(vvdd)", "v(vbg)"]


class DieError(RuntimeError):
    """A run that gave no figure: an ngspice error, a failed or missing run."""


class DeadDie(DieError):
    """The circuit does not work: its bias did not start, or its operating
    point sits on another state than its power-up."""


@dataclass(frozen=True)
class Reading:
    """iout: the four output currents (A, sourced); isupply: A drawn from VDD;
    ivbg: A drawn from the bandgap, (vbg - v(VBG)) / rbg."""
    iout: tuple
    isupply: float
    ivbg: float


def _file(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise DieError(f"no {variable}: the die needs signoff's header and netlist")
    path = Path(value).resolve()
    if not path.is_file():
        raise DieError(f"{variable}: {path} is not a file")
    return path


def _number(value, variable):
    if value is None:
        value = os.environ.get(variable)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DieError(f"no {variable} (nor an argument): {value!r}") from None


class SimulatedDie:
    """One die. read() is public and cheap for benches' grids and sweeps;
    run() runs any deck of the die (its includes, then the caller's lines)."""

    def __init__(self, top=None, *, header=None, netlist=None, workdir=None,
                 vbg=None, rbg=None, name="die", timeout=TIMEOUT_S, ngspice="ngspice"):
        self.top = Path(top or ROOT / "spice" / "iref.spice").resolve()
        if not self.top.is_file():
            raise DieError(f"the macro's top {self.top} is not a file")
        self.header = _file(header, "SIGNOFF_HEADER")
        self.netlist = _file(netlist, "SIGNOFF_NETLIST")
        self.vbg = _number(vbg, "SIGNOFF_VBG")
        self.rbg = _number(rbg, "SIGNOFF_RBG")
        self.name = name
        self.timeout = timeout
        self.ngspice = ngspice
        base = workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim-die-")
        self.workdir = Path(base).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.stem = re.sub(r"[^A-Za-z0-9_.-]", "_", name)
        self.readings = 0
        self.powered = False

    @classmethod
    def from_env(cls, top=None):
        """The die of this signoff run: $SIGNOFF_HEADER, _NETLIST, _VBG, _RBG,
        work folder $SIGNOFF_DIR, named by $SIGNOFF_CORNER and $SIGNOFF_SEED."""
        corner = os.environ.get("SIGNOFF_CORNER", "die")
        seed = os.environ.get("SIGNOFF_SEED")
        return cls(top, name=f"{corner}-seed{seed}" if seed else corner)

    def includes(self, dut=True, consumers=True):
        files = [self.header, self.netlist, self.top, ROOT / "benches" / "fixture.spice"]
        files += [ROOT / "benches" / "dut.spice"] if dut else []
        files += [ROOT / "benches" / "consumers.spice"] if consumers else []
        return [f'.include "{f}"' for f in files]

    def run(self, name, body, dut=True, consumers=True):
        """Runs deck <name>.sp: a title, the includes, then body (lines; a
        `.control` line opens the control section, which run closes).
        Returns ({printed name: value}, log path); raises DieError."""
        deck, log = self.workdir / f"{name}.sp", self.workdir / f"{name}.log"
        lines = [f"* scout-iref simulated die {self.name}: {name}"]
        lines += self.includes(dut, consumers) + list(body)
        lines += [".endc"] if any(l.strip().lower() == ".control" for l in body) else []
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        try:
            with open(log, "w") as out:
                result = subprocess.run([self.ngspice, "-b", str(deck)], stdout=out,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                        cwd=self.workdir, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise DieError(f"{log}: ngspice did not end within {self.timeout} s") from None
        except OSError as e:
            raise DieError(f"{log}: cannot run ngspice ({e.strerror})") from None
        text = log.read_text(errors="replace")
        for line in text.splitlines():
            if _ERROR.search(line):
                raise DieError(f"{log}: ngspice: {line.strip()}")
        if result.returncode != 0:
            raise DieError(f"{log}: ngspice exited {result.returncode}")
        values = {}
        for line in text.splitlines():
            match = _VALUE.match(line)
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    pass
        return values, log

    @staticmethod
    def _take(values, names, log):
        missing = [n for n in names if n not in values]
        if missing:
            raise DieError(f"{log}: ngspice printed no {', '.join(missing)}")
        bad = [n for n in names if not math.isfinite(values[n])]
        if bad:
            raise DieError(f"{log}: {', '.join(bad)} not finite")
        return [values[n] for n in names]

    @staticmethod
    def _setup(temp_c, vdd, tc, mag, supply):
        return [f".param tc={tc} mag={mag}", f".param vdd={vdd:.6g}", f".temp {temp_c:.6g}",
                f"vvdd VDD 0 {supply}", "venctl ENCTL 0 1"]

    def _power_up(self, temp_c, vdd, tc, mag):
        """Final IOUT0 (A) of the power-up transient, and its log."""
        body = self._setup(temp_c, vdd, tc, mag, f"PWL(0 0 {RAMP_S:g} {{vdd}})") + [
            ".control", f"tran {TSTEP_S:g} {POWERUP_S:g}",
            "let iout0_end = vm0#branch[length(vm0#branch)-1]", "print iout0_end"]
        values, log = self.run(f"{self.stem}-powerup", body)
        return self._take(values, ["iout0_end"], log)[0], log

    def read(self, temp_c, vdd, tc, mag):
        """One operating point at temp_c (C), vdd (V) and the codes."""
        if not (TC_RANGE[0] <= tc <= TC_RANGE[1] and MAG_RANGE[0] <= mag <= MAG_RANGE[1]):
            raise ValueError(f"codes tc={tc} mag={mag} outside 0..31, 0..63")
        tc, mag = int(tc), int(mag)
        powerup = None if self.powered else self._power_up(temp_c, vdd, tc, mag)
        self.readings += 1
        body = self._setup(temp_c, vdd, tc, mag, "{vdd}") + [
            ".control", "op", "print " + " ".join(_READ)]
        values, log = self.run(f"{self.stem}-read{self.readings:04d}", body)
        *iout, ivdd, vpin = self._take(values, _READ, log)
        reading = Reading(tuple(iout), -ivdd, (self.vbg - vpin) / self.rbg)
        bias = reading.isupply - sum(reading.iout)
        if bias < BIAS_MIN_A or min(reading.iout) < OUTPUT_MIN_A:
            raise DeadDie(f"{log}: bias did not start: supply less outputs {bias:.3g} A "
                          f"(at least {BIAS_MIN_A:g}), outputs "
                          f"{', '.join(f'{i:.3g}' for i in reading.iout)} A (each at least {OUTPUT_MIN_A:g})")
        if powerup is not None:
            final, tlog = powerup
            if abs(reading.iout[0] - final) > POWERUP_AGREE * abs(final):
                raise DeadDie(f"{log}: operating point IOUT0 {reading.iout[0]:.6g} A disagrees with "
                              f"the power-up transient's {final:.6g} A ({tlog}) by more than "
                              f"{POWERUP_AGREE:.1%}: another state")
            self.powered = True
        return reading

    def read_many(self, points):
        """Readings at (temp_c, vdd, tc, mag) points, one after another."""
        return [self.read(*point) for point in points]

    def current(self, request):
        """The procedure's tester: IOUT0 (A) at a Request (the tester's 1.8 V,
        not the corner's own supply)."""
        return self.read(request.temp_c, request.vdd, request.tc, request.mag).iout[0]
