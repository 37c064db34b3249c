#!/usr/bin/env python3
"""Checks the macro's SystemVerilog blackbox against its schematic's
`.subckt` and its LEF abstract: the same ports in the same order, each
view port's direction as the LEF's (power and ground pins inout), the
module a blackbox with no logic. The view is read by Icarus Verilog
(`iverilog -g2012`, written back as Verilog-95 by its vlog95 target), so
a view that Icarus refuses fails here too. Run from the repository root
after `make layout`:

    python3 views/check_view.py views/iref.sv spice/iref.spice build/lef/iref.lef

Prints one line a problem and exits 1 if there is any.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docs"))
import lef_pins  # noqa: E402

MODULE = "iref"


class ViewError(ValueError):
    pass


def view_ports(path, module=MODULE):
    """[(port, direction)] of `module` in the SystemVerilog file, in order,
    as Icarus reads it. Icarus missing, refusing the file, or the module not
    a blackbox (no `(* blackbox *)`, or anything in it but its ports) is a
    ViewError."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ViewError("iverilog is not installed: the view cannot be read")
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as e:
        raise ViewError(f"cannot read {path} ({e.strerror})") from None
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "view95.v"
        result = subprocess.run([iverilog, "-g2012", "-t", "vlog95", "-o", str(out), str(path)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ViewError(f"iverilog refuses {path}: {(result.stderr or result.stdout).strip()}")
        text = out.read_text()
    body = re.search(rf"^module {re.escape(module)}\((.*?)\);\n(.*?)^endmodule", text, re.M | re.S)
    if body is None:
        raise ViewError(f"{path}: no module {module}")
    order = [p.strip() for p in body.group(1).split(",") if p.strip()]
    dirs = {}
    for line in body.group(2).splitlines():
        words = line.strip().rstrip(";").split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout") and len(words) == 2:
            dirs[words[1]] = words[0]
        elif words[0] == "wire" and len(words) == 2 and words[1] in order:
            continue
        else:
            raise ViewError(f"{path}: module {module} is not a blackbox: {line.strip()!r}")
    if sorted(dirs) != sorted(order):
        raise ViewError(f"{path}: ports and their declarations differ")
    if not re.search(rf"\(\*\s*blackbox\s*\*\)\s*module\s+{re.escape(module)}\b", source):
        raise ViewError(f"{path}: module {module} has no (* blackbox *) attribute")
    return [(p, dirs[p]) for p in order]


def subckt_ports(path, name=MODULE):
    """The ports of `.subckt name` in a SPICE file, continuation lines joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise ViewError(f"cannot read {path} ({e.strerror})") from None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            if not ports or any("=" in p for p in ports):
                raise ViewError(f"{path}: .subckt {name}: ports not understood")
            return ports
    raise ViewError(f"{path}: no .subckt {name}")


def lef_ports(path):
    """[(pin, direction, use)] of the LEF's first macro, in its order."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ViewError(f"cannot read {path} ({e.strerror})") from None
    try:
        _, _, _, pins = lef_pins.parse(text)
    except lef_pins.LefError as e:
        raise ViewError(f"{path}: {e}") from None
    return [(p["name"], p["direction"], p["use"]) for p in pins]


def problems(view, subckt, lef):
    """What differs, one line each: view [(port, dir)], subckt [port],
    lef [(pin, dir, use)]."""
    out = []
    names = [p for p, _ in view]
    if names != subckt:
        out.append(f"ports differ from .subckt: view {' '.join(names)}; subckt {' '.join(subckt)}")
    if names != [p for p, _, _ in lef]:
        out.append(f"ports differ from the LEF: view {' '.join(names)}; LEF {' '.join(p for p, _, _ in lef)}")
    given = dict(view)
    for pin, direction, use in lef:
        if pin not in given:
            continue
        want = "inout" if use in ("power", "ground") else direction
        if given[pin] != want:
            out.append(f"{pin}: {given[pin]} in the view, {want} in the LEF"
                       + (f" (USE {use.upper()})" if use in ("power", "ground") else ""))
    return out


def check(view_path, spice_path, lef_path):
    return problems(view_ports(view_path), subckt_ports(spice_path), lef_ports(lef_path))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 views/check_view.py VIEW.sv MACRO.spice MACRO.lef")
    try:
        found = check(*sys.argv[1:4])
    except ViewError as e:
        sys.exit(f"check_view: {e}")
    for line in found:
        print(f"check_view: {line}")
    sys.exit(1 if found else 0)
