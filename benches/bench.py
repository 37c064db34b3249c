"""What the macro's command benches share: the die of this signoff run,
trimmed by the production procedure, and waveforms from its ngspice runs.

A bench prints its figures as `name = value` on stdout and nothing else
there (signoff reads stdout and stderr together). Two kinds of failure:
- the circuit did not do what is measured (a die whose bias never starts,
  a trim reading outside 10..30 uA, outputs that never settle, positive
  feedback): each figure that a row reads (the list given to main) is
  printed as nan, with the cause on a `circuit failure:` line, and the
  bench exits 0, so that its rows fail as the circuit's;
- the bench itself broke (an ngspice error, missing or garbled data): it
  prints `error: ...` and exits 1, so that signoff counts the check as
  unable to run, never as a figure.
"""

import os
import sys

import numpy as np

from benches.measure import CircuitFailure, MeasureError
from model.equations import ModelError
from model.fit import FitError
from model.noise import NoiseError
from trim.die import DeadDie, DieError, SimulatedDie
from trim.procedure import RecordError, trim_die

GRID_T = (-40, -20, 0, 25, 45, 65, 85)     # the specification's temperature grid, C
GRID_V = (1.62, 1.8, 1.98)                 # the specification's supply range, V
ORDER = "A"                                # production order A (25, 85, 25 C)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def corner():
    """The corner's own supply and temperature."""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def trimmed_die(top=None):
    """This run's die (corner and seed), trimmed: (die, codes). top as
    SimulatedDie's (False: the netlist is the whole macro)."""
    die = SimulatedDie.from_env(top)
    codes, _ = trim_die(die, ORDER)
    figure("tc_code", codes.tc)
    figure("mag_code", codes.mag)
    return die, codes


def _table(die, name, body, vectors, dut, consumers, dc=False):
    """Run a deck of the die (its includes, then body) that ends with
    `wrdata <name>.txt <vectors>`, and read back its table of numbers. dut and
    consumers say whether the fixture's macro instance and consumer loads are
    included, or the body brings its own; dc that the deck holds only DC
    analyses, run on the netlist without its capacitors (SimulatedDie.run)."""
    path = die.workdir / f"{name}.txt"
    path.unlink(missing_ok=True)
    die.run(name, body + [f"wrdata {path} {' '.join(vectors)}"], dut=dut, consumers=consumers,
            dc=dc)
    try:
        text = path.read_text()
        if not text.strip():
            raise DieError(f"{name}: the data file is empty")
        return np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise DieError(f"{name}: no data ({error})") from None


def waves(die, name, body, vectors, dut=True, consumers=True, dc=False):
    """x, then one real array a vector (ngspice writes x before every vector)."""
    data = _table(die, name, body, vectors, dut, consumers, dc)
    if data.shape[1] != 2 * len(vectors):
        raise DieError(f"{name}: {data.shape[1]} columns for {len(vectors)} vectors")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(len(vectors))]


def complex_waves(die, name, body, vectors, dut=True, consumers=True):
    """As waves, for an AC run: x, then one complex array a vector."""
    data = _table(die, name, body, vectors, dut, consumers)
    if data.shape[1] != 3 * len(vectors):
        raise DieError(f"{name}: {data.shape[1]} columns for {len(vectors)} complex vectors")
    return [data[:, 0]] + [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(vectors))]


def main(run, figures):
    """Run a bench body. A circuit failure prints each of the bench's figures
    as nan; a broken bench exits with an error."""
    try:
        run()
    except (CircuitFailure, DeadDie, RecordError) as failure:
        print(f"circuit failure: {failure}")
        for name in figures:
            print(f"{name} = nan")
    except (DieError, MeasureError, FitError, ModelError, NoiseError) as error:
        fail(str(error))
