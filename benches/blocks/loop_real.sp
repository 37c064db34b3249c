* core loop bench with the real blocks: the macro's core (spice/iref.spice, iref_core: bias, ota,
* mirror, rcomp, magdac, tcdac) with VBG from {vbg} behind {rbg}, EN and the code pins driven at
* CMOS level through 1 kOhm, the consumers on IOUT0..3, and a Tian probe between the OTA output
* (OTAOUT) and the mirror gate (G): loop gain T = (C - B)/(B - C - 1), B = v(G) with 1 V AC in the
* probe's source, C = i(vprobe) with 1 A AC into G (the macro's stability bench does the same).
* PM = 180 + phase(T) at |T| = 1, GM = -|T|dB at phase(T) = -180 (999: no -180 crossing below 1 GHz).
* Codes: TC 15 (a typical trimmed code) with MAG 32, 0, 63; TC 0 and 31 with MAG 0 and 63.
* Each point also prints VF, VQ, the DC loop gain and IOUT0.
.include spice/iref.spice
.include benches/consumers.spice
.param tc = 15
.param mag = 32
vvdd VDD 0 {vdd}
vbgs BGS 0 {vbg}
rbgo BGS VBG {rbg}
ven ENS 0 {vdd}
rden ENS EN 1k
vt4 T4S 0 {vdd*(floor(tc/16) - 2*floor(tc/32))}
vt3 T3S 0 {vdd*(floor(tc/8) - 2*floor(tc/16))}
vt2 T2S 0 {vdd*(floor(tc/4) - 2*floor(tc/8))}
vt1 T1S 0 {vdd*(floor(tc/2) - 2*floor(tc/4))}
vt0 T0S 0 {vdd*(tc - 2*floor(tc/2))}
vm5 M5S 0 {vdd*(floor(mag/32) - 2*floor(mag/64))}
vm4 M4S 0 {vdd*(floor(mag/16) - 2*floor(mag/32))}
vm3s M3S 0 {vdd*(floor(mag/8) - 2*floor(mag/16))}
vm2s M2S 0 {vdd*(floor(mag/4) - 2*floor(mag/8))}
vm1s M1S 0 {vdd*(floor(mag/2) - 2*floor(mag/4))}
vm0s M0S 0 {vdd*(mag - 2*floor(mag/2))}
rt4 T4S TC4 1k
rt3 T3S TC3 1k
rt2 T2S TC2 1k
rt1 T1S TC1 1k
rt0 T0S TC0 1k
rm5 M5S MAG5 1k
rm4 M4S MAG4 1k
rm3 M3S MAG3 1k
rm2 M2S MAG2 1k
rm1 M1S MAG1 1k
rm0 M0S MAG0 1k
* RANGE low (the 20 uA range), through a driver's 1 kOhm
rrng RANGE 0 1k
xdut VDD 0 VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3 OTAOUT G iref_core
vprobe OTAOUT G dc 0 ac 1
iprobe 0 G dc 0 ac 0
.control
let vsup = @vvdd[dc]
let pm_worst = 1000
let gm_worst = 1000
compose tcs values 15 15 15 0 0 31 31
compose mags values 32 0 63 0 63 0 63
foreach k 0 1 2 3 4 5 6
  setplot const
  let tcv = tcs[$k]
  let magv = mags[$k]
  let b4 = vsup*(floor(tcv/16) - 2*floor(tcv/32))
  let b3 = vsup*(floor(tcv/8) - 2*floor(tcv/16))
  let b2 = vsup*(floor(tcv/4) - 2*floor(tcv/8))
  let b1 = vsup*(floor(tcv/2) - 2*floor(tcv/4))
  let b0 = vsup*(tcv - 2*floor(tcv/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  let b5 = vsup*(floor(magv/32) - 2*floor(magv/64))
  let b4 = vsup*(floor(magv/16) - 2*floor(magv/32))
  let b3 = vsup*(floor(magv/8) - 2*floor(magv/16))
  let b2 = vsup*(floor(magv/4) - 2*floor(magv/8))
  let b1 = vsup*(floor(magv/2) - 2*floor(magv/4))
  let b0 = vsup*(magv - 2*floor(magv/2))
  alter vm5 dc = $&b5
  alter vm4 dc = $&b4
  alter vm3s dc = $&b3
  alter vm2s dc = $&b2
  alter vm1s dc = $&b1
  alter vm0s dc = $&b0
  let tcn = tcv
  let magn = magv
  op
  let i0ua = i(vm0)*1e6
  let vfv = v(xdut.VF)
  let vqv = v(xdut.VQ)
  let vgv = v(G)
  echo "iout0_ua_tc{$&tcn}_mag{$&magn} = $&i0ua"
  echo "vf_tc{$&tcn}_mag{$&magn} = $&vfv"
  echo "vq_tc{$&tcn}_mag{$&magn} = $&vqv"
  echo "vg_tc{$&tcn}_mag{$&magn} = $&vgv"
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let bv = v(G)
  set p1 = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  let cv = i(vprobe)
  let tl = (cv - {$p1}.bv)/({$p1}.bv - cv - 1)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb = 0
  meas ac pmph find tph when tdb = 0
  let pm = 180 + pmph
  let gm = 999
  if vecmin(tph) < -180
    meas ac gmdb find tdb when tph = -180
    let gm = -gmdb
  end
  let tdcdb = tdb[0]
  let tdcsign = real(tl[0])/abs(real(tl[0]))
  echo "fu_hz_tc{$&tcn}_mag{$&magn} = $&fu"
  echo "tdc_db_tc{$&tcn}_mag{$&magn} = $&tdcdb"
  echo "tdc_sign_tc{$&tcn}_mag{$&magn} = $&tdcsign"
  echo "pm_tc{$&tcn}_mag{$&magn} = $&pm"
  echo "gm_tc{$&tcn}_mag{$&magn} = $&gm"
  if pm < pm_worst
    let const.pm_worst = pm
  end
  if gm < gm_worst
    let const.gm_worst = gm
  end
end
setplot const
print pm_worst gm_worst
.endc
.end
