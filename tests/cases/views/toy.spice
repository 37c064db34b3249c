* A made-up macro for the view check's tests.
.subckt iref VDD VSS EN
+ IOUT0
r1 VDD IOUT0 1meg
.ends
