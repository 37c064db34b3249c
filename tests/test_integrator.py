"""Known answers for the integrator's figures (benches/integrator.py) and
the benches' own helpers: PSRR, band noise, output resistance, pin
capacitance, code-step settling, the instance's nodes and the pin table."""

import math

import numpy as np
import pytest

from benches import integrator as ig
from benches.measure import CircuitFailure, MeasureError


# psrr_db

def test_psrr_known_answer_and_factor_two():
    # 2 nA per volt on 20 uA: 1e-4 /V = -80 dB; twice the AC current is 6.02 dB more
    assert ig.psrr_db([2e-9], 20e-6)[0] == pytest.approx(-80.0)
    assert ig.psrr_db([4e-9], 20e-6)[0] == pytest.approx(-80.0 + 20 * math.log10(2))
    # the AC current's phase and sign do not matter, its size does
    assert ig.psrr_db([-2e-9j], 20e-6)[0] == pytest.approx(-80.0)
    # per volt: an AC amplitude of 0.5 V with the same current is 6 dB worse
    assert ig.psrr_db([2e-9], 20e-6, v_ac=0.5)[0] == pytest.approx(-80.0 + 20 * math.log10(2))


@pytest.mark.parametrize("i_ac,i_dc", [([], 20e-6), ([np.nan], 20e-6), ([1e-9], 0.0),
                                       ([1e-9], -20e-6), ([0.0], 20e-6)],
                         ids=["empty", "nan", "no_dc", "sunk_dc", "zero_ac"])
def test_psrr_refuses_garbled_input(i_ac, i_dc):
    with pytest.raises(MeasureError):
        ig.psrr_db(i_ac, i_dc)


def test_worst_is_the_largest_in_either_order():
    assert ig.worst_high([10, 100, 1000], [-80, -60, -70]) == (100, -60)
    assert ig.worst_high([1000, 100, 10], [-70, -60, -80]) == (100, -60)
    with pytest.raises(MeasureError):
        ig.worst_high([1, 2], [3])


def test_at_frequency_interpolates_in_log_f_and_refuses_outside():
    f = [10, 100, 1000]
    assert ig.at_frequency(f, [0, -20, -40], 100) == pytest.approx(-20)
    assert ig.at_frequency(f, [0, -20, -40], math.sqrt(10) * 10) == pytest.approx(-10)
    with pytest.raises(MeasureError):
        ig.at_frequency(f, [0, -20, -40], 5)
    with pytest.raises(MeasureError):
        ig.at_frequency([100, 10, 1000], [0, -20, -40], 50)


# band_rms

def test_white_and_flicker_noise_known_answers():
    f = np.logspace(1, 8, 71)
    white = np.full_like(f, 1e-12)
    # white: density * sqrt(bandwidth)
    assert ig.band_rms(f, white, 10, 1e6) == pytest.approx(1e-12 * math.sqrt(1e6 - 10), rel=1e-9)
    # 1/f: K / f in power, so K * ln(hi / lo); twice the density is twice the rms
    k = 1e-20
    flicker = np.sqrt(k / f)
    assert ig.band_rms(f, flicker, 10, 1e6) == pytest.approx(math.sqrt(k * math.log(1e5)), rel=1e-9)
    assert ig.band_rms(f, 2 * flicker, 10, 1e6) == pytest.approx(2 * math.sqrt(k * math.log(1e5)), rel=1e-9)
    # a band between the points
    assert ig.band_rms(f, white, 15, 150) == pytest.approx(1e-12 * math.sqrt(135), rel=1e-9)


@pytest.mark.parametrize("f,d,band", [([10], [1e-12], (10, 10)), ([10, 100], [1e-12, np.nan], (10, 100)),
                                      ([10, 100], [1e-12, -1e-12], (10, 100)),
                                      ([10, 100], [1e-12, 1e-12], (10, 1000)),
                                      ([10, 100], [1e-12], (10, 100))],
                         ids=["one_point", "nan", "negative", "band_outside", "unequal"])
def test_band_rms_refuses_garbled_input(f, d, band):
    with pytest.raises(MeasureError):
        ig.band_rms(f, d, *band)


# rout_ohm and capacitance_f

