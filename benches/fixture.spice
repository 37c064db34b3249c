* scout-iref bench fixture (hand-written): what surrounds the macro on the chip.
* Included by every top-level bench after the cells and spice/iref.spice,
* with benches/dut.spice (the macro's instance, or the bench's own) and
* benches/consumers.spice (or the bench's own output sources) on IOUT0..3.
* The deck that includes it provides:
*   - the supply source on node VDD (DC, ramp or swept),
*   - node ENCTL at 0 or 1 (the enable request, with 1 ns edges in transients),
*   - node RNGCTL at 0 or 1 (the range request: 0 = 20 uA, 1 = 5 uA an output),
*   - .param tc and mag (the static codes, 0..31 and 0..63), the values of
*     the bit sources vtcb4..0 and vmgb5..0 (a session alters those).
* Parameters vbg and rbg come from the corner (the chip bandgap's voltage and
* output resistance). Measurement points:
*   i(vvdd)         the supply source's current (negative = drawn)
*   v(VBG)          the macro's VBG pin; (vbg - v(VBG))/rbg is its load current
*   v(BGS)          the bench bandgap's own output, before its rbg

* Chip bandgap (a bench source outside the macro; design review T7): a
* temperature-flat output behind its real output impedance rbg, which runs
* from VDD as the chip's bandgap does. Below regulation its output follows
* the supply less its output stage's headroom (0.25 V: a PMOS source in
* saturation), so it regulates at vbg from VDD = vbg + 0.25 V (1.45 V at
* 1.2 V) up; its own start-up and settling is a first-order lag of 1 us. A
* chip's bandgap can be no earlier than its supply and no higher than the
* supply less its headroom, and is late by its own start-up: never 1.2 V
* while VDD is 0. At every supply of the range (1.62..1.98 V) its DC value
* is vbg exactly: min() picks vbg, the lag's capacitor carries no DC current
* and ebg copies its node, so every operating point is that of a flat source
* at vbg (it holds for vbg up to 1.37 V). The lag resistor is noiseless, so
* the bandgap's noise is rbg's alone, as before.
* BGRDY is the bandgap's ready request: 1 (running), which every deck keeps;
* the startup bench alters its waveform (alter @vbgrdy[pwl]) to bring VBG
* late while the macro is enabled.
vbgrdy BGRDY 0 dc 1 pwl(0 1 1 1)
bbgt   BGT 0 V = 'V(BGRDY) * min(vbg, max(0, V(VDD) - 0.25))'
rbglag BGT BGL 1k noisy=0
cbglag BGL 0 1n
ebg    BGS 0 BGL 0 1
rbgout BGS VBG {rbg}

* Static code, enable and range drivers: CMOS logic on the macro's own supply, each
* through 1 kOhm. A driver follows VDD, as a static gate on that supply does.
.param tcb4 = {floor(tc/16) - 2*floor(tc/32)}
.param tcb3 = {floor(tc/8) - 2*floor(tc/16)}
.param tcb2 = {floor(tc/4) - 2*floor(tc/8)}
.param tcb1 = {floor(tc/2) - 2*floor(tc/4)}
.param tcb0 = {tc - 2*floor(tc/2)}
.param mgb5 = {floor(mag/32) - 2*floor(mag/64)}
.param mgb4 = {floor(mag/16) - 2*floor(mag/32)}
.param mgb3 = {floor(mag/8) - 2*floor(mag/16)}
.param mgb2 = {floor(mag/4) - 2*floor(mag/8)}
.param mgb1 = {floor(mag/2) - 2*floor(mag/4)}
.param mgb0 = {mag - 2*floor(mag/2)}
* Each code bit is a source of 0 or 1 (a session alters them between
* readings); each driver scales its bit by the supply.
vtcb4 TB4 0 {tcb4}
vtcb3 TB3 0 {tcb3}
vtcb2 TB2 0 {tcb2}
vtcb1 TB1 0 {tcb1}
vtcb0 TB0 0 {tcb0}
vmgb5 MB5 0 {mgb5}
vmgb4 MB4 0 {mgb4}
vmgb3 MB3 0 {mgb3}
vmgb2 MB2 0 {mgb2}
vmgb1 MB1 0 {mgb1}
vmgb0 MB0 0 {mgb0}
ben   ENS  0 V = 'V(VDD)*V(ENCTL)'
brng  RNGS 0 V = 'V(VDD)*V(RNGCTL)'
btc4  TC4S 0 V = 'V(VDD)*V(TB4)'
btc3  TC3S 0 V = 'V(VDD)*V(TB3)'
btc2  TC2S 0 V = 'V(VDD)*V(TB2)'
btc1  TC1S 0 V = 'V(VDD)*V(TB1)'
btc0  TC0S 0 V = 'V(VDD)*V(TB0)'
bmg5  MG5S 0 V = 'V(VDD)*V(MB5)'
bmg4  MG4S 0 V = 'V(VDD)*V(MB4)'
bmg3  MG3S 0 V = 'V(VDD)*V(MB3)'
bmg2  MG2S 0 V = 'V(VDD)*V(MB2)'
bmg1  MG1S 0 V = 'V(VDD)*V(MB1)'
bmg0  MG0S 0 V = 'V(VDD)*V(MB0)'
rden  ENS  EN   1k
rdrng RNGS RANGE 1k
rdt4  TC4S TC4  1k
rdt3  TC3S TC3  1k
rdt2  TC2S TC2  1k
rdt1  TC1S TC1  1k
rdt0  TC0S TC0  1k
rdm5  MG5S MAG5 1k
rdm4  MG4S MAG4 1k
rdm3  MG3S MAG3 1k
rdm2  MG2S MAG2 1k
rdm1  MG1S MAG1 1k
rdm0  MG0S MAG0 1k
