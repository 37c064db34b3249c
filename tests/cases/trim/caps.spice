* A made-up extracted-style netlist for dc_netlist's test: ideal capacitors in
* several spellings, one continued, beside elements that must all stay.
.subckt caps A B VSS
C0 A VSS 1.5f
c1 A B
+ 2f
R1 A B 1k
XCVF0 B VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
+ mult=1
  C2 B VSS 3f
* C3 A B 4f is a comment, not an element
X5 A B VSS cmodel c=1
.ends caps