def test_rout_known_answer_and_sign():
    # 10 nA less sourced a volt more: 100 MOhm
    assert ig.rout_ohm(-1e-8 + 1e-12j) == pytest.approx(1e8)
    assert ig.rout_ohm(-2e-8) == pytest.approx(5e7)
    # a sourced current that rises with the voltage is no current source
    with pytest.raises(CircuitFailure):
        ig.rout_ohm(1e-8)
    with pytest.raises(MeasureError):
        ig.rout_ohm(complex(np.nan, 0))


def test_capacitance_known_answer_and_sign():
    w = 2 * math.pi * 1e6
    # a 10 fF pin takes j w C of current; its probe's branch current is the negative
    assert ig.capacitance_f(-1j * w * 10e-15, 1e6) == pytest.approx(10e-15)
    assert ig.capacitance_f(-1j * w * 20e-15 + 1e-9, 1e6) == pytest.approx(20e-15)
    assert ig.capacitance_f(-1j * w * 10e-15, 2e6) == pytest.approx(5e-15)
    with pytest.raises(MeasureError):
        ig.capacitance_f(1j * w * 10e-15, 1e6)
    with pytest.raises(MeasureError):
        ig.capacitance_f(-1j, 0.0)


# settle_s

def steps(t, t_up, t_down, low, high, tau):
    """low, exponentially to high from t_up, back to low from t_down."""
    up = high + (low - high) * np.exp(-(t - t_up) / tau)
    at_down = high + (low - high) * math.exp(-(t_down - t_up) / tau)
    down = low + (at_down - low) * np.exp(-(t - t_down) / tau)
    return np.where(t < t_up, low, np.where(t < t_down, up, down))


def test_settling_known_answer_both_directions():
    t = np.linspace(0, 55e-6, 55001)
    tau = 1e-6
    i = steps(t, 5e-6, 30e-6, 20e-6, 20.12e-6, tau)
    up, step_up = ig.settle_s(t, i, 5e-6, 30e-6, 2e-6)
    down, step_down = ig.settle_s(t, i, 30e-6, 55e-6, 2e-6)
    # within 10% of the step: tau ln 10
    assert up == pytest.approx(tau * math.log(10), abs=2e-9)
    assert down == pytest.approx(tau * math.log(10), abs=2e-9)
    assert step_up == pytest.approx(0.12e-6, rel=1e-4) and step_down == pytest.approx(-0.12e-6, rel=1e-4)
    # twice the time constant is twice the settling
    slow = steps(t, 5e-6, 30e-6, 20e-6, 20.12e-6, 2 * tau)
    assert ig.settle_s(t, slow, 5e-6, 30e-6, 2e-6)[0] == pytest.approx(2 * tau * math.log(10), abs=2e-9)


def test_settling_counts_a_late_glitch():
    t = np.linspace(0, 30e-6, 30001)
    i = np.where(t < 5e-6, 20e-6, 20.1e-6)
    glitch = np.where((t > 12e-6) & (t < 12.5e-6), 20.2e-6, i)
    assert ig.settle_s(t, i, 5e-6, 30e-6, 2e-6)[0] == pytest.approx(0.0, abs=2e-9)
    assert ig.settle_s(t, glitch, 5e-6, 30e-6, 2e-6)[0] == pytest.approx(7.5e-6, abs=2e-9)


def test_settling_failures():
    t = np.linspace(0, 30e-6, 3001)
    flat = np.full_like(t, 20e-6)
    with pytest.raises(CircuitFailure):
        ig.settle_s(t, flat, 5e-6, 30e-6, 2e-6)
    ringing = 20e-6 + np.where(t < 5e-6, 0, 0.1e-6 + 0.05e-6 * np.sin(2 * math.pi * t / 1e-6))
    with pytest.raises(CircuitFailure):
        ig.settle_s(t, ringing, 5e-6, 30e-6, 2e-6)
    with pytest.raises(MeasureError):
        ig.settle_s(t, flat[:-1], 5e-6, 30e-6, 2e-6)
    with pytest.raises(MeasureError):
        ig.settle_s(t, np.where(t > 20e-6, np.nan, flat), 5e-6, 30e-6, 2e-6)
    with pytest.raises(MeasureError):
        ig.settle_s(t, flat, 5e-6, 40e-6, 2e-6)


# the instance, the pin table and the benches' own helpers

