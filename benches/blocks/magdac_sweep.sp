* magdac_sweep: the magnitude DAC alone, VF against code
* VBG from {vbg} through {rbg}; EN and codes through 1 kOhm from {vdd}. VF
* drives a MOS gate in the macro, so it has no load here but a 1 nA test
* current (zero except in the source-resistance run).
* Figures: vf_c0, vf_c32, vf_c63 (V) and range_lo_pct, range_hi_pct (VF at
* codes 0 and 63 against 0.5 V, %); step_min_pct, step_max_pct (of VF, over
* the 63 steps) and monotonic (1 when every step is positive), all at 25 C;
* vf_tc_c0, vf_tc_c63, the 25..85 C TC of VF (ppm/C) and vf_tc_diff, their
* difference; vf_cold_pct, VF at -40 C against 25 C at code 32 (%); i_vbg_ua,
* the string current from VBG at 25 C; r_vf_kohm, VF's source resistance at
* code 32, 25 C; vf_off, VF with EN low (V).
vdd VDD 0 {vdd}
vbg VBG0 0 {vbg}
rbg VBG0 VBG {rbg}
ven ENS 0 {vdd}
ren ENS EN 1k
vm5 S5 0 0
rm5 S5 MAG5 1k
vm4 S4 0 0
rm4 S4 MAG4 1k
vm3 S3 0 0
rm3 S3 MAG3 1k
vm2 S2 0 0
rm2 S2 MAG2 1k
vm1 S1 0 0
rm1 S1 MAG1 1k
vm0 S0 0 0
rm0 S0 MAG0 1k
ivf 0 VF 0
xm VDD 0 VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
.control
setplot const
let vf = vector(64)
let vd = 0
let ib = 0
let vx = vector(6)
op
let const.vd = v(VDD)
setplot const
destroy all
set temp = 25
let c = 0
while c < 64
  let b0 = vd * (c - 2 * floor(c / 2))
  let b1 = vd * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vd * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vd * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vd * (floor(c / 16) - 2 * floor(c / 32))
  let b5 = vd * (floor(c / 32) - 2 * floor(c / 64))
  alter vm0 dc = $&b0
  alter vm1 dc = $&b1
  alter vm2 dc = $&b2
  alter vm3 dc = $&b3
  alter vm4 dc = $&b4
  alter vm5 dc = $&b5
  op
  let const.vf[const.c] = v(VF)
  if c = 32
    let const.ib = -i(vbg)
  end
  setplot const
  destroy all
  let c = c + 1
end
let st = vector(63)
let j = 0
while j < 63
  let st[j] = (vf[j + 1] - vf[j]) / vf[j] * 100
  let j = j + 1
end
let a = vf[0]
echo "vf_c0 = $&a"
let a = vf[32]
echo "vf_c32 = $&a"
let a = vf[63]
echo "vf_c63 = $&a"
let a = (vf[0] / 0.5 - 1) * 100
echo "range_lo_pct = $&a"
let a = (vf[63] / 0.5 - 1) * 100
echo "range_hi_pct = $&a"
let a = vecmin(st)
echo "step_min_pct = $&a"
let mono = 0
if a > 0
  let mono = 1
end
let a = vecmax(st)
echo "step_max_pct = $&a"
echo "monotonic = $&mono"
let a = ib * 1e6
echo "i_vbg_ua = $&a"
* VF at 25/85 C for codes 0 and 63, -40 C for code 32
* vx: c0 at 25, c0 at 85, c63 at 25, c63 at 85, c32 at 25, c32 at -40
let run = 0
while run < 6
  let code = 0
  if run > 1
    let code = 63
  end
  if run > 3
    let code = 32
  end
  let b0 = vd * (code - 2 * floor(code / 2))
  let b1 = vd * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vd * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vd * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vd * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = vd * (floor(code / 32) - 2 * floor(code / 64))
  alter vm0 dc = $&b0
  alter vm1 dc = $&b1
  alter vm2 dc = $&b2
  alter vm3 dc = $&b3
  alter vm4 dc = $&b4
  alter vm5 dc = $&b5
  set temp = 25
  if run = 1
    set temp = 85
  end
  if run = 3
    set temp = 85
  end
  if run = 5
    set temp = -40
  end
  op
  let const.vx[const.run] = v(VF)
  setplot const
  destroy all
  let run = run + 1
end
let t0 = (vx[1] - vx[0]) / (60 * vx[0]) * 1e6
let t63 = (vx[3] - vx[2]) / (60 * vx[2]) * 1e6
let d = t63 - t0
let cold = (vx[5] / vx[4] - 1) * 100
echo "vf_tc_c0 = $&t0"
echo "vf_tc_c63 = $&t63"
echo "vf_tc_diff = $&d"
echo "vf_cold_pct = $&cold"
* source resistance at code 32, 25 C: 1 nA drawn from VF
set temp = 25
alter ivf dc = 1e-9
op
let const.vx[0] = v(VF)
setplot const
destroy all
let r = (vx[0] - vx[4]) / 1e-9 / 1e3
echo "r_vf_kohm = $&r"
alter ivf dc = 0
alter ven dc = 0
op
let a = v(VF)
echo "vf_off = $&a"
.endc
.end
