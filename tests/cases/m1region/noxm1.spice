* Stand-in rcomp for the m1region bench's tests (not a design): the nfet is not
* named M1, so the bench finds no M1 to read and must fail.
.subckt rcomp TOP MID VQ VSS
R1 TOP MID 24k
RSH MID VSS 200
XM2 MID VQ VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=90 nf=9
.ends
