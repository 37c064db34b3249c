* Stand-in rcomp for the m1region bench's tests (not a design): ideal R1 and a
* 200 Ohm shunt hold MID at about 0.5 V x 200 / 24200 = 4.1 mV, far below
* M1's vdsat (about 32..50 mV below threshold): triode at every point.
.subckt rcomp TOP MID VQ VSS
R1 TOP MID 24k
RSH MID VSS 200
XM1 MID VQ VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=90 nf=9
.ends
