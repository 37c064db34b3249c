"""The model's probes reach the drawn core's TOP in its extracted netlist
(design review S4): the rcomp deck of model.fit, on build/extracted/core.spice
(`make extract`, which `make test` runs first) at the kit's typical corner,
reads R1 and the shunt through TOP and MID. A missing netlist fails."""
import os
from pathlib import Path

import pytest

from model import fit
from trim.die import SimulatedDie

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "core.spice"


def test_probes_reach_top_in_the_extracted_core(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    text = NETLIST.read_text().lower()
    assert " top " in text, "the extracted core has no net named top"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".param vbg=1.2 rbg=5000\n.temp 25\n")
    die = SimulatedDie(header=header, netlist=NETLIST, workdir=tmp_path, vbg=1.2, rbg=5000,
                       name="probe")
    vqs, forces = fit.sweep(1.2)
    values = fit.run_steps(die, "model-rcomp", *fit.rcomp_deck(vqs, forces))
    r1, rsh, triode, _ = fit.rcomp_from(values, vqs, forces, 8 * 299.5, 2 * 299.5)
    # 8 segments of 1 x 6.5 um and 2 of them: about 19 and 4.8 kOhm at 25 C
    assert 15e3 < r1.at(25) < 25e3
    assert 3.5e3 < rsh.at(25) < 6.5e3
    assert r1.tc1 > 0 and rsh.tc1 > 0
