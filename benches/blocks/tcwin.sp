* tcwin: rcomp with tcdac, the TC code window (design review R2, R3)
* TOP is forced by an ideal source (0.40, 0.50, 0.60 V: the magnitude code's
* range) in this block bench only; VBG comes from {vbg} through {rbg}. Codes
* and EN are driven through 1 kOhm from {vdd}. The current is the one out of
* TOP (the one the mirror copies); the string's current into MID is the one
* drawn from VBG.
*
* A second rcomp (xrp), fed by its own tcdac (xtp) for the real string current
* into its MID, has its gate set by a behavioural tap VQ = Vmid + k (VBG - Vmid),
* k = (143 + c) / 455 as the string's, for c = 0..70: this probe finds where the
* TC peaks beyond the window's top code 31. Bench-only; the cells hold no ideal
* element.
*
* Figures (ppm/C unless said): tc_cN, the 25..85 C TC of the current at code
* N; zero_code, the interpolated code of zero TC; step_min, step_max, the TC
* change per code over the window; peak_code, peak_tc, top_to_peak (codes from
* 31 to the peak); probe_diff, the largest difference between the probe's TC
* and the real taps' over codes 0..31; trim_code, the nearest code to zero TC; box_trim_v04/05/06,
* the box TC over -40..85 C at that code at 0.4/0.5/0.6 V on TOP; shift, the
* end-point TC (-40..85 C) at 0.6 V less that at 0.4 V, and shift_hot, the
* same for the 25..85 C TC; tc_untrimmed and
* box_untrimmed at code 16; i_top_ua at the trimmed code, 25 C, 0.5 V;
* i_mid_max_ua, the largest string current over the box runs (uA);
* r_vq_kohm, VQ's source resistance at the trimmed code, 25 C (a 1 nA test
* current, zero elsewhere); vq_off, VQ with EN low (V).

vdd VDD 0 {vdd}
vbg VBG0 0 {vbg}
rbg VBG0 VBG {rbg}
ven ENS 0 {vdd}
ren ENS EN 1k
vtc4 S4 0 0
rtc4 S4 TC4 1k
vtc3 S3 0 0
rtc3 S3 TC3 1k
vtc2 S2 0 0
rtc2 S2 TC2 1k
vtc1 S1 0 0
rtc1 S1 TC1 1k
vtc0 S0 0 0
rtc0 S0 TC0 1k
vtop TOP 0 0.5
xr TOP MID VQ 0 rcomp
xt VDD 0 VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ tcdac
ivq 0 VQ 0

* probe for the TC peak beyond the window (bench only)
vbgp VBGP0 0 {vbg}
rbgp VBGP0 VBGP {rbg}
vtopp TOPP 0 0.5
xrp TOPP MIDP VQP 0 rcomp
xtp VDD 0 VBGP MIDP EN 0 0 0 0 0 VQX tcdac
vk K 0 0.3
bqp VQP 0 v = v(MIDP) + v(K) * (v(VBGP) - v(MIDP))

.control
setplot const
let ncode = 32
let nprobe = 71
let i25 = vector(32)
let i85 = vector(32)
let p25 = vector(71)
let p85 = vector(71)
let vd = 0
op
let const.vd = v(VDD)
setplot const

* ---- codes 0..31 and probe 0..70 at 25 and 85 C, 0.5 V on TOP
foreach t 25 85
  set temp = $t
  let c = 0
  while c < ncode
    let b0 = vd * (c - 2 * floor(c / 2))
    let b1 = vd * (floor(c / 2) - 2 * floor(c / 4))
    let b2 = vd * (floor(c / 4) - 2 * floor(c / 8))
    let b3 = vd * (floor(c / 8) - 2 * floor(c / 16))
    let b4 = vd * (floor(c / 16) - 2 * floor(c / 32))
    alter vtc0 dc = $&b0
    alter vtc1 dc = $&b1
    alter vtc2 dc = $&b2
    alter vtc3 dc = $&b3
    alter vtc4 dc = $&b4
    let kk = (143 + c) / 455
    alter vk dc = $&kk
    op
    if $t = 25
      let const.i25[const.c] = -i(vtop)
      let const.p25[const.c] = -i(vtopp)
    else
      let const.i85[const.c] = -i(vtop)
      let const.p85[const.c] = -i(vtopp)
    end
    setplot const
    destroy all
    let c = c + 1
  end
  while c < nprobe
    let kk = (143 + c) / 455
    alter vk dc = $&kk
    op
    if $t = 25
      let const.p25[const.c] = -i(vtopp)
    else
      let const.p85[const.c] = -i(vtopp)
    end
    setplot const
    destroy all
    let c = c + 1
  end
end

let tc = (i85 - i25) / (60 * i25) * 1e6
let tcp = (p85 - p25) / (60 * p25) * 1e6
let c = 0
while c < ncode
  let v = tc[c]
  echo "tc_c$&c = $&v"
  let c = c + 1
