* TEST STAND-IN, not the product: a toy `iref` for the trim procedure's tests
* (hand-written). It has the macro's ports and a current that depends on the
* TC code, the MAG code and temperature, built from kit devices; nothing of the
* product's circuit is in it. EN is ignored. RANGE high cuts three quarters
* of each output's base leg (a PMOS switch a leg, on with RANGE low), so
* IOUT1..3 fall to a quarter and IOUT0 to a quarter plus its MAG legs.
*   reference: an nfet_01v8 near its zero-TC gate voltage (negative TC at
*   VGA ~ 1.0 V) plus TC legs of nfet_01v8 in weak/moderate inversion
*   (positive TC at VGB ~ 0.72 V), binary-weighted, each through a switch
*   gated by its TC bit: a higher TC code adds positive-TC current;
*   output: pfet_01v8 mirror of the reference; IOUT0 adds binary-weighted
*   legs switched by the MAG bits (a higher MAG code gives more current).
.subckt iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+ IOUT0 IOUT1 IOUT2 IOUT3
+ ltop=128 lmid=53 lbot=115 wna=0.7 wt=0.42 lt=14 wb=38 wu=0.42 lm=12
* Sizes, from sweeps of this stand-in at tt, 1.8 V: VGA ~ 1.0 V, VGB ~ 0.7 V;
* at MAG 32 IOUT0 is 17.4..24.0 uA over TC 0..31 and its slope runs -1019 to
* +288 ppm/K, zero near TC 22; at TC 11 IOUT0 is 16.5..22.6 uA over MAG
* 0..63, about 0.1 uA a code (legs of one finger width, nf = weight, so that
* the binary weights hold).
* VBG load, about 1.2 uA, so that a reading's VBG current is not zero
xrv VBG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* gate divider from VDD, about 5 uA (also the die's bias check current)
xrt VDD VGA VSS sky130_fd_pr__res_high_po w=0.35 l={ltop}
xrm VGA VGB VSS sky130_fd_pr__res_high_po w=0.35 l={lmid}
xrb VGB VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lbot}
* reference branch
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1
xna PG VGA VSS VSS sky130_fd_pr__nfet_01v8 W={wna} L=2 nf=1
xs0 PG TC0 T0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xs1 PG TC1 T1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xs2 PG TC2 T2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xs3 PG TC3 T3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xs4 PG TC4 T4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
xt0 T0 VGB VSS VSS sky130_fd_pr__nfet_01v8 W={wt} L={lt} nf=1
xt1 T1 VGB VSS VSS sky130_fd_pr__nfet_01v8 W={2*wt} L={lt} nf=1
xt2 T2 VGB VSS VSS sky130_fd_pr__nfet_01v8 W={4*wt} L={lt} nf=1
xt3 T3 VGB VSS VSS sky130_fd_pr__nfet_01v8 W={8*wt} L={lt} nf=1
xt4 T4 VGB VSS VSS sky130_fd_pr__nfet_01v8 W={16*wt} L={lt} nf=1
* IOUT0: base leg and MAG legs
xo0 IOUT0 PG VDD VDD sky130_fd_pr__pfet_01v8 W={wb/4} L=2 nf=1
xq0 Q0 PG VDD VDD sky130_fd_pr__pfet_01v8 W={3*wb/4} L=2 nf=1
xr0 IOUT0 RANGE Q0 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1
xm0 M0 PG VDD VDD sky130_fd_pr__pfet_01v8 W={wu} L={lm} nf=1
xm1 M1 PG VDD VDD sky130_fd_pr__pfet_01v8 W={2*wu} L={lm} nf=2
xm2 M2 PG VDD VDD sky130_fd_pr__pfet_01v8 W={4*wu} L={lm} nf=4
xm3 M3 PG VDD VDD sky130_fd_pr__pfet_01v8 W={8*wu} L={lm} nf=8
xm4 M4 PG VDD VDD sky130_fd_pr__pfet_01v8 W={16*wu} L={lm} nf=16
xm5 M5 PG VDD VDD sky130_fd_pr__pfet_01v8 W={32*wu} L={lm} nf=32
xw0 M0 MAG0 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xw1 M1 MAG1 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xw2 M2 MAG2 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xw3 M3 MAG3 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xw4 M4 MAG4 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xw5 M5 MAG5 IOUT0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
* IOUT1..3: the base leg with MAG 32's width
xo1 IOUT1 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.3*wb} L=2 nf=1
xq1 Q1 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.9*wb} L=2 nf=1
xr1 IOUT1 RANGE Q1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1
xo2 IOUT2 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.3*wb} L=2 nf=1
xq2 Q2 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.9*wb} L=2 nf=1
xr2 IOUT2 RANGE Q2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1
xo3 IOUT3 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.3*wb} L=2 nf=1
xq3 Q3 PG VDD VDD sky130_fd_pr__pfet_01v8 W={0.9*wb} L=2 nf=1
xr3 IOUT3 RANGE Q3 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1
.ends
