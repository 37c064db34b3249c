v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rcomp: temperature-compensated resistor, about 24 kOhm from TOP to VSS
(0.5 V on TOP gives about 20 uA at the zero-TC code, tt).
R1 (res_high_po, positive TC) from TOP to MID in series with the nfet M1
(below its zero-TC gate voltage: negative TC) shunted by res_high_po RSH.
The TC string (tcdac) is footed on MID, so VQ = k*VBG + (1-k)*Vmid: the gate
follows a = 1 - k = 0.62..0.68 of the drain over the TC window.
R1 and the shunt are one unit segment, W/L 1/6.5 um (about 2.5 kOhm, of it
about 300 Ohm head with no TC: 299.5 Ohm at -40, 25 and 85 C,
benches/blocks/res_head.sp), so their TCs and mismatch track.
Sizes chosen with the tcwin block bench at the five block-bench corners.
M1's REGION: saturated in weak inversion, NOT in triode (Vds above vdsat
at every temperature, TC code and corner of the m1region bench; tt, trimmed,
25 C: Vgs 0.478 V, Vth 0.589 V, Vds 93.6 mV, vdsat 43.4 mV). The kit's
res_high_po has a positive TC, so M1 must sit near threshold (the kit's
nfet has a negative TC only there), where vdsat is about 1.6 kT/q, 32 mV
at -40 C. Triode sizes (R1 in short head-heavy units, a 1.4 kOhm shunt,
a wide M1) put Vmid under it but leave the TC peak inside the window at
the low-threshold corners: docs/attempts/rcomp-triode.md.} -400 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -30 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -120 450 0 0 {name=p2 lab=MID}
C {devices/ipin.sym} 260 600 0 0 {name=p3 lab=VQ}
C {devices/iopin.sym} -120 760 0 0 {name=p4 lab=VSS}
N -120 -30 0 -30 {lab=TOP}
N -120 450 0 450 {lab=MID}
N -120 760 420 760 {lab=VSS}
T {R1: 8 series units (about 20 kOhm).
Sets the current with the shunt and
M1; its positive TC (about +450
ppm/C with heads) is what the
M1's negative TC cancels.} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1_0 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R1_1 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R1_2 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 180 0 0 {name=R1_3 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R1_4 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1_5 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1_6 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R1_7 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
N -20 -60 -20 460 {lab=VSS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 0 450 200 450 {lab=MID}
N 200 450 200 510 {lab=MID}
C {sky130_fd_pr/res_high_po.sym} 200 540 0 0 {name=RSH_0 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RSH_1 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
N 180 500 180 640 {lab=VSS}
C {devices/lab_pin.sym} 180 640 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 200 630 200 760 {lab=VSS}
T {RSH: 2 series units (about 5 kOhm).
Caps M1's resistance rise at cold. With R1
it sets Vmid (about 0.09 V): enough
a*Vmid to hold every corner's zero-TC
code 9+ codes below the lowest TC peak,
small enough that the magnitude code
(0.4..0.6 V on TOP) moves the end-point
TC by only 9..18 ppm/C.} 30 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M1 L=1 W=90 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 450 420 450 {lab=MID}
N 420 450 420 570 {lab=MID}
N 260 600 380 600 {lab=VQ}
N 420 630 420 760 {lab=VSS}
N 420 600 480 600 {lab=VSS}
C {devices/lab_pin.sym} 480 600 2 0 {name=l3 sig_type=std_logic lab=VSS}
T {M1 nfet_01v8 W/L 90/1, 9 fingers of 10 um.
Gate at 0.44..0.49 V at zero TC: weak
inversion, below its zero-TC gate voltage,
negative TC; Vds = Vmid about 0.09 V,
above vdsat (0.03..0.06 V): saturated. W sets where on VQ the TC crosses
zero: 90/1 puts it at k = 0.33..0.37 of
the TC string at all five corners. L = 1 um
for matching.} 460 620 0 0 0.2 0.2 {}
