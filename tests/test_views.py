"""views/iref.sv, the macro's SystemVerilog blackbox, read by Icarus and
checked against `.subckt iref` in spice/iref.spice and the LEF that `make
layout` writes (views/check_view.py); the check itself on made-up cases in
tests/cases/views, each of which but good.sv must fail."""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"

import sys  # noqa: E402
sys.path.insert(0, str(ROOT / "views"))
import check_view as cv  # noqa: E402


def test_icarus_is_installed():
    # CI checks it too (.ci/run); without it no view can be read
    assert shutil.which("iverilog"), "iverilog is not installed"


def test_the_view_matches_the_schematic_and_the_lef():
    lef = ROOT / "build" / "lef" / "iref.lef"
    assert lef.is_file(), "no build/lef/iref.lef: run `make layout` first"
    found = cv.check(ROOT / "views" / "iref.sv", ROOT / "spice" / "iref.spice", lef)
    assert found == []


def test_the_view_reads_as_written():
    ports = cv.view_ports(ROOT / "views" / "iref.sv")
    assert ports[:5] == [("VDD", "inout"), ("VSS", "inout"), ("VBG", "input"), ("EN", "input"),
                         ("RANGE", "input")]
    assert ports[-4:] == [(f"IOUT{k}", "output") for k in range(4)]
    assert len(ports) == 20


def toy(view):
    return cv.check(CASES / view, CASES / "toy.spice", CASES / "toy.lef")


def test_the_good_case_passes():
    assert toy("good.sv") == []
    assert cv.subckt_ports(CASES / "toy.spice") == ["VDD", "VSS", "EN", "IOUT0"]


@pytest.mark.parametrize("view,words", [("swapped.sv", "ports differ from .subckt"),
                                        ("missing_port.sv", "ports differ from the LEF"),
                                        ("wrong_dir.sv", "IOUT0: input in the view, output"),
                                        ("power_input.sv", "VDD: input in the view, inout")])
def test_a_mismatched_view_fails(view, words):
    found = toy(view)
    assert found and any(words in line for line in found)


@pytest.mark.parametrize("view,words", [("garbled.sv", "iverilog refuses"),
                                        ("logic.sv", "not a blackbox"),
                                        ("no_attribute.sv", "no (* blackbox *)"),
                                        ("other_name.sv", "no module iref"),
                                        ("absent.sv", "cannot read")])
def test_a_garbled_view_fails(view, words):
    with pytest.raises(cv.ViewError, match=r".*" + words.replace("(", r"\(").replace(")", r"\)").replace("*", r"\*")):
        toy(view)


def test_a_garbled_schematic_or_lef_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(cv.ViewError):
        cv.subckt_ports(bad)
    lef = tmp_path / "bad.lef"
    lef.write_text((CASES / "toy.lef").read_text().replace("  END IOUT0\n", ""))
    with pytest.raises(cv.ViewError):
        cv.lef_ports(lef)
