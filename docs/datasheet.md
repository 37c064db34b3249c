# scout-iref datasheet

A trimmed 20 µA current reference macro for SKY130 (1.8 V devices) with four
cascoded PMOS outputs, for the LNA, mixer and VCO biases of a radio
transceiver. Every figure names the run that made it and says where it is
from: **extracted** (all four drawn leaves — bias, the core with OTA, mirror
and rcomp, magdac and tcdac — extracted from their layouts, capacitance
only, with the drawn top's wiring between them as lumped capacitors: every
row of the macro's sign-off; the drawn macro's own row on the whole macro
extracted flat), **schematic** (block benches on leaf schematics) or
**model** (`model/`, fitted from the extracted netlist). Unless a line says
otherwise the run is `signoff run signoff/iref.toml` in the clean-clone CI
run of commit 72c1905 (2026-12-25); each bench's printed values are in its
run folder (`build/signoff/iref/spec/BENCH/CORNER/command.log`).

## Conditions

| item | value |
|---|---|
| supply VDD | 1.62–1.98 V, one supply |
| temperature | −40 to 85 °C |
| VBG | 1.2 V from the chip bandgap, 5 kΩ output resistance |
| output voltage | 0.3 V to VDD − 0.5 V |
| process corners signed off | tt (1.8 V, 25 °C); ss, high R and C, 1.62 V, −40 °C; ff, low R and C, 1.98 V, 85 °C |

## Ports

`iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 IOUT0 IOUT1 IOUT2 IOUT3`

| port | level | note |
|---|---|---|
| VDD, VSS | 1.62–1.98 V | one supply |
| VBG | 1.2 V | the chip bandgap; the macro draws 0.81 µA from it (extracted, tt) |
| EN | CMOS | high = on; low = every branch off, outputs off, strings cut at their feet |
| RANGE | CMOS, static | low (default) = 20 µA an output; high = 5 µA an output with the same trim codes (no second trim); see "Low-power range" |
| TC4..0 | static | default 16; a higher code makes the current's TC larger |
| MAG5..0 | static | default 32; a higher code gives more current |
| IOUT0..3 | 0.3 V .. VDD − 0.5 V | 20 µA sourced each; the tester reads IOUT0 |

## Performance (extracted)

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| trimmed codes TC / MAG | 15 / 32 | 19 / 50 | 12 / 9 | |
| output current after trim, at the corner's supply and temperature | 20.02 µA | 20.23 µA | 19.95 µA | 19.4–20.6 µA |
| worst error after trim, −40..85 °C, 1.62..1.98 V, four outputs | 1.14% | 1.15% | 0.80% | ≤ 3% |
| box TC after trim, worst output and supply | 91.8 ppm/°C | 86.7 ppm/°C | 91.7 ppm/°C | ≤ 150 (stretch ≤ 100 at tt) |
| box TC at the default codes (TC 16, MAG 32) | 83.4 ppm/°C | 122.0 ppm/°C | 53.7 ppm/°C | reported |
| line regulation, worst output and temperature | 0.046 %/V | 0.108 %/V | 0.040 %/V | ≤ 1 %/V (stretch ≤ 0.3) |
| output change, 0.3 V to VDD − 0.5 V (18 points, the last at VDD − 0.5 V) | | 0.127% | | ≤ 1% at ss_cold |
| phase margin / gain margin, trimmed codes and MAG 0, 63 (worst) | 73.2° / 19.4 dB | 71.5° / 18.5 dB | 73.8° / 20.2 dB | ≥ 60° / ≥ 10 dB |
| start-up from VDD reaching 1.62 V on a supply ramp (1 µs, 100 µs), from EN, and from VBG arriving 20 µs after EN, worst | 15.1 µs | 19.2 µs | 19.1 µs | ≤ 50 µs |
| each output's peak current over those start-up cases | 20.2–50.1 µA | 22.3–39.3 µA | 20.2–58.7 µA | reported |
| supply current less the four outputs | 33.4 µA | | | ≤ 80 µA at tt |

Start-up with the chip's bandgap late (EN high, VBG arriving 20 µs later):
with nothing to regulate to, the outputs pulse until VBG arrives (first
peaks 43, 28 and 56 µA at tt, ss_cold and ff_hot, in the run of commit
2854f57 that `docs/failures.md` records), then settle in 14.8 µs at tt,
16.1 at ss_cold and 12.7–12.9 at ff_hot from VBG's ready edge (this
run; the transient's largest step 200 ns). A consumer that must not see
those pulses holds EN low until the bandgap is ready.

Mismatch, 30 fixed-seed samples at tt, each trimmed by the procedure
(extracted): worst error 1.70% (sample 8; the best 0.69%), worst trimmed
box TC 98.8 ppm/°C; trimmed TC codes 14–16 and MAG codes 30–33. The
samples differ from those of the run before RANGE (worst 1.63%): each
output's quarter units are devices of their own now, so each draws its own
mismatch.

![Error after trim of the 30 mismatch samples](mc_histogram.png)

The drawn core's own loop (`signoff run signoff/core.toml`, extracted, its
locked row of at least 60°, bias and the strings its schematic fixtures): 72.7° at tt, 71.3° at ss_cold, 72.4° at ff_hot.

![IOUT0 after trim against temperature at the three corners](trimmed_curve.png)

## Low-power range (RANGE high, extracted)

