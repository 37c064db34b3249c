"""The model's parameters, from operating points of the netlist that signoff
simulates for this run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn core
extracted, bias and the strings as schematics), through a die (trim.die).

  rcomp    the core alone, disabled (EN low: the OTA, the mirror and its pass
           device off), a known current forced into its net TOP and VQ driven:
           R1 = (V(TOP) - V(MID)) / I, the shunt = V(MID) / I with the triode
           off (VQ = 0), and the triode's current I - V(MID) / R_sh over a VQ
           sweep, at -40, 25 and 85 C (design review S4);
  strings  magdac and tcdac alone, VBG and (tcdac) MID driven: each string's
           resistance at the three temperatures, and its tap ratio at both
           ends of its code range, from which the foot switch's share follows;
           every other tap from the string's unit counts (xschem/gen_dac.py);
  macro    the die itself at its codes: the OTA's offset V(TOP) - VF at the
           three temperatures, the mirror's ratios IOUT_j / I1 at 25 C and
           1.8 V, and the line term from 1.62 and 1.98 V at 25 C.
A resistor's heads are the kit's figure (HEAD_OHM each, no TC); its body's
r25, tc1 and tc2 pass through the three temperatures. The triode's five
EKV parameters are a least-squares fit to the sweep.
"""

import json
import math
from pathlib import Path

import numpy as np

from model.dies import Sigmas, gen_dac, string_units  # noqa: F401  (gen_dac: the strings' source)
from model.equations import Params, Resistor, Triode, thermal_voltage, triode_current

FIT_TEMPS = (-40.0, 25.0, 85.0)
FORCE_A = (15e-6, 20e-6, 25e-6)          # forced into TOP (the trimmed I1 is about 20 uA)
SWEEP_VQ = (0.40, 0.43, 0.46, 0.49, 0.52)  # the triode's gate (0.42..0.53 V in the loop)
HEAD_OHM = 300.0                          # a res_high_po head, w = 1 um (kit's figure, no TC)
R1_SEGMENTS, SH_SEGMENTS = 8, 2           # xschem/rcomp.sch: two heads a segment
STRING_VBG, STRING_MID = 1.2, 0.15        # drive of the strings' deck, V
TOP = "xcf.top"                           # the forced core's TOP (labelled in its layout)
MACRO_TOP = "v(xdut.xcore.xcore.top)"     # the macro's TOP, VF and MID
MACRO_VF = "v(xdut.xcore.vf)"
MACRO_MID = "v(xdut.xcore.mid)"


class FitError(RuntimeError):
    """A fit that gives no parameter: missing or non-finite data, or a fit
    that does not reproduce its own points."""


def _finite(values, where):
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        raise FitError(f"{where}: not finite: {', '.join(bad)}")
    return values


def through_three(temps, values):
    """(v25, c1, c2) of v(T) = v25 (1 + c1 dT + c2 dT^2), dT = T - 25, through
    three points."""
    dt = np.asarray(temps, float) - 25.0
    a = np.vstack([np.ones(3), dt, dt * dt]).T
    c = np.linalg.solve(a, np.asarray(values, float))
    return float(c[0]), float(c[1] / c[0]), float(c[2] / c[0])


def resistor_from(temps, ohms, heads):
    head = heads * HEAD_OHM
    r25, tc1, tc2 = through_three(temps, [r - head for r in ohms])
    return Resistor(r25, tc1, tc2, head)


# ---------------------------------------------------------------- rcomp
def rcomp_points():
    """(name, temp, force, vq) of every operating point of the rcomp deck."""
    points = []
    for t in FIT_TEMPS:
        for f in FORCE_A:
            points.append((f"p{len(points)}", t, f, 0.0))
            for vq in SWEEP_VQ:
                points.append((f"p{len(points)}", t, f, vq))
    return points