end
* TC steps over the window
let st = vector(31)
let c = 0
while c < 31
  let st[c] = tc[c + 1] - tc[c]
  let c = c + 1
end
let step_min = vecmin(st)
let step_max = vecmax(st)
echo "step_min = $&step_min"
echo "step_max = $&step_max"
* zero crossing: the last code below zero, interpolated
let zc = -1
let c = 0
while c < 31
  if tc[c] <= 0
    if tc[c + 1] > 0
      let zc = c + tc[c] / (tc[c] - tc[c + 1])
    end
  end
  let c = c + 1
end
echo "zero_code = $&zc"
* peak of the probe (the TC against k beyond the window)
let peak_tc = vecmax(tcp)
let pc = 0
let c = 0
while c < nprobe
  if tcp[c] >= peak_tc
    let pc = c
  end
  let c = c + 1
end
let top_to_peak = pc - 31
let dprobe = vecmax(abs(tcp[0,31] - tc))
echo "peak_code = $&pc"
echo "peak_tc = $&peak_tc"
echo "top_to_peak = $&top_to_peak"
echo "probe_diff = $&dprobe"
* trimmed code: the nearest to zero, clamped to 0..31
let tcode = floor(zc + 0.5)
if tcode < 0
  let tcode = 0
end
if tcode > 31
  let tcode = 31
end
echo "trim_code = $&tcode"
let tcun = tc[16]
echo "tc_untrimmed = $&tcun"

* ---- box runs: trimmed code at 0.4/0.5/0.6 V, code 16 at 0.5 V
let temps = vector(7)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 0
let temps[3] = 25
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let ib = vector(28)
let imid = vector(28)
let run = 0
while run < 4
  if run < 3
    let code = tcode
    let vt = 0.4 + 0.1 * run
  else
    let code = 16
    let vt = 0.5
  end
  let b0 = vd * (code - 2 * floor(code / 2))
  let b1 = vd * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vd * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vd * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vd * (floor(code / 16) - 2 * floor(code / 32))
  alter vtc0 dc = $&b0
  alter vtc1 dc = $&b1
  alter vtc2 dc = $&b2
  alter vtc3 dc = $&b3
  alter vtc4 dc = $&b4
  alter vtop dc = $&vt
  let j = 0
  while j < 7
    let tt = temps[j]
    set temp = $&tt
    op
    let const.ib[7 * const.run + const.j] = -i(vtop)
    let const.imid[7 * const.run + const.j] = -i(vbg)
    setplot const
    destroy all
    let j = j + 1
  end
  let run = run + 1
end
let r = 0
while r < 4
  let seg = ib[7 * r, 7 * r + 6]
  let box = (vecmax(seg) - vecmin(seg)) / (seg[3] * 125) * 1e6
  let ept = (seg[6] - seg[0]) / (seg[3] * 125) * 1e6
  let eph = (seg[6] - seg[3]) / (seg[3] * 60) * 1e6
  if r = 0
    echo "box_trim_v04 = $&box"
    let ep04 = ept
    let eh04 = eph
  end
  if r = 1
    echo "box_trim_v05 = $&box"
    let itop = seg[3] * 1e6
    echo "i_top_ua = $&itop"
  end
  if r = 2
    echo "box_trim_v06 = $&box"
    let ep06 = ept
    let eh06 = eph
  end
  if r = 3
    echo "box_untrimmed = $&box"
  end
  let r = r + 1
end
let shift = ep06 - ep04
echo "shift = $&shift"
let shift = eh06 - eh04
echo "shift_hot = $&shift"
let imax = vecmax(imid) * 1e6
echo "i_mid_max_ua = $&imax"

* ---- VQ's source resistance (1 nA into VQ) and VQ with EN low, trimmed code, 25 C
let code = tcode
let b0 = vd * (code - 2 * floor(code / 2))
let b1 = vd * (floor(code / 2) - 2 * floor(code / 4))
let b2 = vd * (floor(code / 4) - 2 * floor(code / 8))
let b3 = vd * (floor(code / 8) - 2 * floor(code / 16))
let b4 = vd * (floor(code / 16) - 2 * floor(code / 32))
alter vtc0 dc = $&b0
alter vtc1 dc = $&b1
alter vtc2 dc = $&b2
alter vtc3 dc = $&b3
alter vtc4 dc = $&b4
alter vtop dc = 0.5
set temp = 25
let vx = vector(2)
op
let const.vx[0] = v(VQ)
setplot const
destroy all
alter ivq dc = 1e-9
op
let const.vx[1] = v(VQ)
setplot const
destroy all
let r = (vx[1] - vx[0]) / 1e-9 / 1e3
echo "r_vq_kohm = $&r"
alter ivq dc = 0
alter ven dc = 0
op
let a = v(VQ)
echo "vq_off = $&a"
.endc
.end
