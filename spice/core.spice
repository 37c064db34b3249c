* scout-iref: core, the drawn part of the macro (hand-written SPICE above the
* xschem leaves ota, rcomp and mirror). layout/core.tcl draws it as one cell.
*
* The OTA forces VF across rcomp through the mirror's pass PMOS: VF on the
* OTA's minus input and TOP on its plus input, since the PMOS pass device
* inverts (the design review's R1). OTAOUT (the OTA's output) and G (the
* mirror gates) are two ports, so that a loop bench can break the loop
* between them; the macro iref joins them. TOP is a net inside the core,
* labelled in the layout, so that benches and the model can probe it.
* VBP, VBN, VCN and VCP come from bias; VF from magdac; VQ from tcdac, whose
* string is footed on MID. RANGE (CMOS, static) selects the output range: low
* 20 uA an output, high 5 uA (three quarter units of each output off at their
* cascodes, inside the mirror; G and the loop as they are).
.subckt core VDD VSS EN RANGE VBP VBN VCN VCP VF VQ MID OTAOUT G IOUT0 IOUT1 IOUT2 IOUT3
xota VDD VSS VF TOP OTAOUT VBP VBN VCN VCP EN ota
xmir VDD VSS G VCP TOP IOUT0 IOUT1 IOUT2 IOUT3 EN RANGE mirror
xrc TOP MID VQ VSS rcomp
.ends core
