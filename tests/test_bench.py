"""The benches' reading of ngspice's wrdata tables (benches/bench.py), on a
stand-in die whose run writes a known table."""

from pathlib import Path

import numpy as np
import pytest

from benches import bench
from trim.die import DieError


class TableDie:
    """Writes the given text where the deck's wrdata line would."""

    def __init__(self, workdir, text):
        self.workdir, self.text, self.decks = Path(workdir), text, []

    def run(self, name, body, dut=True, consumers=True, dc=False):
        self.decks.append((body, dut, consumers))
        path = body[-1].split()[1]
        Path(path).write_text(self.text)
        return {}, self.workdir / f"{name}.log"


def test_waves_splits_x_and_each_vector(tmp_path):
    # wrdata writes x before each vector: t, v(a), t, v(b)
    die = TableDie(tmp_path, "0 1.0 0 20e-6\n1e-6 1.5 1e-6 19e-6\n")
    t, a, b = bench.waves(die, "w", [".control", "tran 1u 1u"], ["v(a)", "i(b)"], consumers=False)
    assert t.tolist() == [0, 1e-6] and a.tolist() == [1.0, 1.5] and b.tolist() == [20e-6, 19e-6]
    assert die.decks[0][0][-1].startswith("wrdata ") and die.decks[0][2] is False


def test_complex_waves_builds_real_and_imaginary_parts(tmp_path):
    die = TableDie(tmp_path, "1 2 -3 1 0.5 0.25\n10 4 -5 10 1 0\n")
    f, b, c = bench.complex_waves(die, "ac", [".control"], ["b", "c"])
    assert f.tolist() == [1, 10]
    assert b.tolist() == [2 - 3j, 4 - 5j] and c.tolist() == [0.5 + 0.25j, 1 + 0j]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1.0 0 abc\n"], ids=["empty", "short", "garbled"])
def test_a_table_that_does_not_fit_fails(tmp_path, text):
    die = TableDie(tmp_path, text)
    with pytest.raises(DieError):
        bench.waves(die, "bad", [".control"], ["v(a)", "i(b)"])


def test_ramp_times_as_signoff_passes_them():
    from benches.startup import seconds
    assert seconds("1u") == pytest.approx(1e-6)
    assert seconds("100u") == pytest.approx(1e-4)
    assert seconds("2e-6") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        seconds("fast")


def test_trimmed_curve_names_are_distinct_and_signed():
    from benches.trimmed import curve_name
    from benches.bench import GRID_T
    names = [curve_name(t) for t in GRID_T]
    assert len(set(names)) == len(GRID_T)
    assert curve_name(-40) == "iout0_tm40_ua"
    assert curve_name(40) == "iout0_t40_ua"
    assert curve_name(-40) != curve_name(40)
