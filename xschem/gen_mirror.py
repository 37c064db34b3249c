"""Device list of the mirror cell; types out xschem/mirror.sch (run: python3 xschem/gen_mirror.py)."""
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
from schgen import Sch
s = Sch('mirror')
s.text(0, -400, 'mirror: pass PMOS (drain TOP, into rcomp) and four cascoded output PMOS, one instance a unit, gates on G.', 0.4)
s.text(0, -370, 'Unit 560/14 (nf=8): 20 uA at 0.5 uA/sq, 7840 um2. Kit mismatch at 0.5 uA/sq: sigma(I)*sqrt(area) = 9.95 %.um (ss, -40 C), 8.3 (tt):', 0.4)
s.text(0, -340, 'out-to-out sigma = 1.41*9.95/sqrt(7840) = 0.16% at ss -40 C (limit 0.25%). Gate capacitance on G: 174..206 pF (loop bench): the dominant pole.', 0.4)
s.text(0, -310, 'Cascodes 60/0.5 (0.17 uA/sq, weak inversion) on VCP keep the units saturated up to VDD - 0.5 V.', 0.4)
for i, (k, n) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'G'), ('ipin', 'VCP'), ('opin', 'TOP'),
                            ('opin', 'IOUT0'), ('opin', 'IOUT1'), ('opin', 'IOUT2'), ('opin', 'IOUT3'), ('ipin', 'EN')]):
    s.port(k, -300, -300 + 40 * i, n)
X = lambda c: 200 + 700 * c
Y = lambda r: 100 + 260 * r
outs = ['TOP', 'IOUT0', 'IOUT1', 'IOUT2', 'IOUT3']
for k, o in enumerate(outs):
    s.mos(X(k), Y(0), 'MP%d' % k, 'pfet_01v8', 'D%d' % k, 'G', 'VDD', 'VDD', 560, 14, nf=8,
          note=('pass unit' if k == 0 else 'output unit %d' % (k - 1)) + ': 560/14 nf=8 (W/L 40, 0.5 uA/sq at 20 uA), 7840 um2 for matching and gate C')
    s.mos(X(k), Y(1), 'MC%d' % k, 'pfet_01v8', o, 'VCP', 'D%d' % k, 'VDD', 60, 0.5, nf=4,
          note='cascode 60/0.5: 0.17 uA/sq, weak inversion, as MPC1 in bias: the unit keeps Vsd 0.2..0.35 V')
s.mos(X(5), Y(0), 'MEN', 'pfet_01v8', 'G', 'EN', 'VDD', 'VDD', 4, 1, note='EN low: G to VDD (200 pF in a few us), every unit off. L=1: a short switch leaked (DIBL) into G at ff_hot')
s.wirec(X(5), Y(2), 'CWG', 'G', 'VSS', '0.5p', 'wire-load estimate: G across five units')
s.wirec(X(6), Y(2), 'CWT', 'TOP', 'VSS', '0.2p', 'wire-load estimate: TOP to rcomp and the OTA')
s.write(os.path.join(OUT, 'mirror.sch'))
