* scout-iref bench fixture (hand-written): the four bias consumers that load
* IOUT0..IOUT3, each behind a zero-volt meter: i(vm0)..i(vm3) is the current
* each output sources into its consumer.
* Consumers: each output feeds an nfet_01v8 diode (the input of a bias
* mirror), its gate filter and 0.5 pF of routing. Sizes set the four inputs
* 0.54..0.90 V over the corners and -40..85 C at 20 uA (typical 25 C: LNA
* 0.59, mixer 0.66, VCO 0.74, spare 0.87 V), inside 0.45..1.0 V.
.subckt consumer IN VSS w=1 l=1 rf=20k cf=2p
* diode-connected input device of the consumer's bias mirror
xdio IN IN VSS VSS sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad={w*0.29} as={w*0.29}
+ pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
* the consumer's bias filter (its mirror gates sit on FG)
rflt IN FG {rf}
cflt FG VSS {cf}
* routing from the macro's pin to the consumer
crte IN VSS 0.5p
.ends
vm0 IOUT0 CIN0 0
vm1 IOUT1 CIN1 0
vm2 IOUT2 CIN2 0
vm3 IOUT3 CIN3 0
* LNA
xcon0 CIN0 0 consumer w=60 l=0.5 rf=10k cf=4p
* mixer
xcon1 CIN1 0 consumer w=16 l=0.5 rf=20k cf=2p
* VCO
xcon2 CIN2 0 consumer w=6 l=1 rf=50k cf=4p
* spare
xcon3 CIN3 0 consumer w=2 l=1 rf=20k cf=1p
