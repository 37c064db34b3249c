"""The kit's res_high_po and its spreads, as the kit's model files write them
($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice and
models_global.spice; design review T4). Typical figures; the model measures
the head and the body at its own corner (model.fit.kit_deck) and uses these
expressions for the mismatch and the process spreads only.

A res_high_po device (subcircuit sky130_fd_pr__res_high_po, w and l drawn, um):
  weff  = w - 0.001 - 0.0672 max(0.69 - w, 0)              (sw_polycd = 0)
  head  = 345.8312 / (weff + 0.1558)   Ohm, ONE element a device, no TC
  body  = rs (l + 0.247) / weff        Ohm, rs = 325 Ohm/sq, tc1 +514e-6, tc2 +1.22e-6, tnom 30
  mismatch (MC_MM_SWITCH): body 2.06e-2 / sqrt(w l), head 6.3e-2 / sqrt(w), apart
Process (die to die), from the 'statistics { process { vary ... } }' block of
models_global.spice (the kit's ngspice files leave them switched off, their
GAUSS(0, ...) terms being zero):
  sw_sky130_fd_pr__res_high_po_rs   std 3.5 %
  sw_poly_head_res                  std 2.5 %
  sw_vth0_sky130_fd_pr__nfet_01v8_mc std 0.006 V
  sw_tox_lv_mc                      std 0.375e-10 m on 4.148e-9 m: 0.90 % of Cox, Kn
"""

import math

HEAD_PS = 345.8312          # rhead_ps, Ohm um
HEAD_DW = 0.1558            # the head's width over weff, um
BODY_DL = 0.247             # leff = l + 0.247 um
BODY_RS = 325.0             # sw_sky130_fd_pr__res_high_po_rs at typical, Ohm/sq
MM_BODY = 2.06e-2           # sw_mm_sky130_fd_pr__res_high_po, um
MM_HEAD = 6.3e-2            # sw_mm_sky130_fd_pr__res_generic_po_head, um^0.5

PROCESS_SHEET = 0.035       # relative sigma of the body's sheet, die to die
PROCESS_HEAD = 0.025        # relative sigma of the heads, die to die
PROCESS_VTH = 0.006         # V, nfet_01v8 threshold, die to die
PROCESS_KN = 0.375e-10 / 4.148e-9   # relative, Cox through the oxide thickness


def weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def head_ohm(w):
    """The one head element of a device of drawn width w (um), typical."""
    return HEAD_PS / (weff(w) + HEAD_DW)


def body_ohm(w, l, rs=BODY_RS):
    """The body of a device of drawn w, l (um) at the body's tnom."""
    return rs * (l + BODY_DL) / weff(w)


def sigma_body(w, l):
    """Relative mismatch sigma of one device's body."""
    return MM_BODY / math.sqrt(w * l)


def sigma_head(w):
    """Relative mismatch sigma of one device's head."""
    return MM_HEAD / math.sqrt(w)


def unit_sigma(w, l, head_share):
    """Relative mismatch sigma of one device, head and body drawn apart;
    head_share is the head's part of the device's resistance."""
    return math.hypot((1.0 - head_share) * sigma_body(w, l), head_share * sigma_head(w))
