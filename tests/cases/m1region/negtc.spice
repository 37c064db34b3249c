* Stand-in rcomp for the m1region bench's tests (not a design): R1 with a TC of
* +1000 ppm/C outweighs M1, so the current's TC is negative at every TC code
* and the zero-slope code is the window's top end, 31.
.subckt rcomp TOP MID VQ VSS
R1 TOP MID 24k tc1=1e-3
RSH MID VSS 200
XM1 MID VQ VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=90 nf=9
.ends
