# scout-iref datasheet (first cut, schematic)

A trimmed 20 µA current reference macro for SKY130 (1.8 V devices) with four
cascoded PMOS outputs. Every figure below names the run that made it and is
from the **schematic** (xschem leaf cells in ngspice, with junction areas and
estimated wire loads); no figure is from an extracted layout or from the
model, neither of which exists yet.

## Conditions

| item | value |
|---|---|
| supply VDD | 1.62–1.98 V |
| temperature | −40 to 85 °C |
| VBG | 1.2 V from the chip bandgap, 5 kΩ output resistance |
| output voltage | 0.3 V to VDD − 0.5 V |
| process corners signed off | tt (1.8 V, 25 °C); ss, high R and C, 1.62 V, −40 °C; ff, low R and C, 1.98 V, 85 °C |

## Performance

PERFORMANCE

## Trim

| item | value |
|---|---|
| magnitude code MAG5..0 | 0–63, default 32; VF = 0.40–0.60 V on a geometric law (MAG_RANGE) |
| magnitude step | MAG_STEP |
| TC code TC4..0 | 0–31, default 16; a higher code makes the current's TC larger |
| TC step and range | TC_RANGE |
| untrimmed box TC (TC 16, MAG 32) | TC_UNTRIMMED |
| trimmed box TC | TC_TRIMMED |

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
