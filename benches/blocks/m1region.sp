* m1region: the operating region of rcomp's nfet M1 (design review T1)
* rcomp with tcdac as in tcwin: TOP forced to 0.5 V by an ideal source (block
* bench only), VBG from {vbg} through {rbg}, codes and EN through 1 kOhm from
* {vdd}. The trimmed code is found as tcwin finds it: the 25..85 C TC of the
* current out of TOP at codes 0..31, interpolated to zero, the nearest code
* (clamped to 0..31).
* At the trimmed code and at both window ends (TC 0 and 31), at -40, 25 and
* 85 C, it prints M1's operating point from the kit's model instance:
*   vds_<pt>, vdsat_<pt>, vgs_<pt>, vth_<pt> (mV), id_<pt> (uA),
*   triode_<pt> (1 when Vds < vdsat, else 0),
* where <pt> is trim_m40, trim_25, trim_85, c0_m40, ..., c31_85. Summary:
* triode_all (1 when every point is in triode), margin_min_mv (the smallest
* vdsat - vds over the nine points, mV; negative when saturated), and, at the
* trimmed code, curv_m40_pct and curv_85_pct (the current at -40 and 85 C
* against 25 C, %), zero_code and trim_code.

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

.control
setplot const
let i25 = vector(32)
let i85 = vector(32)
let vd = 0
op
let const.vd = v(VDD)
setplot const

* ---- codes 0..31 at 25 and 85 C: the zero-slope code, as tcwin
foreach t 25 85
  set temp = $t
  let c = 0
  while c < 32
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
    op
    if $t = 25
      let const.i25[const.c] = -i(vtop)
    else
      let const.i85[const.c] = -i(vtop)
    end
    setplot const
    destroy all
    let c = c + 1
  end
end
let tc = (i85 - i25) / (60 * i25) * 1e6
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
* no crossing in the window: the end nearest zero, as the trim clamps
if zc < 0
  if tc[0] > 0
    let zc = 0
  else
    let zc = 31
  end
end
echo "zero_code = $&zc"
let tcode = floor(zc + 0.5)
if tcode > 31
  let tcode = 31
end
echo "trim_code = $&tcode"

* ---- M1 at the trimmed code and at TC 0 and 31, -40, 25 and 85 C
let codes = vector(3)
let codes[0] = tcode
let codes[1] = 0
let codes[2] = 31
let temps = vector(3)
let temps[0] = -40
let temps[1] = 25
let temps[2] = 85
let itrim = vector(3)
let xvds = 0
let xvdsat = 0
let xvgs = 0
let xvth = 0
let xid = 0
let xitop = 0
let nsat = 0
let mmin = 1e3
let r = 0
while r < 3
  let code = codes[r]
  if r = 0
    set cname = trim_
  end
  if r = 1
    set cname = c0_
  end
  if r = 2
    set cname = c31_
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
  let j = 0
  while j < 3
    let tt = temps[j]
    set temp = $&tt
    if j = 0
      set tname = m40
    end
    if j = 1
      set tname = 25
    end
    if j = 2
      set tname = 85
    end
    op
    let const.xvds = @m.xr.xm1.msky130_fd_pr__nfet_01v8[vds] * 1e3
    let const.xvdsat = @m.xr.xm1.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
    let const.xvgs = @m.xr.xm1.msky130_fd_pr__nfet_01v8[vgs] * 1e3
    let const.xvth = @m.xr.xm1.msky130_fd_pr__nfet_01v8[vth] * 1e3
    let const.xid = @m.xr.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
    let const.xitop = -i(vtop)
    setplot const
    destroy all
    if r = 0
      let itrim[j] = xitop
    end
    let tri = 0
    if xvds < xvdsat
      let tri = 1
    else
      let nsat = nsat + 1
    end
    let m = xvdsat - xvds
    if m < mmin
      let mmin = m
    end
    echo "vds_$cname$tname = $&xvds"
    echo "vdsat_$cname$tname = $&xvdsat"
    echo "vgs_$cname$tname = $&xvgs"
    echo "vth_$cname$tname = $&xvth"
    echo "id_$cname$tname = $&xid"
    echo "triode_$cname$tname = $&tri"
    let j = j + 1
  end
  let r = r + 1
end
let tall = 0
if nsat = 0
  let tall = 1
end
echo "triode_all = $&tall"
echo "margin_min_mv = $&mmin"
let cm = (itrim[0] / itrim[1] - 1) * 100
let ch = (itrim[2] / itrim[1] - 1) * 100
echo "curv_m40_pct = $&cm"
echo "curv_85_pct = $&ch"
.endc
.end
