"""Device list of the bias cell; types out xschem/bias.sch (run: python3 xschem/gen_bias.py)."""
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
from schgen import Sch
P = dict(RBM_L=200)
s = Sch('bias')
s.text(0, -400, 'bias: self-biased beta multiplier in weak inversion (Ib = n*Ut*ln(8)/RBM: 1.1 uA at 25 C, 0.8 at ss -40 C, 1.5 at ff 85 C),', 0.4)
s.text(0, -370, 'start-up branch, EN power-down (EN low: every branch off), EN inverter, cascode biases. Supply 4.7 uA at 25 C, 6.5 at ff 85 C.', 0.4)
for i, (k, n) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'EN'), ('opin', 'ENB'),
                            ('opin', 'VBP'), ('opin', 'VBN'), ('opin', 'VCN'), ('opin', 'VCP')]):
    s.port(k, -300, -300 + 40 * i, n)
s.text(-260, 20, 'VBP: gate of the Ib PMOS unit 4/2; VBN: gate of the Ib NMOS unit 20/8 (repeat the unit for ratios);', 0.25)
s.text(-260, 45, 'VCN: NMOS cascode gate (sink drains near 0.2 V); VCP: PMOS cascode gate (wide swing, drains near VDD-0.2 V)', 0.25)
X = lambda c: 200 + 700 * c
Y = lambda r: 100 + 260 * r
# beta multiplier
s.mos(X(0), Y(0), 'MP1', 'pfet_01v8', 'VBP', 'VBP', 'VDD', 'VDD', 4, 2, note='PMOS unit 4/2 (0.55 uA/sq at 25 C): diode of the 1:1 mirror; tail units copy it')
s.mos(X(1), Y(0), 'MP2', 'pfet_01v8', 'VBN', 'VBP', 'VDD', 'VDD', 4, 2, note='PMOS unit: copies Ib into MN1')
for k in range(8):
    s.mos(X(0) - 150 * k, Y(1), 'MN2%d' % k, 'nfet_01v8', 'VBP', 'VBN', 'NR', 'VSS', 20, 8, note='K = 8 units of MN1, repeated so the ratio holds: Ib = n Ut ln8 / RBM' if k == 0 else '')
s.mos(X(1), Y(1), 'MN1', 'nfet_01v8', 'VBN', 'VBN', 'VSS', 'VSS', 20, 8, note='NMOS unit 20/8 (0.44 uA/sq at 25 C, weak inversion): the unit of every NMOS sink')
s.res(X(0), Y(2), 'RBM', 'NR', 'VSS', 'VSS', 1, P['RBM_L'], note='res_high_po 1 x %g um (about 65 kOhm): sets Ib' % P['RBM_L'])
# start-up
s.mos(X(2), Y(-2), 'MSU1A', 'pfet_01v8', 'SUA', 'ENB', 'VDD', 'VDD', 0.42, 20, note='start-up pull-up: three 0.42/20 in series (0.2 uA at 25 C); this one switches with EN')
s.mos(X(2), Y(-1), 'MSU1B', 'pfet_01v8', 'SUB', 'VSS', 'SUA', 'VDD', 0.42, 20, note='always on: SUA and SUB never float (a floating stack node was kicked above VDD by EN)')
s.mos(X(2), Y(0), 'MSU1C', 'pfet_01v8', 'SU', 'VSS', 'SUB', 'VDD', 0.42, 20, note='always on')
s.mos(X(2), Y(1), 'MSU2', 'nfet_01v8', 'SU', 'VBN', 'VSS', 'VSS', 20, 8, note='NMOS unit: pulls SU low once Ib flows (Ib well above MSU1)')
s.mos(X(3), Y(1), 'MSU3', 'nfet_01v8', 'VBP', 'SU', 'VSS', 'VSS', 1, 1, note='start-up kick 1/1: pulls VBP down while SU is high (no current flows)')
s.mos(X(2), Y(2), 'MSU4', 'nfet_01v8', 'SU', 'ENB', 'VSS', 'VSS', 1, 0.5, note='EN low: SU held low so the kick stays off')
# power-down switches
s.mos(X(3), Y(0), 'MPD1', 'pfet_01v8', 'VBP', 'EN', 'VDD', 'VDD', 1, 0.5, note='EN low: VBP to VDD, every PMOS source off')
s.mos(X(3), Y(2), 'MPD2', 'nfet_01v8', 'VBN', 'ENB', 'VSS', 'VSS', 1, 0.5, note='EN low: VBN to VSS, every NMOS sink off')
s.mos(X(4), Y(0), 'MPD3', 'nfet_01v8', 'VCP', 'ENB', 'VSS', 'VSS', 1, 0.5, note='EN low: VCP to VSS, PMOS cascodes on, so no node between a unit and its cascode floats (G rising kicked them 0.5 V above VDD into the well)')
s.mos(X(4), Y(2), 'MPD4', 'nfet_01v8', 'VCN', 'ENB', 'VSS', 'VSS', 1, 0.5, note='EN low: NMOS cascodes off')
s.mos(X(4), Y(4), 'MPD6', 'nfet_01v8', 'NC1', 'ENB', 'VSS', 'VSS', 1, 0.5, note='EN low: NC1 held at VSS, so it is not kicked below VSS')
# EN inverter
s.mos(X(5), Y(0), 'MIP', 'pfet_01v8', 'ENB', 'EN', 'VDD', 'VDD', 1, 0.15, note='EN inverter')
s.mos(X(5), Y(1), 'MIN', 'nfet_01v8', 'ENB', 'EN', 'VSS', 'VSS', 0.5, 0.15, note='EN inverter')
# VCN: NMOS self-cascode
s.mos(X(0), Y(3), 'MP3', 'pfet_01v8', 'VCN', 'VBP', 'VDD', 'VDD', 4, 2, note='PMOS unit: Ib into the VCN stack')
s.mos(X(0), Y(4), 'MNC1', 'nfet_01v8', 'VCN', 'VCN', 'NC1', 'VSS', 20, 8, note='unit of the OTA NMOS cascodes (20/8), about their current density')
s.mos(X(0), Y(5), 'MNC2', 'nfet_01v8', 'NC1', 'VCN', 'VSS', 'VSS', 1, 6, note='triode 1/6: its drop (0.15..0.2 V) sets the sinks drain voltage')
# VCP: PMOS self-cascode
s.mos(X(1), Y(5), 'MN3', 'nfet_01v8', 'VCP', 'VBN', 'VSS', 'VSS', 20, 8, note='NMOS unit: Ib out of the VCP stack')
s.mos(X(1), Y(4), 'MPC1', 'pfet_01v8', 'VCP', 'VCP', 'PC1', 'VDD', 3, 0.5, note='3/0.5: the density of the PMOS cascodes (0.17 uA/sq)')
s.mos(X(1), Y(3), 'MPC2', 'pfet_01v8', 'PC1', 'VCP', 'PC2', 'VDD', 1, 4, note='triode 1/4: its drop (0.21..0.35 V) is the Vsd of the mirror units and OTA loads')
s.mos(X(1), Y(2), 'MPD5', 'pfet_01v8', 'PC2', 'ENB', 'VDD', 'VDD', 4, 0.5, note='EN low: cuts the VCP stack (VCP is at VSS then); 4/0.5 drops about 2 mV when on')
s.write(os.path.join(OUT, 'bias.sch'))
