v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded cascode, pfet_01v8_lvt input pair (input common mode 0.4..0.6 V down to 1.62 V, -40 C).} 0 -400 0 0 0.4 0.4 {}
T {INM (-) takes VF, INP (+) takes TOP: the PMOS pass device inverts, so TOP on (+) closes negative feedback.} 0 -370 0 0 0.4 0.4 {}
T {OUT rises with INP. Start-up boost: MDET (1/40 of a mirror unit) against MDS; while the gate is too high for} 0 -340 0 0 0.4 0.4 {}
T {Offset: kit mismatch run of the loop bench, 100 samples: sigma 0.77 mV (ss -40 C), 0.80 mV (tt). Supply 9.2 uA at 25 C.} 0 -280 0 0 0.4 0.4 {}
T {half the current, DET is low, BST high, MBST sinks OUT (slews the 175..205 pF mirror gate). Off in regulation and with EN low.} 0 -310 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=INM}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=INP}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=VCN}
C {devices/ipin.sym} -300 20 0 0 {name=p9 lab=VCP}
C {devices/ipin.sym} -300 60 0 0 {name=p10 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MT0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 880 100 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {tail: 5 PMOS units 4/2 (as MP1 in bias), 5.5 uA at 25 C; slew and gm of the pair} 960 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 100 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 130 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1070 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 100 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 130 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 70 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=M1 L=8 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l31 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 180 360 0 0 {name=l32 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 360 0 0 {name=l34 sig_type=std_logic lab=TAIL}
T {input pair (+), lvt 100/8: 800 um2, kit Vgs mismatch 10 mV.um -> 0.36 mV each; weak inversion at 2.75 uA; body on TAIL for headroom} 260 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 360 0 0 {name=M2 L=8 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l35 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l36 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l38 sig_type=std_logic lab=TAIL}
T {input pair (-), same as M1} 1660 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MS50 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l39 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {sink F1: 4 NMOS units 20/8 (as MN1 in bias): 4.4 uA = 2.75 pair + 1.65 cascode; 640 um2 for offset, L=8 for output resistance} 260 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MS60 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l43 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {sink F2: same as F1} 1660 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 1400 0 0 {name=MS51 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 1370 0 0 {name=l47 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 30 1400 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 70 1430 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 1400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1400 0 0 {name=MS61 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1370 0 0 {name=l51 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1730 1400 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1770 1430 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 1400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1400 0 0 {name=MS52 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1370 0 0 {name=l55 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} -120 1400 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -80 1430 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=MS62 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l59 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 1400 0 0 {name=MS53 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 1370 0 0 {name=l63 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} -270 1400 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -230 1430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -230 1400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1400 0 0 {name=MS63 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 1370 0 0 {name=l67 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2030 1400 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2070 1430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2070 1400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MC50 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l71 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 180 880 0 0 {name=l72 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 910 0 0 {name=l73 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 220 880 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {NMOS cascode: 2 units 20/8 (as MNC1 in bias), 1.65 uA; L=8 keeps gm/gds about 130 with OUT at 0.35 V} 260 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MC60 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l75 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l76 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l77 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {NMOS cascode, same as the X1 side} 1660 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 880 0 0 {name=MC51 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 850 0 0 {name=l79 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 30 880 0 0 {name=l80 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 70 910 0 0 {name=l81 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 70 880 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 880 0 0 {name=MC61 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 850 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1730 880 0 0 {name=l84 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1770 910 0 0 {name=l85 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1770 880 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=ML5 L=8 W=44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l87 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l88 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {load mirror, gate on X1 (wide swing): 44/8, 352 um2; its mismatch is estimated at about 0.3 mV at the input} 260 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -420 0 0 {name=ML6 L=8 W=44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l91 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l92 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {load mirror output side, same as ML5} 1660 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MCP5 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l95 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l96 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l97 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {PMOS cascode 5/0.5: 0.17 uA/sq, the density of MPC1 in bias and of the mirror cascodes (shared VCP)} 260 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MCP6 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l100 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1620 -190 0 0 {name=l101 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {PMOS cascode, same as MCP5} 1660 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MDET L=14 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -390 0 0 {name=l103 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l104 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {gate detector 14/14: 1/40 of a mirror unit (560/14), 0.5 uA when the units are at 20 uA} 3060 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MDS L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l107 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {detector sink 5/8: a quarter NMOS unit (0.28 uA); DET rises once MDET passes it, at 40..75% of the final current} 3060 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -420 0 0 {name=MDEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -390 0 0 {name=l111 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3680 -420 0 0 {name=l112 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 -450 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -420 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {EN low: DET high, boost off (EN rising starts with the boost on)} 3760 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -160 0 0 {name=MBIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -130 0 0 {name=l115 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 3680 -160 0 0 {name=l116 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3720 -190 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -160 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {inverter DET to BST} 3760 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MBIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l119 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l120 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {inverter DET to BST} 3760 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 620 0 0 {name=MBST L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 590 0 0 {name=l123 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2980 620 0 0 {name=l124 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 3020 650 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {slew boost 1/1: tens of uA into the 175..205 pF of G while BST is high; without it start-up takes 54 us at ss_cold (4.8 us with it)} 3060 610 0 0 0.25 0.25 {}
