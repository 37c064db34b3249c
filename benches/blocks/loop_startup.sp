* core start-up bench: bias + ota + mirror in the loop of the loop bench, from 0 V.
* Run 1: VDD ramps 0 -> vdd in 1 us; run 2: in 100 us. EN follows VDD (driver on VDD through 1 kOhm,
* 1 ns edges); in each run EN then goes low for 40 us and high again.
* tstart: the last instant any output is outside +-1% of its final value (mean of the last 2 us of the
* window), less the instant VDD reaches 1.62 V (or EN rises), floored at 0. An output that has not
* settled within 1% by the window's end gives tstart = 1 s (fails any limit).
* iend_dev_pct: largest deviation of an output at the window's end from its operating point (op).
* ioff_ua: largest output current magnitude 0.1 us before EN rises again. (The supply current with EN
* low is taken from an operating point in the loop bench: here it still carries slow node transients.)
.param tramp = 1u
.param toff = {tramp + 60u}
.param ton = {toff + 40u}
.param tend = {ton + 60u}
vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsb VDD VDDB 0
vso VDD VDDO 0
vsm VDD VDDM 0
venc ENCTL 0 dc 1 pwl(0 1 {toff} 1 {toff + 1n} 0 {ton} 0 {ton + 1n} 1)
ben ENS 0 V = 'V(VDD)*V(ENCTL)'
rden ENS EN 1k
vvf VFS 0 0.5
rvf VFS VF 20k
xb VDDB 0 EN ENB VBP VBN VCN VCP bias
xo VDDO 0 VF TOP G VBP VBN VCN VCP EN ota
* the mirror's RANGE (its last port) tied low: the 20 uA range
xm VDDM 0 G VCP TOP IOUT0 IOUT1 IOUT2 IOUT3 EN 0 mirror
vmt TOP TOPR 0
xrc TOPR 0 0 sky130_fd_pr__res_high_po W=1 L=76 mult=1 m=1
.include benches/consumers.spice
* 1 mV on G is about 1% of output current: the default reltol leaves the transient 0.5..1.5% off
* its settled value, so the tolerance is tightened (also after alterparam/reset).
.option reltol=1e-5
.control
op
let iop0 = i(vm0)
let iop1 = i(vm1)
let iop2 = i(vm2)
let iop3 = i(vm3)
* ---- VDD ramp 1 us
tran 20n 0.000161 0 50n
meas tran tvdd when v(VDD) = 1.6199 cross = 1
meas tran fp0 avg i(vm0) from = 5.9e-05 to = 6.1e-05
meas tran fp1 avg i(vm1) from = 5.9e-05 to = 6.1e-05
meas tran fp2 avg i(vm2) from = 5.9e-05 to = 6.1e-05
meas tran fp3 avg i(vm3) from = 5.9e-05 to = 6.1e-05
let ep0 = abs(i(vm0)/fp0 - 1)
let ep1 = abs(i(vm1)/fp1 - 1)
let ep2 = abs(i(vm2)/fp2 - 1)
let ep3 = abs(i(vm3)/fp3 - 1)
let ap = (ep0 + ep1 + abs(ep0 - ep1))/2
let bp = (ep2 + ep3 + abs(ep2 - ep3))/2
let emp = (ap + bp + abs(ap - bp))/2
meas tran emxp max emp from = 5.6e-05 to = 6.1e-05
meas tran fe0 avg i(vm0) from = 0.000159 to = 0.000161
meas tran fe1 avg i(vm1) from = 0.000159 to = 0.000161
meas tran fe2 avg i(vm2) from = 0.000159 to = 0.000161
meas tran fe3 avg i(vm3) from = 0.000159 to = 0.000161
let ee0 = abs(i(vm0)/fe0 - 1)
let ee1 = abs(i(vm1)/fe1 - 1)
let ee2 = abs(i(vm2)/fe2 - 1)
let ee3 = abs(i(vm3)/fe3 - 1)
let ae = (ee0 + ee1 + abs(ee0 - ee1))/2
let be = (ee2 + ee3 + abs(ee2 - ee3))/2
let eme = (ae + be + abs(ae - be))/2
meas tran emxe max eme from = 0.000156 to = 0.000161
meas tran tlp when emp = 0.01 cross = last from = 0 to = 6.1e-05
meas tran tle when eme = 0.01 cross = last from = 0.000101 to = 0.000161
let tstart_r1u_us = (tlp - tvdd + abs(tlp - tvdd))/2*1e6
if emxp > 0.01
  let tstart_r1u_us = 1e6
end
let tstart_en_r1u_us = (tle - 0.000101 + abs(tle - 0.000101))/2*1e6
if emxe > 0.01
  let tstart_en_r1u_us = 1e6
