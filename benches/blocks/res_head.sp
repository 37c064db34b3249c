* res_high_po: its head element against its body, at -40, 25 and 85 C.
* Plain ngspice deck, outside CI: `ngspice -b benches/blocks/res_head.sp`.
* Three devices of W = 1 um and L = 1, 3 and 5 um at 1 V, typical, no
* mismatch, in the models that signoff's header loads (libs.tech/combined).
* (The older libs.ref model, which libs.tech/ngspice's sky130.lib.spice
* loads, gives its head tc1 -430 ppm/C; no bench here simulates it.)
* The kit's device is one head element (w + 0.1558, l = 1) in series with a body of length l + 0.247, so R(L) = head + body*(L + 0.247):
* two lengths give the body a um and the head; the third shows R linear in L.
* Printed: body_per_um (Ohm/um) from L = 1 and 3, body_check from L = 3 and 5
* (equal when linear), head (Ohm) at each temperature.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param mc_mm_switch=0 mc_pr_switch=0
v1 a 0 1
xr1 a b 0 sky130_fd_pr__res_high_po w=1 l=1
vm1 b 0 0
xr3 a c 0 sky130_fd_pr__res_high_po w=1 l=3
vm3 c 0 0
xr5 a d 0 sky130_fd_pr__res_high_po w=1 l=5
vm5 d 0 0
.control
foreach t -40 25 85
  set temp = $t
  op
  let r1 = 1/i(vm1)
  let r3 = 1/i(vm3)
  let r5 = 1/i(vm5)
  let body = (r3 - r1)/2
  let body_check = (r5 - r3)/2
  let head = r1 - 1.247*body
  echo "T = $t C: body_per_um = $&body body_check = $&body_check head = $&head"
end
.endc
.end
