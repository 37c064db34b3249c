"""The simulated die on test stand-ins of the macro (tests/cases/trim/), and
its guards. Each ngspice run takes 0.2..1 s, so these tests are few.

The header is made at test time from the kit's combined library, section tt,
its `.include` lines made whole paths (it loads in about 0.2 s), with the
corner's `.param vbg=1.2 rbg=5000`; the start-up file holds what signoff's
does. Neither is committed: both hold this machine's paths.
"""

import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from trim.die import DeadDie, DieError, SimulatedDie, dc_netlist
from trim.procedure import next_step, trim_die
from trim.record import read_record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
TOY, DEAD, BROKEN = (CASES / f"{n}.spice" for n in ("toy_iref", "toy_iref_dead", "toy_iref_broken"))
VBG, RBG = 1.2, 5000.0
SPINIT = ["set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set norefvalue",
          "set numdgt=10"]


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """(header, netlist, start-up folder) for a typical die."""
    base = tmp_path_factory.mktemp("kit")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines, inside = [], False
    for line in (library / "sky130.lib.spice").read_text().splitlines():
        word = line.strip().lower()
        if word == ".lib tt":
            inside = True
        elif word.startswith(".endl"):
            inside = False
        elif inside:
            if word.startswith(".include"):
                line = f'.include "{library / line.split(None, 1)[1].strip().strip(chr(34))}"'
            lines.append(line)
    assert lines, "the kit's combined library has no section tt"
    header = base / "header.spice"
    header.write_text("\n".join(["* typical die (test)"] + lines + [f".param vbg={VBG} rbg={RBG:g}"]) + "\n")
    netlist = base / "netlist.spice"
    netlist.write_text("* the stand-in has no leaf cells\n")
    init = base / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(SPINIT) + "\n")
    return header, netlist, init


@pytest.fixture
def die_of(kit, tmp_path, monkeypatch):
    header, netlist, init = kit
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))

    def make(top, **options):
        return SimulatedDie(top, header=header, netlist=netlist, workdir=tmp_path / "work",
                            vbg=VBG, rbg=RBG, **options)
    return make


def test_a_reading_of_the_stand_in(die_of):
    # sweeps of the stand-in gave IOUT0 = 21.11 uA at TC 16, MAG 32, 25 C,
    # the three other outputs 21.3..21.4 uA, and 1.20 uA into its VBG load
    die = die_of(TOY)
    reading = die.read(25, 1.8, 16, 32)
    assert 20.0e-6 < reading.iout[0] < 22.5e-6
    assert all(20.0e-6 < i < 22.5e-6 for i in reading.iout[1:])
    assert reading.isupply - sum(reading.iout) > 3e-6
    assert reading.ivbg == pytest.approx(1.20e-6, rel=0.05)
    assert die.powered and (die.workdir / "die-powerup.log").is_file()
    # the slope's sign: at TC 4 the stand-in's current falls with temperature
    hot, cold = die.read_many([(85, 1.8, 4, 32), (25, 1.8, 4, 32)])
    assert hot.iout[0] < cold.iout[0]


def test_range_high_reads_a_quarter_and_low_reads_as_before(die_of):
    # the stand-in cuts three quarters of each output's base leg at RANGE
    # high: IOUT1..3 fall to a quarter (the PMOS switch's drop at RANGE low
    # is a few mV); IOUT0 keeps its MAG legs on top of its quarter
    die = die_of(TOY)
    high = die.read(25, 1.8, 16, 32, rng=1)
    assert die.powered                     # the power-up guard ran at RANGE low
    low = die.read(25, 1.8, 16, 32)
    assert 20.0e-6 < low.iout[0] < 22.5e-6
    for k in (1, 2, 3):
        assert high.iout[k] / low.iout[k] == pytest.approx(0.25, abs=0.02)
    assert high.iout[0] < 0.5 * low.iout[0]
    # both orders: back to RANGE high, then low again, on the same session
    again = die.read_many([(25, 1.8, 16, 32, 1), (25, 1.8, 16, 32, 0)])
    assert again[0].iout[1] == pytest.approx(high.iout[1], rel=1e-4)
    assert again[1].iout[1] == pytest.approx(low.iout[1], rel=1e-4)
    deck = (die.workdir / "die-session.sp").read_text()
    assert "vrngctl RNGCTL 0 0" in deck


