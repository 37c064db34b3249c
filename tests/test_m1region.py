"""The m1region block bench (benches/blocks/m1region.sp, rcomp's M1 against
vdsat) on stand-in rcomp cells with known answers (tests/cases/m1region),
and its report script's handling of a run that failed."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "m1region"
POINTS = [f"{c}_{t}" for c in ("trim", "c0", "c31") for t in ("m40", "25", "85")]


def run(case, out):
    """Run the bench at tt on a stand-in; return (exit code, figures)."""
    p = subprocess.run(["signoff", "sim", f"tests/cases/m1region/{case}.toml", "m1region",
                        "--corner", "tt", "--samples", "0", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    log = Path(out) / "spec" / "m1region" / "tt" / "run.log"
    figs = {}
    if log.exists():
        for line in log.read_text().splitlines():
            if " = " in line:
                k, v = line.split(" = ", 1)
                try:
                    figs.setdefault(k.strip(), float(v))
                except ValueError:
                    pass
    return p.returncode, figs


@pytest.fixture(scope="module")
def triode(tmp_path_factory):
    rc, f = run("triode", tmp_path_factory.mktemp("triode"))
    assert rc == 0, "the bench failed on the triode stand-in"
    return f


@pytest.fixture(scope="module")
def saturated(tmp_path_factory):
    rc, f = run("saturated", tmp_path_factory.mktemp("saturated"))
    assert rc == 0, "the bench failed on the saturated stand-in"
    return f


def test_vds_is_the_drain_voltage_in_mv(triode, saturated):
    # MID = 0.5 V x RSH / (R1 + RSH) (plus the TC string's 0.14 uA into MID)
    assert triode["vds_trim_25"] == pytest.approx(0.5 * 200 / 24200 * 1e3, rel=0.03)
    assert saturated["vds_trim_25"] == pytest.approx(0.5 * 5 / 25 * 1e3, rel=0.03)


def test_vdsat_is_the_weak_inversion_value(triode):
    # below threshold vdsat is about 1.6 kT/q: 32 mV at -40 C, 41 mV at 25 C
    assert 28 < triode["vdsat_trim_m40"] < 36
    assert 37 < triode["vdsat_trim_25"] < 46


def test_triode_flag_follows_vds_against_vdsat(triode, saturated):
    for f, want in ((triode, 1), (saturated, 0)):
        for pt in POINTS:
            assert f[f"triode_{pt}"] == want, pt
            assert (f[f"vds_{pt}"] < f[f"vdsat_{pt}"]) == bool(want), pt
    assert triode["triode_all"] == 1 and saturated["triode_all"] == 0


def test_margin_is_the_worst_point_wherever_it_lies(triode, saturated):
    # the triode stand-in's worst point is at -40 C, the saturated one's at 85 C
    for f, worst in ((triode, "trim_m40"), (saturated, "c31_85")):
        m = {pt: f[f"vdsat_{pt}"] - f[f"vds_{pt}"] for pt in POINTS}
        assert f["margin_min_mv"] == pytest.approx(min(m.values()), abs=0.01)
        assert min(m, key=m.get).endswith(worst.split("_")[1])
    assert triode["margin_min_mv"] > 20 and saturated["margin_min_mv"] < -40


def test_zero_code_clamps_to_the_end_nearest_zero(tmp_path, triode):
    # R1 of +1000 ppm/C: TC negative at every code, the top end; M1 alone
    # (ideal resistors): TC positive at every code, the bottom end
    rc, neg = run("negtc", tmp_path / "negtc")
    assert rc == 0
    assert neg["zero_code"] == 31 and neg["trim_code"] == 31
    assert triode["zero_code"] == 0 and triode["trim_code"] == 0
    # the trimmed current at -40 C against 25 C: R1 0.935 x 24k + 0.2k
    # against 24.2k, +6.9%
    assert neg["curv_m40_pct"] == pytest.approx((24.2 / (24 * 0.935 + 0.2) - 1) * 100, abs=0.2)


def test_a_cell_without_m1_fails(tmp_path):
    rc, _ = run("noxm1", tmp_path / "noxm1")
    assert rc != 0


def test_the_report_marks_a_failed_run_and_exits_nonzero(tmp_path):
    # m1region.sh over the nine corners on the cell without M1: ngspice fails
    # at each, though the log still holds zeros for every figure
    out = tmp_path / "report.md"
    p = subprocess.run(["benches/blocks/m1region.sh", str(out), "tests/cases/m1region/noxm1.toml"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    text = out.read_text()
    assert text.count("FAILED: ") == 9 and "| trim |" not in text
