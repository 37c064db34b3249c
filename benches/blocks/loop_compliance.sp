* core compliance bench: the loop of the loop bench (VF 0.5 V behind 20 kOhm, 25 kOhm res_high_po
* on TOP), the four outputs held by one swept source through zero-volt meters, 0.3 V -> VDD - 0.5 V.
* compl_pct_k: (max - min)/max of output k over the sweep, in %; compl_pct_max: the worst of the four.
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
rden ENS EN 1k
vvf VFS 0 0.5
rvf VFS VF 20k
xb VDD 0 EN ENB VBP VBN VCN VCP bias
xo VDD 0 VF TOP G VBP VBN VCN VCP EN ota
* the mirror's RANGE (its last port) tied low: the 20 uA range
xm VDD 0 G VCP TOP IOUT0 IOUT1 IOUT2 IOUT3 EN 0 mirror
vmt TOP TOPR 0
xrc TOPR 0 0 sky130_fd_pr__res_high_po W=1 L=76 mult=1 m=1
vout VO 0 0.6
vm0 IOUT0 VO 0
vm1 IOUT1 VO 0
vm2 IOUT2 VO 0
vm3 IOUT3 VO 0
.control
op
let vhi = v(VDD) - 0.5
dc vout 0.3 $&vhi 0.01
let i0 = i(vm0)
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let compl_pct_0 = (vecmax(i0) - vecmin(i0))/vecmax(i0)*100
let compl_pct_1 = (vecmax(i1) - vecmin(i1))/vecmax(i1)*100
let compl_pct_2 = (vecmax(i2) - vecmin(i2))/vecmax(i2)*100
let compl_pct_3 = (vecmax(i3) - vecmin(i3))/vecmax(i3)*100
let m1 = (compl_pct_0 + compl_pct_1 + abs(compl_pct_0 - compl_pct_1))/2
let m2 = (compl_pct_2 + compl_pct_3 + abs(compl_pct_2 - compl_pct_3))/2
let compl_pct_max = (m1 + m2 + abs(m1 - m2))/2
let vout_hi = op1.vhi
print vout_hi compl_pct_0 compl_pct_1 compl_pct_2 compl_pct_3 compl_pct_max
.endc
.end
