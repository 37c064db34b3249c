* magdac_steps: the magnitude DAC alone, VF at all 64 codes (the row magdac_step_max)
* VBG from {vbg} behind {rbg}; EN and the code bits from {vdd} through 1 kOhm, as
* in the macro's benches. VF is loaded by the OTA's minus input as in the core:
* its lvt input device (W/L 100/8, 4 fingers), source and body on a tail fed
* with half the OTA's 4 uA tail, drain on a 0.3 V folding node.
* Figures, at the corner's temperature and supply:
*   step_max_pct  the largest (VF(c+1) - VF(c)) / VF(c) x 100 over c = 0..62 (the row)
*   step_min_pct  the smallest such step; a negative value is a broken (decreasing) law
*   monotonic     1 when every step is positive, else 0
*   vf_c0, vf_c63 VF at codes 0 and 63 (V)
* A decreasing step does not hide behind the row's maximum: when any step is
* zero or negative the deck prints step_max_pct = 100 as well (a value no
* limit of the row can pass), after the measured one.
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
xm VDD 0 VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
* the OTA's input device on VF (xschem/ota.sch, XM2)
itail VDD TAIL 2u
vfold FOLD 0 0.3
xin FOLD VF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=8 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
.control
setplot const
let vf = vector(64)
let vd = 0
op
let const.vd = v(VDD)
setplot const
destroy all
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
let a = vf[63]
echo "vf_c63 = $&a"
let smin = vecmin(st)
let smax = vecmax(st)
echo "step_min_pct = $&smin"
echo "step_max_pct = $&smax"
if smin > 0
  echo "monotonic = 1"
else
  echo "monotonic = 0"
  echo "VF falls from one code to the next: the law is broken"
  echo "step_max_pct = 100"
end
.endc
.end
