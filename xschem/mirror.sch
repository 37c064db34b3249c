v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: pass PMOS (drain TOP, into rcomp) and four cascoded output PMOS, one instance a unit, gates on G.} 0 -400 0 0 0.4 0.4 {}
T {Unit 560/14 (nf=8): 20 uA at 0.5 uA/sq, 7840 um2. Kit mismatch at 0.5 uA/sq: sigma(I)*sqrt(area) = 9.95 %.um (ss, -40 C), 8.3 (tt):} 0 -370 0 0 0.4 0.4 {}
T {out-to-out sigma = 1.41*9.95/sqrt(7840) = 0.16% at ss -40 C (limit 0.25%). Gate capacitance on G: 174..206 pF (loop bench): the dominant pole.} 0 -340 0 0 0.4 0.4 {}
T {Cascodes 60/0.5 (0.17 uA/sq, weak inversion) on VCP keep the units saturated up to VDD - 0.5 V.} 0 -310 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=VCP}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=TOP}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=IOUT0}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=IOUT1}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=IOUT2}
C {devices/opin.sym} -300 20 0 0 {name=p9 lab=IOUT3}
C {devices/ipin.sym} -300 60 0 0 {name=p10 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP0 L=14 W=560 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l12 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {pass unit: 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C} 260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MC0 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l15 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 180 360 0 0 {name=l16 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 220 360 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V} 260 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP1 L=14 W=560 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l19 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l20 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {output unit 0: 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C} 960 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MC1 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 390 0 0 {name=l23 sig_type=std_logic lab=IOUT0}
C {devices/lab_pin.sym} 880 360 0 0 {name=l24 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 330 0 0 {name=l25 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 920 360 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V} 960 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP2 L=14 W=560 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l27 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l28 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {output unit 1: 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C} 1660 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MC2 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l31 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l32 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l33 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V} 1660 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP3 L=14 W=560 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l35 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l36 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {output unit 2: 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C} 2360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MC3 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l39 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l40 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l41 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V} 2360 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MP4 L=14 W=560 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l43 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l44 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {output unit 3: 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C} 3060 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 360 0 0 {name=MC4 L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l47 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l48 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l49 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V} 3060 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MEN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l51 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l52 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {EN low: G to VDD (200 pF in a few us), every unit off. L=1: a short switch leaked (DIBL) into G at ff_hot} 3760 90 0 0 0.25 0.25 {}
