v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: pass PMOS (drain TOP, into rcomp) and four cascoded outputs, each four quarter units, gates on G.} 0 -400 0 0 0.4 0.4 {}
T {RANGE low: every quarter on, 20 uA an output. RANGE high: the row-1 quarter of each output alone (cascode on VCP), 5 uA; the other three have their cascodes on VCS = VDD.} 0 -280 0 0 0.4 0.4 {}
T {Switched at the cascodes, not at G: every quarter's gate stays on G, so G's capacitance (the loop's dominant pole) and the pass unit are as before.} 0 -250 0 0 0.4 0.4 {}
T {The on quarters are the row-1 pairs (the array's rows 1 and 2 are its centre rows): all four in one row, so a vertical gradient moves them alike.} 0 -220 0 0 0.4 0.4 {}
T {Unit 560/14 (nf=8): 20 uA at 0.5 uA/sq, 7840 um2. Kit mismatch at 0.5 uA/sq: sigma(I)*sqrt(area) = 9.95 %.um (ss, -40 C), 8.3 (tt):} 0 -370 0 0 0.4 0.4 {}
T {out-to-out sigma = 1.41*9.95/sqrt(7840) = 0.16% at ss -40 C (limit 0.25%). Gate capacitance on G: 174..206 pF (loop bench): the dominant pole.} 0 -340 0 0 0.4 0.4 {}
T {Cascodes 60/0.5 (pass) and 15/0.5 a quarter (0.17 uA/sq, weak inversion) keep the units saturated up to VDD - 0.5 V.} 0 -310 0 0 0.4 0.4 {}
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
C {devices/ipin.sym} -300 100 0 0 {name=p11 lab=RANGE}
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
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MEN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l51 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l52 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {EN low: G to VDD (200 pF in a few us), every unit off. L=1: a short switch leaked (DIBL) into G at ff_hot} 3760 90 0 0 0.25 0.25 {}
T {output unit 0 (IOUT0): four quarter units, one drain-sharing finger pair 140/14 nf=2 of the array each, one pair a row; each quarter its own cascode finger 15/0.5 and its own drain net} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP10 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l101 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 880 100 0 0 {name=l102 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 70 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MC10 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 390 0 0 {name=l105 sig_type=std_logic lab=IOUT0}
C {devices/lab_pin.sym} 880 360 0 0 {name=l106 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 920 330 0 0 {name=l107 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 920 360 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {row-0 pair: cascode on VCS, off at RANGE high} 960 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP11 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l109 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 880 700 0 0 {name=l110 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 670 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 700 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MC11 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 0 {name=l113 sig_type=std_logic lab=IOUT0}
C {devices/lab_pin.sym} 880 960 0 0 {name=l114 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 930 0 0 {name=l115 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 920 960 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {row-1 pair: always on (cascode on VCP); 5 uA at RANGE high} 960 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MP12 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l117 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l118 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=MC12 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l121 sig_type=std_logic lab=IOUT0}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l122 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l123 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {row-2 pair: cascode on VCS, off at RANGE high} 960 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1900 0 0 {name=MP13 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l125 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l126 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2160 0 0 {name=MC13 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2190 0 0 {name=l129 sig_type=std_logic lab=IOUT0}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l130 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l131 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 920 2160 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {row-3 pair: cascode on VCS, off at RANGE high} 960 2150 0 0 0.25 0.25 {}
T {output unit 1 (IOUT1): four quarter units, one drain-sharing finger pair 140/14 nf=2 of the array each, one pair a row; each quarter its own cascode finger 15/0.5 and its own drain net} 1660 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP20 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l133 sig_type=std_logic lab=D20}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l134 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MC20 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l137 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l138 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l139 sig_type=std_logic lab=D20}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {row-0 pair: cascode on VCS, off at RANGE high} 1660 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MP21 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l141 sig_type=std_logic lab=D21}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l142 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MC21 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l145 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l146 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l147 sig_type=std_logic lab=D21}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {row-1 pair: always on (cascode on VCP); 5 uA at RANGE high} 1660 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MP22 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l149 sig_type=std_logic lab=D22}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l150 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=MC22 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1590 0 0 {name=l153 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l154 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l155 sig_type=std_logic lab=D22}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {row-2 pair: cascode on VCS, off at RANGE high} 1660 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MP23 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l157 sig_type=std_logic lab=D23}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l158 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2160 0 0 {name=MC23 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2190 0 0 {name=l161 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 1580 2160 0 0 {name=l162 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l163 sig_type=std_logic lab=D23}
C {devices/lab_pin.sym} 1620 2160 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {row-3 pair: cascode on VCS, off at RANGE high} 1660 2150 0 0 0.25 0.25 {}
T {output unit 2 (IOUT2): four quarter units, one drain-sharing finger pair 140/14 nf=2 of the array each, one pair a row; each quarter its own cascode finger 15/0.5 and its own drain net} 2360 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP30 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l165 sig_type=std_logic lab=D30}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l166 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MC30 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l169 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l170 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l171 sig_type=std_logic lab=D30}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {row-0 pair: cascode on VCS, off at RANGE high} 2360 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=MP31 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l173 sig_type=std_logic lab=D31}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l174 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 960 0 0 {name=MC31 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 990 0 0 {name=l177 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l178 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l179 sig_type=std_logic lab=D31}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {row-1 pair: always on (cascode on VCP); 5 uA at RANGE high} 2360 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1300 0 0 {name=MP32 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1330 0 0 {name=l181 sig_type=std_logic lab=D32}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l182 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1560 0 0 {name=MC32 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1590 0 0 {name=l185 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 2280 1560 0 0 {name=l186 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 2320 1530 0 0 {name=l187 sig_type=std_logic lab=D32}
C {devices/lab_pin.sym} 2320 1560 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {row-2 pair: cascode on VCS, off at RANGE high} 2360 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1900 0 0 {name=MP33 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1930 0 0 {name=l189 sig_type=std_logic lab=D33}
C {devices/lab_pin.sym} 2280 1900 0 0 {name=l190 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2320 1870 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 1900 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2160 0 0 {name=MC33 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2190 0 0 {name=l193 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l194 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 2320 2130 0 0 {name=l195 sig_type=std_logic lab=D33}
C {devices/lab_pin.sym} 2320 2160 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {row-3 pair: cascode on VCS, off at RANGE high} 2360 2150 0 0 0.25 0.25 {}
T {output unit 3 (IOUT3): four quarter units, one drain-sharing finger pair 140/14 nf=2 of the array each, one pair a row; each quarter its own cascode finger 15/0.5 and its own drain net} 3060 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MP40 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l197 sig_type=std_logic lab=D40}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l198 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 360 0 0 {name=MC40 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l201 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l202 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l203 sig_type=std_logic lab=D40}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {row-0 pair: cascode on VCS, off at RANGE high} 3060 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MP41 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l205 sig_type=std_logic lab=D41}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l206 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 960 0 0 {name=MC41 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l209 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l210 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l211 sig_type=std_logic lab=D41}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {row-1 pair: always on (cascode on VCP); 5 uA at RANGE high} 3060 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=MP42 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1330 0 0 {name=l213 sig_type=std_logic lab=D42}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l214 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3020 1270 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1560 0 0 {name=MC42 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1590 0 0 {name=l217 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 2980 1560 0 0 {name=l218 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l219 sig_type=std_logic lab=D42}
C {devices/lab_pin.sym} 3020 1560 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {row-2 pair: cascode on VCS, off at RANGE high} 3060 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1900 0 0 {name=MP43 L=14 W=140 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l221 sig_type=std_logic lab=D43}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l222 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1900 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2160 0 0 {name=MC43 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2190 0 0 {name=l225 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 2980 2160 0 0 {name=l226 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l227 sig_type=std_logic lab=D43}
C {devices/lab_pin.sym} 3020 2160 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {row-3 pair: cascode on VCS, off at RANGE high} 3060 2150 0 0 0.25 0.25 {}
T {RANGE switch of VCS: VCS = VCP with RANGE low (the TG on, MPU off), VDD with RANGE high (the TG off, MPU on)} 3760 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 500 0 0 {name=MRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l229 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l230 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 700 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 670 0 0 {name=l233 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 3680 700 0 0 {name=l234 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3720 730 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 700 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {inverter of RANGE: minimum devices, it drives only three gates (a few fF) of a static pin} 3760 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1000 0 0 {name=MTP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1030 0 0 {name=l237 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l238 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3720 970 0 0 {name=l239 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3720 1000 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1200 0 0 {name=MTN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1170 0 0 {name=l241 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3680 1200 0 0 {name=l242 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 3720 1230 0 0 {name=l243 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3720 1200 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {TG VCP to VCS: VCP sits mid-supply, so both halves conduct; its few kOhm charge the 12 cascode gates of VCS (about 1 pF) in tens of ns. L = 0.5: off, it holds VCS at VDD off VCP with pA of leakage} 3760 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1500 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l245 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l246 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {pull-up of VCS to VDD at RANGE high: it only holds 12 gates; L = 0.5 keeps its leakage into VCS (held by the TG at RANGE low) small} 3760 1490 0 0 0.25 0.25 {}
