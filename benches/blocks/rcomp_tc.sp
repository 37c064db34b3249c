* rcomp_tc: the compensated resistor alone, TC against its gate voltage
* TOP is forced to 0.5 V and the gate VQ swept 0.30..0.70 V by ideal sources
* (block bench only: no string, so no gate-follows-drain term and no string
* current into MID). TC is that of the current out of TOP, 25..85 C.
* Figures: r_kohm, TOP to VSS at 25 C and VQ = 0.5 V; tc_vq030, tc_vq070, the
* TC (ppm/C) with the triode off (the poly's positive TC shows as a negative
* TC of the current) and well on (MID near VSS: again mostly the poly's);
* vq_zero, the lowest gate voltage of zero TC (V); vq_peak and
* peak_tc, the TC's peak against VQ (V, ppm/C); vq_peak_minus_zero (mV).
vtop TOP 0 0.5
vq VQ 0 0.5
xr TOP MID VQ 0 rcomp
.control
setplot const
let i25 = vector(81)
let i85 = vector(81)
let vqs = vector(81)
foreach t 25 85
  set temp = $t
  dc vq 0.3 0.7 0.005
  if $t = 25
    let const.i25 = -i(vtop)
    let const.vqs = v(VQ)
  else
    let const.i85 = -i(vtop)
  end
  setplot const
  destroy all
end
let tc = (i85 - i25) / (60 * i25) * 1e6
let r = 0.5 / i25[40] / 1e3
echo "r_kohm = $&r"
let a = tc[0]
echo "tc_vq030 = $&a"
let a = tc[80]
echo "tc_vq070 = $&a"
let pk = vecmax(tc)
let ip = 0
let j = 0
while j < 81
  if tc[j] >= pk
    let ip = j
  end
  let j = j + 1
end
let vz = -1
let j = 0
while j < ip
  if tc[j] <= 0
    if tc[j + 1] > 0
      let vz = vqs[j] + 0.005 * tc[j] / (tc[j] - tc[j + 1])
    end
  end
  let j = j + 1
end
let vp = vqs[ip]
let d = (vp - vz) * 1e3
echo "vq_zero = $&vz"
echo "vq_peak = $&vp"
echo "peak_tc = $&pk"
echo "vq_peak_minus_zero = $&d"
.endc
.end