def forced_core(force):
    """The core alone, disabled (EN low), force (a SPICE value, A) into its
    TOP and its gate VQ on source vqx at 0 V; MID is MIDX."""
    return [".param tc=16 mag=32", "vvdd VDD 0 1.8", "venctl ENCTL 0 1",
            "vfx VFX 0 0", "vqx VQX 0 0", "venx ENX 0 0",
            "xcf VDD 0 ENX VDD 0 0 VDD VFX VQX MIDX GX GX IOX0 IOX1 IOX2 IOX3 core",
            "vio0 IOX0 0 0", "vio1 IOX1 0 0", "vio2 IOX2 0 0", "vio3 IOX3 0 0",
            f"ifrc 0 {TOP} dc {force}",
            "* the disabled OTA's and mirror's nodes float: 1 TOhm to ground at every node",
            "* (0.5 pA at TOP) lets each operating point converge from scratch",
            ".option rshunt=1e12"]


def rcomp_deck():
    body = ["* the core alone, disabled; a current forced into TOP; VQ driven",
            *forced_core("20u"), ".control"]
    for name, t, f, vq in rcomp_points():
        body += [f"alter ifrc dc={f:.6g}", f"alter vqx dc={vq:.6g}", f"option temp={t:.6g}", "op",
                 f"let {name}_top = v({TOP})", f"let {name}_mid = v(MIDX)",
                 f"print {name}_top {name}_mid", "destroy all"]
    return body


def rcomp_from(values):
    """(R1, R_sh, Triode, triode points) from the rcomp deck's printed values."""
    pts = rcomp_points()
    names = [f"{n}_{x}" for n, *_ in pts for x in ("top", "mid")]
    missing = [n for n in names if n not in values]
    if missing:
        raise FitError(f"rcomp deck: no {', '.join(missing[:4])}")
    _finite({n: values[n] for n in names}, "rcomp deck")
    r1_at, rsh_at, tri = {}, {}, []
    for name, t, f, vq in pts:
        top, mid = values[f"{name}_top"], values[f"{name}_mid"]
        r1_at.setdefault(t, []).append((top - mid) / f)
        if vq == 0.0:
            rsh_at.setdefault(t, []).append(mid / f)
    r1 = resistor_from(FIT_TEMPS, [np.mean(r1_at[t]) for t in FIT_TEMPS], 2 * R1_SEGMENTS)
    rsh = resistor_from(FIT_TEMPS, [np.mean(rsh_at[t]) for t in FIT_TEMPS], 2 * SH_SEGMENTS)
    for name, t, f, vq in pts:
        if vq > 0.0:
            mid = values[f"{name}_mid"]
            tri.append((t, vq, mid, f - mid / rsh.at(t)))
    return r1, rsh, fit_triode(tri), tri


def fit_triode(points, start=None, iterations=60):
    """Least squares of log current over (temp, vg, vd, current) points:
    kn25, vth25, alpha, mu, n (Levenberg-Marquardt, numerical Jacobian)."""
    pts = [p for p in points if p[3] > 0]
    if len(pts) < 6:
        raise FitError(f"triode: {len(pts)} points with current, 6 needed")
    x = np.array(start or (2e-2, 0.5, 1e-3, 1.5, 1.3), float)
    scale = np.array([x[0], 0.1, 1e-3, 1.0, 0.3])

    def resid(x):
        t = Triode(*x)
        return np.array([math.log(max(triode_current(vg, vd, tc, t), 1e-30) / i)
                         for tc, vg, vd, i in pts])

    lam = 1e-2
    r = resid(x)
    for _ in range(iterations):
        jac = np.empty((len(pts), 5))
        for j in range(5):
            dx = np.zeros(5)
            dx[j] = 1e-6 * scale[j]
            jac[:, j] = (resid(x + dx) - r) / dx[j]
        js = jac * scale
        a = js.T @ js
        g = js.T @ r
        step = -np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), g) * scale
        trial = x + step
        if trial[0] > 0 and trial[4] > 1.0:
            rt = resid(trial)
            if rt @ rt < r @ r:
                x, r, lam = trial, rt, lam / 3
                if np.max(np.abs(step / scale)) < 1e-9:
                    break
                continue
        lam *= 10
        if lam > 1e12:
            break
    worst = float(np.max(np.abs(r)))
    if worst > 0.05:
        raise FitError(f"triode: the EKV fit misses a point by {worst:.1%}")
    return Triode(*map(float, x))


