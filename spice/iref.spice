* scout-iref: the macro's top level (hand-written SPICE above the xschem leaves).
*
* A bandgap tap, VF = 0.40..0.60 V from magdac, is forced by the OTA across the
* compensated resistor rcomp through the mirror's pass PMOS; four cascoded
* PMOS copies of that current leave as IOUT0..3. tcdac sets rcomp's triode
* gate VQ from VBG and rcomp's drain node MID (the gate follows part of the
* drain: a = 1 - k). The PMOS pass device inverts, so VF goes to the OTA's
* minus input and TOP to its plus input (the design review's R1).
*
* RANGE (CMOS, static, VDD domain) selects the output range with the same
* trim codes: low (the default) 20 uA an output, high 5 uA. Each output is
* four quarter units of the mirror array; at RANGE high three of them are cut
* at their cascodes (their gate net switched from VCP to VDD inside the
* mirror), so the mirror gate G, its capacitance (the loop's dominant pole)
* and the pass unit stay as they are.
*
* iref_core brings the OTA's output (OTAOUT) and the mirror gate (G) out as two
* ports, so that a stability bench can break the loop there with a probe; the
* macro iref joins them as one net. bias, magdac and tcdac come from the xschem
* schematics and core from spice/core.spice (over ota, mirror and rcomp); all
* four are drawn (layout/) and the benches simulate them extracted. The drawn
* top, layout/iref.tcl, places and wires them. The Makefile builds the
* netlists.

.subckt iref_core VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3 OTAOUT G
* bias: beta multiplier with start-up and the EN inverter; OTA tail (VBP),
* sink (VBN) and cascode (VCN, VCP) biases; VCP also biases the mirror's cascodes
xbias VDD VSS EN ENB VBP VBN VCN VCP bias
* magnitude string and tree: VF = 0.40..0.60 V from VBG
xmag VDD VSS VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
* TC string from VBG to MID and tree: rcomp's triode gate VQ
xtcd VDD VSS VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ tcdac
* the drawn core: OTA, pass and output mirror with its range switch, rcomp
* (spice/core.spice)
xcore VDD VSS EN RANGE VBP VBN VCN VCP VF VQ MID OTAOUT G IOUT0 IOUT1 IOUT2 IOUT3 core
* The drawn top's wiring between the leaves (layout/iref.tcl), as lumped
* capacitors to VSS for the benches that simulate the leaves extracted one by
* one (signoff/iref.toml): for each net, the ground and coupling capacitance
* of the top's own metal in Magic's hierarchical extraction of the drawn macro
* (capacitance only, the drawn top of commit 5383384, with RANGE),
* rounded up to the next fF. The leaves' own wiring is in their extractions; the flat
* extraction of the whole macro (signoff/macro.toml) needs none of these.
cw_vf   VF     VSS 14f
cw_vq   VQ     VSS 9f
cw_mid  MID    VSS 9f
cw_vbp  VBP    VSS 19f
cw_vbn  VBN    VSS 17f
cw_vcn  VCN    VSS 17f
cw_vcp  VCP    VSS 21f
cw_en   EN     VSS 126f
* RANGE's run (the core's row, its trunk beside EN's and the top-edge pad):
* 11.5 fF to ground, 20.2 to VDD and 19.9 to EN's trunk
cw_rng  RANGE  VSS 54f
cw_vbg  VBG    VSS 57f
* the top's wire from the core's OTAOUT row round to its G row (the mirror's
* gate side, where the stability bench keeps it)
cw_g    G      VSS 5f
.ends iref_core

.subckt iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3
* the OTA's output drives the mirror gate: one net
xcore VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3 G G iref_core
.ends iref
