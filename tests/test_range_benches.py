"""The low-power range's figures in the benches that already trim their die:
the trimmed bench's low_error_pct (RANGE high over the grid) and the isupply
bench's supply currents and range_settle_us, on stand-in dies with known
answers."""

from types import SimpleNamespace

import numpy as np
import pytest

from benches import isupply, trimmed
from benches.bench import GRID_T, GRID_V
from trim.die import Reading, SimulatedDie


class GridDie:
    """A stand-in die for the trimmed bench: 20 uA an output with RANGE low,
    5 uA with RANGE high, except the points in `low_off` {(t, v, k): factor}."""

    def __init__(self, low_off):
        self.low_off, self.calls = low_off, []

    def read(self, t, v, tc, mag, rng=0):
        self.calls.append(rng)
        base = 20e-6 if rng == 0 else 5e-6
        iout = tuple(base * (self.low_off.get((t, v, k), 1.0) if rng else 1.0) for k in range(4))
        return Reading(iout, sum(iout) + 33e-6, 0.0)


def trimmed_bench(monkeypatch, capsys, die):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_SEED", "3")          # a mismatch sample: no untrimmed grid
    monkeypatch.setattr(trimmed, "trimmed_die", lambda: (die, SimpleNamespace(tc=19, mag=50)))
    trimmed.run()
    out = capsys.readouterr().out
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.splitlines()
            if l.startswith(("low_error_pct", "error_pct"))}


@pytest.mark.parametrize("first,second", [(1.035, 0.975), (0.975, 1.035)])
def test_trimmed_low_error_is_the_worst_against_5_ua(monkeypatch, capsys, first, second):
    # a -2.5% and a +3.5% point, in both orders over the grid: 3.5%, never
    # judged against 20 uA (that would read 75%) nor halved
    die = GridDie({(GRID_T[0], GRID_V[0], 0): first, (GRID_T[-1], GRID_V[-1], 3): second})
    figures = trimmed_bench(monkeypatch, capsys, die)
    assert figures["low_error_pct"] == pytest.approx(3.5)
    assert figures["error_pct"] == pytest.approx(0.0)
    assert die.calls.count(1) == len(GRID_T) * len(GRID_V)


def test_trimmed_low_error_of_a_dead_output_is_100_pct(monkeypatch, capsys):
    die = GridDie({(t, v, 2): 0.0 for t in GRID_T for v in GRID_V})
    assert trimmed_bench(monkeypatch, capsys, die)["low_error_pct"] == pytest.approx(100.0)


# isupply: one transient, RANGE rising at 200 us and falling at 300 us

def range_waves(tau_rise, tau_fall, step=1e-7):
    """Times and the bench's six vectors: each output 20 uA, then 5 uA with
    time constant tau_rise after RANGE rises, then 20 uA again with tau_fall;
    supply 33 uA beside the outputs with RANGE low, 30 uA with it high."""
    t = np.arange(0, isupply.STOP + step / 2, step)
    out = np.full_like(t, 20e-6)
    up = (t >= isupply.RISE) & (t < isupply.FALL)
    out[up] = 5e-6 + 15e-6 * np.exp(-(t[up] - isupply.RISE) / tau_rise)
    down = t >= isupply.FALL
    out[down] = 20e-6 - 15e-6 * np.exp(-(t[down] - isupply.FALL) / tau_fall)
    bias = np.where(up, 30e-6, 33e-6)
    ivdd = -(4 * out + bias)
    return [t, ivdd, out, out.copy(), out.copy(), out.copy(), np.full_like(t, 1.2)]


def isupply_bench(monkeypatch, capsys, vectors):
    die = SimpleNamespace(vbg=1.2, rbg=5000.0, setup=SimulatedDie.setup, decks=[])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(isupply, "trimmed_die", lambda: (die, SimpleNamespace(tc=19, mag=50)))

    def fake_waves(d, name, body, names):
        die.decks.append(body)
        if vectors is None:
            raise isupply.measure.MeasureError("no data")
        return vectors
    monkeypatch.setattr(isupply, "waves", fake_waves)
    code = 0
    try:
        isupply.main(isupply.run, ["isup_ua", "isup_low_ua", "range_settle_us"])
    except SystemExit as stop:
        code = stop.code
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return code, values, out.err, die


@pytest.mark.parametrize("tau_rise,tau_fall", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_isupply_range_settling_both_edges(monkeypatch, capsys, tau_rise, tau_fall):
    code, values, err, die = isupply_bench(monkeypatch, capsys, range_waves(tau_rise, tau_fall))
    assert code == 0 and err == ""
    # rising: 15 uA of error down to 1% of 5 uA takes tau ln 300; falling: down
    # to 1% of 20 uA takes tau ln 75; in the edges' order, at 0.1 us resolution
    rise, fall = values["range_settle_us"]
    assert rise == pytest.approx(tau_rise * np.log(300) * 1e6, abs=0.11)
    assert fall == pytest.approx(tau_fall * np.log(75) * 1e6, abs=0.11)
    assert values["isup_ua"] == [pytest.approx(33.0)]
    assert values["isup_low_ua"] == [pytest.approx(30.0)]
    assert values["iout_low_ua"] == [pytest.approx(5.0, rel=1e-6)] * 4
    # the deck drives RANGE with a waveform rising at 200 us and falling at 300 us
    rng = [l for l in die.decks[0] if l.startswith("vrngctl RNGCTL 0 pwl(")]
    assert len(rng) == 1 and "0.0002 0" in rng[0] and "0.0003 1" in rng[0]


def test_isupply_an_output_that_stays_at_20_ua_with_range_high_fails(monkeypatch, capsys):
    vectors = range_waves(1e-6, 1e-6)
    vectors[3] = np.full_like(vectors[0], 20e-6)     # IOUT1 ignores RANGE
    code, values, err, _ = isupply_bench(monkeypatch, capsys, vectors)
    # its band check fails (a circuit failure): every figure ends as nan
    assert code == 0 and err == ""
    assert np.isnan(values["range_settle_us"][-1]) and np.isnan(values["isup_low_ua"][-1])


def test_isupply_without_data_is_a_bench_error(monkeypatch, capsys):
    code, values, err, _ = isupply_bench(monkeypatch, capsys, None)
    assert code == 1 and err.startswith("error: ") and "isup_ua" not in values
