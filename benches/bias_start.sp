* bias_start: start-up of the bias cell, loaded by the core's bias inputs.
* The cell (extracted under signoff/bias.toml) drives the core's VBP, VBN,
* VCN and VCP as in the macro; the core is a fixture (build/spice/core.spice
* over ota, mirror and rcomp, schematic), VF and VQ from sources that follow
* the supply as the strings' bandgap does, OTAOUT joined to G, the outputs
* into 0.6 V.
* Each bias output's current is read from an observer branch beside the
* core: a copy of the branch of bias that makes that output, on its gate
* (VBP: a PMOS unit 4/2; VBN: an NMOS unit 20/8; VCN: the stack 20/8 over
* 1/6 of MNC1/MNC2; VCP: the stack 3/0.5 over 1/4 of MPC1/MPC2), so each
* carries the bias current that its output sets.
* Two cases in one transient:
*   ramp    VDD from 0 V to {vdd} in {tramp}, EN following VDD; event: VDD
*           reaching 1.62 V (the corner's supply, if lower)
*   enable  EN low for 30 us, then high; event: EN rising
* Figure, for each case: tstart_us, from the event until every observer
* current stays within 1% of its final value (the mean of the case's last
* 5 us, 150 us after its event), floored at 0. A case whose final currents
* are not 0.3..5 uA each (the cell did not start), or an enable case whose
* VBP, VBN and VCN branches did not fall below 2% of them while EN was low
* (VCP is pulled to VSS then, so its observer conducts), prints
* tstart_us = nan, which fails the row.
.param tev_off = {tramp + 150u}
.param tev_on = {tramp + 180u}
.param tstop = {tramp + 330u}
vdd VDD 0 pwl(0 0 {tramp} {vdd})
* EN: a CMOS driver on the supply, through 1 kOhm, low from tev_off to tev_on
venc ENC 0 pwl(0 1 {tev_off} 1 {tev_off + 1n} 0 {tev_on} 0 {tev_on + 1n} 1)
ben ENS 0 V = 'V(VDD) * V(ENC)'
ren ENS EN 1k
* VDD reaching 1.62 V (or the corner's supply, if lower): the ramp's event
vlvl LVL 0 {min(1.62, vdd) * (1 - 1e-6)}
* the case times, as node voltages for the control block
vtoff TOFF 0 {tev_off}
vton TON 0 {tev_on}
vtend TEND 0 {tstop}
* VF (magnitude code 32) and VQ (TC code 16, k = 159/455 of VBG over a MID
* near 0.1 V): their values once the bandgap regulates (VDD 1.45 V up),
* scaled down with the supply below that
bvf VF 0 V = '0.5 * min(1, max(0, V(VDD)) / 1.45)'
bvq VQ 0 V = '0.48 * min(1, max(0, V(VDD)) / 1.45)'
.include $ROOT/build/spice/core.spice
xb VDD 0 EN ENB VBP VBN VCN VCP bias
* RANGE (the port after EN) tied low: the 20 uA range of every locked row
xcore VDD 0 EN 0 VBP VBN VCN VCP VF VQ MID G G IOUT0 IOUT1 IOUT2 IOUT3 core
vo0 IOUT0 0 0.6
vo1 IOUT1 0 0.6
vo2 IOUT2 0 0.6
vo3 IOUT3 0 0.6
* observers: VBP
xobp OBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vibp OBP 0 0
* VBN
vibn VDD OBN 0
xobn OBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
* VCN
vicn VDD OCN 0
xocn1 OCN VCN OCN1 0 sky130_fd_pr__nfet_01v8 W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xocn2 OCN1 VCN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* VCP
xocp2 OCP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xocp1 OCP VCP OCP1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
vicp OCP 0 0
* Gear integration: under the trapezoidal rule a current read through a
* voltage source after an edge kept an error of up to 30% of a branch's
* current for milliseconds with every node voltage settled (the charge
* terms ring step to step).
.option method=gear
.tran 20n {tstop} 0 50n uic
.control
run
let toff = v(TOFF)[0]
let ton = v(TON)[0]
let tend = v(TEND)[0]
let lvl = v(LVL)[0]
* the first instant at or above the level (the vectors, not meas, so that
* only the figure is printed as name = value)
let up = v(VDD) ge lvl
let tvdd = vecmin(time + (1 - up))
* case 1: the ramp, from its event to EN falling; case 2: EN, to the end
let c = 0
while c lt 2
  if c = 0
    let tev = tvdd
    let t2 = toff
  else
    let tev = ton
    let t2 = tend
  end
  let ta = t2 - 5e-6
  let worst = 0
  let ok = 1
  foreach probe vibp vibn vicn vicp
    let ii = abs(i($probe))
    let w = (time ge ta) and (time le t2)
    let ifin = mean(ii * w) / mean(w)
    if ifin lt 0.3e-6
      let ok = 0
    end
    if ifin gt 5e-6
      let ok = 0
    end
    let bad = (abs(ii - ifin) gt 0.01 * ifin) and (time ge tev) and (time le t2)
    let tlast = vecmax(bad * time) - tev
    if tlast gt worst
      let worst = tlast
    end
    echo "case $&c $probe: final $&ifin A, last outside 1% at $&tlast s after the event"
  end
  * with EN low, before the enable case, every branch must be off (VCP is
  * pulled to VSS then, so its observer conducts: not checked)
  if c = 1
    foreach probe vibp vibn vicn
      let ii = abs(i($probe))
      let w = (time ge ta) and (time le t2)
      let ifin = mean(ii * w) / mean(w)
      let w = (time ge ton - 2e-6) and (time lt ton)
      let ioff = mean(ii * w) / mean(w)
      echo "$probe with EN low: $&ioff A"
      if ioff gt 0.02 * ifin
        let ok = 0
      end
    end
  end
  if ok = 1
    let tus = worst * 1e6
    echo "tstart_us = $&tus"
  else
    echo "case $&c: the bias did not start, or did not turn off with EN low"
    echo "tstart_us = nan"
  end
  let c = c + 1
end
.endc
.end
