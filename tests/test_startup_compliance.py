"""Known answers for the start-up cases (peak current, settling from the
case's own event) and the compliance sweep's end check: benches/measure.py,
and the startup and compliance benches' own helpers on stand-in tables."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import compliance, measure as m, startup
from trim.die import SimulatedDie

BAND = (19.4e-6, 20.6e-6)
FINAL = 5e-6


def approach(t, t0, t_settle, start_a, final_a=20e-6):
    """From start_a at t0 towards final_a, within 1% of final_a at t_settle."""
    tau = (t_settle - t0) / math.log(abs(final_a - start_a) / (0.01 * final_a))
    return np.where(t < t0, start_a, final_a + (start_a - final_a) * np.exp(-(t - t0) / tau))


def late_vbg_case(t, t_en, t_vbg, t_settle, held_a=12e-6, spike_a=40e-6):
    """EN rises at t_en with a spike to spike_a (2 us), the slew boost then
    holds the output at held_a until VBG arrives at t_vbg; it settles at t_settle."""
    s = approach(t, t_vbg, t_settle, held_a)
    s = np.where(t < t_en, 0.0, s)
    return np.where((t >= t_en) & (t < t_en + 2e-6), spike_a, s)


# peak_a

def test_peak_known_answer_and_its_sign():
    t = np.linspace(0, 100e-6, 10001)
    s = late_vbg_case(t, 10e-6, 30e-6, 42e-6)
    assert m.peak_a([s]) == pytest.approx([40e-6])
    # a dip below zero is not a peak; a reading of the wrong sign is not its size
    dip = np.where(t < 5e-6, -60e-6, s)
    assert m.peak_a([dip]) == pytest.approx([40e-6])
    assert m.peak_a([-s]) == pytest.approx([0.0])


def test_peak_early_or_late_in_either_order():
    t = np.linspace(0, 100e-6, 1001)
    early = np.where(t < 10e-6, 31e-6, 20e-6)
    late = np.where(t > 90e-6, 26e-6, 20e-6)
    assert m.peak_a([early, late]) == pytest.approx([31e-6, 26e-6])
    assert m.peak_a([late, early]) == pytest.approx([26e-6, 31e-6])


@pytest.mark.parametrize("bad", [[], [np.array([])], [np.array([20e-6, np.nan])]],
                         ids=["none", "empty", "nan"])
def test_peak_refuses_missing_or_garbled_input(bad):
    with pytest.raises(m.MeasureError):
        m.peak_a(bad)


# startup_case

def test_late_vbg_settling_counts_from_vbg_not_from_en():
    # EN at 40 us, VBG at 60 us, settled at 72 us: 12 us from VBG (32 from EN)
    t = np.linspace(0, 200e-6, 40001)
    s = late_vbg_case(t, 40e-6, 60e-6, 72e-6)
    tstart, peaks = m.startup_case(t, [s] * 4, 40e-6, 60e-6, 200e-6, FINAL, BAND)
    assert tstart == pytest.approx(12e-6, abs=0.02e-6)
    assert peaks == pytest.approx([40e-6] * 4)


def test_case_sees_only_its_own_stretch():
    # an earlier case's 90 uA spike and slow tail lie before the stretch
    t = np.linspace(0, 200e-6, 40001)
    s = np.where(t < 20e-6, 90e-6, late_vbg_case(t, 40e-6, 60e-6, 72e-6))
    tstart, peaks = m.startup_case(t, [s], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    assert tstart == pytest.approx(12e-6, abs=0.02e-6) and peaks == pytest.approx([40e-6])
    # the ramp case: the stretch from 0 with VDD reaching 1.62 V at 0.9 us
    ramp = approach(t, 0.0, 30.9e-6, 0.0)
    tstart, _ = m.startup_case(t, [ramp], 0.0, 0.9e-6, 150e-6, FINAL, BAND)
    assert tstart == pytest.approx(30e-6, abs=0.02e-6)


def test_case_takes_the_slowest_output_in_either_order():
    t = np.linspace(0, 200e-6, 40001)
    fast = late_vbg_case(t, 40e-6, 60e-6, 70e-6, spike_a=35e-6)
    slow = late_vbg_case(t, 40e-6, 60e-6, 85e-6, spike_a=45e-6)
    a = m.startup_case(t, [fast, slow], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    b = m.startup_case(t, [slow, fast], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    assert a[0] == pytest.approx(25e-6, abs=0.02e-6) and b[0] == pytest.approx(a[0])
    assert a[1] == pytest.approx([35e-6, 45e-6]) and b[1] == pytest.approx([45e-6, 35e-6])


def test_case_that_settles_outside_the_band_fails_as_the_circuit():
    # held by the boost at 12 uA to the end: settled, but never regulated
    t = np.linspace(0, 200e-6, 4001)
    held = np.where(t < 40e-6, 0.0, 12e-6)
    with pytest.raises(m.CircuitFailure, match="ends at 12.000 uA"):
        m.startup_case(t, [held], 40e-6, 60e-6, 200e-6, FINAL, BAND)


def test_case_that_never_settles_fails_as_the_circuit():
    # still moving at the end: 21 uA over the last 2 us of a 5 us final stretch
    t = np.linspace(0, 200e-6, 4001)
    moving = np.where(t > 198e-6, 21e-6, 20e-6)
    with pytest.raises(m.CircuitFailure, match="still outside"):
        m.startup_case(t, [moving], 40e-6, 60e-6, 200e-6 + 1e-12, FINAL, BAND)


@pytest.mark.parametrize("start, event, end", [(40e-6, 30e-6, 200e-6), (40e-6, 200e-6, 200e-6),
                                               (40e-6, 197e-6, 200e-6)],
                         ids=["event-before", "event-at-end", "no-room-for-final"])
def test_case_refuses_an_event_outside_its_stretch(start, event, end):
    t = np.linspace(0, 200e-6, 4001)
    with pytest.raises(m.MeasureError):
        m.startup_case(t, [np.full(t.size, 20e-6)], start, event, end, FINAL, BAND)


def test_case_refuses_missing_or_garbled_input():
    t = np.linspace(0, 200e-6, 4001)
    flat = np.full(t.size, 20e-6)
    with pytest.raises(m.MeasureError):
        m.startup_case(t, [], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    with pytest.raises(m.MeasureError):
        m.startup_case(t, [flat[:-1]], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    with pytest.raises(m.MeasureError):
        m.startup_case(t, [np.where(t > 100e-6, np.nan, flat)], 40e-6, 60e-6, 200e-6, FINAL, BAND)
    with pytest.raises(m.MeasureError):
        m.startup_case([], [[]], 40e-6, 60e-6, 200e-6, FINAL, BAND)


def test_startup_bench_edges():
    # EN: high, low at 181 us, high at 211 us; each edge 1 ns
    assert startup.pwl([(0, 1), (181e-6, 0), (211e-6, 1)]) == \
        "0 1 0.000181 1 0.000181001 0 0.000211 0 0.000211001 1"


# compliance: the sweep ends at VDD - 0.5 V (design review T8)

def test_sweep_step_lands_on_the_top_at_every_supply():
    for vdd, count in ((1.62, 18), (1.8, 21), (1.98, 25)):
        step, points = compliance.sweep(0.3, vdd - 0.5, 0.05)
        assert points == count and step <= 0.05
        assert 0.3 + (points - 1) * step == pytest.approx(vdd - 0.5, abs=1e-12)


def test_check_sweep_known_good_short_and_missing():
    good = np.linspace(0.3, 1.12, 18)
    m.check_sweep(good, 0.3, 1.12)
    short = np.arange(17) * 0.05 + 0.3          # ngspice's `dc vo 0.3 1.12 0.05`: ends at 1.10
    with pytest.raises(m.MeasureError, match="the last is 1.1 V, not 1.12 V"):
        m.check_sweep(short, 0.3, 1.12)
    with pytest.raises(m.MeasureError, match="last"):
        m.check_sweep(good[:-1], 0.3, 1.12)
    with pytest.raises(m.MeasureError, match="the last"):
        m.check_sweep(np.append(good[:-1], 1.12 - 2e-6), 0.3, 1.12)
    with pytest.raises(m.MeasureError, match="no values"):
        m.check_sweep([], 0.3, 1.12)


def test_check_sweep_refuses_a_wrong_start_a_fall_or_garble():
    with pytest.raises(m.MeasureError, match="first"):
        m.check_sweep(np.linspace(0.35, 1.12, 17), 0.3, 1.12)
    with pytest.raises(m.MeasureError, match="not rising"):
        m.check_sweep(np.linspace(1.12, 0.3, 18), 0.3, 1.12)
    with pytest.raises(m.MeasureError, match="fewer than two"):
        m.check_sweep([1.12], 1.12, 1.12)
    with pytest.raises(m.MeasureError, match="not finite"):
        m.check_sweep([0.3, np.nan, 1.12], 0.3, 1.12)


class SweepDie:
    """A stand-in die at ss_cold: each compliance run writes the given sweep
    points (V) and a current of 20 uA at each, where the deck's wrdata would."""

    vbg = 1.2
    setup = staticmethod(SimulatedDie.setup)

    def __init__(self, points):
        self.points, self.decks = points, []

    def run(self, name, body, dut=True, consumers=True, dc=False):
        self.decks.append(body)
        self.dc = dc
        path = body[-1].split()[1]
        with open(path, "w") as out:
            out.writelines(f"{v:.8e} 2e-05\n" for v in self.points)
        return {}, path


