* TEST STAND-IN, not the product: a toy `iref` whose bias never starts
* (hand-written). The output mirror of the toy stand-in with no reference
* branch: its diode carries no current, so every output stays near zero and
* the supply draws next to nothing. The die must report it as a bias that did
* not start, never as a figure.
.subckt iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1
xo0 IOUT0 PG VDD VDD sky130_fd_pr__pfet_01v8 W=45 L=2 nf=1
xo1 IOUT1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=45 L=2 nf=1
xo2 IOUT2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=45 L=2 nf=1
xo3 IOUT3 PG VDD VDD sky130_fd_pr__pfet_01v8 W=45 L=2 nf=1
.ends
