# The TC window at the skew corners: attempts

What is asked (architecture, "The TC window at every process corner"): the
zero-slope TC code inside 1..30, unclamped, at every process corner of the
kit (tt, ss, ff, sf, fs) with the resistors at both extremes, with room for
the mismatch spread, and a TC step of at most 15 ppm/°C a code. Pending key:
`tc-window-skew`.

## Cause of the spread
In the kit's combined models the skew corners move the nfet_01v8 threshold
by ±27 mV (`continuous/parameters_fet_*.spice`, `sw_vth0`: sf −27 mV, fs
+27 mV) against ±15 mV at ss and ff. The triode device's zero-TC gate
voltage follows its threshold, so the code at which rcomp's TC crosses zero
moves with the NMOS threshold, and most at the skew corners: with the old
window (550-unit TC string, taps at (176 + c)/550) the trim clamped at code 0
at sf with high resistors and at code 31 at fs with low ones. Resistors at
their extremes move the zero by a further 6.8 codes of the landed string
(table below). Over the ten corners the zero spreads over 29.1 codes of the
landed string at 13.5–14.9 ppm/°C a code, about 410 ppm/°C of TC; a 30-code
window at no more than 15 ppm/°C a code spans 29 × 15 = 435 ppm/°C. So the
window can hold every corner's zero only with its step at the limit, and
with no room left for mismatch.

## Attempt 1: the window re-placed and widened (landed)
The TC string of 455 units of W/L 0.35/17 µm, taps at (143 + c)/455
(`xschem/gen_dac.py`). `make crossings`, `tcwin` block bench (schematic
rcomp and tcdac), commit of this record, `docs/runs/crossings.md`:

| corner | zero-slope code | peak code | smallest step | largest step (ppm/°C) |
|---|---|---|---|---|
| tt | 15.09 | 44 | 11.08 | 14.25 |
| tt_highres | 12.02 | 42 | 11.02 | 14.66 |
| tt_lowres | 18.84 | 47 | 10.00 | 13.74 |
| ss_highres | 18.50 | 49 | 10.21 | 14.77 |
| ss_lowres | 25.32 | 53 | 8.31 | 13.82 |
| ff_highres | 5.55 | 36 | 5.88 | 14.55 |
| ff_lowres | 12.36 | 40 | 9.04 | 13.66 |
| sf_highres | 0.89 | 31 | 0.70 | 14.41 |
| sf_lowres | 7.72 | 36 | 5.14 | 13.51 |
| fs_highres | 23.17 | 53 | 8.90 | 14.92 |
| fs_lowres | 29.98 | 58 | 7.13 | 13.88 |

Every step is at most 14.92 ppm/°C. The zero lies in 1..30 at nine of the
ten corners; at sf with high resistors it is at 0.89 (the trim clamps at
code 1, about 1.6 ppm/°C off zero), and fs with low resistors sits at 29.98,
with no room for mismatch at either end. Missed.

## Attempt 2: rcomp resized to narrow the spread (not landed)
rcomp variants in the `tcwin` probe (`kscan`, a scan of the tap fraction k
beyond the window) at sf_highres, fs_lowres, tt_highres, ss_highres and
ff_highres, schematic, in scratch runs of this work (figures in codes of the
old 550-unit string):
- M1 9 fingers of 10/1 µm, R1 10 segments of 5.2 µm, shunt 2 of 6.5 µm:
  zero from −1.7 (sf_highres) to 33.4 (fs_lowres), spread 35.1 codes, up
  to 12.0 ppm/°C a code: 28.1 codes of a 15 ppm/°C window needed.
- M1 7 fingers of 10/1 µm, R1 10 × 5.2 µm: zero 5.7 to 41.0, spread 35.3,
  up to 11.35 ppm/°C a code: 26.7 codes needed.
- R1 8 × 6.5 µm and a shunt of 2 × 5.0 µm: zero 12.4 to 47.7, spread 35.3,
  up to 10.2 ppm/°C a code: 24.0 codes needed, but the TC peak comes within
  a few codes of the zero, which leaves no window above it.
The spread stays 35 codes: it is the threshold's, not rcomp's sizes'.

## Attempt 3: a wider or narrower triode, a longer or shorter shunt (not landed)
M1 6 and 13 fingers of 10/1 µm; shunt of 3 segments; R1 of 10 segments;
shunt segments of 5 µm (scratch runs of this work; their kscan figures were
not kept, as the probe's zero search found no crossing in its range for
these sizes). None brought the zero inside the probe's range at every
corner.

## Where this stands
Nine of the ten corners are inside 1..30 with the step limit met; sf with
high resistors is at 0.89, and neither end leaves room for the mismatch
spread. What would move it: a triode gate tap that follows the NMOS
threshold (for example VQ taken against a diode-connected nfet rather than
VBG), which is a change of the architecture's rcomp, not of its sizes.