def compliance_bench(tmp_path, monkeypatch, capsys, points):
    die = SweepDie(points)
    die.workdir = tmp_path
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setattr(compliance, "trimmed_die", lambda: (die, SimpleNamespace(tc=19, mag=50)))
    code = 0
    try:
        compliance.main(compliance.run, ["change_pct"])
    except SystemExit as stop:
        code = stop.code
    out = capsys.readouterr()
    return code, out.out, out.err, die


def test_compliance_bench_runs_to_vdd_less_half_a_volt(tmp_path, monkeypatch, capsys):
    code, out, err, die = compliance_bench(tmp_path, monkeypatch, capsys, np.linspace(0.3, 1.12, 18))
    lines = out.splitlines()
    assert code == 0 and err == ""
    assert sum(l.startswith("change_pct = 0") for l in lines) == 4
    assert sum(l.startswith("low_change_pct = 0") for l in lines) == 4
    # the second four sweeps run with RANGE high, the first four low
    assert [any(l.strip() == "vrngctl RNGCTL 0 1" for l in deck) for deck in die.decks] == [False] * 4 + [True] * 4
    assert all(any(line.startswith("dc vo") and " 0.3 1.12 0.0482352941176" in line for line in deck)
               for deck in die.decks)
    # a DC sweep: its decks read the netlist without its capacitors
    assert die.dc is True


@pytest.mark.parametrize("points", [np.arange(17) * 0.05 + 0.3, np.array([])], ids=["short", "missing"])
def test_compliance_bench_with_a_short_or_missing_sweep_is_a_bench_error(tmp_path, monkeypatch, capsys, points):
    code, out, err, _ = compliance_bench(tmp_path, monkeypatch, capsys, points)
    assert code == 1 and "change_pct" not in out and err.startswith("error: ")
