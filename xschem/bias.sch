v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: self-biased beta multiplier in weak inversion (Ib = n*Ut*ln(8)/RBM: 1.1 uA at 25 C, 0.8 at ss -40 C, 1.5 at ff 85 C),} 0 -400 0 0 0.4 0.4 {}
T {start-up branch, EN power-down (EN low: every branch off), EN inverter, cascode biases. Supply 4.7 uA at 25 C, 6.5 at ff 85 C.} 0 -370 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=ENB}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=VCN}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=VCP}
T {VBP: gate of the Ib PMOS unit 4/2; VBN: gate of the Ib NMOS unit 20/8 (repeat the unit for ratios);} -260 20 0 0 0.25 0.25 {}
T {VCN: NMOS cascode gate (sink drains near 0.2 V); VCP: PMOS cascode gate (wide swing, drains near VDD-0.2 V)} -260 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS unit 4/2 (0.55 uA/sq at 25 C): diode of the 1:1 mirror; tail units copy it} 260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS unit: copies Ib into MN1} 960 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MN20 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 360 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 390 0 0 {name=l19 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 220 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {K = 8 units of MN1, repeated so the ratio holds: Ib = n Ut ln8 / RBM} 260 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 360 0 0 {name=MN21 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 330 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 30 360 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 70 390 0 0 {name=l23 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 70 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 360 0 0 {name=MN22 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 330 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -120 360 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -80 390 0 0 {name=l27 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -80 360 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 360 0 0 {name=MN23 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 330 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -270 360 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -230 390 0 0 {name=l31 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -230 360 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 360 0 0 {name=MN24 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 330 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -420 360 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -380 390 0 0 {name=l35 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -380 360 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -550 360 0 0 {name=MN25 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 330 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -570 360 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -530 390 0 0 {name=l39 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -530 360 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 360 0 0 {name=MN26 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 330 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -720 360 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -680 390 0 0 {name=l43 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -680 360 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -850 360 0 0 {name=MN27 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 330 0 0 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -870 360 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -830 390 0 0 {name=l47 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -830 360 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MN1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 360 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 390 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 360 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NMOS unit 20/8 (0.44 uA/sq at 25 C, weak inversion): the unit of every NMOS sink} 960 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 620 0 0 {name=RBM0 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 620 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 50 620 2 0 {name=RBM1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 70 620 2 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 620 0 0 {name=RBM2 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 620 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -250 620 2 0 {name=RBM3 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -230 620 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 620 0 0 {name=RBM4 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 620 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -550 620 2 0 {name=RBM5 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -530 620 2 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -700 620 0 0 {name=RBM6 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 620 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -850 620 2 0 {name=RBM7 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -830 620 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 590 0 0 {name=l53 sig_type=std_logic lab=NR}
N 50 650 200 650 {lab=RB1}
N -100 590 50 590 {lab=RB2}
N -250 650 -100 650 {lab=RB3}
N -400 590 -250 590 {lab=RB4}
N -550 650 -400 650 {lab=RB5}
N -700 590 -550 590 {lab=RB6}
N -850 650 -700 650 {lab=RB7}
C {devices/lab_pin.sym} -850 590 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {RBM: 200 um of res_high_po 1 um wide (about 65 kOhm body) sets Ib; drawn as 8 series segments of 1 x 25 um} 260 610 0 0 0.25 0.25 {}
T {in one row with a dummy at each end (layout/bias.tcl); each segment here is one of the drawn ones, so each carries} 260 635 0 0 0.25 0.25 {}
T {its own head element (about 299 Ohm) in simulation as in the extracted cell: 8 heads, 2.4 kOhm, Ib about 3.5% lower than one piece} 260 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -420 0 0 {name=MSU1A L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l56 sig_type=std_logic lab=SUA}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {start-up pull-up: three 0.42/20 in series (0.2 uA at 25 C); this one switches with EN} 1660 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MSU1B L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l60 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -190 0 0 {name=l62 sig_type=std_logic lab=SUA}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {always on: SUA and SUB never float (a floating stack node was kicked above VDD by EN)} 1660 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MSU1C L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l64 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l66 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {always on} 1660 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MSU2 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l68 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {NMOS unit: pulls SU low once Ib flows (Ib well above MSU1)} 1660 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l73 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {start-up kick 1/1: pulls VBP down while SU is high (no current flows)} 2360 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MSU4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l76 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {EN low: SU held low so the kick stays off} 1660 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l81 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {EN low: VBP to VDD, every PMOS source off} 2360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 620 0 0 {name=MPD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 590 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2280 620 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {EN low: VBN to VSS, every NMOS sink off} 2360 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MPD3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l88 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l89 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {EN low: VCP to VSS, PMOS cascodes on, so no node between a unit and its cascode floats (G rising kicked them 0.5 V above VDD into the well)} 3060 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 620 0 0 {name=MPD4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 590 0 0 {name=l92 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2980 620 0 0 {name=l93 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3020 650 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {EN low: NMOS cascodes off} 3060 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1140 0 0 {name=MPD6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1110 0 0 {name=l96 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 2980 1140 0 0 {name=l97 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 1140 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {EN low: NC1 held at VSS, so it is not kicked below VSS} 3060 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l100 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l101 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {EN inverter} 3760 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 360 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 330 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3680 360 0 0 {name=l105 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 390 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 360 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {EN inverter} 3760 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 910 0 0 {name=l108 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 180 880 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 850 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 880 0 0 {name=l111 sig_type=std_logic lab=VDD}
T {PMOS unit: Ib into the VCN stack} 260 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MNC1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l112 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l113 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l114 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {unit of the OTA NMOS cascodes (20/8), about their current density} 260 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MNC2 L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l116 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l117 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {triode 1/6: its drop (0.15..0.2 V) sets the sinks drain voltage} 260 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MN3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l120 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {NMOS unit: Ib out of the VCP stack} 960 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=MPC1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l124 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l125 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l126 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {3/0.5: the density of the PMOS cascodes (0.17 uA/sq)} 960 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MPC2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 0 {name=l128 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 880 880 0 0 {name=l129 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 850 0 0 {name=l130 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 920 880 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {triode 1/4: its drop (0.21..0.35 V) is the Vsd of the mirror units and OTA loads} 960 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MPD5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 650 0 0 {name=l132 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 880 620 0 0 {name=l133 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 590 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 620 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {EN low: cuts the VCP stack (VCP is at VSS then); 4/0.5 drops about 2 mV when on} 960 610 0 0 0.25 0.25 {}
