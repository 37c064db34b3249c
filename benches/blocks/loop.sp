* core loop bench: bias + ota + mirror closed through a 25 kOhm res_high_po, VF behind 20 kOhm
* Tian probe at the OTA output (vprb in series OUT -> G, iprb into G): loop gain T, with T > 0 at DC
* for negative feedback; PM = 180 + phase(T) at |T| = 1, GM = -|T|dB at phase(T) = -180.
* Also the operating point (each output, the pass branch, supply split) and the OTA's open-loop DC gain
* (v(OA) over v(INP) - v(INM) at 1 mHz, where the gate capacitance no longer loads the OTA), and the
* capacitance on G at 10 kHz (cg_pf); last, with EN low, the supply current and the largest output.
vdd VDD 0 {vdd}
* supply meters, one per block
vsb VDD VDDB 0
vso VDD VDDO 0
vsm VDD VDDM 0
* enable driver: CMOS level on VDD through 1 kOhm
ven ENS 0 {vdd}
rden ENS EN 1k
* VF stand-in for the DAC: 0.5 V behind 20 kOhm (0.4 and 0.6 V by alter)
vvf VFS 0 0.5
rvf VFS VF 20k
xb VDDB 0 EN ENB VBP VBN VCN VCP bias
xo VDDO 0 VF TOP OA VBP VBN VCN VCP EN ota
* the mirror's RANGE (its last port) tied low: the 20 uA range
xm VDDM 0 G VCP TOP IOUT0 IOUT1 IOUT2 IOUT3 EN 0 mirror
* Tian probe: x = G (load side), OTA drives OA
vprb G OA dc 0 ac 1
iprb 0 G dc 0 ac 0
* rcomp stand-in: res_high_po 1 x 76 um (about 25 kOhm at 25 C), metered
vmt TOP TOPR 0
xrc TOPR 0 0 sky130_fd_pr__res_high_po W=1 L=76 mult=1 m=1
.include benches/consumers.spice
.control
op
let iout0_ua = i(vm0)*1e6
let iout1_ua = i(vm1)*1e6
let iout2_ua = i(vm2)*1e6
let iout3_ua = i(vm3)*1e6
let ipass_ua = i(vmt)*1e6
let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3)
let isup_bias_ua = i(vsb)*1e6
let isup_ota_ua = i(vso)*1e6
let isup_mirror_ovh_ua = (i(vsm) - isum)*1e6
let isup_less_out_ua = (-i(vdd) - isum)*1e6
print iout0_ua iout1_ua iout2_ua iout3_ua ipass_ua isup_bias_ua isup_ota_ua isup_mirror_ovh_ua isup_less_out_ua
* with mismatch (samples): the OTA's input offset and the spread of the four outputs
let vos_mv = (v(TOP) - v(VF))*1000
let im = (i(vm0) + i(vm1) + i(vm2) + i(vm3))/4
let i01 = (i(vm0) + i(vm1) + abs(i(vm0) - i(vm1)))/2
let i23 = (i(vm2) + i(vm3) + abs(i(vm2) - i(vm3)))/2
let j01 = (i(vm0) + i(vm1) - abs(i(vm0) - i(vm1)))/2
let j23 = (i(vm2) + i(vm3) - abs(i(vm2) - i(vm3)))/2
let imax = (i01 + i23 + abs(i01 - i23))/2
let imin = (j01 + j23 - abs(j01 - j23))/2
let out_spread_pct = (imax - imin)/im*100
let out01_pct = (i(vm0) - i(vm1))/im*100
print vos_mv out_spread_pct out01_pct
echo "op: v(G), v(TOP), v(VF), F1, F2, X1, TAIL, DET, BST, VBP, VBN, VCN, VCP"
print v(G) v(TOP) v(VF) v(xo.F1) v(xo.F2) v(xo.X1) v(xo.TAIL) v(xo.DET) v(xo.BST) v(VBP) v(VBN) v(VCN) v(VCP)
* VF = 0.5 V
alter vvf dc = 0.5
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1m 100meg
let v1 = v(G)
let i1 = i(vprb)
let ao = v(OA)/(v(TOP) - v(VF))
* capacitance on G (mirror gates, EN switch, wire): the probe current flows out of G
let cgv = imag(-i(vprb)/v(G))/(2*pi*frequency)*1e12
meas ac cg_pf find cgv at = 10k
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1m 100meg
let tl = -1/(1 - 1/(2*(ac1.i1*v(G) - ac1.v1*i(vprb)) + ac1.v1 + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vf05 when tdb = 0
meas ac pmph find tph when tdb = 0
meas ac gmdb find tdb when tph = -180
let pm_vf05 = 180 + pmph
let gm_vf05 = -gmdb
let tdc = real(tl[0])
let tdc_sign_vf05 = tdc/abs(tdc)
let tdc_db_vf05 = db(tl[0])
let ota_gain_db_vf05 = db(ac1.ao[0])
print pm_vf05 gm_vf05 tdc_sign_vf05 tdc_db_vf05 ota_gain_db_vf05
* VF = 0.4 V
alter vvf dc = 0.4
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1m 100meg
let v1 = v(G)
let i1 = i(vprb)
let ao = v(OA)/(v(TOP) - v(VF))
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1m 100meg
let tl = -1/(1 - 1/(2*(ac3.i1*v(G) - ac3.v1*i(vprb)) + ac3.v1 + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vf04 when tdb = 0
meas ac pmph find tph when tdb = 0
meas ac gmdb find tdb when tph = -180
let pm_vf04 = 180 + pmph
let gm_vf04 = -gmdb
let tdc = real(tl[0])
let tdc_sign_vf04 = tdc/abs(tdc)
let tdc_db_vf04 = db(tl[0])
let ota_gain_db_vf04 = db(ac3.ao[0])
print pm_vf04 gm_vf04 tdc_sign_vf04 tdc_db_vf04 ota_gain_db_vf04
* VF = 0.6 V
alter vvf dc = 0.6
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 20 1m 100meg
let v1 = v(G)
let i1 = i(vprb)
let ao = v(OA)/(v(TOP) - v(VF))
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1m 100meg
let tl = -1/(1 - 1/(2*(ac5.i1*v(G) - ac5.v1*i(vprb)) + ac5.v1 + i(vprb)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vf06 when tdb = 0
meas ac pmph find tph when tdb = 0
meas ac gmdb find tdb when tph = -180
let pm_vf06 = 180 + pmph
let gm_vf06 = -gmdb
let tdc = real(tl[0])
let tdc_sign_vf06 = tdc/abs(tdc)
let tdc_db_vf06 = db(tl[0])
let ota_gain_db_vf06 = db(ac5.ao[0])
print pm_vf06 gm_vf06 tdc_sign_vf06 tdc_db_vf06 ota_gain_db_vf06
* EN low (driver at 0 V): the blocks' supply current and the largest output current, at DC
alter ven dc = 0
op
let isup_enoff_ua = -i(vdd)*1e6
let a01 = (abs(i(vm0)) + abs(i(vm1)) + abs(abs(i(vm0)) - abs(i(vm1))))/2
let a23 = (abs(i(vm2)) + abs(i(vm3)) + abs(abs(i(vm2)) - abs(i(vm3))))/2
let iout_enoff_ua = (a01 + a23 + abs(a01 - a23))/2*1e6
print isup_enoff_ua iout_enoff_ua
.endc
.end
