"""The model's parameters, from block decks of the netlist that signoff
simulates for this run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn core
extracted, bias and the strings as schematics), run through a die's run()
(trim.die) but never reading the macro die that model_check compares with
(design review T2):

  kit      single res_high_po devices of each size the design draws (read
           from xschem/rcomp.sch and xschem/gen_dac.py), each at l and 2l, at
           -40, 25 and 85 C: the corner's head element (no TC) of each width;
  rcomp    the core alone, disabled (EN low: the OTA, the mirror and its pass
           device off), a known current forced into its net TOP and VQ driven:
           R1 = (V(TOP) - V(MID)) / I, the shunt = V(MID) / I with the triode
           off (VQ = 0), and the triode's current I - V(MID) / R_sh over a VQ
           sweep, at -40, 25 and 85 C (design review S4). The VQ sweep and the
           forced currents cover every code: VQ from the TC string's lowest
           tap at MID = 0 to its highest at the highest MID, the current over
           the magnitude string's whole range (sweep(), from the strings);
  strings  magdac and tcdac alone, VBG and (tcdac) MID driven: each string's
           resistance at the three temperatures, and its tap ratio at both
           ends of its code range, from which the foot switch's share follows;
           every other tap from the string's unit counts (xschem/gen_dac.py);
  loop     bias and the core enabled in its loop, VF driven at the default
           code's tap, VQ following MID as the TC string makes it, the
           consumers on the outputs: the OTA's offset V(TOP) - VF at 1.8 V and
           the line term from IOUT0 at 1.62 and 1.98 V, at -40, 25 and 85 C;
  mirror   the same loop with MID held at 0 V by a source, so that all of I1
           leaves through it (the shunt and the triode carry nothing at 0 V):
           I1 set near 20 uA by VF = 20 uA R1(T) and read there, and each
           output's ratio to it, at -40, 25 and 85 C.
A resistor's heads are the kit deck's head of its width, one a device; its
body's r25, tc1 and tc2 pass through the three temperatures. The triode's
EKV parameters are a least-squares fit to the sweep, and the law's residual
over the sweep's box a polynomial at each temperature (fit_triode).
Every deck is a list of operating points whose values are printed into a
file once all have run (op_steps, run_steps).
"""

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import kit
from model.dies import Sigmas, gen_dac, string_units  # noqa: F401  (gen_dac: the strings' source)
from model.equations import (Params, Resistor, Triode, corr_basis, ekv_current, thermal_voltage,
                             triode_current)

ROOT = Path(__file__).resolve().parents[1]
RCOMP_SCH = ROOT / "xschem" / "rcomp.sch"
FIT_TEMPS = (-40.0, 25.0, 85.0)
FIT_VDDS = (1.62, 1.8, 1.98)
SWEEP_POINTS = 11                         # VQ points of the rcomp sweep
FORCE_POINTS = 4                          # forced currents of the rcomp sweep
NOMINAL_A = 20e-6                         # the trimmed current
MID_MAX_V = 0.2                           # the sweep's highest MID (checked: cover())
VQ_MARGIN = 0.02                          # V beyond the codes' VQ at each end
STRING_VBG, STRING_MID = 1.2, 0.15        # drive of the strings' deck, V
TOP = "xcf.top"                           # the forced core's TOP (labelled in its layout)


class FitError(RuntimeError):
    """A fit that gives no parameter: missing or non-finite data, or a fit
    that does not reproduce its own points."""


def _finite(values, where):
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        raise FitError(f"{where}: not finite: {', '.join(bad)}")
    return values


def _need(values, names, where):
    missing = [n for n in names if n not in values]
    if missing:
        raise FitError(f"{where}: no {', '.join(missing[:4])}")
    return _finite({n: values[n] for n in names}, where)


# ---------------------------------------------------------------- decks
_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.I)


def op_steps(steps, out):
    """Control lines of a deck of operating points. steps: (setup lines,
    {name: expression}) each; every operating point keeps its values in its
    own plot (op1, op2, ...), and all are printed at the end into the file out,
    never into the log: ngspice's notes (gmin stepping) reach the log through
    another buffer than its printed values and can land inside a value."""
    lines, prints = [], []
    for k, (setup, values) in enumerate(steps, 1):
        lines += [*setup, "op", *(f"let {n} = {e}" for n, e in values.items())]
        prints += [f"setplot op{k}", f"print {' '.join(values)} >> {out}"]
    return lines + prints


