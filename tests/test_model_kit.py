"""The kit's res_high_po figures (model.kit) against the kit's own model
files under $PDK_ROOT (design review T4), and the kit deck's reading of a
device's head. A missing kit file fails."""
import math
import os
import re
from pathlib import Path

import pytest

from model import fit, kit

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def kit_text(name):
    path = CONTINUOUS / name
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def number_after(text, pattern):
    m = re.search(pattern + r"\s*=\s*\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    assert m, f"no {pattern} in the kit's files"
    return float(m.group(1))


def test_the_figures_are_the_kit_files():
    res = kit_text("models_resistors.spice")
    body = res[res.index(".subckt  sky130_fd_pr__res_high_po "):]
    body = body[:body.index(".ends")]
    assert number_after(body, r"rhead_ps") == kit.HEAD_PS
    # one head element a device, of width weff + 0.1558 and length 1
    assert len(re.findall(r"^rhead ", body, re.M)) == 1
    assert "w = {weff+0.1558} l = 1" in body
    assert "leff = {l+0.247}" in body
    glob = kit_text("models_global.spice")
    assert number_after(glob, r"sw_mm_sky130_fd_pr__res_high_po") == kit.MM_BODY
    assert number_after(glob, r"sw_mm_sky130_fd_pr__res_generic_po_head") == kit.MM_HEAD
    nom = kit_text("parameters_res_nom.spice")
    assert number_after(nom, r"sw_sky130_fd_pr__res_high_po_rs") == kit.BODY_RS
    assert re.search(r"vary sw_sky130_fd_pr__res_high_po_rs\s+dist=gauss\s+std=3\.5", glob)
    assert re.search(r"vary sw_poly_head_res\s+dist=gauss\s+std=2\.5", glob)
    assert re.search(r"vary sw_vth0_sky130_fd_pr__nfet_01v8_mc\s+dist=gauss\s+std=0\.006", glob)


def test_known_answers():
    # one head of about 299 Ohm at w = 1 um, for both ends together
    assert kit.head_ohm(1.0) == pytest.approx(345.8312 / (0.999 + 0.1558))
    assert 299.0 < kit.head_ohm(1.0) < 300.0
    assert kit.body_ohm(1.0, 20.0) == pytest.approx(325.0 * 20.247 / 0.999)
    assert kit.sigma_head(1.0) == pytest.approx(0.063)
    assert kit.sigma_body(1.0, 6.5) == pytest.approx(0.0206 / math.sqrt(6.5))
    # the head term dominates a short unit: a 1 x 1 um unit about 2.9 %
    share = kit.head_ohm(1.0) / (kit.head_ohm(1.0) + kit.body_ohm(1.0, 1.0))
    assert kit.unit_sigma(1.0, 1.0, share) == pytest.approx(
        math.hypot((1 - share) * 0.0206, share * 0.063), rel=1e-12)
    assert 0.027 < kit.unit_sigma(1.0, 1.0, share) < 0.031
    # narrow devices: weff loses 0.0672 (0.69 - w)
    assert kit.weff(0.35) == pytest.approx(0.35 - 0.001 - 0.0672 * 0.34)


def test_kit_from_finds_the_head_without_tc():
    sizes = [(1.0, 6.5), (0.35, 17.0)]
    values = {}
    for i, (w, l) in enumerate(sizes):
        for j, ll in enumerate((l, 2 * l)):
            for t in fit.FIT_TEMPS:
                dt = t - 30.0
                values[f"k{i}_{j}_{fit._tkey(t)}"] = kit.head_ohm(w) + \
                    kit.body_ohm(w, ll) * (1 + 514e-6 * dt + 1.22e-6 * dt * dt)
    got = fit.kit_from(values, sizes)
    for w, l in sizes:
        assert got[(w, l)][0] == pytest.approx(kit.head_ohm(w), rel=1e-4)
    del values["k1_1_85"]
    with pytest.raises(fit.FitError):
        fit.kit_from(values, sizes)
