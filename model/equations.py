"""The macro's node equations (architecture, "Model"), one function a node.

Symbols, per temperature T (C) and supply VDD:
  VBG'  = vbg - rbg * (I_mag + I_tc)           the bandgap pin under both strings' load
  I_mag = VBG' / R_mag(T)                      the magnitude string, VBG to VSS
  VF    = rho(mag) * VBG'                      the magnitude string's tap
  I_tc  = (VBG' - Vmid) / R_tc(T)              the TC string, VBG to MID
  VQ    = Vmid + k(tc) * (VBG' - Vmid)         the TC string's tap: the triode's gate
  I1    = (VF + Vos(T) - Vmid) / R1(T)         the OTA forces VF (+ its offset) on TOP
  I1 + I_tc = Vmid / R_sh(T) + I_tri(VQ, Vmid, T)   what reaches MID leaves through
                                               the shunt and the triode nfet
  IOUT_j = M_j(T) * I1 * (1 + lam(T) * (VDD - VDD0))   the mirror's ratio and line term
Vos(T), M_j(T) and lam(T) are quadratics about 25 C (a value at 25 C and two
coefficients: three temperatures fix them).
A resistor is its zero-TC heads plus a body with tc1, tc2 about 25 C. The triode
nfet follows a charge-based (EKV) channel law, valid from weak to strong
inversion, with Kn(T) = Kn25 (T/T0)^-mu, Vth(T) = Vth25 - alpha (T - 25 C) and
slope factor n. Vmid is solved by bisection: the residual falls with Vmid.
"""

import math
from dataclasses import dataclass, field

K_OVER_Q = 8.617333262e-5      # V/K
T0_C = 25.0
KELVIN = 273.15
VDD0 = 1.8                     # the line term's reference supply, V


class ModelError(ValueError):
    """A parameter set or an evaluation that gives no current."""


def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + KELVIN)


@dataclass(frozen=True)
class Resistor:
    """r25: body at 25 C (Ohm); tc1 (1/C), tc2 (1/C^2) of the body; head: the
    zero-TC heads, all of them together (Ohm)."""
    r25: float
    tc1: float = 0.0
    tc2: float = 0.0
    head: float = 0.0

    def at(self, temp_c):
        dt = temp_c - T0_C
        return self.head + self.r25 * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)


@dataclass(frozen=True)
class Triode:
    """The rcomp nfet as a whole (all its fingers): kn25 = mu Cox W/L at 25 C
    (A/V^2), mu its temperature exponent, vth25 (V), alpha (V/C, Vth falls as T
    rises), n the slope factor."""
    kn25: float
    vth25: float
    alpha: float = 0.0
    mu: float = 1.5
    n: float = 1.3
    corr: tuple = ()
    """corr: the law's residual over the fitted box, empty for none:
    (temps, box, coefficients) with box = (vg_lo, vg_hi, vd_lo, vd_hi) and one
    tuple of CORR_TERMS coefficients a temperature (see correction())."""


def ekv_f(x):
    """F(x) = ln^2(1 + e^(x/2)), overflow-safe: ~e^x far below 0, ~(x/2)^2 far above."""
    h = x / 2.0
    soft = h + math.log1p(math.exp(-h)) if h > 0 else math.log1p(math.exp(h))
    return soft * soft


CORR_DEG = (4, 2)          # the residual's degree in the gate and in the drain voltage


def corr_basis(vg, vd, box):
    """The residual's terms at (vg, vd), each voltage scaled to -1..1 over the
    box and held at its edge outside it."""
    vg_lo, vg_hi, vd_lo, vd_hi = box
    q = max(-1.0, min(1.0, (2.0 * vg - vg_lo - vg_hi) / (vg_hi - vg_lo)))
    d = max(-1.0, min(1.0, (2.0 * vd - vd_lo - vd_hi) / (vd_hi - vd_lo)))
    return [q ** a * d ** b for a in range(CORR_DEG[0] + 1) for b in range(CORR_DEG[1] + 1)]


def correction(vg, vd, temp_c, corr):
    """ln of the measured over the EKV law's current: a polynomial in the gate
    and drain voltages at each fitted temperature, its value quadratic
    (Lagrange) in temperature between them."""
    temps, box, coeffs = corr
    basis = corr_basis(vg, vd, box)
    values = [sum(c * b for c, b in zip(cs, basis)) for cs in coeffs]
    out = 0.0
    for i, ti in enumerate(temps):
        w = 1.0
        for j, tj in enumerate(temps):
            if j != i:
                w *= (temp_c - tj) / (ti - tj)
        out += w * values[i]
    return out


