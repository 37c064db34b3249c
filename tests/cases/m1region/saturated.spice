* Stand-in rcomp for the m1region bench's tests (not a design): R1 and a 5 kOhm
* shunt hold MID at about 0.5 V x 5 / 25 = 100 mV at 25 C, a 1/1 um M1 carries
* next to nothing: saturated at every point. R1's TC of -3000 ppm/C raises MID
* at hot (about 86 / 100 / 117 mV at -40 / 25 / 85 C) faster than vdsat, so
* the worst margin is at 85 C, where the triode stand-in's is at -40 C.
.subckt rcomp TOP MID VQ VSS
R1 TOP MID 20k tc1=-3e-3
RSH MID VSS 5k
XM1 MID VQ VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