# ---------------------------------------------------------------- strings
def string_codes():
    return [("m0", "mag", 0), ("m63", "mag", 63), ("t0", "tc", 0), ("t31", "tc", 31)]


def strings_deck():
    body = ["* magdac and tcdac alone: VBG (and tcdac's MID) driven",
            ".param tc=0 mag=0", "vvdd VDD 0 1.8", "venctl ENCTL 0 1",
            f"vbgm VBGM 0 {STRING_VBG}", f"vbgt VBGT 0 {STRING_VBG}", f"vmidt MIDT 0 {STRING_MID}",
            "xmf VDD 0 VBGM EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VFM magdac",
            "xtf VDD 0 VBGT MIDT EN TC4 TC3 TC2 TC1 TC0 VQT tcdac", ".control"]
    for t in FIT_TEMPS:
        key = _tkey(t)
        body += [f"option temp={t:.6g}", "op", f"let imag_{key} = -i(vbgm)",
                 f"let itc_{key} = -i(vbgt)", f"print imag_{key} itc_{key}", "destroy all"]
    body += ["option temp=25"]
    for name, which, code in string_codes():
        bits = ([f"vmgb{k}" for k in range(6)] if which == "mag" else [f"vtcb{k}" for k in range(5)])
        body += [f"alter {b} dc={(code >> k) & 1}" for k, b in enumerate(bits)]
        body += ["op", f"let r_{name} = {'v(VFM)/v(VBGM)' if which == 'mag' else '(v(VQT)-v(MIDT))/(v(VBGT)-v(MIDT))'}",
                 f"print r_{name}", "destroy all"]
    return body


def _tkey(t):
    return f"m{abs(int(t))}" if t < 0 else f"{int(t)}"


def taps_with_foot(units, total, measured_lo, code_lo):
    """Tap ratios (n + f) / (total + f) of every tap, f (in units) the foot
    switch's share, found from the measured ratio at code_lo."""
    n = units[code_lo]
    f = (measured_lo * total - n) / (1.0 - measured_lo)
    return tuple((u + f) / (total + f) for u in units), f


def strings_from(values):
    need = [f"imag_{_tkey(t)}" for t in FIT_TEMPS] + [f"itc_{_tkey(t)}" for t in FIT_TEMPS] + \
        [f"r_{n}" for n, *_ in string_codes()]
    missing = [n for n in need if n not in values]
    if missing:
        raise FitError(f"strings deck: no {', '.join(missing)}")
    _finite({n: values[n] for n in need}, "strings deck")
    mag_units, mag_total, tc_units, tc_total = string_units()
    rho, f_mag = taps_with_foot(mag_units, mag_total, values["r_m0"], 0)
    k, f_tc = taps_with_foot(tc_units, tc_total, values["r_t0"], 0)
    # the other end checks the unit counts: within 0.2% of its measured ratio
    for got, want, what in ((rho[63], values["r_m63"], "magdac code 63"),
                            (k[31], values["r_t31"], "tcdac code 31")):
        if abs(got / want - 1) > 2e-3:
            raise FitError(f"{what}: tap ratio {want:.6g} measured, {got:.6g} from the unit counts")
    r_mag = resistor_from(FIT_TEMPS, [STRING_VBG / values[f"imag_{_tkey(t)}"] for t in FIT_TEMPS], 0)
    r_tc = resistor_from(FIT_TEMPS, [(STRING_VBG - STRING_MID) / values[f"itc_{_tkey(t)}"]
                                     for t in FIT_TEMPS], 0)
    return r_mag, rho, r_tc, k, {"foot_units_mag": f_mag, "foot_units_tc": f_tc}