def test_a_range_that_is_neither_0_nor_1_is_refused(die_of):
    die = die_of(TOY)
    for rng in (2, -1, 0.5, "1"):
        with pytest.raises(ValueError, match="range"):
            die.read(25, 1.8, 16, 32, rng=rng)
    assert die.readings == 0


def test_setup_drives_the_range_request():
    lines = SimulatedDie.setup(25, 1.8, 16, 32)
    assert "vrngctl RNGCTL 0 0" in lines and "venctl ENCTL 0 1" in lines
    assert "vrngctl RNGCTL 0 1" in SimulatedDie.setup(25, 1.8, 16, 32, rng="1")


def test_a_die_whose_netlist_is_the_whole_macro(kit, tmp_path, monkeypatch):
    # the flat extracted macro (signoff/macro.toml) comes as the netlist
    # itself: no top is included, and the die reads as with the top
    header, _, init = kit
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    die = SimulatedDie(False, header=header, netlist=TOY, workdir=tmp_path / "flat",
                       vbg=VBG, rbg=RBG)
    assert not any(str(ROOT / "spice" / "iref.spice") in line for line in die.includes())
    assert sum(str(TOY) in line for line in die.includes()) == 1
    reading = die.read(25, 1.8, 16, 32)
    assert 20.0e-6 < reading.iout[0] < 22.5e-6


def test_a_missing_top_is_an_error(kit, tmp_path):
    header, netlist, _ = kit
    with pytest.raises(DieError, match="is not a file"):
        SimulatedDie(tmp_path / "nothing.spice", header=header, netlist=netlist,
                     workdir=tmp_path / "w", vbg=VBG, rbg=RBG)


def test_a_die_whose_bias_never_starts_is_an_error_not_a_figure(die_of):
    with pytest.raises(DeadDie, match="bias did not start") as error:
        die_of(DEAD).read(25, 1.8, 16, 32)
    assert isinstance(error.value, DieError)


def test_an_ngspice_error_is_raised(die_of):
    with pytest.raises(DieError) as error:
        die_of(BROKEN).read(25, 1.8, 16, 32)
    assert "ngspice: Error" in str(error.value) and ".log" in str(error.value)


def test_an_operating_point_off_its_power_up_is_an_error(die_of):
    die = die_of(TOY)
    die._power_up = lambda *args: (15e-6, die.workdir / "powerup.log")
    with pytest.raises(DeadDie, match="another state"):
        die.read(25, 1.8, 16, 32)


FAKE = """#!{python}
# a stand-in for ngspice in pipe mode: answers every command with a fixed log
import sys
for line in sys.stdin:
    if line.startswith("echo "):
        print('''{log}''')
        print(line[5:].strip(), flush=True)
    elif line.strip() == "quit":
        break
"""


@pytest.mark.parametrize("log, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n"
     "i(vm0) = 2e-05\ni(vm1) = 2e-05\ni(vm2) = 2e-05\ni(vm3) = 2e-05\ni(vvdd) = -9e-05\nv(vbg) = 1.19",
     "Transient op"),
    ("i(vm0) = 2e-05\ni(vm1) = 2e-05\ni(vm2) = 2e-05\ni(vvdd) = -9e-05\nv(vbg) = 1.19",
     "printed no i(vm3)"),
    ("i(vm0) = nan\ni(vm1) = 2e-05\ni(vm2) = 2e-05\ni(vm3) = 2e-05\ni(vvdd) = -9e-05\nv(vbg) = 1.19",
     "i(vm0) not finite"),
], ids=["transient-op", "missing-value", "not-finite"])
def test_a_run_that_is_not_a_figure_is_an_error(die_of, tmp_path, log, message):
    fake = tmp_path / "fake-ngspice"
    fake.write_text(FAKE.format(python=sys.executable, log=log))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    die = die_of(TOY, ngspice=str(fake))
    die.powered = True                  # no power-up transient: the fake has none
    with pytest.raises(DieError, match=re.escape(message)):
        die.read(25, 1.8, 16, 32)


def trim_command(kit, tmp_path, top, order):
    header, netlist, init = kit
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VBG=str(VBG), SIGNOFF_RBG=str(RBG),
               SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER="tt")
    record = tmp_path / "record.csv"
    result = subprocess.run([sys.executable, "-m", "trim", "die", "--order", order,
                             "--record", str(record), "--top", str(top)],
                            capture_output=True, text=True, cwd=ROOT, env=env, timeout=600)
    return result, record


