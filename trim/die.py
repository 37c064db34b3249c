"""A simulated die: the macro in ngspice, one run a reading.

A die is a corner and a seed: the header ($SIGNOFF_HEADER) and the netlist of
the leaf cells ($SIGNOFF_NETLIST) that signoff writes for it, with the macro's
top (spice/iref.spice; none where that netlist is the whole macro extracted
flat, as signoff/macro.toml gives it), the bench fixture, the macro's instance and the
consumer models. The macro's netlist takes seconds to expand (thousands of
string segments) and an operating point about a second, so a die keeps one
ngspice session (pipe mode): the netlist is parsed once, and each reading sets
the supply and the code bits by `alter`, the temperature by `option temp`, and
solves an operating point. One session is one mismatch draw: the same header and
netlist give the same die. The session reads the netlist without its
capacitors (dc_netlist), which change no operating point. Transients and
other decks are runs of their own, on the whole netlist.

Guards (design review R12), by count, never by time:
  - every reading: supply current less the four outputs >= 3 uA, and at
    RANGE low each output >= 1 uA, else the bias did not start (DeadDie);
    at RANGE high (a die already powered up at RANGE low) an output that
    is off is the range's failure, measured as its current, not a dead die;
  - once a die, before its first reading: a transient with VDD ramped from
    0 V to the reading's supply in 10 us (EN high; VBG rising with VDD
    behind its rbg, as the fixture's bandgap does, never at vbg while VDD
    is 0: the design review's T7), 80 us long; the first
    operating point must agree with its final IOUT0 within 0.5%, else the
    operating point sits on another state (DeadDie);
  - an ngspice error line, a failed run, a failed source stepping, a
    missing or non-finite printed value, or an operating point that fell
    back to ngspice's transient op (DieError).
Each failure names the run's log. ngspice's output goes to that log in the
work folder, never to stdout.
"""

import atexit
import math
import os
import queue
import re
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

from .procedure import MAG_RANGE, TC_RANGE

ROOT = Path(__file__).resolve().parents[1]
BIAS_MIN_A = 3e-6          # supply current less the four outputs
OUTPUT_MIN_A = 1e-6        # each output
POWERUP_AGREE = 0.005      # first operating point against the power-up transient
RAMP_S, POWERUP_S, TSTEP_S = 10e-6, 80e-6, 1e-6   # start-up took 21 us at most (ss_cold, the startup bench and the whole-core transient)
TIMEOUT_S = 1800           # a guard against a hung process only (the longest run, a startup
                           # transient with every leaf extracted, takes about 4 minutes alone)

_ERROR = re.compile(r"\berror\b|transient op|aborted|timestep too small|singular matrix|"
                    r"source stepping failed", re.I)
