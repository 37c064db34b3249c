# rcomp's M1 in triode: attempts

What is asked (specification, "The product"; design review, T1): rcomp's
nfet M1 in triode, Vds below vdsat, at −40, 25 and 85 °C, at the trimmed
TC code and at both window ends (TC 0 and 31), at the five process corners,
with every row kept; the trimmed box TC, the curvature and the zero-code
spread over the skew corners compared with the landed design. At most three
recorded attempts; otherwise the landed sizes stay, the region is stated,
and `rcomp-triode` stays pending with the best figure. Pending key:
`rcomp-triode`.

Landed (`make m1region` on commits e11d50a and ae1b910, the same figures,
`docs/runs/m1-region.md`): R1 8 × W/L 1/6.5 µm,
shunt RSH 2 × 1/6.5 µm, M1 W/L 90/1 (9 fingers), TC taps at (143 + c)/455.
M1 is saturated in weak inversion at every point of the bench: tt, trimmed,
25 °C, Vds 93.6 mV against vdsat 43.4 mV, Vgs 0.478 V against Vth 0.589 V.

## Analysis (the kit's models)

The figures in this section come from scratch ngspice decks on this machine
(the kit's combined models as the `m1region` run includes them, tt unless
said; not committed): they are analysis that steered the attempts. Every
attempt's figures below come from the committed benches.

- vdsat in weak inversion. nfet_01v8 W/L 10/1, Vds 30 mV, the kit's
  combined tt models (a scratch DC sweep of the gate, not kept): vdsat
  32.0 / 32.6 / 41.3 / 56.3 mV at −40 °C for Vg 0.40 / 0.50 / 0.60 / 0.65 V
  (Vth 0.647 V); 41–45 mV at 25 °C and 51–61 mV at 85 °C for Vg ≤ 0.50 V.
  Below threshold vdsat is about 1.6 kT/q, so at −40 °C M1 is in triode
  only with Vds = Vmid below about 32 mV.
- Why M1 must stay below threshold. The kit's res_high_po has a positive
  TC (architecture, "The kit's signs"), so M1 must give the negative TC,
  which nfet_01v8 has only below its zero-TC gate voltage, near threshold:
  there its conductance rises with temperature, exponentially below Vth
  (W/L 10/1 at Vg 0.55 V: 156 kΩ at −40 °C, 21 kΩ at 85 °C; at Vg 0.70 V
  only 5.3 to 3.8 kΩ).
- The swing that M1 must absorb. With the current held, Vmid must fall from
  −40 to 85 °C by the current times R1's body rise (body +6.1% over the
  range, heads no TC): about 20 µA × 17.2 kΩ × 6.1% ≈ 21 mV for the landed
  R1 (8 bodies of 2.15 kΩ), plus the shunt's own rise. With Vmid at −40 °C below 32 mV, Vmid at
  85 °C would have to be a few mV. The zero-TC head of each res_high_po
  segment (345.83/(w + 0.156) Ω, `models_resistors.spice`) is the only
  lever: short units carry more head. A unit of W/L 1/0.5 µm is about
  300 Ω head and 240 Ω body (44% body), against 88% body at 1/6.5 µm,
  so the same R1 needs only half the swing.
- Where M1 is off (cold, low TC codes) Vmid is set by the shunt alone:
  Vmid ≈ 0.5 V × RSH/(R1 + RSH), a ratio, the same with high or low
  resistors. Triode at TC 0 and −40 °C needs RSH/(R1 + RSH) below about
  6.4%, RSH below about 1.5 kΩ.
- A scratch sweep with an ideal gate drive VQ = Vmid + k (1.2 V − Vmid), the
  same models (not kept) mapped the sizes: R1 of 9 or 10 units of 1/6.5 µm
  leaves no zero-TC gate voltage with a shunt small enough for triode (one
  unit of 0.8–1.7 kΩ, M1 W 90–800 µm: the peak TC stays below zero); with
  R1 of 1/0.5 µm units, RSH one unit of 1/3.0–3.6 µm and M1 W ≥ 1600 µm a
  zero exists and M1 is in triode with 1–5 mV to spare at −40 °C. M1's width then sets both the zero's
  place on VQ and how far above it the TC peaks: with RSH 1/3.3 µm the peak
  lies 8 codes of the 1/455 step above the zero at W = 800 µm, 15 at 1600
  and no more than 20–23 from 3200 to 6400 µm, against 28–30 codes of the
  landed sizes in the same sweep; wider M1 raises the peak TC but brings back
  the box TC and the curvature.