def test_instance_reads_the_fixture():
    name, nodes, subckt = ig.instance()
    assert name.lower() == "xdut" and subckt == "iref"
    assert nodes[:4] == ["VDD", "0", "VBG", "EN"] and nodes[-4:] == list(ig.OUTPUTS)


@pytest.mark.parametrize("text", ["* nothing\n", "x1 a b c iref\nx2 a b iref\n", "+ a b\n",
                                  "xdut a b iref w=1\n"],
                         ids=["none", "two", "orphan_continuation", "parameter"])
def test_instance_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "dut.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ig.instance(path)
    with pytest.raises(MeasureError):
        ig.instance(tmp_path / "missing.spice")


def test_levels_and_a_missing_pin(capsys):
    lv = ig.levels(tc=0b10110, mag=0b100001)
    assert [lv[f"TC{k}"] for k in range(5)] == [0, 1, 1, 0, 1]
    assert [lv[f"MAG{k}"] for k in range(6)] == [1, 0, 0, 0, 0, 1]
    assert lv["EN"] == 1 and lv["RANGE"] == 0
    kept = ig.present(ig.DIGITAL, ["VDD", "EN", "TC4", "MAG0"])
    assert kept == ["EN", "TC4", "MAG0"]
    assert "no RANGE port" in capsys.readouterr().err


def test_pincap_moves_only_the_measured_pins():
    from benches.pincap import probed
    assert probed(["VDD", "EN", "TC4", "IOUT0"], ["EN", "TC4"]) == ["VDD", "P_EN", "P_TC4", "IOUT0"]


def test_code_step_changes_only_the_differing_bits():
    from benches.codestep import bit_waves
    # 31 -> 32 turns every bit
    assert sorted(bit_waves(31, 32, 5e-6, 30e-6)) == [f"vmgb{k}" for k in range(6)]
    one = bit_waves(32, 33, 5e-6, 30e-6)
    assert list(one) == ["vmgb0"]
    assert one["vmgb0"].split() == ["0", "0", "5e-06", "0", "5.001e-06", "1", "3e-05", "1", "3.0001e-05", "0"]


def test_enoff_worst_keeps_the_sign_in_either_order():
    from benches.enoff import worst_abs
    assert worst_abs([1e-12, -5e-12, 3e-12]) == -5e-12
    assert worst_abs([3e-12, -5e-12, 1e-12]) == -5e-12
    with pytest.raises(MeasureError):
        worst_abs([])


# the benches' reading of what ngspice printed, on a stand-in die

class PrintingDie:
    """Answers every deck with the given printed values; keeps the decks."""

    vbg, rbg = 1.2, 5e3

    def __init__(self, tmp_path, values):
        self.workdir, self.values, self.decks = tmp_path, values, []

    @staticmethod
    def setup(temp_c, vdd, tc, mag, supply="{vdd}", enable="1"):
        return [f".param tc={tc} mag={mag}", f"vvdd VDD 0 {supply}", f"venctl ENCTL 0 {enable}"]

    def run(self, name, body, dut=True, consumers=True, dc=False):
        self.decks.append((name, body, dut, consumers, dc))
        return dict(self.values), self.workdir / f"{name}.log"


def stand_in(monkeypatch, module, die, tc=15, mag=32):
    from types import SimpleNamespace
    monkeypatch.setattr(module, "trimmed_die", lambda: (die, SimpleNamespace(tc=tc, mag=mag)))
    monkeypatch.setattr(module, "corner", lambda: (1.8, 25.0))


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out.setdefault(name, []).append(float(value))
    return out


def test_rout_bench_reads_each_output(monkeypatch, capsys, tmp_path):
    from benches import rout
    values = {f"gre{k}": -1e-8 * (k + 1) for k in range(4)} | {f"gim{k}": -4e-13 for k in range(4)}
    die = PrintingDie(tmp_path, values)
    stand_in(monkeypatch, rout, die)
    rout.run()
    got = figures(capsys)
    assert got["rout_mohm"] == pytest.approx([100, 50, 100 / 3, 25], rel=1e-5)
    assert got["rout_least_mohm"] == pytest.approx([25])
    assert die.decks[0][3] is False          # the outputs on held sources, no consumers
    del values["gim2"]
    from trim.die import DieError
    with pytest.raises(DieError):
        rout.run()


