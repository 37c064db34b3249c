# scout-iref datasheet (first cut)

A trimmed 20 µA current reference macro for SKY130 (1.8 V devices) with four
cascoded PMOS outputs. Every figure below names the run that made it. The
figures of runs on commit 7c19cfa are from the **schematic** (xschem leaf
cells in ngspice, with junction areas and estimated wire loads); those of
runs on the tree of commit 34d5a90 have the **core extracted** (ota, mirror
and rcomp as drawn, capacitance only) with bias and the two strings as
schematics. No figure is from the model, which is not built yet.

## Conditions

| item | value |
|---|---|
| supply VDD | 1.62–1.98 V |
| temperature | −40 to 85 °C |
| VBG | 1.2 V from the chip bandgap, 5 kΩ output resistance |
| output voltage | 0.3 V to VDD − 0.5 V |
| process corners signed off | tt (1.8 V, 25 °C); ss, high R and C, 1.62 V, −40 °C; ff, low R and C, 1.98 V, 85 °C |

## Performance

Run: `bash .ci/run` in a clean clone of commit 7c19cfa (2026-12-24): `signoff run signoff/iref.toml`, schematic; the benches' own printed values are in its run folders (`build/signoff/iref/spec/BENCH/CORNER/command.log`).

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| trimmed codes TC / MAG | 15 / 32 | 19 / 50 | 12 / 9 | |
| output current after trim, at the corner's supply and temperature | 20.02 µA | 20.23 µA | 19.96 µA | 19.4–20.6 µA |
| worst error after trim, −40..85 °C, 1.62..1.98 V, four outputs | 1.14% | 1.14% | 0.81% | ≤ 3% |
| box TC after trim, worst output and supply | 91.7 ppm/°C | 91.5 ppm/°C | 88.9 ppm/°C | ≤ 150 (stretch ≤ 100 at tt) |
| box TC at the default codes (TC 16, MAG 32) | 84.8 ppm/°C | 122.0 ppm/°C | 55.9 ppm/°C | reported |
| line regulation, worst output and temperature | 0.044 %/V | 0.104 %/V | 0.040 %/V | ≤ 1 %/V (stretch ≤ 0.3) |
| output change, 0.3 V to VDD − 0.5 V | | 0.11% | | ≤ 1% at ss_cold |
| phase margin / gain margin, trimmed codes and MAG 0, 63 (worst over the three corners) | | 71.2° / 18.6 dB | | ≥ 60° / ≥ 10 dB |
| start-up after a supply ramp or EN (worst over the three corners and both ramps) | | | 18.7 µs | ≤ 50 µs |
| supply current less the four outputs | 34.0 µA | | | ≤ 80 µA at tt |
| load on VBG | 0.81 µA | | | ≤ 4 µA (architecture) |

Mismatch, 30 fixed-seed samples at tt (each trimmed by the procedure): worst
error 1.49%, worst trimmed box TC 94.1 ppm/°C. The trimmed TC codes of the
samples were 14–17 and the MAG codes 31–33.

## Trim

| item | value |
|---|---|
| magnitude code MAG5..0 | 0–63, default 32; VF = 0.3996–0.6015 V at tt (−20.1% to +20.3% about 0.5 V) on a geometric law (`magdac_sweep` block bench, five corners alike within 0.1%) |
| magnitude step | 0.59–0.71% of the current at tt (the macro's magsweep bench); VF alone 0.586–0.700% |
| TC code TC4..0 | 0–31, default 16; a higher code makes the current's TC larger |
| TC range (25..85 °C TC of IOUT0, codes 0..31, MAG at its trimmed code) | −167 to +180 ppm/°C at tt, −201 to +129 at ss_cold, −134 to +217 at ff_hot (the tcsweep bench); the smallest rise a code 9.6, 8.7 and 9.6 ppm/°C |
| untrimmed box TC (TC 16, MAG 32) | 83.5 / 122.1 / 53.7 ppm/°C at tt / ss_cold / ff_hot (core extracted; `signoff run signoff/iref.toml` on the tree of commit 34d5a90) |
| trimmed box TC | 91.8 / 86.7 / 91.7 ppm/°C (the same run); the TC trim's margin: the zero-slope TC code lies between 0.89 and 29.98 over every process corner of the kit with the resistors at both extremes, in 1..30 at nine of the ten, every step at most 14.92 ppm/°C a code (`tcwin` block bench, schematic rcomp and tcdac, `make crossings` on commit 34d5a90, `docs/runs/crossings.md`); at sf with high resistors the trim clamps at code 1, about 1.6 ppm/°C off zero (pending) |

The trimmed box TC is curvature, not a trim error: after trim the current
is a parabola in temperature. At tt, IOUT0 at 1.8 V after the procedure
(TC 15, MAG 32) is 20.227 µA at −40 °C, 20.145 at −20, 20.077 at 0, 20.019
at 25, 19.998 at 45, 19.997 at 65 and 20.012 µA at 85 °C: +1.04% at −40 °C
against 25 °C, the vertex of a fitted parabola at 58 °C. The box TC over
−40..85 °C is 91.8 ppm/°C trimmed against 83.5 untrimmed at the default
codes, since the trim zeroes the 25..85 °C slope and leaves the cold side's
curvature (`signoff sim signoff/iref.toml trimmed --corner tt --samples 0`
on the tree of commit 34d5a90, core extracted, bias and strings schematic;
its `iout0_t*_ua` figures).

![TC trim: the 25..85 °C TC of IOUT0 against the TC code at the three sign-off corners](tcsweep.png)

The TC trim's curve at the three sign-off corners (schematic; the tcsweep
bench of the clean-clone run of commit 7c19cfa; drawn by
`docs/plot_tcsweep.py` from that run's printed values).

### Procedure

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