RANGE high gives 5 µA on each output, a quarter of the 20 µA range, with the
codes of the one production trim (done at RANGE low; no second trim).
Each output unit of the mirror is four quarter units, one drain-sharing
finger pair (140/14 µm, two fingers) of the common-centroid array each,
one pair a row, each with its own drain net and its own cascode finger
(15/0.5 µm). The row-1 quarter of each output keeps its cascode on VCP;
the other twelve quarters have their cascodes on VCS, which the range
switch (cell `rangesw` in the core: an inverter, a transmission gate from
VCP and a pull-up) holds at VCP with RANGE low and at VDD with RANGE high.
The four always-on quarters sit in one of the array's two centre rows, so a
vertical gradient moves them alike. Every quarter's gate stays on G, so G's
capacitance (the loop's dominant pole) and the pass unit are much as they
were: the loop's phase margin with RANGE high is 74.7–76.5° against
71.5–74.2° with RANGE low (the cause of the rise was not traced). Every row of the specification is signed off with
RANGE low; the rows below are the project's own (`signoff/iref.toml`),
from `signoff run signoff/iref.toml` in the clean-clone CI run of
commit 72c1905 (the trimmed, compliance, stability and isupply benches;
isupply's one transient steps RANGE up at 200 µs and down at 300 µs).

| figure | tt | ss_cold | ff_hot | limit (own row) |
|---|---|---|---|---|
| each output, at the corner's own supply and temperature | 5.004–5.005 µA | 5.057–5.058 µA | 4.987 µA | |
| its ratio to the same output at RANGE low | 0.2500 | 0.2500 | 0.2500 | |
| worst \|Iout/5 µA − 1\| over −40..85 °C, 1.62..1.98 V, four outputs (`iout_low_error`) | 1.14% | 1.16% | 0.80% | ≤ 3% |
| the same, 30 fixed-seed mismatch samples at tt (`iout_low_error_mc`) | 1.80% (sample 17; the best 0.81%) | | | ≤ 3% |
| output change, 0.3 V to VDD − 0.5 V (`compliance_low`) | | 0.127% | | ≤ 1% at ss_cold |
| settling after RANGE rises / falls, to within 1% of the new value (`range_settle`) | 7.49 / 7.76 µs | 6.70 / 8.33 µs | 6.83 / 6.90 µs | ≤ 10 µs |
| phase margin / gain margin of the loop, trimmed codes (`phase_margin_low`) | 76.3° / 21.9 dB | 74.7° / 20.4 dB | 76.5° / 22.8 dB | ≥ 60° |
| supply current less the four outputs (`supply_current_low`) | 33.4 µA | 29.8 µA | 38.7 µA | ≤ 80 µA at tt |

The settling after a RANGE edge comes from the loop, not from the switch:
when the twelve switched quarters are cut or joined, their drains swing
and couple into G (about +38 / −32 mV at ff_hot, in a transient run while the range was
designed, not kept), and the loop takes some microseconds to bring G back. The
supply current does not fall with the range: the outputs' own current is
what the range cuts, and the bias, OTA and strings draw the same.

The planted fault of the range, `range_quarter_on_vcs` (IOUT3's always-on
quarter with its cascode on VCS, in the schematic and the layout alike, so
LVS still matches), is caught by `iout_low_error`: 99.9999% at tt and ss_cold (IOUT3 gives
nothing at RANGE high), while the same die's 20 µA rows read as the
product's (error 1.14% at tt).

## Trim

| item | value |
|---|---|
| magnitude code MAG5..0 | 0–63, default 32; VF = 0.3996–0.6015 V at tt (−20.1% to +20.3% about 0.5 V) on a geometric law (`magdac_sweep` block bench, schematic, five corners alike within 0.1%) |
| magnitude step | 0.59–0.71% of the current at tt (magsweep bench, extracted) |
| TC code TC4..0 | 0–31, default 16; a higher code makes the current's TC larger |
| TC range (25..85 °C TC of IOUT0, codes 0..31, MAG at its trimmed code) | −196 to +215 ppm/°C at tt, −229 to +163 at ss_cold, −163 to +247 at ff_hot (tcsweep bench, extracted); the smallest rise a code 11.0, 9.9 and 9.5 ppm/°C |
| untrimmed box TC (TC 16, MAG 32) | 83.4 / 122.0 / 53.7 ppm/°C at tt / ss_cold / ff_hot (extracted) |
| trimmed box TC | 91.8 / 86.7 / 91.7 ppm/°C (extracted) |
| the TC window across the kit | the zero-slope TC code lies between 0.89 and 29.98 over every process corner of the kit with the resistors at both extremes, in 1..30 at nine of the ten, every step at most 14.92 ppm/°C a code (`tcwin` block bench, schematic rcomp and tcdac extracted, `make crossings` at commit 7158593, `docs/runs/crossings.md`; within 0.01 code of the run on commit 34d5a90 with tcdac as a schematic); at sf with high resistors the trim picks code 1, not clamped, about 1.6 ppm/°C off zero with no room below it (pending) |

The trimmed box TC is curvature, not a trim error: after trim the current
is a parabola in temperature. At tt, IOUT0 at 1.8 V after the procedure
(TC 15, MAG 32) is 20.226 µA at −40 °C, 20.145 at −20, 20.077 at 0, 20.019
at 25, 19.998 at 45, 19.997 at 65 and 20.012 µA at 85 °C: +1.04% at −40 °C
against 25 °C, the vertex of a fitted parabola at 58 °C. The box TC over
−40..85 °C is 91.8 ppm/°C trimmed against 83.4 untrimmed at the default
codes, since the trim zeroes the 25..85 °C slope and leaves the cold side's
curvature (the trimmed bench's `iout0_t*_ua` figures, extracted).

![MAG trim: IOUT0 and its step against the MAG code at tt](magsteps.png)

![TC trim: the 25..85 °C TC of IOUT0 against the TC code at the three sign-off corners](tcsweep.png)

## rcomp (the compensated resistor)

R1 (res_high_po, 8 × W/L 1/6.5 µm) from TOP to MID, with the nfet M1
(nfet_01v8, W/L 90/1, 9 fingers) from MID to VSS, shunted by RSH
(res_high_po, 2 × 1/6.5 µm); M1's gate is the TC string's tap,
VQ = k·VBG + (1 − k)·Vmid, k = (143 + code)/455.

**M1 is saturated in weak inversion, not in triode** (Vds above vdsat at
−40, 25 and 85 °C, at the trimmed TC code and at codes 0 and 31, at tt, ss,
ff, sf, fs and at sf and fs with the resistors at both extremes): at tt,
trimmed, 25 °C, Vgs 0.478 V, Vth 0.589 V, Vds 93.6 mV, vdsat 43.4 mV; over
the corners vdsat − Vds is −67.4 mV at best (`m1region` block bench,
schematic rcomp and tcdac, TOP forced to 0.5 V, `make m1region` on commit
ae1b910, `docs/runs/m1-region.md`). Why: the kit's res_high_po has a
positive TC, so M1 must give the negative TC, which nfet_01v8 has only near
threshold, where vdsat is about 1.6 kT/q (32 mV at −40 °C). Its current
then follows an exponential law (0.27 / 1.73 / 4.69 µA at −40 / 25 / 85 °C,
tt, trimmed), which leaves the trimmed current a parabola, +1.0% at −40 °C
against 25 °C.

Three re-sizings for triode are recorded in `docs/attempts/rcomp-triode.md`
(`m1region` and `tcwin` block benches, schematic, nine corners, on the tree
of commit 4cbc962 with the sizes changed; not drawn, no extracted run). The
best, R1 43 × 1/0.5 µm, RSH 1/3.3 µm, M1 1600/1, puts M1 in triode at every
point with at least 2.7 mV to spare and brings the trimmed box TC to
48.7–60.3 ppm/°C (landed 77.4–95.0) and the −40 °C curvature to +0.58 to
+0.70% (landed +0.90 to +1.08%), but its TC peaks 44–58 ppm/°C above zero,
inside the window at five of the nine corners. The landed sizes stay; the
triode item is pending (`rcomp-triode`).

## Noise (extracted)

IOUT0's current noise from `.noise` of the whole macro at the default codes,
25 °C and 1.8 V at each corner's process (the model_yield bench; ngspice's
default solver):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density at 10 Hz | 40.8 pA/√Hz | 35.5 pA/√Hz | 48.6 pA/√Hz |
| density at 1 kHz | 7.7 pA/√Hz | 6.9 pA/√Hz | 8.9 pA/√Hz |
| density at 100 kHz | 5.1 pA/√Hz | 4.5 pA/√Hz | 5.9 pA/√Hz |
| integral 10 Hz – 1 MHz | 3.49 nA rms | 3.19 nA rms | 3.90 nA rms |
| tester's reading noise, 10 Hz – 1 kHz, relative to 20 µA | 18 ppm | 18 ppm | 18 ppm |

## Model

`model/` solves the macro's node equations (VF through the magnitude
string's ratio, R1 and the shunt with their tc1, tc2 and heads, the triode
by a charge-based channel law with Kn(T), Vth(T) and its slope factor, the
gate VQ = k·VBG′ + (1 − k)·Vmid, the OTA offset, the TC string's current
into MID, the mirror's ratios and line term). Its parameters are fitted at
each corner from block decks of the same netlist (the kit's single devices,
rcomp alone with TOP forced over every code's VQ, the strings alone, the
core fed as the macro feeds it, the mirror with MID held; `model/fit.py`),
never from the die it is compared with.

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| model against transistors, die trimmed by the procedure (TC 15, MAG 32), worst point of the grid (model_check) | 0.0161% (0 °C, 1.98 V) | | | ≤ 0.5% |
| the same at the code ends TC 0, 31 × MAG 0, 63 (`error_ends_pct`) | 0.0276% (TC 31, MAG 63, 85 °C) | | | reported |
| yield of 1000 dies after the procedure, tester with noise and ±1 °C (model_yield) | 100% | 100% | 99.5% | ≥ 99% |
| the same with an ideal tester | 100% | 100% | 99.5% | |
| worst error of the 1000 dies / 99th percentile | 1.63% / 1.56% | 1.69% / 1.57% | 4.39% / 2.38% | ≤ 3% |
| dies lost with a clamped TC code | 0 | 0 | 0 | |

A die draws process (the kit's statistics, shared by the die: the nfet's
Vth 6 mV and Kn, the res_high_po sheet 3.5% and heads) about the corner's
fit, and mismatch: the strings' units with the kit's head and body terms
(one unit's sigma 2.93% in magdac, 0.92% in tcdac at tt), R1's body 0.29%
and head 2.23% apart, the triode's Vth 0.30 mV and Kn 0.05%, the OTA's
offset 671 / 679 / 672 µV at −40 / 25 / 85 °C and an output's ratio to
IOUT0 0.14% (the last three from 30 fixed-seed mismatch runs of the
netlist). At ff_hot, with the resistors at the kit's low extreme, the five
lost dies are all trimmed to MAG 0, the bottom of the magnitude range; the
skew corners with low resistors lose 13 dies of 1000 the same way (`make
model-skew`, `docs/runs/model-skew.md`, pending). Fitted at tt: R1 19.91 kΩ
(body tc1 503 ppm/°C, eight heads 2.40 kΩ), the shunt 4.98 kΩ, the
triode's Vth 0.604 V, α 0.357 mV/°C, slope factor 1.46.

![The model's 1000 dies at each corner: worst error after trim](yield_histogram.png)

## Layout (the whole macro)

The macro `iref` is one cell drawn by `layout/iref.tcl`, which places the four
drawn leaves as they are and wires the nets between them from one net table
(`signoff run signoff/macro.toml` in the clean-clone CI run of commit
72c1905, `SIGNOFF PASS macro`: DRC zero in Magic's full
rules and the kit's KLayout deck, LVS of the flat layout against the whole
hierarchy's schematic: 3489 devices and 20 ports match; its LEF abstract true
of the layout: size, 20 pins on their own nets, all metal under a PIN or OBS).
Its locked row `macro_iout` on the macro extracted flat, one die a corner
trimmed by the production procedure (RANGE low): 20.017–20.019 µA at tt (TC 15,
MAG 32), 20.224–20.230 µA at ss_cold (19, 50), 19.947–19.949 µA at ff_hot
(12, 9), against
19.4–20.6 µA.

| block | outline (µm) | area (µm², signoff's figure) | lower-left corner in the macro (µm) |
|---|---|---|---|
| iref (the macro) | 621.58 × 534.65 | 3.3233·10⁵ | 0, 0 |
| core | 214.00 × 504.65 | 1.0800·10⁵ | 238.10, 8.00 |
| magdac | 192.10 × 312.20 | 5.997·10⁴ | 8.00, 198.00 |
| tcdac | 127.48 × 224.75 | 2.865·10⁴ | 482.10, 198.00 |
| bias | 179.56 × 66.82 | 1.1997·10⁴ | 20.54, 8.00 |

The leaves' own areas add up to 2.09·10⁵ µm², 63% of the outline; the rest
is the two channels of trunks beside the core, the supply straps and the
space left below tcdac and between bias and magdac, which no wire needs.

Floor plan: bias bottom left, magdac above it, the core in the middle, tcdac
at the right beside the core's port rows. Each net between leaves has one
vertical met5 trunk (1.6 µm wide, 4 µm pitch) in the channel left of the core
(VBN, VCN, VF, VBP, VCP, RANGE, EN, VDD, VSS) or right of it (G, EN, MID,
VQ, VDD, VSS); each pin reaches its trunk on a straight met3 or met4 run at its own
height; met4 runs never cross a leaf, met5 may (no leaf draws met5). RANGE's
trunk rises to its pad on the top edge beside EN's. VDD and
VSS are met4 straps 4 µm wide across the whole top and bottom (the macro
draws about 0.11 mA). The matching is inside the leaves; the top adds only
wire. Its wiring between the leaves, in Magic's hierarchical extraction of
the drawn top of commit 5383384 (capacitance only, ground and coupling,
made here by hand: `extract all` on the top's .mag files, the top's nodes
and their merges summed): VF 13.1 fF, VQ 8.5, MID 8.8, VBP 18.2, VBN 17.0,
VCN 16.9, VCP 20.2, EN 125.2, VBG 56.3, RANGE 53.3 (19.9 of it to EN's
trunk beside it) and OTAOUT to G 5.0 fF; `spice/iref.spice` carries these,
rounded up, as lumped capacitors for the benches that simulate the leaves
extracted one by one. The core's switch moved above rcomp after that
extraction (commit 72c1905); the top's script and its wires did not change with it.

Pins, from the abstract `build/lef/iref.lef` (`python3 docs/lef_pins.py
build/lef/iref.lef`, commit 72c1905); rectangles in µm from the macro's
lower-left corner. The codes, EN, RANGE and VBG are on the top edge (met5),
the four outputs on the left edge (met3, 2 µm pitch), VDD and VSS are the
whole straps (met4, reachable from the left and the right edge):

| pin | direction | side | layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|---|---|
| VDD | inout | left and right | met4 | 0.000 | 526.650 | 621.580 | 530.650 |
| VSS | inout | left and right | met4 | 0.000 | 2.000 | 621.580 | 6.000 |
| VBG | input | top | met5 | 103.200 | 533.050 | 104.800 | 534.650 |
| EN | input | top | met5 | 215.300 | 533.050 | 216.900 | 534.650 |
| RANGE | input | top | met5 | 211.300 | 533.050 | 212.900 | 534.650 |
| TC4 | input | top | met5 | 514.300 | 533.050 | 515.900 | 534.650 |
| TC3 | input | top | met5 | 508.300 | 533.050 | 509.900 | 534.650 |
| TC2 | input | top | met5 | 502.300 | 533.050 | 503.900 | 534.650 |
| TC1 | input | top | met5 | 496.300 | 533.050 | 497.900 | 534.650 |
| TC0 | input | top | met5 | 490.300 | 533.050 | 491.900 | 534.650 |
| MAG5 | input | top | met5 | 11.800 | 533.050 | 13.400 | 534.650 |
| MAG4 | input | top | met5 | 23.300 | 533.050 | 24.900 | 534.650 |
| MAG3 | input | top | met5 | 34.800 | 533.050 | 36.400 | 534.650 |
| MAG2 | input | top | met5 | 46.300 | 533.050 | 47.900 | 534.650 |
| MAG1 | input | top | met5 | 57.800 | 533.050 | 59.400 | 534.650 |
| MAG0 | input | top | met5 | 69.300 | 533.050 | 70.900 | 534.650 |
| IOUT0 | output | left | met3 | 0.000 | 184.650 | 1.000 | 185.450 |
| IOUT1 | output | left | met3 | 0.000 | 186.650 | 1.000 | 187.450 |
| IOUT2 | output | left | met3 | 0.000 | 188.650 | 1.000 | 189.450 |
| IOUT3 | output | left | met3 | 0.000 | 190.650 | 1.000 | 191.450 |

![The whole macro: magdac top left, bias bottom left, the core in the middle, tcdac right; the met5 trunks in the channels beside the core; the VDD and VSS straps at the top and bottom](iref_layout.png)

## Layout (extracted core)

The core (OTA, rcomp, mirror and the range switch) is one cell drawn by
`layout/core.tcl`: 214.00 × 504.65 µm, 1.0800·10⁵ µm², DRC zero (Magic and
the kit's KLayout deck), LVS match, "80 devices and 17 ports match" in
signoff's report (`signoff run signoff/core.toml` in the clean-clone CI
run of commit 72c1905). The mirror's array is as before (five units of
eight 70/14 fingers, common centroid, a dummy at each row end); each output
unit's four finger pairs, one a row, now have drain buses of their own, each
riser going up to its own 15/0.5 cascode finger, so that every output is
four quarter units; the pass unit keeps its four-finger cascode. The range
switch (`rangesw`, drawn in `layout/mirror.tcl`: inverter 1/0.15 and
2/0.15 µm, transmission gate 1/0.5 and 2/0.5 µm, pull-up 1/0.5 µm) sits
above rcomp's row at the core's right edge, outside the mirror's n-well,
since it needs NMOS, and clear of rcomp's row whatever its segment count
(`docs/failures.md`).

![The drawn core](core_layout.png)

## Layout (drawn magdac)

The magnitude DAC is one cell drawn by `layout/magdac.tcl`: 191.9 × 312.2 µm
(its outline; 5.997·10⁴ µm² as signoff measures it), DRC zero (Magic's full
rules and the kit's KLayout deck), LVS match against `xschem/magdac.sch`
(`signoff run signoff/magdac.toml`). From the left: the tree, one column a
level (MAG5 outermost, MAG0 next to the string), each column with its code
inverter at its foot; a channel of vertical met3 tracks that brings each tap
from its row to its tree input; the string. Under the tree, VF's two
cap_mim_m3_1 units side by side; under the string's first unit, the foot
switch. Ports (from commit 7b6a28b on, the macro's port convention): met3
pads of 1.6 × 1.6 µm with their outer side on the outline (0..192.1 ×
0..312.2 µm); on the top edge, centres at x = 4.6 (MAG5), 16.1 (MAG4), 27.6
(MAG3), 39.1 (MAG2), 50.6 (MAG1), 62.1 (MAG0), 96.0 (VBG) and 102.0 µm (EN);
on the right edge, centres at y = 20.72 (VSS), 34.24 (VF) and 180.2 µm (VDD)
(read back from its GDS by label in Magic, commit 53c9e25). No met5, no met4
within 3 µm of the outline. `signoff run signoff/magdac.toml` on 334a810:
`SIGNOFF PASS magdac`.

The string is 2513 equal res_high_po units (W/L 1/1 µm, each one device, so
each carries its own head element in simulation as in the schematic) in one
array of 45 rows of 57 units, all drawn alike and in one direction, a dummy
unit at each end of every row and the last row filled with dummies (both
heads on VSS: 142 dummies, which LVS drops as shorted). The string runs row
by row, left to right and back, so neighbouring codes sit in neighbouring
units; the taps lie in rows 14 to 22. A grounded strip of head material
between the rows keeps each head from coupling to the one facing it in the
next row (`docs/failures.md`). Extracted (capacitance only): 2655
res_high_po, 265 transistors, 2 MIM units, none with m=.

VF at all 64 codes on the extracted cell, VBG from 1.2 V behind 5 kΩ, codes
and EN at VDD, VF loaded by the OTA's input device (`signoff sim
signoff/magdac.toml magdac_steps --corner C`, commit 734686e):

| corner | VF(0) | VF(63) | smallest step | largest step (row: ≤ 0.8%) |
|---|---|---|---|---|
| tt | 0.39962 V | 0.6015 V | 0.5856% | 0.6997% |
| ss_cold | 0.39971 V | 0.60165 V | 0.5856% | 0.6997% |
| ff_hot | 0.39948 V | 0.60129 V | 0.5855% | 0.6996% |

The schematic at tt (`--schematic`) gives the same steps to within 1·10⁻⁵ %
(0.58554..0.69964%). Every step is positive; the deck prints
`monotonic = 0` and a second `step_max_pct = 100` if one is not.

The macro with magdac extracted as well as the core (bias and tcdac
schematics), beside the clean-clone CI run of e218830 (magdac schematic);
runs of `signoff sim signoff/iref.toml BENCH --corner C --samples 0` at
commit 734686e:

| bench, corner | figure | magdac extracted | e218830 (schematic) |
|---|---|---|---|
| trimmed, tt | codes TC, MAG | 15, 32 | 15, 32 |
| trimmed, tt | outputs after trim | 20.017–20.019 µA | 20.017–20.019 µA |
| trimmed, tt | iout_error | 1.138% | 1.139% |
| trimmed, tt | trimmed box TC | 91.82 ppm/°C | 91.80 ppm/°C |
| trimmed, tt | untrimmed box TC | 83.49 ppm/°C | 83.49 ppm/°C |
| magsweep, tt | largest / smallest MAG step | 0.7083% / 0.5896% | 0.708% / 0.590% |
| magsweep, tt | end-point TC change | 14.68 ppm/°C | 14.65 ppm/°C |
| stability, ss_cold | phase margin (worst of three codes) | 71.31° | 71.27° |
| stability, ss_cold | gain margin | 18.20 dB | 18.35 dB |

![The drawn magdac: the tree on the left, the tap channel, the string's array; VF's MIM units under the tree](magdac_layout.png)

## Layout (extracted tcdac)

tcdac (the TC string, its tap tree, code inverters and foot switch) is one
cell drawn by `layout/tcdac.tcl`, which reads the string's sizes from
`xschem/gen_dac.py`: outline x 0..127.48, y 0.975..225.72 µm in its GDS
(127.48 × 224.75 µm, 2.865·10⁴ µm²), DRC zero (Magic and the kit's KLayout
deck), LVS match (590 devices and 11 ports), 469 res_high_po units (455 and
14 dummies) and 135 transistors (`signoff run signoff/tcdac.toml`, commit
65ad6d8). The string's 455 units of 0.35 × 17 µm are painted alike, one
direction, at the kit's 0.83 µm pitch, in 7 rows of 65 run as a serpentine
with a dummy unit at each row end; one device a unit, so the extracted
netlist has one head element a unit, as the schematic. Taps 0..31 are 32
neighbouring units of the third row. VQ from one TC code to the next, on the
extracted tcdac, its foot on rcomp's MID with TOP held at VF (magdac at MAG
32), VBG behind 5 kΩ (`benches/tcdac_steps.sp`, same run):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| smallest rise of VQ a code | 2.025 mV | 2.318 mV | 1.846 mV | at least 0 |
| largest rise of VQ a code | 2.302 mV | 2.401 mV | 2.100 mV | — |
| VQ at codes 0 and 31 | 0.4418, 0.5095 V | 0.4437, 0.5173 V | 0.4357, 0.4964 V | — |

The schematic gives the same at tt within 6 µV of VQ (step_min_mv 2.0248,
`signoff sim signoff/tcdac.toml tcdac_steps --corner tt --schematic`, commit
d68fee8): the extraction adds only capacitance, and each unit keeps its own
head element.

Its ports, as the macro's top finds them (by label): each a met3 pad 1.6 µm
along the outline, its outer side on it, labelled on met3; no met5, met4
only at least 3.55 µm inside the outline (the TC ports' columns). Pads in µm
(x0 y0 x1 y1), commit 65ad6d8:

| port | edge | pad |
|---|---|---|
| MID | left | 0 4.2 1.6 5.8 |
| VQ | left | 0 9.2 1.6 10.8 |
| VSS | left | 0 25.25 1.6 26.85 |
| VDD | left | 0 33.45 1.6 35.05 |
| EN | left | 0 105.2 1.6 106.8 |
| TC0 | top | 4.2 221.67 5.8 225.72 |
| TC1 | top | 10.2 221.67 11.8 225.72 |
| TC2 | top | 16.2 221.67 17.8 225.72 |
| TC3 | top | 22.2 221.67 23.8 225.72 |
| TC4 | top | 28.2 221.67 29.8 225.72 |
| VBG | top | 121.325 224.12 122.925 225.72 |

![The drawn tcdac](tcdac_layout.png)

## bias (drawn, extracted)

The beta multiplier and its copies, drawn by `layout/bias.tcl` (11997 µm²,
bounding box 179.6 × 66.8 µm, x 2.63 to 182.185 and y 1.4 to 68.215 µm from
the cell's origin; DRC zero in Magic and the kit's KLayout deck, LVS match;
45 devices extracted, six of them shorted dummies), `signoff run
signoff/bias.toml` on commit 0d86205, `SIGNOFF PASS bias`.

Ports (the macro's port convention): met3 pads of 1.6 × 1.6 µm on the top
edge, each with its upper side on the bounding box (y 66.615 to 68.215 µm),
5 µm or more apart and at least 3 µm from the corners; no met4 or met5 in
the cell.

| port | pad, x (µm) |
|---|---|
| VDD | 6.7 to 8.3 |
| EN | 146.985 to 148.585 |
| ENB | 151.985 to 153.585 |
| VSS | 156.985 to 158.585 |
| VBP | 161.985 to 163.585 |
| VBN | 166.985 to 168.585 |
| VCN | 171.985 to 173.585 |
| VCP | 176.985 to 178.585 |

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| start-up of every bias output current to within 1%: from VDD reaching 1.62 V on ramps of 1 and 100 µs, and from EN, worst (`bias_startup`, extracted, loaded by the core's bias inputs) | 5.7 µs | 6.0 µs | 10.6 µs | ≤ 50 µs |

RBM is drawn as eight series segments of 1 × 25 µm, and the schematic holds
the same eight, so that both simulate alike: the kit gives each segment its
own head element (about 299 Ω), which LVS does not compare (it merges
series segments). The eight heads lower the bias current by 4.2% from RBM as
one piece: 1.151 to 1.103 µA at tt, 25 °C, 1.8 V (schematic, operating
point of a PMOS 4/2 copy of VBP, commit 619afe9); the extracted cell gives
1.102 µA.

With bias extracted too (core and bias extracted, magdac and tcdac
schematic; commit 6c27ef9, `signoff sim signoff/iref.toml trimmed --corner
tt --samples 0` and `signoff sim signoff/iref.toml startup --corner ss_cold
--samples 0`), beside the clean-clone CI run of e218830 (bias schematic):

| figure | bias extracted | CI, bias schematic |
|---|---|---|
| trimmed codes TC / MAG, tt | 15 / 32 | 15 / 32 |
| output current after trim, tt | 20.017–20.019 µA | 20.017–20.019 µA |
| worst error after trim, tt | 1.138% | 1.139% |
| box TC after trim, tt | 91.7 ppm/°C | 91.8 ppm/°C |
| box TC at the default codes, tt | 83.4 ppm/°C | 83.5 ppm/°C |
| line regulation, tt | 0.046 %/V | 0.044 %/V |
| start-up, worst, ss_cold | 17.0 µs | 17.4 µs |
| each output's peak current over the start-up cases, ss_cold | 23.1–38.4 µA | 22.0–39.8 µA |

After the ports moved to the top-edge pads (commit 0d86205, the same
`trimmed` run at tt, core and bias extracted), the trimmed figures are
unchanged: codes 15 / 32, 20.017–20.019 µA, worst error 1.138%, box TC
91.7 ppm/°C after trim and 83.4 at the default codes, line regulation
0.046 %/V. The start-up bench was not rerun on that commit.

The drawn core's own loop with the eight-segment bias as its fixture
(`signoff run signoff/core.toml`, commit 6c27ef9, extracted): 72.7° at tt,
71.4° at ss_cold, 72.4° at ff_hot.

![The drawn bias](bias_layout.png)

## For the integrator

Simulated with all four leaves extracted from their layouts (capacitance
only) and the top's wiring as the lumped capacitors of `spice/iref.spice`,
each die trimmed by the production procedure first (TC / MAG 15 / 32 at
tt, 19 / 50 at ss_cold, 12 / 9 at ff_hot), at the corner's own supply and
temperature: `make integrator` at commit 0409c92 (2026-12-25, with RANGE), which runs
each bench by `signoff sim signoff/iref.toml BENCH --corner C` and writes
`docs/runs/integrator.md` with every printed value. No row reads these
benches, so `signoff run` and CI do not run them. Area, outline and the
pin table are in "Layout (the whole macro)"; the chip-level netlist view is
`views/iref.sv` (a `(* blackbox *)` module, RANGE after EN, checked
against `.subckt iref` and the LEF by `tests/test_views.py`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PSRR of IOUT0 at 10 Hz / 1 kHz / 100 kHz / 1 MHz / 10 MHz / 100 MHz (dB re 1/V) | −70.7 / −49.6 / −15.1 / −21.9 / −1.9 / +9.7 | | |
| IOUT0 noise density at 10 Hz / 1 kHz / 100 kHz / 10 MHz | 40.7 / 7.69 / 5.11 / 2.18 pA/√Hz | | |
| IOUT0 noise, 10 Hz – 1 MHz / 10 Hz – 100 MHz | 3.48 / 21.4 nA rms | | |
| supply current less the four outputs (isupply), RANGE low / high | 33.4 / 33.4 µA | 29.8 / 29.8 µA | 38.6 / 38.7 µA |
| VBG pin load, running | 0.81 µA | 0.74 µA | 0.91 µA |
| EN low: VDD current, outputs held at 0.9, 0.3 or VDD − 0.5 V | 2.05–2.09 nA | 0.28–0.31 nA | 262.5–262.6 nA |
| EN low: each output's leakage, worst of the four and of the three voltages | 19.7 pA | 15.2 pA | 59.3 pA |
| EN low: VBG pin load | 0.23 nA | 0.30 nA | 0.29 nA |
| output resistance at 0.9 V, each of IOUT0..3 | 103.1 MΩ | | |
| IOUT0 settling after MAG 32 → 33 / 33 → 32 (step ±137.2 nA) | 6.44 / 6.50 µs | | |
| input capacitance at 1 MHz: EN / RANGE | 251 / 97 fF | | |
| TC4 / TC3 / TC2 / TC1 / TC0 | 55 / 77 / 88 / 113 / 151 fF | | |
| MAG5 / MAG4 / MAG3 / MAG2 / MAG1 / MAG0 | 49 / 50 / 57 / 71 / 100 / 153 fF | | |

Definitions (each bench's docstring in `benches/`): PSRR = 20 log10(|ΔI0/I0| / ΔVDD)
from an AC run with 1 V on VDD, IOUT0 into its consumer (−70.7 dB is
0.029 %/V); the code and enable drivers follow VDD as gates on that supply
do, and the bench's bandgap is flat on VDD, so the chip bandgap's own
rejection is not in it. Near 100 kHz 1 mV of ripple moves IOUT0 by about
3.5 nA; at 100 MHz by about 61 nA. The noise is `.noise` of the whole
macro with IOUT0 into its consumer (its noise included), integrated from
the spectrum (ngspice's own total over 10 Hz – 100 MHz: 21.41 nA rms).
The EN-low currents are operating points with the outputs held by sources;
an output's leakage is what it sources into its source. At tt that leakage
is of the size of ngspice's gmin (1e-12 S across each junction), so it is
an upper bound set by the simulator: a rerun of the tt deck by hand with
gmin 1e-15 gave 0.03 pA an output at 0.9 V (`docs/failures.md`, enoff
bench, which also records the other operating point that gmin found at
0.3 V; which of the two is physical is not settled, and it stands on the
pending list as `enoff-second-state`). Output resistance
is −1/Re(i) of an AC run at 1 Hz with 1 V on one output's held source at a
time, the others at 0.9 V. Settling is from the code edge (every differing
bit at once, 1 ns edges) until IOUT0 last lies outside 10% of the step's
size about its final value, both directions; the transient's largest
step, 50 ns, is its resolution. IOUT0's largest departure from its final
value is 138.8 / 138.5 nA, the step and under 2 nA more, and no
overshoot past the final value (the earlier run, b824c51, before RANGE, saw
a kick of under 1 nA against the step's direction within 3 ns of the code
edge). Input capacitance
is C = −Im(i)/(2π f) at 1 MHz with the pin's driver removed and an AC
source of its own on it, at its static level. The
EN-low VDD current at ff_hot is two orders above tt's; where it flows was
not traced in this run.

![IOUT0 PSRR against frequency, tt, trimmed, all four leaves extracted (make integrator, 0409c92)](psrr.png)

![IOUT0 current noise density against frequency, tt, trimmed, all four leaves extracted (make integrator, 0409c92)](noise.png)

## Pictures

Drawn by `docs/plot_datasheet.py` (trimmed_curve, magsteps, mc_histogram,
yield_histogram) and `docs/plot_tcsweep.py` (tcsweep) from the run folder
of `signoff run signoff/iref.toml` in the clean-clone CI run of commit
72c1905 (2026-12-25, all four leaves extracted), and by `docs/plot_layout.py` from `build/layout/core.gds`
(commit 72c1905, with the range's quarter units and switch), `build/layout/bias.gds` (commit 0d86205), `build/layout/magdac.gds`
(magdac_layout, commit 334a810), `build/layout/tcdac.gds` (commit 65ad6d8) and
`build/layout/iref.gds` (iref_layout, the whole macro, commit 72c1905, with RANGE).

## Trim procedure

The production procedure (`trim/`, `python3 -m trim`) sets TC first and
magnitude second; every reading is of IOUT0 at 1.8 V.

1. TC readings: at 25 °C and at 85 °C, IOUT0 at TC = 4, 16 and 28 with
   MAG = 32.
2. TC choice: slope(c) = (I85 − I25)/(60 K · I25) at each of the three codes,
   interpolated piecewise linearly against code; the code nearest the zero of
   the slope, clamped to 0..31 and flagged when clamped.
3. Magnitude: at 25 °C and the chosen TC, a binary search from MAG 32 in steps
   of 16, 8, 4, 2, 1 toward 20 µA, then the neighbour on the side of 20 µA;
   the code whose reading is nearer 20 µA is kept.

Two insertion orders: **A**, 25 °C (its readings kept), 85 °C (sets TC), 25 °C
(searches MAG): three insertions; **B**, 85 °C (kept), then one 25 °C
insertion that takes the TC readings, chooses TC and searches MAG: two
insertions. Each needs 12 or 13 readings.

The record is a CSV file (`die,insertion,temp_c,vdd,tc,mag,current_a`) and a
state: `python3 -m trim next --order A RECORD.csv` prints the next reading to
take (`read insertion=3 temp_c=25 vdd=1.8 tc=19 mag=40`), the tester appends
it, and the codes are printed (and written with `--codes FILE`) only when the
search ends. An empty, garbled or incomplete record, an unrequested,
duplicate or missing reading, a non-finite value, or a current outside
10–30 µA stops the procedure with a one-line error naming the record's line,
and writes no codes.

## Trim target (option)

`python3 -m trim next|die … --target-slope PPM` aims the TC choice at a
25..85 °C slope of PPM ppm/°C instead of zero: the code nearest where the
interpolated slope equals the target, clamped to 0..31 and flagged as
before. The default, 0, is the specification's procedure, and every row of
the sign-off runs on it. The record's format and its errors are unchanged;
a record replays to the same codes only with the same target (with another
one the procedure asks for its MAG readings at another TC code, and the
record stops as unrequested).

The design's target is **87.3 ppm/°C**, one figure for every die. After the
procedure the current is a parabola, I(T) = I0 (1 + a x + b x²), x = T − 25 °C.
Its box over −40..85 °C is least with the vertex at the range's centre,
22.5 °C (both ends then stand equally high): box TC = b·125 K/4. The
procedure reads s = a + b·60 K, so the vertex sits there at s = b (85 + 25 +
40 − 85) K = 65 K · b; a zero slope puts it at 55 °C, with 2.3 times the
box (`model/target.py`). b is the **model**'s (`model/`, fitted at tt on the
netlist with all four leaves extracted): its nominal die, IOUT0 at 1.8 V over
the seven grid temperatures, fitted by least squares. b grows with the TC
code, 1.22 ppm/K² at the specification's code 15 (which gives 79.2 ppm/°C)
and 1.34 at code 22, so it is taken at the code that the target itself
picks (`docs/failures.md`). The parabola alone would give 42.0 ppm/°C there.

`make trim-target` at commit f1beca2, before the RANGE port went in (`docs/runs/trim-target.md`; at RANGE low the
trimmed bench gave the same codes and errors at tt, ss_cold and ff_hot after
it, and box TCs within 0.002 ppm/°C, in runs made while the range was designed): one
**transistor** die a corner (all four leaves extracted from their layouts,
capacitance only; no mismatch) and the **model**'s 1000 dies a corner
(model_yield's draws of process and mismatch, the tester's noise and ±1 °C,
the model fitted at the corner), each trimmed by the specification's
procedure and to the target, order A. Box TC is the worst output and
supply; error is the worst |Iout/20 µA − 1| over −40..85 °C, 1.62..1.98 V and
the four outputs.

| corner | figure | specification's procedure | target 87.3 ppm/°C |
|---|---|---|---|
| tt | transistors: TC / MAG code, 25..85 °C slope | 15 / 32, −6.0 ppm/°C | 22 / 31, +94.5 ppm/°C |
| tt | transistors: box TC, error | 91.8 ppm/°C, 1.14% | 45.6 ppm/°C, 0.70% |
| tt | model, 1000 dies: box TC median / worst | 90.7 / 101.7 ppm/°C | 45.5 / 55.3 ppm/°C |
| tt | model, 1000 dies: error median / worst, yield | 1.16% / 1.81%, 100% | 0.69% / 1.26%, 100% |
| ss_cold | transistors: TC / MAG code, slope | 19 / 50, −1.8 ppm/°C | 25 / 49, +82.0 ppm/°C |
| ss_cold | transistors: box TC, error | 86.7 ppm/°C, 1.15% | 42.3 ppm/°C, 0.60% |
| ss_cold | model, 1000 dies: box TC median / worst | 89.1 / 102.2 ppm/°C | 44.8 / 54.4 ppm/°C |
| ss_cold | model, 1000 dies: error median / worst, yield | 1.16% / 1.78%, 100% | 0.69% / 1.30%, 100% |
| ff_hot | transistors: TC / MAG code, slope | 12 / 9, −3.7 ppm/°C | 19 / 8, +98.5 ppm/°C |
| ff_hot | transistors: box TC, error | 91.7 ppm/°C, 0.80% | 47.4 ppm/°C, 0.40% |
| ff_hot | model, 1000 dies: box TC median / worst | 91.1 / 102.8 ppm/°C | 47.4 / 55.9 ppm/°C |
| ff_hot | model, 1000 dies: error median / worst, yield | 1.16% / 4.37%, 99.5% | 0.68% / 4.68%, 99.4% |

The target halves the box TC and cuts the error by 40–50% at each corner.
A die lands within about a code of the target (tt +7.2, ss_cold −5.3,
ff_hot +11.2 ppm/°C): a code moves the slope by 11–15 ppm/°C, and the
slope is interpolated through the three probe codes 4, 16 and 28, whose
straight segments miss its curve by a few ppm/°C (at ff_hot code 18 read
+84.0 ppm/°C, nearer the target than code 19, in the run at commit 7217e1f
with a target of 79.2). At ff_hot one more model die of 1000 falls outside ±3% (6 against
5; the specification's procedure loses its five at MAG 0, the bottom of the
magnitude range); its cause was not examined. The target needs about seven
codes of headroom above the zero-slope code: at fs with low resistors the
zero lies at code 29.98 and code 31 reaches only +14 ppm/°C (`tcwin` block
bench, `make crossings` at commit 7158593, schematic rcomp), so there the
target would clamp at 31 and flag it; that corner was not run with the
target.