def ekv_current(vg, vd, temp_c, t):
    """Drain current (A) of the charge-based law alone, source and body at 0 V."""
    ut = thermal_voltage(temp_c)
    kn = t.kn25 * ((temp_c + KELVIN) / (T0_C + KELVIN)) ** (-t.mu)
    vth = t.vth25 - t.alpha * (temp_c - T0_C)
    vp = (vg - vth) / t.n
    ispec = 2.0 * t.n * kn * ut * ut
    return ispec * (ekv_f(vp / ut) - ekv_f((vp - vd) / ut))


def triode_current(vg, vd, temp_c, t):
    """Drain current (A) of the triode nfet, source and body at 0 V: the EKV
    law times exp(its fitted residual), if the Triode has one."""
    i = ekv_current(vg, vd, temp_c, t)
    return i * math.exp(correction(vg, vd, temp_c, t.corr)) if t.corr else i


@dataclass(frozen=True)
class Params:
    """One die's parameters. rho[mag] and k[tc] are the strings' tap ratios;
    vos25, vos_tc, vos_tc2 the OTA's offset (V, V/C, V/C^2); mirror[j] the
    ratio of output j to I1 at 25 C and mirror_tc[j] its (c1, c2), relative;
    lam the line term (1/V) at 25 C and lam_tc its (c1, c2), absolute."""
    vbg: float
    rbg: float
    r_mag: Resistor
    rho: tuple
    r_tc: Resistor
    k: tuple
    r1: Resistor
    r_sh: Resistor
    triode: Triode
    vos25: float = 0.0
    vos_tc: float = 0.0
    vos_tc2: float = 0.0
    mirror: tuple = (1.0, 1.0, 1.0, 1.0)
    mirror_tc: tuple = ((0.0, 0.0),) * 4
    lam: float = 0.0
    lam_tc: tuple = (0.0, 0.0)
    notes: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Solution:
    vbg_pin: float
    vf: float
    vq: float
    vmid: float
    i1: float
    i_tc: float
    iout: tuple


def vbg_pin(p, temp_c, vmid):
    """VBG' for a given Vmid: linear in VBG', solved in closed form."""
    g_mag = 1.0 / p.r_mag.at(temp_c)
    g_tc = 1.0 / p.r_tc.at(temp_c) if math.isfinite(p.r_tc.at(temp_c)) else 0.0
    return (p.vbg + p.rbg * g_tc * vmid) / (1.0 + p.rbg * (g_mag + g_tc))


def solve(p, temp_c, vdd, tc, mag, iterations=200):
    """All nodes at temp_c, vdd and the codes. Raises ModelError if no Vmid
    in (0, VF + Vos) balances MID."""
    if not (0 <= tc < len(p.k) and 0 <= mag < len(p.rho)):
        raise ModelError(f"codes tc={tc} mag={mag} outside the tables")
    r1, rsh = p.r1.at(temp_c), p.r_sh.at(temp_c)
    rtc = p.r_tc.at(temp_c)
    if min(r1, rsh, p.r_mag.at(temp_c), rtc) <= 0:
        raise ModelError(f"a resistance is not positive at {temp_c} C")
    dt = temp_c - T0_C
    vos = p.vos25 + p.vos_tc * dt + p.vos_tc2 * dt * dt
    rho, k = p.rho[mag], p.k[tc]

    def nodes(vmid):
        vb = vbg_pin(p, temp_c, vmid)
        vf = rho * vb
        i_tc = (vb - vmid) / rtc if math.isfinite(rtc) else 0.0
        vq = vmid + k * (vb - vmid)
        i1 = (vf + vos - vmid) / r1
        return vb, vf, i_tc, vq, i1

    def residual(vmid):
        vb, vf, i_tc, vq, i1 = nodes(vmid)
        return i1 + i_tc - vmid / rsh - triode_current(vq, vmid, temp_c, p.triode)

    lo, hi = 0.0, rho * p.vbg + abs(vos) + 0.5
    if residual(lo) <= 0 or residual(hi) >= 0:
        raise ModelError(f"no balance of MID at {temp_c} C, tc={tc}, mag={mag}")
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        if residual(mid) > 0:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-12:
            break
    vmid = 0.5 * (lo + hi)
    vb, vf, i_tc, vq, i1 = nodes(vmid)
    lam = p.lam + p.lam_tc[0] * dt + p.lam_tc[1] * dt * dt
    line = 1.0 + lam * (vdd - VDD0)
    ratios = (m * (1.0 + c1 * dt + c2 * dt * dt) for m, (c1, c2) in zip(p.mirror, p.mirror_tc))
    return Solution(vb, vf, vq, vmid, i1, i_tc, tuple(m * i1 * line for m in ratios))
