* TEST STAND-IN, not the product: a toy `iref` that ngspice cannot load
* (hand-written). Its one device names a model the kit does not have, so
* every run of it ends in an ngspice error, which the die must raise.
.subckt iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3
xo0 IOUT0 PG VDD VDD sky130_fd_pr__pfet_no_such_model W=45 L=2 nf=1
.ends