_VALUE = re.compile(r"^\s*([a-z0-9_#().]+)\s*=\s*(\S+)\s*$", re.I)
_READ = ["i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "i(vvdd)", "v(vbg)"]


def dc_netlist(source, target):
    """Writes a copy of netlist `source` to `target` without its capacitor
    elements (element lines whose name begins with C, and their continuation
    lines), for decks of operating points and DC sweeps only; returns how
    many it left out. A capacitor carries no current at DC, so every operating point
    is the same without them; an extracted netlist's thousands of coupling
    capacitors only add entries to the matrix, and its factorisation took
    about ten times as long with them (docs/failures.md). Subcircuit
    capacitors such as the kit's MIM devices are X instances and stay."""
    try:
        lines = Path(source).read_text().splitlines(keepends=True)
    except OSError as e:
        raise DieError(f"cannot read the netlist {source} ({e.strerror})") from None
    kept, dropped, skipping = [], 0, False
    for line in lines:
        head = line.lstrip()
        if head.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = head[:1] in ("c", "C")
        if skipping:
            dropped += 1
        else:
            kept.append(line)
    Path(target).write_text("".join(kept))
    return dropped


def code_bits(tc, mag):
    """The fixture's bit sources and their values (0 or 1) for the codes."""
    bits = {f"vtcb{k}": (tc >> k) & 1 for k in range(5)}
    bits.update({f"vmgb{k}": (mag >> k) & 1 for k in range(6)})
    return bits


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


def _errors(text, log):
    for line in text.splitlines():
        if _ERROR.search(line):
            raise DieError(f"{log}: ngspice: {line.strip()}")


def _values(text):
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


class Session:
    """One ngspice process in pipe mode holding a deck: commands go in on its
    standard input, each answered up to an echoed marker; everything it says
    goes to the log. An error word in an answer, an ended process or an
    answer that never comes (the hang guard, timeout seconds) is a DieError."""

    def __init__(self, deck, log, timeout, ngspice):
        self.log_path, self.timeout, self.count = log, timeout, 0
        self.log = open(log, "w")
        try:
            self.process = subprocess.Popen([ngspice, "-p", str(deck)], stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            cwd=deck.parent, text=True, errors="replace")
        except OSError as e:
            raise DieError(f"{log}: cannot run ngspice ({e.strerror})") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._listen, daemon=True).start()
        atexit.register(self.close)
        self.command([])          # the deck is parsed: any error shows here

    def _listen(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Sends lines, returns what ngspice answered to them."""
        self.count += 1
        marker = f"@@scout-iref-{self.count}@@"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise DieError(f"{self.log_path}: ngspice ended") from None
        answer = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                raise DieError(f"{self.log_path}: ngspice gave no answer within {self.timeout} s") from None
            if line is None:
                raise DieError(f"{self.log_path}: ngspice ended")
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line)
        self.log.flush()
        text = "".join(answer)
        _errors(text, self.log_path)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


class SimulatedDie:
    """One die. read() is public and cheap for benches' grids and sweeps;
    run() runs any deck of the die (its includes, then the caller's lines)."""

    def __init__(self, top=None, *, header=None, netlist=None, workdir=None,
                 vbg=None, rbg=None, name="die", timeout=TIMEOUT_S, ngspice="ngspice"):
        # top=False: the netlist is the whole macro (subcircuit iref) itself
        self.top = None if top is False else Path(top or ROOT / "spice" / "iref.spice").resolve()
        if self.top is not None and not self.top.is_file():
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
        self.session = None
        self._dc_cells = None

    @classmethod
    def from_env(cls, top=None):
        """The die of this signoff run: $SIGNOFF_HEADER, _NETLIST, _VBG, _RBG,
        work folder $SIGNOFF_DIR, named by $SIGNOFF_CORNER and $SIGNOFF_SEED."""
        corner = os.environ.get("SIGNOFF_CORNER", "die")
        seed = os.environ.get("SIGNOFF_SEED")
        return cls(top, name=f"{corner}-seed{seed}" if seed else corner)

    def includes(self, dut=True, consumers=True, netlist=None):
        files = [self.header, netlist or self.netlist] + ([self.top] if self.top else [])
        files += [ROOT / "benches" / "fixture.spice"]
        files += [ROOT / "benches" / "dut.spice"] if dut else []
        files += [ROOT / "benches" / "consumers.spice"] if consumers else []
        return [f'.include "{f}"' for f in files]

    def dc_cells(self):
        """The netlist without its capacitors (dc_netlist), written into the
        work folder once a die (never a file left there by another run): for
        decks that solve only operating points."""
        if self._dc_cells is None:
            path = self.workdir / f"{self.stem}-dc-cells.spice"
            dc_netlist(self.netlist, path)
            self._dc_cells = path
        return self._dc_cells

    def run(self, name, body, dut=True, consumers=True, dc=False):
        """Runs deck <name>.sp: a title, the includes, then body (lines; a
        `.control` line opens the control section, which run closes). dc=True
        reads the netlist without its capacitors: only for a deck of
        operating points and DC sweeps, where they carry no current.
        Returns ({printed name: value}, log path); raises DieError."""
        deck, log = self.workdir / f"{name}.sp", self.workdir / f"{name}.log"
        lines = [f"* scout-iref simulated die {self.name}: {name}"]
        lines += self.includes(dut, consumers, self.dc_cells() if dc else None) + list(body)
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
        _errors(text, log)
        if result.returncode != 0:
            raise DieError(f"{log}: ngspice exited {result.returncode}")
        return _values(text), log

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
    def setup(temp_c, vdd, tc, mag, supply="{vdd}", enable="1", rng="0"):
        """A deck's first lines after the includes: the codes, the supply
        source (DC at vdd, or a waveform), the enable request (1, or a
        waveform) and the range request (0 = 20 uA, 1 = 5 uA an output, or a
        waveform), at temp_c."""
        return [f".param tc={tc} mag={mag}", f".param vdd={vdd:.6g}", f".temp {temp_c:.6g}",
                f"vvdd VDD 0 {supply}", f"venctl ENCTL 0 {enable}", f"vrngctl RNGCTL 0 {rng}"]

    def _power_up(self, temp_c, vdd, tc, mag):
        """Final IOUT0 (A) of the power-up transient (RANGE low), and its log. The
        fixture's bandgap rises with VDD (benches/fixture.spice): the
        transient's operating point at t = 0, VDD at 0 V, has VBG at 0 V."""
        body = self.setup(temp_c, vdd, tc, mag, f"PWL(0 0 {RAMP_S:g} {{vdd}})") + [
            ".control", f"tran {TSTEP_S:g} {POWERUP_S:g}",
            "let iout0_end = vm0#branch[length(vm0#branch)-1]", "print iout0_end"]
        values, log = self.run(f"{self.stem}-powerup", body)
        return self._take(values, ["iout0_end"], log)[0], log

    def _session(self):
        """The die's ngspice session, started at the first reading."""
        if self.session is None:
            deck = self.workdir / f"{self.stem}-session.sp"
            lines = [f"* scout-iref simulated die {self.name}: session",
                     *self.includes(netlist=self.dc_cells()),
                     ".param tc=16 mag=32", ".option noopiter",
                     "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0", ".end"]
            deck.write_text("\n".join(lines) + "\n")
            self.session = Session(deck, self.workdir / f"{self.stem}-session.log",
                                   self.timeout, self.ngspice)
        return self.session

    @staticmethod
    def _check_codes(tc, mag):
        if not (TC_RANGE[0] <= tc <= TC_RANGE[1] and MAG_RANGE[0] <= mag <= MAG_RANGE[1]):
            raise ValueError(f"codes tc={tc} mag={mag} outside 0..31, 0..63")
        return int(tc), int(mag)

    def _set(self, vdd, tc, mag, rng=0):
        return [f"alter vvdd dc={vdd:.6g}", *(f"alter {name} dc={bit}" for name, bit in code_bits(tc, mag).items()),
                f"alter vrngctl dc={rng}"]

    @staticmethod
    def _check_range(rng):
        if rng not in (0, 1):
            raise ValueError(f"range {rng!r} is neither 0 (20 uA) nor 1 (5 uA)")
        return int(rng)

    def _reading(self, values, where, rng=0):
        """A Reading from the printed values, with the bias check (the
        outputs' part of it at RANGE low only)."""
        *iout, ivdd, vpin = self._take(values, _READ, where)
        reading = Reading(tuple(iout), -ivdd, (self.vbg - vpin) / self.rbg)
        bias = reading.isupply - sum(reading.iout)
        if bias < BIAS_MIN_A or (rng == 0 and min(reading.iout) < OUTPUT_MIN_A):
            raise DeadDie(f"{where}: bias did not start: supply less outputs {bias:.3g} A "
                          f"(at least {BIAS_MIN_A:g}), outputs "
                          f"{', '.join(f'{i:.3g}' for i in reading.iout)} A (each at least {OUTPUT_MIN_A:g})")
        return reading

    def _first(self, reading, powerup, where):
        """The first reading of a die must sit on its power-up state."""
        final, tlog = powerup
        if abs(reading.iout[0] - final) > POWERUP_AGREE * abs(final):
            raise DeadDie(f"{where}: operating point IOUT0 {reading.iout[0]:.6g} A disagrees with "
                          f"the power-up transient's {final:.6g} A ({tlog}) by more than "
                          f"{POWERUP_AGREE:.1%}: another state")
        self.powered = True

    def read(self, temp_c, vdd, tc, mag, rng=0):
        """One operating point at temp_c (C), vdd (V), the codes and the range
        (0: RANGE low, 20 uA an output; 1: RANGE high, 5 uA)."""
        return self.probe(temp_c, vdd, tc, mag, (), rng)[0]

    def probe(self, temp_c, vdd, tc, mag, vectors, rng=0):
        """As read, and the values of more vectors of the same operating point
        (names as ngspice prints them, e.g. v(xdut.xcore.mid)): (Reading,
        [value a vector]). The power-up guard runs at RANGE low, whatever rng."""
        tc, mag = self._check_codes(tc, mag)
        rng = self._check_range(rng)
        if not self.powered and rng != 0:
            # the die's first reading sits on its power-up state at RANGE low
            self.probe(temp_c, vdd, tc, mag, (), 0)
        powerup = None if self.powered else self._power_up(temp_c, vdd, tc, mag)
        session = self._session()
        self.readings += 1
        where = f"{session.log_path} (reading {self.readings})"
        names = [v.lower() for v in vectors]
        text = session.command([*self._set(vdd, tc, mag, rng), f"option temp={temp_c:.6g}", "op",
                                "print " + " ".join(_READ + names), "destroy all"])
        values = _values(text)
        reading = self._reading(values, where, rng)
        if powerup is not None:
            self._first(reading, powerup, where)
        return reading, self._take(values, names, where)

    def read_many(self, points):
        """Readings at (temp_c, vdd, tc, mag) or (temp_c, vdd, tc, mag, rng)
        points, one after another."""
        return [self.read(*point) for point in points]

    def current(self, request):
        """The procedure's tester: IOUT0 (A) at a Request (the tester's 1.8 V,
        not the corner's own supply)."""
        return self.read(request.temp_c, request.vdd, request.tc, request.mag).iout[0]