## How each attempt was run

The sizes were set in `xschem/rcomp.sch` (R1, RSH, M1) and, where said, the
TC taps in `xschem/gen_dac.py` (with `tcdac.sch` regenerated and the probe's
tap ratio in `benches/blocks/tcwin.sp` moved with it), on the tree of commit
4cbc962, uncommitted (a changed schematic fails the core's LVS against the
landed drawing, so `make test` cannot pass with it). Benches, schematic rcomp
and tcdac: `benches/blocks/m1region.sh OUT.md` (bench `m1region` at tt, ss,
ff, sf, fs and sf/fs with resistors high and low) and
`signoff sim benches/blocks/rcomp.toml tcwin --corner C --samples 0`
at the same nine corners. The landed design was run the same way on
4cbc962 for the comparison. The trimmed macro bench (`trimmed`, extracted
core) was not run for any attempt: none was drawn (below).

Columns: zero, the zero-slope TC code; margin, the smallest vdsat − Vds over
the nine points of the corner (trimmed code and TC 0, 31 at −40, 25, 85 °C;
mV, negative when saturated); curv, the trimmed current at −40 °C against
25 °C (m1region); box, the trimmed box TC over −40..85 °C at 0.5 V on TOP
(tcwin `box_trim_v05`, ppm/°C); reach, the 25..85 °C TC at TC 0 and at 31
(ppm/°C); peak, the code of the highest TC less 31 (negative: the peak lies
inside the window, and the TC falls over the window's top codes); shift, the
end-point TC change from 0.4 to 0.6 V on TOP (ppm/°C).

### Landed (for comparison)

| corner | zero | margin | curv | box | reach | peak | shift |
|---|---|---|---|---|---|---|---|
| tt | 15.09 | −68.1 | +1.01% | 88.1 | −192 / +216 | +13 | 13.8 |
| ss | 21.57 | −68.3 | +0.97% | 84.1 | −258 / +134 | +20 | 11.0 |
| ff | 8.61 | −67.8 | +0.97% | 84.1 | −115 / +276 | +7 | 15.4 |
| sf | 3.96 | −67.5 | +0.99% | 86.1 | −54 / +294 | +2 | 17.2 |
| fs | 26.23 | −68.4 | +1.03% | 90.3 | −299 / +69 | +24 | 10.4 |
| sf_highres | 0.89 | −67.4 | +1.04% | 90.8 | −13 / +320 | 0 | 19.3 |
| sf_lowres | 7.72 | −67.6 | +0.90% | 77.4 | −101 / +257 | +5 | 14.2 |
| fs_highres | 23.17 | −68.3 | +1.08% | 95.0 | −276 / +116 | +22 | 12.4 |
| fs_lowres | 29.98 | −68.4 | +0.94% | 81.6 | −323 / +14 | +27 | 7.5 |

Skew-corner spread of the zero: 0.89 to 29.98 (29.1 codes).

## Attempt 1: a smaller shunt and a wider M1, R1 kept

Change: RSH one unit of 1/3.3 µm (about 1.4 kΩ, from 2 × 1/6.5 µm, about
5 kΩ), M1 W/L 1600/1 (40 fingers of 40 µm), R1 as landed; TC taps at
(127 + c)/455. Why: the shunt's ratio sets Vmid where M1 is off, and a wide
M1 pulls Vmid down at hot; this tests whether the landed R1 leaves enough
swing.

Result (m1region at the nine corners, tcwin at tt): no zero-slope code in
the window at any corner (the TC peaks at −135 ppm/°C at tt, code 30; TC 0
−297 ppm/°C); the trim clamps at 31, the trimmed box TC at tt is 315 ppm/°C.
M1 is still saturated at −40 °C (Vds 33.0–34.1 mV against vdsat 32.0–32.1
mV at tt; smallest margin −1.9 to −2.3 mV over the corners), in triode at
25 and 85 °C. Dropped: the landed R1's body rise is more swing than a
sub-32 mV Vmid can absorb, as the analysis says.

## Attempt 2: R1 in short units, one short shunt unit, M1 1600/1

Change: R1 43 × W/L 1/0.5 µm (about 23 kΩ, 44% body), RSH one unit of
1/3.3 µm, M1 W/L 1600/1 (40 fingers of 40 µm); TC taps at (127 + c)/455
(TC_BOT 127, TC_TOP 297), placed from the scratch sweep so that the nine
corners' zeros fall in 1..30.

| corner | zero | margin | curv | box | reach | peak | shift |
|---|---|---|---|---|---|---|---|
| tt | 14.85 | +2.85 | +0.64% | 54.3 | −96 / +51 | −1 | 0.8 |
| ss | 20.87 | +2.80 | +0.64% | 54.4 | −132 / +45 | +5 | 0.6 |
| ff | 8.83 | +2.92 | +0.64% | 54.2 | −56 / +40 | −7 | 1.1 |
| sf | 4.29 | +2.97 | +0.66% | 56.0 | −26 / +20 | −11 | 1.2 |
| fs | 25.42 | +2.80 | +0.66% | 56.9 | −156 / +29 | +10 | 0.5 |
| sf_highres | 1.50 | +2.88 | +0.70% | 60.3 | −9 / +14 | −13 | 1.4 |
| sf_lowres | 7.66 | +3.19 | +0.58% | 48.7 | −46 / +25 | −9 | 1.0 |
| fs_highres | 22.63 | +2.69 | +0.67% | 57.0 | −145 / +43 | +8 | 0.6 |
| fs_lowres | 28.78 | +3.04 | +0.59% | 49.6 | −166 / +12 | +12 | 0.3 |

M1 in triode at every point of every corner (tt, trimmed: Vds 29.0 / 26.1
/ 18.8 mV against vdsat 32.0 / 41.2 / 50.6 mV at −40 / 25 / 85 °C, Vgs
0.39 V, Vth 0.647 / 0.588 / 0.534 V). Against the landed sizes: box TC
48.7–60.3 against 77.4–95.0 ppm/°C, curvature +0.58 to +0.70% against
+0.90 to +1.08%, zero spread 1.50..28.78 (27.3 codes) against 0.89..29.98
(29.1), step at most 6.8 ppm/°C a code, magnitude-code shift 0.3–1.4
against 7.5–19.3 ppm/°C (M1's conductance no longer depends on Vds).

Dropped, for three reasons:
- The window's reach. The TC peaks only 44–58 ppm/°C above zero, inside
  the window at five corners (tt, ff, sf, sf_highres, sf_lowres). At sf with
  high resistors the whole window spans −9 to +14 ppm/°C (landed −13 to
  +320), and the TC falls over the top 13 codes: a die whose mismatch
  moves its TC by more than 9 ppm/°C one way or 14 the other has no code
  left, and the trim's three-point
  interpolation meets a TC curve that turns over. This is the architecture's
  rule that the window spans the rising side only, and the one room the
  landed window already lacks (`tc-window-skew`).
- Not drawn. 43 + 1 segments with two dummies make a row of 46 positions,
  83 µm at the drawing's 1.8 µm pitch, and M1 of 1600 µm is about 52 ×
  43 µm; rcomp's place in the core (x 134–214 µm, beside the OTA) holds 80
  µm, and `layout/rcomp.tcl` draws one row with M1 beside it. Drawing it
  means a second row or a new floor plan of the core, and then DRC, LVS
  and the extracted rows; none was done.
- The model. `model/fit.py` fits R1 and the shunt as 8 and 2 segments with
  two heads each, and the triode over VQ 0.40–0.52 V; here the gate sits at
  0.35–0.44 V and R1 has 43 segments, so model_check and model_yield would
  run on a fit outside its range until the model is refitted (not this
  part's file).

## Attempt 3: attempt 2 with a wider M1 for more reach and margin

Change: as attempt 2 with RSH 1/3.0 µm (about 1.3 kΩ) and M1 W/L 3200/1 (80
fingers of 40 µm); TC taps at (116 + c)/455 (TC_BOT 116, TC_TOP 308). Why:
a wider M1 raises the TC peak (more reach above zero), the shorter shunt
widens the triode margin.

| corner | zero | margin | curv | box | reach | peak | shift |
|---|---|---|---|---|---|---|---|
| tt | 14.86 | +4.66 | +0.73% | 63.0 | −99 / +60 | +1 | 1.3 |
| ss | 20.86 | +4.63 | +0.73% | 63.0 | −135 / +50 | +7 | 1.1 |
| ff | 8.87 | +4.72 | +0.73% | 63.0 | −59 / +53 | −5 | 1.5 |
| sf | 4.32 | +4.74 | +0.75% | 64.6 | −28 / +35 | −10 | 1.6 |
| fs | 25.42 | +4.63 | +0.75% | 65.4 | −159 / +32 | +11 | 1.0 |
| sf_highres | 1.71 | +4.66 | +0.75% | 65.0 | −11 / +29 | −12 | 1.7 |
| sf_lowres | 7.43 | +4.95 | +0.71% | 61.3 | −47 / +40 | −8 | 1.5 |
| fs_highres | 22.81 | +4.53 | +0.76% | 65.8 | −148 / +46 | +9 | 1.1 |
| fs_lowres | 28.53 | +4.85 | +0.68% | 58.0 | −169 / +14 | +14 | 0.8 |

M1 in triode everywhere with 4.5–5.0 mV to spare; box TC 58.0–65.8,
curvature +0.68 to +0.76%, zero spread 1.71..28.53 (26.8 codes). Dropped:
the peak TC rises only to 54–66 ppm/°C and still lies inside the window at
four corners (ff, sf, sf_highres, sf_lowres; at sf with high resistors
−11 to +29 ppm/°C over the window), a 3200 µm M1 is twice as large to draw
as attempt 2's, and the model's fit range is the same obstacle. The
scratch sweep shows no width that moves the peak beyond the window: it
saturates at 20–23 codes above the zero (6400 µm: peak 115–120 ppm/°C, box
TC 81–83 ppm/°C, no better than the landed sizes), while the kit's corners
spread the zero over 27 codes.

## Outcome

None kept: the landed sizes stay (R1 8 × 1/6.5 µm, RSH 2 × 1/6.5 µm, M1
90/1, taps (143 + c)/455), and M1 is saturated in weak inversion (tt,
trimmed, 25 °C: Vds 93.6 mV, vdsat 43.4 mV; `docs/runs/m1-region.md`).
Best figure: attempt 2 puts M1 in triode at every point of the nine
corners with at least 2.7 mV to spare, box TC 48.7–60.3 ppm/°C, at the
cost of a TC window whose reach above zero is 12–51 ppm/°C and turns over
inside the window at five corners. Reason (`rcomp-triode` pending): the
kit's res_high_po has a positive TC, so M1 must sit near threshold, where
vdsat is about 1.6 kT/q (32 mV at −40 °C); the whole compensating swing of
Vmid must then fit under 32 mV, which leaves M1 too little range of gate
voltage between its zero-TC point and the TC peak (20–23 codes) to cover
the kit's corner spread of the zero (27 codes).

## The head's TC, checked
The analysis takes the res_high_po head element as having no TC, as the
architecture's "The kit's signs" says. A run of single devices in the models
that signoff's header loads (`ngspice -b benches/blocks/res_head.sp`, tt, no
mismatch, libs.tech/combined) gives the head of a W = 1 µm device as
299.5 Ω at −40, 25 and 85 °C and the body as 315.6 / 324.5 / 335.7 Ω a µm.
An earlier form of that deck loaded libs.tech/ngspice's library, whose older
libs.ref model gives the head tc1 −430 ppm/°C (326 / 300 / 303 Ω); no bench
here simulates that model, and the analysis above stands.
