"""The macro's pin table, read from its LEF abstract, for the README and the
datasheet. Run from the repository root after `make layout`:

    python3 docs/lef_pins.py build/lef/iref.lef

Prints the macro's size and one Markdown row a pin: its direction, the
side(s) of the outline its shape touches, its layer and its rectangle in um
from the macro's lower-left corner. A pin that touches no side is printed as
"inside". Anything it cannot read (no MACRO or SIZE, a RECT that is not four
numbers, a PIN with no END, a pin with no shape) is an error, never a row.
"""
import re
import sys


class LefError(ValueError):
    pass


def parse(text):
    """Returns (name, width, height, pins); pins is a list of dicts with name,
    direction, use and shapes [(layer, x0, y0, x1, y1)], in the LEF's order.
    Only the first MACRO is read."""
    lines = [ln.split("#", 1)[0].strip() for ln in text.splitlines()]
    name = size = None
    pins = []
    pin = None
    layer = None
    in_obs = False
    for ln in lines:
        if not ln:
            continue
        words = ln.rstrip(";").split()
        key = words[0]
        if key == "MACRO" and name is None:
            if len(words) != 2:
                raise LefError(f"MACRO line not understood: {ln!r}")
            name = words[1]
        elif name is None:
            continue
        elif key == "SIZE" and pin is None:
            m = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", ln)
            if not m:
                raise LefError(f"SIZE line not understood: {ln!r}")
            size = (float(m.group(1)), float(m.group(2)))
        elif key == "PIN":
            if pin is not None:
                raise LefError(f"PIN {words[1]} starts inside PIN {pin['name']}")
            pin = {"name": words[1], "direction": "", "use": "", "shapes": []}
            layer = None
        elif key == "OBS":
            in_obs = True
        elif key == "END" and pin is not None and len(words) == 2 and words[1] == pin["name"]:
            if not pin["shapes"]:
                raise LefError(f"PIN {pin['name']} has no shape")
            pins.append(pin)
            pin = None
        elif key == "END" and len(words) == 2 and words[1] == name:
            break
        elif key == "END" and in_obs and pin is None and len(words) == 1:
            in_obs = False
        elif pin is not None and key == "DIRECTION":
            pin["direction"] = words[1].lower()
        elif pin is not None and key == "USE":
            pin["use"] = words[1].lower()
        elif pin is not None and key == "LAYER":
            layer = words[1]
        elif pin is not None and key == "RECT":
            nums = words[1:]
            if layer is None or len(nums) != 4:
                raise LefError(f"RECT not understood in PIN {pin['name']}: {ln!r}")
            try:
                x0, y0, x1, y1 = (float(v) for v in nums)
            except ValueError:
                raise LefError(f"RECT not understood in PIN {pin['name']}: {ln!r}") from None
            pin["shapes"].append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    if name is None:
        raise LefError("no MACRO")
    if pin is not None:
        raise LefError(f"PIN {pin['name']} has no END")
    if size is None:
        raise LefError(f"MACRO {name} has no SIZE")
    if not pins:
        raise LefError(f"MACRO {name} has no PIN")
    return name, size[0], size[1], pins


def sides(shape, width, height, tol=0.001):
    """The outline's sides that a shape touches, in the order left, right,
    bottom, top; ["inside"] if none."""
    _, x0, y0, x1, y1 = shape
    out = []
    if abs(x0) <= tol:
        out.append("left")
    if abs(x1 - width) <= tol:
        out.append("right")
    if abs(y0) <= tol:
        out.append("bottom")
    if abs(y1 - height) <= tol:
        out.append("top")
    return out or ["inside"]


def table(text):
    name, width, height, pins = parse(text)
    rows = [
        f"Macro `{name}`: {width:.3f} x {height:.3f} um, {width * height / 1e6:.4f} mm2.",
        "",
        "| pin | direction | side | layer | x0 | y0 | x1 | y1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for pin in pins:
        for shape in pin["shapes"]:
            layer, x0, y0, x1, y1 = shape
            side = " and ".join(sides(shape, width, height))
            rows.append(f"| {pin['name']} | {pin['direction']} | {side} | {layer} "
                        f"| {x0:.3f} | {y0:.3f} | {x1:.3f} | {y1:.3f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 docs/lef_pins.py MACRO.lef")
    with open(sys.argv[1]) as f:
        try:
            print(table(f.read()))
        except LefError as e:
            sys.exit(f"lef_pins: {sys.argv[1]}: {e}")