end
meas tran off0 find i(vm0) at = 0.0001009
meas tran off1 find i(vm1) at = 0.0001009
meas tran off2 find i(vm2) at = 0.0001009
meas tran off3 find i(vm3) at = 0.0001009
let o1 = (abs(off0) + abs(off1) + abs(abs(off0) - abs(off1)))/2
let o2 = (abs(off2) + abs(off3) + abs(abs(off2) - abs(off3)))/2
let ioff_r1u_ua = (o1 + o2 + abs(o1 - o2))/2*1e6
let dp0 = abs(fp0/op1.iop0 - 1)
let dp1 = abs(fp1/op1.iop1 - 1)
let dp2 = abs(fp2/op1.iop2 - 1)
let dp3 = abs(fp3/op1.iop3 - 1)
let c1 = (dp0 + dp1 + abs(dp0 - dp1))/2
let c2 = (dp2 + dp3 + abs(dp2 - dp3))/2
let iend_dev_ramp_r1u_pct = (c1 + c2 + abs(c1 - c2))/2*100
let de0 = abs(fe0/op1.iop0 - 1)
let de1 = abs(fe1/op1.iop1 - 1)
let de2 = abs(fe2/op1.iop2 - 1)
let de3 = abs(fe3/op1.iop3 - 1)
let c1 = (de0 + de1 + abs(de0 - de1))/2
let c2 = (de2 + de3 + abs(de2 - de3))/2
let iend_dev_en_r1u_pct = (c1 + c2 + abs(c1 - c2))/2*100
print tstart_r1u_us tstart_en_r1u_us ioff_r1u_ua iend_dev_ramp_r1u_pct iend_dev_en_r1u_pct
alterparam tramp = 100u
reset
option reltol=1e-5
* ---- VDD ramp 100 us
tran 20n 0.00026 0 50n
meas tran tvdd when v(VDD) = 1.6199 cross = 1
meas tran fp0 avg i(vm0) from = 0.000158 to = 0.00016
meas tran fp1 avg i(vm1) from = 0.000158 to = 0.00016
meas tran fp2 avg i(vm2) from = 0.000158 to = 0.00016
meas tran fp3 avg i(vm3) from = 0.000158 to = 0.00016
let ep0 = abs(i(vm0)/fp0 - 1)
let ep1 = abs(i(vm1)/fp1 - 1)
let ep2 = abs(i(vm2)/fp2 - 1)
let ep3 = abs(i(vm3)/fp3 - 1)
let ap = (ep0 + ep1 + abs(ep0 - ep1))/2
let bp = (ep2 + ep3 + abs(ep2 - ep3))/2
let emp = (ap + bp + abs(ap - bp))/2
meas tran emxp max emp from = 0.000155 to = 0.00016
meas tran fe0 avg i(vm0) from = 0.000258 to = 0.00026
meas tran fe1 avg i(vm1) from = 0.000258 to = 0.00026
meas tran fe2 avg i(vm2) from = 0.000258 to = 0.00026
meas tran fe3 avg i(vm3) from = 0.000258 to = 0.00026
let ee0 = abs(i(vm0)/fe0 - 1)
let ee1 = abs(i(vm1)/fe1 - 1)
let ee2 = abs(i(vm2)/fe2 - 1)
let ee3 = abs(i(vm3)/fe3 - 1)
let ae = (ee0 + ee1 + abs(ee0 - ee1))/2
let be = (ee2 + ee3 + abs(ee2 - ee3))/2
let eme = (ae + be + abs(ae - be))/2
meas tran emxe max eme from = 0.000255 to = 0.00026
meas tran tlp when emp = 0.01 cross = last from = 0 to = 0.00016
meas tran tle when eme = 0.01 cross = last from = 0.0002 to = 0.00026
let tstart_r100u_us = (tlp - tvdd + abs(tlp - tvdd))/2*1e6
if emxp > 0.01
  let tstart_r100u_us = 1e6
end
let tstart_en_r100u_us = (tle - 0.0002 + abs(tle - 0.0002))/2*1e6
if emxe > 0.01
  let tstart_en_r100u_us = 1e6
end
meas tran off0 find i(vm0) at = 0.0001999
meas tran off1 find i(vm1) at = 0.0001999
meas tran off2 find i(vm2) at = 0.0001999
meas tran off3 find i(vm3) at = 0.0001999
let o1 = (abs(off0) + abs(off1) + abs(abs(off0) - abs(off1)))/2
let o2 = (abs(off2) + abs(off3) + abs(abs(off2) - abs(off3)))/2
let ioff_r100u_ua = (o1 + o2 + abs(o1 - o2))/2*1e6
let dp0 = abs(fp0/op1.iop0 - 1)
let dp1 = abs(fp1/op1.iop1 - 1)
let dp2 = abs(fp2/op1.iop2 - 1)
let dp3 = abs(fp3/op1.iop3 - 1)
let c1 = (dp0 + dp1 + abs(dp0 - dp1))/2
let c2 = (dp2 + dp3 + abs(dp2 - dp3))/2
let iend_dev_ramp_r100u_pct = (c1 + c2 + abs(c1 - c2))/2*100
let de0 = abs(fe0/op1.iop0 - 1)
let de1 = abs(fe1/op1.iop1 - 1)
let de2 = abs(fe2/op1.iop2 - 1)
let de3 = abs(fe3/op1.iop3 - 1)
let c1 = (de0 + de1 + abs(de0 - de1))/2
let c2 = (de2 + de3 + abs(de2 - de3))/2
let iend_dev_en_r100u_pct = (c1 + c2 + abs(c1 - c2))/2*100
print tstart_r100u_us tstart_en_r100u_us ioff_r100u_ua iend_dev_ramp_r100u_pct iend_dev_en_r100u_pct
.endc
.end