# ---------------------------------------------------------------- the macro
def macro_from(die, tc, mag, r1):
    """vos25, vos_tc, mirror ratios, lam, from the die at its codes."""
    probes = [MACRO_TOP, MACRO_VF, MACRO_MID]
    vos, ratios = [], None
    for t in FIT_TEMPS:
        reading, (top, vf, mid) = die.probe(t, 1.8, tc, mag, probes)
        vos.append(top - vf)
        if t == 25.0:
            i1 = (top - mid) / r1.at(t)
            ratios = tuple(i / i1 for i in reading.iout)
    slope = np.polyfit(np.asarray(FIT_TEMPS) - 25.0, vos, 1)
    lo = die.read(25.0, 1.62, tc, mag).iout[0]
    hi = die.read(25.0, 1.98, tc, mag).iout[0]
    lam = (hi / lo - 1.0) / (1.98 - 1.62)
    return float(np.polyval(slope, 0.0)), float(slope[0]), ratios, lam


def fit_die(die, tc, mag):
    """Params of this die's netlist, with its codes' mirror and offset."""
    values, log = die.run("model-rcomp", rcomp_deck(), dut=False, consumers=False)
    r1, rsh, triode, _ = rcomp_from(values)
    values, log = die.run("model-strings", strings_deck(), dut=False, consumers=False)
    r_mag, rho, r_tc, k, notes = strings_from(values)
    vos25, vos_tc, mirror, lam = macro_from(die, tc, mag, r1)
    return Params(vbg=die.vbg, rbg=die.rbg, r_mag=r_mag, rho=rho, r_tc=r_tc, k=k, r1=r1,
                  r_sh=rsh, triode=triode, vos25=vos25, vos_tc=vos_tc, mirror=mirror, lam=lam,
                  notes=notes)


# ---------------------------------------------------------------- file
def save(params, path):
    d = {k: getattr(params, k) for k in ("vbg", "rbg", "vos25", "vos_tc", "lam")}
    for k in ("r_mag", "r_tc", "r1", "r_sh"):
        r = getattr(params, k)
        d[k] = {"r25": r.r25, "tc1": r.tc1, "tc2": r.tc2, "head": r.head}
    t = params.triode
    d["triode"] = {"kn25": t.kn25, "vth25": t.vth25, "alpha": t.alpha, "mu": t.mu, "n": t.n}
    d["rho"], d["k"], d["mirror"] = list(params.rho), list(params.k), list(params.mirror)
    Path(path).write_text(json.dumps(d, indent=1) + "\n")


def load(path):
    """Params from a file that save wrote; anything missing, extra or not a
    finite number is a FitError."""
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: no parameters ({error})") from None
    try:
        res = {k: Resistor(**{f: _num(d[k][f]) for f in ("r25", "tc1", "tc2", "head")})
               for k in ("r_mag", "r_tc", "r1", "r_sh")}
        tri = Triode(**{f: _num(d["triode"][f]) for f in ("kn25", "vth25", "alpha", "mu", "n")})
        lists = {k: tuple(_num(v) for v in d[k]) for k in ("rho", "k", "mirror")}
        scal = {k: _num(d[k]) for k in ("vbg", "rbg", "vos25", "vos_tc", "lam")}
    except (KeyError, TypeError) as error:
        raise FitError(f"{path}: garbled parameters ({error!r})") from None
    if len(lists["rho"]) != 64 or len(lists["k"]) != 32 or len(lists["mirror"]) != 4:
        raise FitError(f"{path}: tables of the wrong length")
    return Params(**scal, **res, triode=tri, **lists)


