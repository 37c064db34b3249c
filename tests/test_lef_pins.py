"""docs/lef_pins.py: the macro's pin table read from its LEF."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import lef_pins  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "lef")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_known_answer():
    name, w, h, pins = lef_pins.parse(read("four_pins.lef"))
    assert (name, w, h) == ("toy", 100.0, 50.0)
    assert [p["name"] for p in pins] == ["A", "B", "VSS", "C"]
    side = {p["name"]: lef_pins.sides(p["shapes"][0], w, h) for p in pins}
    assert side == {"A": ["left"], "B": ["top"], "VSS": ["left", "right"], "C": ["inside"]}
    assert pins[1]["shapes"] == [("met5", 40.0, 48.4, 41.6, 50.0)]
    assert pins[0]["direction"] == "input" and pins[2]["use"] == "ground"


def test_sides_not_swapped():
    # a pin on the right edge and one on the bottom, in both orders of x and y
    assert lef_pins.sides(("met3", 99.0, 10.0, 100.0, 11.0), 100.0, 50.0) == ["right"]
    assert lef_pins.sides(("met3", 10.0, 0.0, 11.0, 1.0), 100.0, 50.0) == ["bottom"]
    # a square macro's edges: x against the width, y against the height
    assert lef_pins.sides(("met3", 10.0, 49.0, 11.0, 50.0), 50.0, 100.0) == ["inside"]


def test_table_rows():
    text = lef_pins.table(read("four_pins.lef"))
    assert "100.000 x 50.000 um, 0.0050 mm2" in text
    assert "| B | output | top | met5 | 40.000 | 48.400 | 41.600 | 50.000 |" in text
    assert "| VSS | inout | left and right | met4 |" in text
    # the OBS rectangle is no pin
    assert "95.000" not in text


@pytest.mark.parametrize("case", ["no_size.lef", "short_rect.lef", "open_pin.lef"])
def test_garbled_fails(case):
    with pytest.raises(lef_pins.LefError):
        lef_pins.parse(read(case))


def test_empty_fails():
    with pytest.raises(lef_pins.LefError):
        lef_pins.parse("")
