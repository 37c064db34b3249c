"""Device list of the ota cell; types out xschem/ota.sch (run: python3 xschem/gen_ota.py)."""
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
from schgen import Sch
s = Sch('ota')
s.text(0, -400, 'ota: folded cascode, pfet_01v8_lvt input pair (input common mode 0.4..0.6 V down to 1.62 V, -40 C).', 0.4)
s.text(0, -370, 'INM (-) takes VF, INP (+) takes TOP: the PMOS pass device inverts, so TOP on (+) closes negative feedback.', 0.4)
s.text(0, -340, 'OUT rises with INP. Start-up boost: MDET (1/40 of a mirror unit) against MDS; while the gate is too high for', 0.4)
s.text(0, -280, 'Offset: kit mismatch run of the loop bench, 100 samples: sigma 0.77 mV (ss -40 C), 0.80 mV (tt). Supply 9.2 uA at 25 C.', 0.4)
s.text(0, -310, 'half the current, DET is low, BST high, MBST sinks OUT (slews the 175..205 pF mirror gate). Off in regulation and with EN low.', 0.4)
for i, (k, n) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INM'), ('ipin', 'INP'), ('opin', 'OUT'),
                            ('ipin', 'VBP'), ('ipin', 'VBN'), ('ipin', 'VCN'), ('ipin', 'VCP'), ('ipin', 'EN')]):
    s.port(k, -300, -300 + 40 * i, n)
X = lambda c: 200 + 700 * c
Y = lambda r: 100 + 260 * r
for k in range(5):
    s.mos(X(1) + 150 * k, Y(0), 'MT%d' % k, 'pfet_01v8', 'TAIL', 'VBP', 'VDD', 'VDD', 4, 2, note='tail: 5 PMOS units 4/2 (as MP1 in bias), 5.5 uA at 25 C; slew and gm of the pair' if k == 0 else '')
s.mos(X(0), Y(1), 'M1', 'pfet_01v8_lvt', 'F1', 'INP', 'TAIL', 'TAIL', 100, 8, nf=4,
      note='input pair (+), lvt 100/8: 800 um2, kit Vgs mismatch 10 mV.um -> 0.36 mV each; weak inversion at 2.75 uA; body on TAIL for headroom')
s.mos(X(2), Y(1), 'M2', 'pfet_01v8_lvt', 'F2', 'INM', 'TAIL', 'TAIL', 100, 8, nf=4, note='input pair (-), same as M1')
for k in range(4):
    s.mos(X(0) - 150 * k, Y(5), 'MS5%d' % k, 'nfet_01v8', 'F1', 'VBN', 'VSS', 'VSS', 20, 8, note='sink F1: 4 NMOS units 20/8 (as MN1 in bias): 4.4 uA = 2.75 pair + 1.65 cascode; 640 um2 for offset, L=8 for output resistance' if k == 0 else '')
    s.mos(X(2) + 150 * k, Y(5), 'MS6%d' % k, 'nfet_01v8', 'F2', 'VBN', 'VSS', 'VSS', 20, 8, note='sink F2: same as F1' if k == 0 else '')
for k in range(2):
    s.mos(X(0) - 150 * k, Y(3), 'MC5%d' % k, 'nfet_01v8', 'X1', 'VCN', 'F1', 'VSS', 20, 8, note='NMOS cascode: 2 units 20/8 (as MNC1 in bias), 1.65 uA; L=8 keeps gm/gds about 130 with OUT at 0.35 V' if k == 0 else '')
    s.mos(X(2) + 150 * k, Y(3), 'MC6%d' % k, 'nfet_01v8', 'OUT', 'VCN', 'F2', 'VSS', 20, 8, note='NMOS cascode, same as the X1 side' if k == 0 else '')
s.mos(X(0), Y(-2), 'ML5', 'pfet_01v8', 'Y1', 'X1', 'VDD', 'VDD', 44, 8, note='load mirror, gate on X1 (wide swing): 44/8, 352 um2; its mismatch is estimated at about 0.3 mV at the input')
s.mos(X(2), Y(-2), 'ML6', 'pfet_01v8', 'Y2', 'X1', 'VDD', 'VDD', 44, 8, note='load mirror output side, same as ML5')
s.mos(X(0), Y(-1), 'MCP5', 'pfet_01v8', 'X1', 'VCP', 'Y1', 'VDD', 5, 0.5, note='PMOS cascode 5/0.5: 0.17 uA/sq, the density of MPC1 in bias and of the mirror cascodes (shared VCP)')
s.mos(X(2), Y(-1), 'MCP6', 'pfet_01v8', 'OUT', 'VCP', 'Y2', 'VDD', 5, 0.5, note='PMOS cascode, same as MCP5')
# start-up slew boost
s.mos(X(4), Y(-2), 'MDET', 'pfet_01v8', 'DET', 'OUT', 'VDD', 'VDD', 14, 14, note='gate detector 14/14: 1/40 of a mirror unit (560/14), 0.5 uA when the units are at 20 uA')
s.mos(X(4), Y(0), 'MDS', 'nfet_01v8', 'DET', 'VBN', 'VSS', 'VSS', 5, 8, note='detector sink 5/8: a quarter NMOS unit (0.28 uA); DET rises once MDET passes it, at 40..75% of the final current')
s.mos(X(5), Y(-2), 'MDEN', 'pfet_01v8', 'DET', 'EN', 'VDD', 'VDD', 1, 0.5, note='EN low: DET high, boost off (EN rising starts with the boost on)')
s.mos(X(5), Y(-1), 'MBIP', 'pfet_01v8', 'BST', 'DET', 'VDD', 'VDD', 1, 0.15, note='inverter DET to BST')
s.mos(X(5), Y(0), 'MBIN', 'nfet_01v8', 'BST', 'DET', 'VSS', 'VSS', 0.5, 0.15, note='inverter DET to BST')
s.mos(X(4), Y(2), 'MBST', 'nfet_01v8', 'OUT', 'BST', 'VSS', 'VSS', 1, 1, note='slew boost 1/1: tens of uA into the 175..205 pF of G while BST is high; without it start-up takes 54 us at ss_cold (4.8 us with it)')
s.wirec(X(3), Y(3), 'CWO', 'OUT', 'VSS', '0.2p', 'wire-load estimate: OUT to the mirror gate')
s.wirec(X(1), Y(4), 'CWF1', 'F1', 'VSS', '0.05p', 'wire-load estimate: folding node')
s.wirec(X(3), Y(4), 'CWF2', 'F2', 'VSS', '0.05p', 'wire-load estimate: folding node')
s.write(os.path.join(OUT, 'ota.sch'))