def test_pincap_bench_reads_each_pin_and_moves_it_off_its_driver(monkeypatch, capsys, tmp_path):
    from benches import pincap
    w = 2 * math.pi * pincap.FREQ_HZ
    pins = [p for p in ig.DIGITAL if p in ig.instance()[1]]
    values = {f"cim_{p.lower()}": -w * 10e-15 * (n + 1) for n, p in enumerate(pins)}
    values |= {f"cre_{p.lower()}": 0.0 for p in pins}
    die = PrintingDie(tmp_path, values)
    stand_in(monkeypatch, pincap, die, tc=0b10000, mag=0b000001)
    pincap.run()
    got = figures(capsys)
    assert got["cin_en_ff"] == pytest.approx([10.0])
    assert got[f"cin_{pins[-1].lower()}_ff"] == pytest.approx([10.0 * len(pins)])
    assert got["cin_most_ff"] == pytest.approx([10.0 * len(pins)])
    name, body, dut, _, _ = die.decks[0]
    assert dut is False
    inst = next(line for line in body if line.lower().startswith("xdut"))
    assert " P_EN " in inst and " EN " not in inst and inst.split()[-1] == "iref"
    # EN high, TC4 high, TC0 low, MAG0 high, at 1.8 V
    assert "vp_EN P_EN 0 dc 1.8 ac 0" in body and "vp_TC4 P_TC4 0 dc 1.8 ac 0" in body
    assert "vp_TC0 P_TC0 0 dc 0 ac 0" in body and "vp_MAG0 P_MAG0 0 dc 1.8 ac 0" in body
    del values["cim_tc3"]
    from trim.die import DieError
    with pytest.raises(DieError):
        pincap.run()


def test_enoff_bench_figures_and_a_missing_value(monkeypatch, capsys, tmp_path):
    from benches import enoff
    from trim.die import DieError
    values = {}
    for n in range(3):
        values[f"ivdd{n}"] = 2e-9 * (n + 1)
        values[f"vbg{n}"] = 1.2 - 5e3 * 1e-10
        values |= {f"il{n}_{k}": (k - 2) * 1e-11 for k in range(4)}
    die = PrintingDie(tmp_path, values)
    stand_in(monkeypatch, enoff, die)
    enoff.run()
    got = figures(capsys)
    assert got["ivdd_off_na"] == pytest.approx([2, 4, 6])
    assert got["ivbg_off_na"] == pytest.approx([0.1] * 3)
    assert got["ileak_worst_na"] == pytest.approx([-0.02] * 3)
    name, body, dut, consumers, dc = die.decks[0]
    assert (consumers, dc) == (False, True) and "venctl ENCTL 0 0" in body
    assert "alter vo3 dc=1.3" in body and "alter vo0 dc=0.3" in body
    del values["il1_2"]
    with pytest.raises(DieError):
        enoff.run()


class TableDie(PrintingDie):
    """Writes a waveform table where the deck's wrdata line asks (t, i a column pair)."""

    def __init__(self, tmp_path, t, i):
        super().__init__(tmp_path, {})
        self.t, self.i = t, i

    def run(self, name, body, dut=True, consumers=True, dc=False):
        self.decks.append((name, body, dut, consumers, dc))
        path = body[-1].split()[1]
        np.savetxt(path, np.column_stack([self.t, self.i]))
        return {}, self.workdir / f"{name}.log"


def test_codestep_bench_settles_up_then_down(monkeypatch, capsys, tmp_path):
    from benches import codestep
    t = np.linspace(0, 55e-6, 55001)
    i = steps(t, 5e-6, 30e-6, 20e-6, 20.14e-6, 1e-6)
    die = TableDie(tmp_path, t, i)
    stand_in(monkeypatch, codestep, die, mag=31)
    codestep.run()
    got = figures(capsys)
    assert got["mag_from"] == [31] and got["mag_to"] == [32]
    assert got["step_na"] == pytest.approx([140, -140], rel=1e-3)
    assert got["settle_us"] == pytest.approx([math.log(10)] * 2, abs=2e-3)
    body = die.decks[0][1]
    assert sum(line.startswith("alter @vmgb") for line in body) == 6
    # at MAG 63 the step goes to 62
    stand_in(monkeypatch, codestep, die, mag=63)
    codestep.run()
    got = figures(capsys)
    assert got["mag_to"] == [62]
