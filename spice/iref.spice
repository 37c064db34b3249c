* scout-iref: the macro's top level (hand-written SPICE above the xschem leaves).
*
* A bandgap tap, VF = 0.40..0.60 V from magdac, is forced by the OTA across the
* compensated resistor rcomp through the mirror's pass PMOS; four cascoded
* PMOS copies of that current leave as IOUT0..3. tcdac sets rcomp's triode
* gate VQ from VBG and rcomp's drain node MID (the gate follows part of the
* drain: a = 1 - k). The PMOS pass device inverts, so VF goes to the OTA's
* minus input and TOP to its plus input (the design review's R1).
*
* iref_core brings the OTA's output (OTAOUT) and the mirror gate (G) out as two
* ports, so that a stability bench can break the loop there with a probe; the
* macro iref joins them as one net. bias, magdac and tcdac come from the xschem
* schematics; core (spice/core.spice, over the leaves ota, mirror and rcomp) is
* the drawn cell, simulated extracted. The Makefile builds both netlists.

.subckt iref_core VDD VSS VBG EN TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3 OTAOUT G
* bias: beta multiplier with start-up and the EN inverter; OTA tail (VBP),
* sink (VBN) and cascode (VCN, VCP) biases; VCP also biases the mirror's cascodes
xbias VDD VSS EN ENB VBP VBN VCN VCP bias
* magnitude string and tree: VF = 0.40..0.60 V from VBG
xmag VDD VSS VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
* TC string from VBG to MID and tree: rcomp's triode gate VQ
xtcd VDD VSS VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ tcdac
* the drawn core: OTA, pass and output mirror, rcomp (spice/core.spice)
xcore VDD VSS EN VBP VBN VCN VCP VF VQ MID OTAOUT G IOUT0 IOUT1 IOUT2 IOUT3 core
* Wire-load estimates of the nets routed between the core, bias and the two
* strings (about 0.1 fF/um of metal over the routing each needs beside a core
* of about 300 x 300 um); the core's own nets (TOP, G, OTAOUT and the inner
* ones) come from its extraction:
cw_vf   VF     VSS 20f
cw_vq   VQ     VSS 20f
cw_mid  MID    VSS 20f
cw_vbp  VBP    VSS 15f
cw_vbn  VBN    VSS 15f
cw_vcn  VCN    VSS 15f
cw_vcp  VCP    VSS 30f
cw_en   EN     VSS 20f
.ends iref_core

.subckt iref VDD VSS VBG EN TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3
* the OTA's output drives the mirror gate: one net
xcore VDD VSS VBG EN TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3 G G iref_core
.ends iref