def test_trim_command_on_the_stand_in(kit, tmp_path):
    # the stand-in's slope crosses zero near TC 22 (sweeps: -217 ppm/K at TC
    # 16, +209 at TC 28); a MAG code is about 0.1 uA
    result, record = trim_command(kit, tmp_path, TOY, "B")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = dict(l.split(" = ") for l in lines if not l.startswith("# "))
    assert set(figures) == {"tc_code", "mag_code", "tc_clamped"}
    assert 20 <= int(figures["tc_code"]) <= 24 and figures["tc_clamped"] == "0"
    rows = read_record(record)
    assert [l for l in lines if l.startswith("# ")][1:] == [
        "# " + line for line in record.read_text().splitlines()[1:]]
    codes = next_step(rows, "B")
    assert (codes.tc, codes.mag) == (int(figures["tc_code"]), int(figures["mag_code"]))
    assert abs(codes.current_a - 20e-6) < 0.1e-6
    assert len(rows) in (12, 13) and {r.die for r in rows} == {"tt"}


def test_trim_command_on_a_dead_die_fails_and_writes_nothing(kit, tmp_path):
    result, record = trim_command(kit, tmp_path, DEAD, "A")
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("error: ") and "bias did not start" in result.stderr
    assert not record.exists()


def test_trim_die_function_in_order_a(die_of):
    die = die_of(TOY, name="toyA")
    codes, rows = trim_die(die, "A")
    assert [r.insertion for r in rows[:7]] == [1, 1, 1, 2, 2, 2, 3]
    assert 20 <= codes.tc <= 24 and abs(codes.current_a - 20e-6) < 0.1e-6


def test_dc_netlist_drops_capacitors_only(tmp_path):
    target = tmp_path / "dc.spice"
    assert dc_netlist(CASES / "caps.spice", target) == 3
    kept = target.read_text().splitlines()
    elements = [line.split()[0] for line in kept if line.strip() and line.strip()[0] not in "*+."]
    assert elements == ["R1", "XCVF0", "X5"]
    # the MIM instance's continuation stays, the capacitor's does not
    assert "+ mult=1" in kept and "+ 2f" not in kept
    assert "* C3 A B 4f is a comment, not an element" in kept


def test_dc_netlist_of_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(DieError):
        dc_netlist(tmp_path / "none.spice", tmp_path / "dc.spice")


def test_a_dc_deck_reads_the_netlist_without_capacitors(die_of):
    # the session and dc=True decks include the capacitor-free copy; every
    # other deck (transients, AC) includes the netlist as signoff gave it
    die = die_of(TOY)
    die.read(25, 1.8, 16, 32)
    session = (die.workdir / "die-session.sp").read_text()
    powerup = (die.workdir / "die-powerup.sp").read_text()
    assert "die-dc-cells.spice" in session and "die-dc-cells.spice" not in powerup
    values, _ = die.run("dcdeck", [*die.setup(25, 1.8, 16, 32), ".control", "op",
                                   "print i(vm0)"], dc=True)
    assert "die-dc-cells.spice" in (die.workdir / "dcdeck.sp").read_text()
    # the same operating point as the session's reading, sourced positive
    assert values["i(vm0)"] == pytest.approx(die.read(25, 1.8, 16, 32).iout[0], rel=1e-4)


def test_an_output_off_at_range_high_is_a_reading_and_at_range_low_a_dead_die(die_of):
    # supply less outputs 33 uA (the bias ran); IOUT3 at 8.7 pA: at RANGE
    # high that is the range's own failure, read as it is, so that a row
    # judges it (|I/5 uA - 1| = 100%); at RANGE low, a dead die as before
    die = die_of(TOY)
    values = {"i(vm0)": 5e-6, "i(vm1)": 5e-6, "i(vm2)": 5e-6, "i(vm3)": 8.7e-12,
              "i(vvdd)": -(15e-6 + 33e-6), "v(vbg)": 1.2}
    reading = die._reading(values, "stand-in values", 1)
    assert reading.iout[3] == pytest.approx(8.7e-12)
    with pytest.raises(DeadDie, match="bias did not start"):
        die._reading(values, "stand-in values", 0)
    # the bias part of the guard holds at either range
    starved = dict(values, **{"i(vvdd)": -(15e-6 + 1e-6)})
    for rng in (0, 1):
        with pytest.raises(DeadDie):
            die._reading(starved, "stand-in values", rng)
