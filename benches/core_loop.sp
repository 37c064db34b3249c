* core_loop: the loop of the drawn core alone (OTA, pass PMOS, rcomp), broken between
* the core's two ports OTAOUT and G by a Tian probe (vprb in series from OTAOUT to G,
* iprb into G): loop gain T, T > 0 at DC for negative feedback; PM = 180 + phase(T)
* at |T| = 1.
* The core is fed as in the macro (the design review's S1): biases from bias; VF
* through magdac itself, its string, tree and its two MIM filter units on VF; VQ
* through tcdac, whose string is footed on the core's MID. VBG from {vbg} behind
* {rbg}; codes and EN through 1 kOhm from {vdd}; TC at its default 16, MAG at 32
* and at both ends (0, 63). The four outputs go into the consumer models.
* Figure: pm_deg at each MAG code (a positive DC loop gain prints -180).
vdd VDD 0 {vdd}
vbgs VBGS 0 {vbg}
rbg VBGS VBG {rbg}
ven ENS 0 {vdd}
ren ENS EN 1k
* TC 16: TC4 high
vt4 T4 0 {vdd}
rt4 T4 TC4 1k
rt3 0 TC3 1k
rt2 0 TC2 1k
rt1 0 TC1 1k
rt0 0 TC0 1k
* MAG bits, altered per run (MAG 32 first)
vm5 M5 0 {vdd}
rm5 M5 MAG5 1k
vm4 M4 0 0
rm4 M4 MAG4 1k
vm3 M3 0 0
rm3 M3 MAG3 1k
vm2 M2 0 0
rm2 M2 MAG2 1k
vm1 M1 0 0
rm1 M1 MAG1 1k
vm0 M0 0 0
rm0 M0 MAG0 1k
* the feeding blocks, as fixtures (schematic netlists built by make netlists)
.include $ROOT/build/spice/bias.spice
.include $ROOT/build/spice/magdac.spice
.include $ROOT/build/spice/tcdac.spice
xb VDD 0 EN ENB VBP VBN VCN VCP bias
xmag VDD 0 VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
xtcd VDD 0 VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ tcdac
* RANGE (the port after EN) tied low: the 20 uA range of every locked row
xcore VDD 0 EN 0 VBP VBN VCN VCP VF VQ MID OTAOUT G IOUT0 IOUT1 IOUT2 IOUT3 core
* Tian probe: G is the load side, OTAOUT the driver
vprb G OTAOUT dc 0 ac 1
iprb 0 G dc 0 ac 0
xc0 IOUT0 0 consumer
xc1 IOUT1 0 consumer
xc2 IOUT2 0 consumer
xc3 IOUT3 0 consumer
.subckt consumer IN VSS
* a bias consumer's diode input with its filter RC and routing (benches/consumers.spice)
xdio IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
rflt IN FG 20k
cflt FG VSS 2p
crte IN VSS 0.5p
.ends
.control
* op1 gives the supply for the code drivers; the AC runs are ac1..ac6 in order
setplot const
let vd = 0
op
let const.vd = v(VDD)
* MAG 32: two AC runs (ac1 with the probe's voltage, the next with its current)
alter vm5 dc = $&const.vd
alter vm4 dc = 0
alter vm3 dc = 0
alter vm2 dc = 0
alter vm1 dc = 0
alter vm0 dc = 0
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1 1g
let va = v(G)
let ia = i(vprb)
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1 1g
let tl = -1/(1 - 1/(2*(ac1.ia*v(G) - ac1.va*i(vprb)) + ac1.va + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac pmph find tph when tdb = 0
let sgn = real(tl[0])/abs(real(tl[0]))
let pm_deg = (180 + pmph)*(1 + sgn)/2 - 180*(1 - sgn)/2
let tdc_db = db(tl[0])
echo "MAG 32: DC loop gain $&tdc_db dB, sign $&sgn"
echo "pm_deg = $&pm_deg"
* MAG 0: two AC runs (ac3 with the probe's voltage, the next with its current)
alter vm5 dc = 0
alter vm4 dc = 0
alter vm3 dc = 0
alter vm2 dc = 0
alter vm1 dc = 0
alter vm0 dc = 0
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1 1g
let va = v(G)
let ia = i(vprb)
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1 1g
let tl = -1/(1 - 1/(2*(ac3.ia*v(G) - ac3.va*i(vprb)) + ac3.va + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac pmph find tph when tdb = 0
let sgn = real(tl[0])/abs(real(tl[0]))
let pm_deg = (180 + pmph)*(1 + sgn)/2 - 180*(1 - sgn)/2
let tdc_db = db(tl[0])
echo "MAG 0: DC loop gain $&tdc_db dB, sign $&sgn"
echo "pm_deg = $&pm_deg"
* MAG 63: two AC runs (ac5 with the probe's voltage, the next with its current)
alter vm5 dc = $&const.vd
alter vm4 dc = $&const.vd
alter vm3 dc = $&const.vd
alter vm2 dc = $&const.vd
alter vm1 dc = $&const.vd
alter vm0 dc = $&const.vd
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1 1g
let va = v(G)
let ia = i(vprb)
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1 1g
let tl = -1/(1 - 1/(2*(ac5.ia*v(G) - ac5.va*i(vprb)) + ac5.va + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac pmph find tph when tdb = 0
let sgn = real(tl[0])/abs(real(tl[0]))
let pm_deg = (180 + pmph)*(1 + sgn)/2 - 180*(1 - sgn)/2
let tdc_db = db(tl[0])
echo "MAG 63: DC loop gain $&tdc_db dB, sign $&sgn"
echo "pm_deg = $&pm_deg"
.endc
.end
