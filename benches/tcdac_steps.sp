* tcdac_steps: VQ of the drawn tcdac at every TC code, and its smallest step.
* tcdac (extracted) is fed as in the macro: VBG from {vbg} behind {rbg}, EN
* and the code bits at {vdd}. Its foot is on MID of rcomp (schematic
* fixture), whose TOP is forced to VF as the macro's OTA forces it (an ideal
* follower), VF from magdac (schematic fixture) on the same VBG at the
* default magnitude code 32; VQ is loaded by rcomp's M1 gate alone, as in the
* macro. The string's current into MID and M1's gate follow the code.
* Figure: step_min_mv, the smallest VQ(c+1) - VQ(c) over c = 0..30, in mV
* (monotonic: at least 0).
vdd VDD 0 {vdd}
vbgs VBGS 0 {vbg}
rbg VBGS VBG {rbg}
ven EN 0 {vdd}
* code bits: each bit source is 0 or 1, its pin driven at that times VDD
vt4 T4 0 0
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
b4 TC4 0 V = v(VDD) * v(T4)
b3 TC3 0 V = v(VDD) * v(T3)
b2 TC2 0 V = v(VDD) * v(T2)
b1 TC1 0 V = v(VDD) * v(T1)
b0 TC0 0 V = v(VDD) * v(T0)
* MAG 32: MAG5 high
em5 MAG5 0 VDD 0 1
rm4 MAG4 0 1k
rm3 MAG3 0 1k
rm2 MAG2 0 1k
rm1 MAG1 0 1k
rm0 MAG0 0 1k
* the fixtures (schematic netlists built by make netlists)
.include $ROOT/build/spice/magdac.spice
.include $ROOT/build/spice/rcomp.spice
xmag VDD 0 VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF magdac
* the OTA's loop holds TOP at VF
etop TOP 0 VF 0 1
xrc TOP MID VQ 0 rcomp
xdut VDD 0 VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ tcdac
.control
setplot const
let c = 0
let vprev = 0
let smin = 1
let smax = -1
let vnow = 0
let vmid = 0
let st = 0
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alter vt4 dc = $b4
          alter vt3 dc = $b3
          alter vt2 dc = $b2
          alter vt1 dc = $b1
          alter vt0 dc = $b0
          op
          let const.vnow = v(VQ)
          let const.vmid = v(MID)
          setplot const
          echo "TC $&c: VQ $&vnow V, MID $&vmid V"
          if c > 0
            let st = vnow - vprev
            if st < smin
              let smin = st
            end
            if st > smax
              let smax = st
            end
          end
          let vprev = vnow
          let c = c + 1
        end
      end
    end
  end
end
let step_min_mv = 1000 * smin
let step_max_mv = 1000 * smax
echo "codes run: $&c"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