def run_steps(die, name, head, steps, dut=False, consumers=False):
    """Runs deck name: head lines, then the control section of steps
    (op_steps); returns {name: value} read back from its values file."""
    out = Path(die.workdir) / f"{name}.values"
    out.unlink(missing_ok=True)
    _, log = die.run(name, [*head, ".control", *op_steps(steps, out)], dut=dut, consumers=consumers)
    try:
        text = out.read_text()
    except OSError:
        raise FitError(f"{log}: no values file {out.name}") from None
    values = {}
    for line in filter(str.strip, text.splitlines()):
        m = _LINE.match(line)
        if not m:
            raise FitError(f"{out}: an unread line {line.strip()!r}")
        try:
            values[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise FitError(f"{out}: {m.group(1)} is not a number: {m.group(2)!r}") from None
    return values


def through_three(temps, values):
    """(v25, c1, c2) of v(T) = v25 (1 + c1 dT + c2 dT^2), dT = T - 25, through
    three points."""
    v25, a1, a2 = through_three_abs(temps, values)
    return v25, a1 / v25, a2 / v25


def through_three_abs(temps, values):
    """(v25, a1, a2) of v(T) = v25 + a1 dT + a2 dT^2 through three points."""
    dt = np.asarray(temps, float) - 25.0
    a = np.vstack([np.ones(3), dt, dt * dt]).T
    c = np.linalg.solve(a, np.asarray(values, float))
    return float(c[0]), float(c[1]), float(c[2])


def resistor_from(temps, ohms, head):
    """A resistor of measured ohms at temps, with head Ohm of zero-TC heads."""
    r25, tc1, tc2 = through_three(temps, [r - head for r in ohms])
    return Resistor(r25, tc1, tc2, head)


# ---------------------------------------------------------------- sizes
_RES = re.compile(r"^C \{sky130_fd_pr/res_high_po\.sym\}.*\{name=(\w+?)_\d+ W=([\d.]+) L=([\d.]+)")


def rcomp_sizes(path=RCOMP_SCH):
    """rcomp's res_high_po devices by group (R1, RSH): [(w, l), ...], read from
    its schematic."""
    groups = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        m = _RES.match(line)
        if m:
            groups.setdefault(m.group(1), []).append((float(m.group(2)), float(m.group(3))))
    if not groups.get("R1") or not groups.get("RSH"):
        raise FitError(f"{path}: no R1_n or RSH_n res_high_po devices")
    return groups


def kit_sizes():
    """Every res_high_po size the design draws: rcomp's and the strings' units."""
    sizes = {s for group in rcomp_sizes().values() for s in group}
    sizes |= {(float(gen_dac.MAG_W), float(gen_dac.MAG_L)), (float(gen_dac.TC_W), float(gen_dac.TC_L))}
    return sorted(sizes)


# ---------------------------------------------------------------- kit
def kit_deck(sizes):
    """(head lines, steps) of the kit deck: each size at l and 2l, 1 V across,
    at the three temperatures."""
    head = ["* single res_high_po devices of the design's sizes, 1 V across each",
            ".param tc=16 mag=32", "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0"]
    for i, (w, l) in enumerate(sizes):
        for j, ll in enumerate((l, 2 * l)):
            head += [f"vk{i}_{j} K{i}_{j} 0 1",
                     f"xk{i}_{j} K{i}_{j} 0 0 sky130_fd_pr__res_high_po w={w:g} l={ll:g}"]
    steps = [([f"option temp={t:.6g}"],
              {f"k{i}_{j}_{_tkey(t)}": f"-1 / i(vk{i}_{j})" for i in range(len(sizes)) for j in range(2)})
             for t in FIT_TEMPS]
    return head, steps


def kit_from(values, sizes):
    """{(w, l): (head, r25)}: a device's head element and its whole resistance
    at 25 C. With R(l) = h + s(T) (l + d): s from l and 2l, then
    R(l) - s l = h + s d is a line in s over the temperatures (the head has
    no TC): its intercept is h."""
    out = {}
    for i, size in enumerate(sizes):
        names = [f"k{i}_{j}_{_tkey(t)}" for j in range(2) for t in FIT_TEMPS]
        v = _need(values, names, "kit deck")
        l = size[1]
        s = [(v[f"k{i}_1_{_tkey(t)}"] - v[f"k{i}_0_{_tkey(t)}"]) / l for t in FIT_TEMPS]
        y = [v[f"k{i}_0_{_tkey(t)}"] - st * l for st, t in zip(s, FIT_TEMPS)]
        d, h = np.polyfit(s, y, 1)
        if not (0 < h < v[f"k{i}_0_25"]):
            raise FitError(f"kit deck: head {h:.4g} Ohm of w={size[0]:g} l={l:g} is not a part of it")
        out[size] = (float(h), v[f"k{i}_0_25"])
    return out


def head_of(devices, heads):
    """The zero-TC heads of devices in series, one a device."""
    return sum(heads[d][0] for d in devices)


# ---------------------------------------------------------------- rcomp
def sweep(vbg):
    """(VQ points, forced currents) of the rcomp deck, from the strings' unit
    counts: VQ = k VBG + (1 - k) Vmid runs from the lowest tap at MID = 0 to
    the highest tap at MID_MAX_V, VQ_MARGIN beyond each; the current from
    NOMINAL_A times the magnitude string's lowest over highest tap ratio to
    its inverse, 10% beyond each."""
    mag_taps, mag_total, tc_taps, tc_total = string_units()
    k_lo, k_hi = tc_taps[0] / tc_total, tc_taps[-1] / tc_total
    vq_lo = k_lo * vbg - VQ_MARGIN
    vq_hi = k_hi * vbg + (1.0 - k_hi) * MID_MAX_V + VQ_MARGIN
    span = max(mag_taps) / min(mag_taps)
    forces = np.linspace(0.9 * NOMINAL_A / span, 1.1 * NOMINAL_A * span, FORCE_POINTS)
    return (tuple(float(v) for v in np.linspace(vq_lo, vq_hi, SWEEP_POINTS)),
            tuple(float(f) for f in forces))


def rcomp_points(vqs, forces):
    """(name, temp, force, vq) of every operating point of the rcomp deck."""
    points = []
    for t in FIT_TEMPS:
        for f in forces:
            points.append((f"p{len(points)}", t, f, 0.0))
            for vq in vqs:
                points.append((f"p{len(points)}", t, f, vq))
    return points


def forced_core(force):
    """The core alone, disabled (EN low), force (a SPICE value, A) into its
    TOP and its gate VQ on source vqx at 0 V; MID is MIDX."""
    return [".param tc=16 mag=32", "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0",
            "vfx VFX 0 0", "vqx VQX 0 0", "venx ENX 0 0",
            "xcf VDD 0 ENX 0 VDD 0 0 VDD VFX VQX MIDX GX GX IOX0 IOX1 IOX2 IOX3 core",
            "vio0 IOX0 0 0", "vio1 IOX1 0 0", "vio2 IOX2 0 0", "vio3 IOX3 0 0",
            f"ifrc 0 {TOP} dc {force}",
            "* the disabled OTA's and mirror's nodes float: 1 TOhm to ground at every node",
            "* (0.5 pA at TOP) lets each operating point converge from scratch",
            ".option rshunt=1e12"]


def rcomp_deck(vqs, forces):
    """(head lines, steps) of the rcomp deck."""
    head = ["* the core alone, disabled; a current forced into TOP; VQ driven", *forced_core("20u")]
    steps = [([f"alter ifrc dc={f:.6g}", f"alter vqx dc={vq:.6g}", f"option temp={t:.6g}"],
              {f"{name}_top": f"v({TOP})", f"{name}_mid": "v(MIDX)"})
             for name, t, f, vq in rcomp_points(vqs, forces)]
    return head, steps


def rcomp_from(values, vqs, forces, r1_head, sh_head):
    """(R1, R_sh, Triode, triode points) from the rcomp deck's printed values;
    r1_head and sh_head: the zero-TC heads of each (Ohm)."""
    pts = rcomp_points(vqs, forces)
    v = _need(values, [f"{n}_{x}" for n, *_ in pts for x in ("top", "mid")], "rcomp deck")
    r1_at, rsh_at, tri = {}, {}, []
    for name, t, f, vq in pts:
        top, mid = v[f"{name}_top"], v[f"{name}_mid"]
        r1_at.setdefault(t, []).append((top - mid) / f)
        if vq == 0.0:
            rsh_at.setdefault(t, []).append(mid / f)
    r1 = resistor_from(FIT_TEMPS, [np.mean(r1_at[t]) for t in FIT_TEMPS], r1_head)
    rsh = resistor_from(FIT_TEMPS, [np.mean(rsh_at[t]) for t in FIT_TEMPS], sh_head)
    for name, t, f, vq in pts:
        if vq > 0.0:
            mid = v[f"{name}_mid"]
            tri.append((t, vq, mid, f - mid / rsh.at(t)))
    return r1, rsh, fit_triode(tri), tri


TRIODE_MISS = 0.01                       # the corrected law's largest miss of a sweep point


def fit_triode(points, start=None, iterations=60, temps=FIT_TEMPS):
    """The triode's law from (temp, vg, vd, current) points: the EKV
    parameters kn25, vth25, alpha, mu, n by least squares of log current
    (Levenberg-Marquardt, numerical Jacobian), then the law's residual at each
    temperature of temps as a polynomial in vg and vd over the points' box
    (design review T5: the sweep covers every code's gate voltage, wider than
    the five-parameter law fits to a few %). A FitError if the corrected law
    misses a point by more than TRIODE_MISS."""
    pts = [p for p in points if p[3] > 0]
    if len(pts) < 6:
        raise FitError(f"triode: {len(pts)} points with current, 6 needed")
    x = np.array(start or (2e-2, 0.5, 1e-3, 1.5, 1.3), float)
    scale = np.array([x[0], 0.1, 1e-3, 1.0, 0.3])

    def resid(x):
        t = Triode(*x)
        return np.array([math.log(max(ekv_current(vg, vd, tc, t), 1e-30) / i)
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
    law = Triode(*map(float, x))
    box = (min(p[1] for p in pts), max(p[1] for p in pts), min(p[2] for p in pts), max(p[2] for p in pts))
    coeffs = []
    for t in temps:
        at = [p for p in pts if p[0] == t]
        nterms = len(corr_basis(0.0, 0.0, box))
        if len(at) < 2 * nterms:
            raise FitError(f"triode: {len(at)} points at {t:g} C, {2 * nterms} needed")
        a = np.array([corr_basis(vg, vd, box) for _, vg, vd, _ in at])
        y = np.array([-math.log(ekv_current(vg, vd, tc, law) / i) for tc, vg, vd, i in at])
        coeffs.append(tuple(float(c) for c in np.linalg.lstsq(a, y, rcond=None)[0]))
    tri = replace(law, corr=(tuple(temps), box, tuple(coeffs)))
    worst = max(abs(math.log(triode_current(vg, vd, tc, tri) / i)) for tc, vg, vd, i in pts)
    if worst > TRIODE_MISS:
        raise FitError(f"triode: the corrected law misses a point by {worst:.2%}")
    return tri


# ---------------------------------------------------------------- strings
def string_codes():
    return [("m0", "mag", 0), ("m63", "mag", 63), ("t0", "tc", 0), ("t31", "tc", 31)]


def strings_deck():
    """(head lines, steps) of the strings' deck."""
    head = ["* magdac and tcdac alone: VBG (and tcdac's MID) driven",
            ".param tc=0 mag=0", "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0",
            f"vbgm VBGM 0 {STRING_VBG}", f"vbgt VBGT 0 {STRING_VBG}", f"vmidt MIDT 0 {STRING_MID}",
            "xmf VDD 0 VBGM EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VFM magdac",
            "xtf VDD 0 VBGT MIDT EN TC4 TC3 TC2 TC1 TC0 VQT tcdac"]
    steps = [([f"option temp={t:.6g}"], {f"imag_{_tkey(t)}": "-i(vbgm)", f"itc_{_tkey(t)}": "-i(vbgt)"})
             for t in FIT_TEMPS]
    first = ["option temp=25"]
    for name, which, code in string_codes():
        bits = ([f"vmgb{k}" for k in range(6)] if which == "mag" else [f"vtcb{k}" for k in range(5)])
        ratio = "v(VFM)/v(VBGM)" if which == "mag" else "(v(VQT)-v(MIDT))/(v(VBGT)-v(MIDT))"
        steps.append((first + [f"alter {b} dc={(code >> k) & 1}" for k, b in enumerate(bits)],
                      {f"r_{name}": ratio}))
        first = []
    return head, steps


def _tkey(t):
    return f"m{abs(int(t))}" if t < 0 else f"{int(t)}"


def taps_with_foot(units, total, measured_lo, code_lo):
    """Tap ratios (n + f) / (total + f) of every tap, f (in units) the foot
    switch's share, found from the measured ratio at code_lo."""
    n = units[code_lo]
    f = (measured_lo * total - n) / (1.0 - measured_lo)
    return tuple((u + f) / (total + f) for u in units), f


def strings_from(values, mag_head=0.0, tc_head=0.0):
    """r_mag, rho, r_tc, k and the foot switches' shares; mag_head and tc_head
    the strings' zero-TC heads (Ohm, all units together)."""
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
    r_mag = resistor_from(FIT_TEMPS, [STRING_VBG / values[f"imag_{_tkey(t)}"] for t in FIT_TEMPS],
                          mag_head)
    r_tc = resistor_from(FIT_TEMPS, [(STRING_VBG - STRING_MID) / values[f"itc_{_tkey(t)}"]
                                     for t in FIT_TEMPS], tc_head)
    return r_mag, rho, r_tc, k, {"foot_units_mag": f_mag, "foot_units_tc": f_tc}


# ---------------------------------------------------------------- the loop
def loop_core(vf, k, vbg):
    """Bias and the core (xcl) enabled in its loop: VF driven at vf, VQ
    following MID as the TC string's tap k makes it (no string current),
    OTAOUT on G; outputs on IOUT0..3."""
    return ["xb VDD 0 EN ENB VBP VBN VCN VCP bias", f"vfl VFL 0 {vf:.6g}",
            f"bql VQL 0 V = 'V(MIDL) + {k:.6g} * ({vbg:.6g} - V(MIDL))'",
            "xcl VDD 0 EN 0 VBP VBN VCN VCP VFL VQL MIDL GL GL IOUT0 IOUT1 IOUT2 IOUT3 core"]


def loop_deck(vf, k, vbg):
    """(head lines, steps): the loop at the three temperatures and supplies;
    the consumers (with their meters vm0..3) on the outputs, as in the macro."""
    head = ["* bias and the core in its loop, VF and VQ fed as the macro feeds them",
            ".param tc=16 mag=32", "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0", *loop_core(vf, k, vbg)]
    steps = []
    for t in FIT_TEMPS:
        for vdd in FIT_VDDS:
            key = f"{_tkey(t)}_{_vkey(vdd)}"
            steps.append(([f"alter vvdd dc={vdd:.6g}", f"option temp={t:.6g}"],
                          {f"top_{key}": "v(xcl.top)", f"mid_{key}": "v(MIDL)",
                           f"bias_{key}": "-i(vvdd) - i(vm0) - i(vm1) - i(vm2) - i(vm3)",
                           **{f"i{j}_{key}": f"i(vm{j})" for j in range(4)}}))
    return head, steps


def _vkey(vdd):
    return f"{int(round(vdd * 100))}"


def loop_from(values, vf):
    """vos (v25, a1, a2) and the line term lam with its (c1, c2), from the
    loop deck's printed values: the offset V(TOP) - VF at 1.8 V, the line term
    from IOUT0 at 1.62 and 1.98 V, at each temperature."""
    keys = [f"{_tkey(t)}_{_vkey(v)}" for t in FIT_TEMPS for v in FIT_VDDS]
    names = [f"{x}_{k}" for k in keys for x in ("top", "mid", "bias", "i0", "i1", "i2", "i3")]
    v = _need(values, names, "loop deck")
    for k in keys:
        if v[f"bias_{k}"] < 3e-6 or min(v[f"i{j}_{k}"] for j in range(4)) < 1e-6:
            raise FitError(f"loop deck: the bias did not start at {k}")
    vos, lams = [], []
    for t in FIT_TEMPS:
        vos.append(v[f"top_{_tkey(t)}_{_vkey(1.8)}"] - vf)
        lo, hi = (v[f"i0_{_tkey(t)}_{_vkey(x)}"] for x in (FIT_VDDS[0], FIT_VDDS[-1]))
        lams.append((hi / lo - 1.0) / (FIT_VDDS[-1] - FIT_VDDS[0]))
    lam25, l1, l2 = through_three_abs(FIT_TEMPS, lams)
    return through_three_abs(FIT_TEMPS, vos), lam25, (l1, l2)


# ---------------------------------------------------------------- the mirror
def mirror_deck(r1):
    """(head lines, steps): bias and the core in its loop with MID held at
    0 V by vmidm, so that all of I1 leaves through it (the shunt and the
    triode carry nothing at 0 V): I1 is set by VF = NOMINAL_A R1(T) and read,
    not computed; the consumers on the outputs, at 1.8 V and each temperature."""
    head = ["* bias and the core in its loop, MID held at 0 V: I1 read at MID",
            ".param tc=16 mag=32", "vvdd VDD 0 1.8", "venctl ENCTL 0 1", "vrngctl RNGCTL 0 0",
            "xb VDD 0 EN ENB VBP VBN VCN VCP bias", "vfm VFM 0 0.4", "vqm VQM 0 0", "vmidm MIDM 0 0",
            "xcm VDD 0 EN 0 VBP VBN VCN VCP VFM VQM MIDM GM GM IOUT0 IOUT1 IOUT2 IOUT3 core"]
    steps = [([f"alter vfm dc={NOMINAL_A * r1.at(t):.6g}", f"option temp={t:.6g}"],
              {f"mi1_{_tkey(t)}": "i(vmidm)", **{f"mo{j}_{_tkey(t)}": f"i(vm{j})" for j in range(4)}})
             for t in FIT_TEMPS]
    return head, steps


def mirror_from(values):
    """Each output's ratio to I1 at 25 C and its (c1, c2), from the mirror deck."""
    names = [f"m{x}_{_tkey(t)}" for t in FIT_TEMPS for x in ("i1", "o0", "o1", "o2", "o3")]
    v = _need(values, names, "mirror deck")
    for t in FIT_TEMPS:
        if v[f"mi1_{_tkey(t)}"] < 1e-6 or min(v[f"mo{j}_{_tkey(t)}"] for j in range(4)) < 1e-6:
            raise FitError(f"mirror deck: no current through MID or an output at {t:g} C")
    mirror, mirror_tc = [], []
    for j in range(4):
        m25, c1, c2 = through_three(FIT_TEMPS, [v[f"mo{j}_{_tkey(t)}"] / v[f"mi1_{_tkey(t)}"]
                                                for t in FIT_TEMPS])
        mirror.append(m25)
        mirror_tc.append((c1, c2))
    return tuple(mirror), tuple(mirror_tc)


# ---------------------------------------------------------------- the whole fit
def fit_blocks(die):
    """Params of this run's netlist from its block decks alone (never the
    macro die's readings), with the sweep it used and the kit deck's heads."""
    sizes = kit_sizes()
    values = run_steps(die, "model-kit", *kit_deck(sizes))
    heads = kit_from(values, sizes)
    groups = rcomp_sizes()
    vqs, forces = sweep(die.vbg)
    values = run_steps(die, "model-rcomp", *rcomp_deck(vqs, forces))
    r1, rsh, triode, tri = rcomp_from(values, vqs, forces, head_of(groups["R1"], heads),
                                      head_of(groups["RSH"], heads))
    values = run_steps(die, "model-strings", *strings_deck())
    mag_taps, mag_total, tc_taps, tc_total = string_units()
    mag_unit = (float(gen_dac.MAG_W), float(gen_dac.MAG_L))
    tc_unit = (float(gen_dac.TC_W), float(gen_dac.TC_L))
    r_mag, rho, r_tc, k, notes = strings_from(values, mag_total * heads[mag_unit][0],
                                              tc_total * heads[tc_unit][0])
    vf = die.vbg * rho[32]
    values = run_steps(die, "model-loop", *loop_deck(vf, k[16], die.vbg), consumers=True)
    (vos25, vos1, vos2), lam, lam_tc = loop_from(values, vf)
    values = run_steps(die, "model-mirror", *mirror_deck(r1), consumers=True)
    mirror, mirror_tc = mirror_from(values)
    worst = max(abs(math.log(triode_current(vg, vd, t, triode) / i)) for t, vg, vd, i in tri)
    notes = dict(notes, heads=heads, sweep_vq=(vqs[0], vqs[-1]), sweep_a=(forces[0], forces[-1]), sweep_vqs=vqs,
                 triode_worst=worst, groups=groups)
    return Params(vbg=die.vbg, rbg=die.rbg, r_mag=r_mag, rho=rho, r_tc=r_tc, k=k, r1=r1,
                  r_sh=rsh, triode=triode, vos25=vos25, vos_tc=vos1, vos_tc2=vos2,
                  mirror=mirror, mirror_tc=mirror_tc, lam=lam, lam_tc=lam_tc, notes=notes)


def cover(params, temps=FIT_TEMPS, vdd=1.8):
    """Every code end (TC 0/31 x MAG 0/63) at temps must put VQ and the
    current into MID inside the rcomp sweep, and VQ and MID inside the box
    over which the triode's law was fitted: (lowest VQ, highest VQ, lowest
    current, highest current) that the codes reach; a FitError if outside."""
    from model.equations import solve
    vq_lo, vq_hi = params.notes["sweep_vq"]
    a_lo, a_hi = params.notes["sweep_a"]
    seen = []
    for t in temps:
        for tc in (0, len(params.k) - 1):
            for mag in (0, len(params.rho) - 1):
                s = solve(params, t, vdd, tc, mag)
                seen.append((s.vq, s.i1 + s.i_tc, s.vmid))
    vq = [x for x, _, _ in seen]
    cur = [y for _, y, _ in seen]
    mid = [z for _, _, z in seen]
    if min(vq) < vq_lo or max(vq) > vq_hi or min(cur) < a_lo or max(cur) > a_hi:
        raise FitError(f"the codes reach VQ {min(vq):.4g}..{max(vq):.4g} V and "
                       f"{min(cur) * 1e6:.4g}..{max(cur) * 1e6:.4g} uA into MID, outside the rcomp "
                       f"sweep's {vq_lo:.4g}..{vq_hi:.4g} V, {a_lo * 1e6:.4g}..{a_hi * 1e6:.4g} uA")
    if params.triode.corr:
        g_lo, g_hi, d_lo, d_hi = params.triode.corr[1]
        if min(vq) < g_lo or max(vq) > g_hi or min(mid) < d_lo or max(mid) > d_hi:
            raise FitError(f"the codes reach VQ {min(vq):.4g}..{max(vq):.4g} V and MID "
                           f"{min(mid):.4g}..{max(mid):.4g} V, outside the triode law's fitted "
                           f"{g_lo:.4g}..{g_hi:.4g} V and {d_lo:.4g}..{d_hi:.4g} V")
    return min(vq), max(vq), min(cur), max(cur)


# ---------------------------------------------------------------- file
SCALARS = ("vbg", "rbg", "vos25", "vos_tc", "vos_tc2", "lam")


def save(params, path):
    d = {k: getattr(params, k) for k in SCALARS}
    for k in ("r_mag", "r_tc", "r1", "r_sh"):
        r = getattr(params, k)
        d[k] = {"r25": r.r25, "tc1": r.tc1, "tc2": r.tc2, "head": r.head}
    t = params.triode
    d["triode"] = {"kn25": t.kn25, "vth25": t.vth25, "alpha": t.alpha, "mu": t.mu, "n": t.n,
                   "corr": {"temps": list(t.corr[0]), "box": list(t.corr[1]),
                            "coeffs": [list(c) for c in t.corr[2]]} if t.corr else None}
    d["rho"], d["k"], d["mirror"] = list(params.rho), list(params.k), list(params.mirror)
    d["mirror_tc"] = [list(c) for c in params.mirror_tc]
    d["lam_tc"] = list(params.lam_tc)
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
        c = d["triode"]["corr"]
        if c is not None:
            corr = (tuple(_num(v) for v in c["temps"]), tuple(_num(v) for v in c["box"]),
                    tuple(tuple(_num(v) for v in cs) for cs in c["coeffs"]))
            if len(corr[1]) != 4 or len(corr[2]) != len(corr[0]) or \
                    any(len(cs) != len(corr_basis(0.0, 0.0, (0, 1, 0, 1))) for cs in corr[2]):
                raise FitError(f"{path}: the triode's residual has the wrong shape")
            tri = replace(tri, corr=corr)
        lists = {k: tuple(_num(v) for v in d[k]) for k in ("rho", "k", "mirror", "lam_tc")}
        lists["mirror_tc"] = tuple(tuple(_num(v) for v in c) for c in d["mirror_tc"])
        scal = {k: _num(d[k]) for k in SCALARS}
    except (KeyError, TypeError) as error:
        raise FitError(f"{path}: garbled parameters ({error!r})") from None
    if len(lists["rho"]) != 64 or len(lists["k"]) != 32 or len(lists["mirror"]) != 4 or \
            len(lists["lam_tc"]) != 2 or [len(c) for c in lists["mirror_tc"]] != [2] * 4:
        raise FitError(f"{path}: tables of the wrong length")
    return Params(**scal, **res, triode=tri, **lists)


def _num(v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TypeError(f"not a finite number: {v!r}")
    return float(v)


# ---------------------------------------------------------------- mismatch
MC_SEEDS = tuple(range(101, 131))         # 30 fixed seeds: one die each
MC_FORCE_A = 20e-6                        # the forced core's current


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


def mismatch_vqs(vqs):
    """The two gate voltages at which a mismatch die's triode is read: near
    both ends of the sweep (weak and moderate inversion tell a threshold
    shift from a Kn shift)."""
    return vqs[1], vqs[-2]


def mismatch_deck(vf, k, vbg, vq_a, vq_b):
    """(head lines, steps): two cores of one die, one disabled and forced (R1,
    shunt, the triode at two gates, 25 C), one enabled in its loop (offset,
    output ratios at -40, 25 and 85 C)."""
    head = ["* one mismatch die: a forced core and an enabled core",
            *forced_core(f"{MC_FORCE_A:g}"), *loop_core(vf, k, vbg),
            *(f"vil{j} IOUT{j} 0 {LOOP_OUT_V}" for j in range(4))]
    steps = [([f"alter vqx dc={vq:.6g}", "option temp=25"],
              {f"mm_top{n}": f"v({TOP})", f"mm_mid{n}": "v(MIDX)"})
             for n, vq in enumerate((0.0, vq_a, vq_b))]
    steps += [([f"option temp={t:.6g}"],
               {f"mm_vos_{_tkey(t)}": "v(xcl.top) - v(VFL)",
                **{f"mm_i{j}_{_tkey(t)}": f"i(vil{j})" for j in range(4)}})
              for t in FIT_TEMPS]
    return head, steps


LOOP_OUT_V = 0.7                           # the mismatch deck's outputs, V (the consumers' 0.54..0.90 V)
MM_NAMES = [f"mm_{x}{n}" for n in range(3) for x in ("top", "mid")] + \
    [f"mm_{x}_{_tkey(t)}" for t in FIT_TEMPS for x in ("vos", "i0", "i1", "i2", "i3")]


def _cov(rows):
    return tuple(map(tuple, np.atleast_2d(np.cov(np.asarray(rows, float), rowvar=False, ddof=1))))


def triode_shifts(samples, triode, vq_a, vq_b, temp_c=25.0):
    """(dVth, dln Kn) of each mismatch die against the mean die: the triode's
    log current at two gates, against the nominal law's sensitivities."""
    rows, sens = [], []
    for s in samples:
        rsh = s["mm_mid0"] / MC_FORCE_A
        r = []
        for n, vq in ((1, vq_a), (2, vq_b)):
            vd = s[f"mm_mid{n}"]
            i = MC_FORCE_A - vd / rsh
            if i <= 0:
                raise FitError("mismatch: no triode current at the forced point")
            r.append(math.log(i / triode_current(vq, vd, temp_c, triode)))
        rows.append(r)
    rows = np.asarray(rows) - np.mean(rows, axis=0)
    vd = [np.mean([s[f"mm_mid{n}"] for s in samples]) for n in (1, 2)]
    eps = 1e-4
    for vq, d in zip((vq_a, vq_b), vd):
        up = triode_current(vq, d, temp_c, replace(triode, vth25=triode.vth25 + eps))
        dn = triode_current(vq, d, temp_c, replace(triode, vth25=triode.vth25 - eps))
        sens.append(math.log(up / dn) / (2 * eps))
    a = np.array([[sens[0], 1.0], [sens[1], 1.0]])
    if abs(np.linalg.det(a)) < 1.0:
        raise FitError(f"mismatch: the two gates' sensitivities {sens[0]:.3g} and {sens[1]:.3g} /V "
                       "do not tell Vth from Kn")
    return np.linalg.solve(a, rows.T).T       # columns dVth (V), dln Kn


def resistor_sigmas(devices, heads):
    """(body, head) relative mismatch sigmas of devices in series, from the
    kit's two terms and each device's body and head (kit deck)."""
    body = [(heads[d][1] - heads[d][0], kit.sigma_body(*d)) for d in devices]
    head = [(heads[d][0], kit.sigma_head(d[0])) for d in devices]
    sb = math.sqrt(sum((r * x) ** 2 for r, x in body)) / sum(r for r, _ in body)
    sh = math.sqrt(sum((r * x) ** 2 for r, x in head)) / sum(r for r, _ in head)
    return sb, sh


def sigmas_from(samples, nominal, vq_a, vq_b):
    """Sigmas from the mismatch dies' printed values (a list of dicts) and the
    kit's terms for the resistors (nominal.notes: heads, groups)."""
    if len(samples) < 10:
        raise FitError(f"mismatch: {len(samples)} dies, 10 needed")
    a = {n: np.array([s[n] for s in samples]) for n in MM_NAMES}
    if min(a[f"mm_i0_{_tkey(t)}"].min() for t in FIT_TEMPS) < 1e-6:
        raise FitError("mismatch: an enabled core's output below 1 uA (a dead die)")
    shifts = triode_shifts(samples, nominal.triode, vq_a, vq_b)
    vos = _cov([[s[f"mm_vos_{_tkey(t)}"] for t in FIT_TEMPS] for s in samples])
    ratio = tuple(_cov([[s[f"mm_i{j}_{_tkey(t)}"] / s[f"mm_i0_{_tkey(t)}"] for t in FIT_TEMPS]
                        for s in samples]) for j in (1, 2, 3))
    heads, groups = nominal.notes["heads"], nominal.notes["groups"]
    mag_unit = (float(gen_dac.MAG_W), float(gen_dac.MAG_L))
    tc_unit = (float(gen_dac.TC_W), float(gen_dac.TC_L))
    unit = lambda d: kit.unit_sigma(d[0], d[1], heads[d][0] / heads[d][1])
    r1 = (a["mm_top0"] - a["mm_mid0"]) / MC_FORCE_A
    measured = {"r1": float(np.std(r1, ddof=1) / np.mean(r1)),
                "r_sh": float(np.std(a["mm_mid0"], ddof=1) / np.mean(a["mm_mid0"]))}
    return Sigmas(triode=_cov(shifts), vos=vos, ratio=ratio,
                  r1=resistor_sigmas(groups["R1"], heads), r_sh=resistor_sigmas(groups["RSH"], heads),
                  mag_unit=unit(mag_unit), tc_unit=unit(tc_unit), measured=measured)


def mismatch(die, params, seeds=MC_SEEDS):
    """The mismatch dies' printed values of this run's netlist at its corner,
    one ngspice run a seed, and the two gates it read the triode at."""
    from trim.die import SimulatedDie
    text = Path(die.header).read_text()
    vq_a, vq_b = mismatch_vqs(params.notes["sweep_vqs"])
    deck = mismatch_deck(die.vbg * params.rho[32], params.k[16], die.vbg, vq_a, vq_b)
    samples = []
    for seed in seeds:
        path = die.workdir / f"model-mm-header-{seed}.spice"
        path.write_text(mismatch_header(text, seed))
        mm = SimulatedDie(die.top, header=path, netlist=die.netlist, workdir=die.workdir,
                          vbg=die.vbg, rbg=die.rbg, name=f"{die.name}-mm{seed}")
        values = run_steps(mm, f"model-mm-{seed}", *deck)
        samples.append(_need(values, MM_NAMES, f"mismatch die {seed}"))
    return samples, vq_a, vq_b