def _num(v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TypeError(f"not a finite number: {v!r}")
    return float(v)


# ---------------------------------------------------------------- mismatch
MC_SEEDS = tuple(range(101, 131))         # 30 fixed seeds: one die each
MC_FORCE_A, MC_VQ = 20e-6, 0.48           # the forced core's point
LOOP_VF, LOOP_VQ, LOOP_OUT = 0.49, 0.475, 0.9   # the enabled core's drive, V


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and the seed set."""
    lines, switched, seeded = [], False, False
    for line in header_text.splitlines():
        low = line.lower().replace(" ", "")
        if low.startswith(".parammc_mm_switch="):
            line, switched = ".param MC_MM_SWITCH=1", True
        elif low.startswith(".option") and "seed=" in low:
            line, seeded = " ".join(f"seed={seed}" if w.lower().startswith("seed=") else w
                                    for w in line.split()), True
        lines.append(line)
    if not (switched and seeded):
        raise FitError("the header has no MC_MM_SWITCH parameter or no seed option")
    return "\n".join(lines) + "\n"


def mismatch_deck():
    """Two cores of one die: one disabled and forced (R1, shunt, triode), one
    enabled in its loop with VF and VQ driven (offset, output ratios)."""
    return ["* one mismatch die: a forced core and an enabled core",
            *forced_core(f"{MC_FORCE_A:g}"),
            "xb VDD 0 EN ENB VBP VBN VCN VCP bias",
            f"vfl VFL 0 {LOOP_VF}", f"vql VQL 0 {LOOP_VQ}",
            "xcl VDD 0 EN VBP VBN VCN VCP VFL VQL MIDL GL GL IOL0 IOL1 IOL2 IOL3 core",
            *(f"vil{j} IOL{j} 0 {LOOP_OUT}" for j in range(4)),
            ".control", "option temp=25", "op",
            "let mm_top0 = v(xcf.top)", "let mm_mid0 = v(MIDX)", "print mm_top0 mm_mid0",
            f"alter vqx dc={MC_VQ}", "op",
            "let mm_top1 = v(xcf.top)", "let mm_mid1 = v(MIDX)", "let mm_vos = v(xcl.top) - v(VFL)",
            *(f"let mm_i{j} = i(vil{j})" for j in range(4)),
            "print mm_top1 mm_mid1 mm_vos mm_i0 mm_i1 mm_i2 mm_i3"]


MM_NAMES = ["mm_top0", "mm_mid0", "mm_top1", "mm_mid1", "mm_vos", "mm_i0", "mm_i1", "mm_i2", "mm_i3"]


def sigmas_from(samples, triode_n, temp_c=25.0):
    """Sigmas from the mismatch dies' printed values (a list of dicts)."""
    if len(samples) < 10:
        raise FitError(f"mismatch: {len(samples)} dies, 10 needed")
    a = {n: np.array([s[n] for s in samples]) for n in MM_NAMES}
    if min(a["mm_i0"]) < 1e-6:
        raise FitError("mismatch: an enabled core's output below 1 uA (a dead die)")
    r1 = (a["mm_top0"] - a["mm_mid0"]) / MC_FORCE_A
    rsh = a["mm_mid0"] / MC_FORCE_A
    itri = MC_FORCE_A - a["mm_mid1"] / rsh
    if min(itri) <= 0:
        raise FitError("mismatch: no triode current at the forced point")
    rel = lambda x: float(np.std(x, ddof=1) / np.mean(x))
    vth = triode_n * thermal_voltage(temp_c) * float(np.std(np.log(itri), ddof=1))
    ratios = tuple(rel(a[f"mm_i{j}"] / a["mm_i0"]) for j in (1, 2, 3))
    return Sigmas(r1=rel(r1), r_sh=rel(rsh), vth=vth, vos=float(np.std(a["mm_vos"], ddof=1)),
                  ratio=ratios)


def mismatch(die, seeds=MC_SEEDS):
    """Sigmas of this die's netlist at its corner, one ngspice run a seed."""
    from trim.die import SimulatedDie
    text = Path(die.header).read_text()
    samples = []
    for seed in seeds:
        path = die.workdir / f"model-mm-header-{seed}.spice"
        path.write_text(mismatch_header(text, seed))
        mm = SimulatedDie(die.top, header=path, netlist=die.netlist, workdir=die.workdir,
                          vbg=die.vbg, rbg=die.rbg, name=f"{die.name}-mm{seed}")
        values, log = mm.run(f"model-mm-{seed}", mismatch_deck(), dut=False, consumers=False)
        missing = [n for n in MM_NAMES if n not in values]
        if missing:
            raise FitError(f"{log}: no {', '.join(missing)}")
        samples.append(_finite({n: values[n] for n in MM_NAMES}, str(log)))
    return samples
