# Design review table

Each finding of the design review of the plan (R1–R12), each case of the
second review of the plan (D1–D3), and each finding of the review of the
drawn core and the model (S1–S5, and the three repairs asked of the landed
design), and each finding of the review of the signed-off design (T1–T9),
with the test or run that answers it in this project, or a plain statement
that it is still open. The first table's figures are from the
schematics (the xschem leaf cells netlisted and simulated in ngspice through
the sign-off command), from runs made before the core was drawn; the second
table says for each figure whether it is from the schematic or from the
drawn core extracted (capacitance only) or from the model (`model/`),
fitted on that extracted netlist. R4's answer is in the first table with
the model's figures.
"Block bench" runs are in `benches/blocks/` (outside CI); "macro bench" runs
are `signoff sim signoff/iref.toml BENCH --corner C --samples 0` or the whole
`signoff run`.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | OTA inputs swapped make positive feedback | VF on the OTA's minus input and TOP on its plus input (now in `spice/core.spice`; the OTA's port comments). The macro's stability bench prints the DC loop gain and `feedback_sign`, and a positive DC loop gain is a circuit failure that fails both margin rows (`benches/stability.py`; `tests/test_measure.py::test_margins_refuse_positive_feedback`). Macro bench stability at tt: `feedback_sign = -1`, DC loop gain 98–101 dB. `[[fault]]` ota_inputs_swapped (`tests/faults/ota_inputs_swapped.patch`): the loop latches at 232 µA, the trim refuses the reading and both margin rows fail; caught in the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic). Start-up from 0 V: the startup row. | shown |
| R2 | TC window fixed on VBG while the TC peak moves between corners | The window of the 455-unit TC string (taps at (143 + c)/455) was placed from `tcwin` block-bench sweeps (`make crossings` on commit 34d5a90, `docs/runs/crossings.md`, schematic rcomp and tcdac). At the five corners of the plan (tt, ss_cold, ff_hot and the crossings ss_lowres_cold, ff_highres_hot) every zero crossing lies inside (codes 5.57–25.34), the top code 5–22 codes below each corner's peak, the smallest rise a code 5.90–11.08 ppm/°C. At the skew corners the peak comes down to the top: at sf with high resistors it is at code 31 (smallest rise 0.70 ppm/°C a code, zero crossing at 0.89), at ff with high resistors 5 codes above. Macro bench tcsweep (`tc_monotonic`, core extracted): see the README's table. | shown at the plan's five corners; the plan's "top 3 or more codes below the lowest peak" missed at sf with high resistors (pending `tc-window-skew`) |
| R3 | the gate-follows-drain factor is a = 1 − k, not 0.5 | rcomp sized at the real a: the 455-unit TC string's taps sit at k = (143 + c)/455 of the string above MID, k = 0.314–0.382, a = 1 − k = 0.62–0.69 (`xschem/gen_dac.py`, `xschem/rcomp.sch`). `tcwin` over the whole window at fifteen corners (`make crossings` on commit 34d5a90, `docs/runs/crossings.md`, schematic): box TC trimmed at 0.5 V on TOP 77.4–95.0 ppm/°C, the end-point TC at 0.6 V less that at 0.4 V on TOP (the magnitude code's ends) 7.5–19.3 ppm/°C. | shown |
| R4 | square-law triode model fails below threshold | The model's triode is a charge-based (EKV) channel law, F(x) = ln²(1 + e^(x/2)), valid from weak to strong inversion (`model/equations.py`); `tests/test_model_equations.py` checks its weak-inversion (exponential) and strong-inversion (triode square law) limits. Fitted on the extracted core's forced TOP over VQ 0.40–0.52 V at −40, 25, 85 °C: worst point 2.6% (tt), 2.8% (ss_cold), 3.1% (ff_hot) of the triode's current; model_check 0.0096% at tt in `signoff run signoff/iref.toml` on the tree of commit 5e81432. | shown |
| R5 | two insertions cannot keep the 25 °C readings and search MAG at 25 °C | Orders A (25 → 85 → 25 °C) and B (85 → 25 °C) in `trim/procedure.py`; `tests/test_trim_procedure.py` runs both orders on synthetic curves of both slope signs to the known codes. | shown |
| R6 | a power-down switch at the strings' 1.2 V end | Both strings are cut at their feet by an NMOS on EN (magdac to VSS, tcdac at MID). `magdac_sweep` block bench: VF at −40 °C and 1.62 V at ss_cold within 0.0054% of 25 °C. Macro bench trimmed at ss_cold in the clean-clone CI run of commit 7c19cfa: `iout_error` 1.14%. | shown |
| R7 | start-up figure negative on the 100 µs ramp | `tests/test_measure.py`: a case settling after the edge and one before it (0, not negative), and one never settling (a circuit failure). Macro bench startup at tt: 0 µs on the 100 µs ramp. | shown |
| R8 | unequal string segments make VF's TC depend on the code | The whole magnitude string, ends included, is 2513 units of one W/L 1/1 µm segment. `magdac_sweep`: VF's 25..85 °C TC differs by at most 0.09 ppm/°C between MAG 0 and 63 at five corners. Macro bench magsweep at tt: `mag_tc_shift` 14.6 ppm/°C (row: 30). | shown |
| R9 | mirror matching, gate capacitance and start-up don't close together | Mirror units pfet_01v8 560/14 µm at 0.5 µA/□, 7840 µm² each, 174–206 pF on the gate; a slew boost on the OTA output. Macro bench startup at tt: 10.5 µs. Out-to-out σ: 0.146% at ss_cold over 100 mismatch samples of the core (a sequential script outside the benches; estimate from the kit 0.16%). In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): startup 18.7 µs worst of three corners and both ramps (row 50 µs); `iout_error_mc` 1.49% worst of 30 samples. Start-up of the whole core at ss_cold is about 21 µs against the architecture's 20 µs budget since VF got its filter capacitor (`docs/failures.md`). | shown, the 20 µs budget missed by about 1 µs |
| R10 | planted faults the trim can absorb | `[[fault]]` startup_tied_off (the start-up kick's gate on VSS, `tests/faults/startup_tied_off.patch`): the die's power-up transient settles at 3.6 pA while a plain operating point finds 17.7 µA, and the startup row fails; caught in the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic) (faults: 2 of 2). The fault that moves a model figure is tcdac_foot_long (see S3 below: model_yield 100% → 0–0.5%); the layout fault is rcomp_resegmented (S5 below). The low-power range's fault, range_quarter_on_vcs (IOUT3's always-on quarter cascode on the switched net, schematic and layout alike, `tests/faults/range_quarter_on_vcs.patch`), fails `iout_low_error` at 99.9999%; all five faults were caught in the clean-clone CI run of commit 72c1905 (every leaf extracted; rcomp_resegmented 5.59% at ss_cold, after the range switch was moved clear of the re-segmented row: `docs/failures.md`). | shown |
| R11 | budget arithmetic | In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): worst error after trim 1.14% at the three corners and 1.49% over 30 mismatch samples, against the ±3% budget; box TC 88.9–91.7 ppm/°C at the corners and at most 94.1 over the samples, against the architecture's 50 ppm/°C target (the specification's row is 150). | shown; the 50 ppm/°C box target is missed (rows met) |
| R12 | readings by operating point can sit in a dead state | `trim/die.py`: a bias-current check on every reading and one power-up transient a die that the first reading must match; `tests/test_trim_die.py`: a stand-in whose bias never starts is a `DeadDie` error, not a figure; an operating point that fell back to ngspice's transient op, a failed source stepping, or a missing value is an error. | shown |
| D1 | the start-up bench passes a macro that never restarts, or that EN never turns off | `benches/startup.py`: every output must end each ramp and each enable within 19.4–20.6 µA and lie below 0.2 µA before EN rises again, else the figure fails. `tests/test_measure.py`: a macro that never restarts (outputs settled at leakage) and one that EN does not turn off both fail. Macro bench startup at tt passes both. | fixed |
| D2 | production trim from a record file cannot reach the magnitude search | A record is a state: `trim/procedure.py` `next_step` replays a partial record and names the next reading (insertion, temperature, codes); `python3 -m trim next` prints it, and codes are written only when the search ends. `tests/test_trim_procedure.py` walks both orders one reading at a time through the record file and fails unrequested, missing or duplicate readings. | fixed |
| D3 | the three corners hide the worst TC-window spread; the crossing runs are missing | `benches/blocks/corners.toml` adds the crossings ss_lowres_cold and ff_highres_hot and every process corner with the resistors at both extremes; `make crossings` runs each block's shortest bench there and writes `docs/runs/crossings.md`. On commit 34d5a90 (the 455-unit string, schematic rcomp and tcdac): at the crossings the zero-slope TC code is 25.34 (ss_lowres_cold) and 5.57 (ff_highres_hot), the peak 22 and 5 codes above the top; at the skew corners 0.89 (sf, high resistors) to 29.98 (fs, low resistors); loop phase margin 69.5–75.4° at the five corners (`loop` bench, schematic OTA and mirror), 71.2–72.6° on the extracted core (`core_loop`). | fixed; the skew corners' ends pending (`tc-window-skew`) |

## The drawn core and the review of the landed design

| id | finding | answered by | status |
|---|---|---|---|
| repair 1 | the TC window clamps at the skew corners | Cause: the kit's skew corners move the nfet_01v8 threshold by ±27 mV (±15 mV at ss and ff; `sw_vth0` in the combined models), and the triode's zero-TC gate voltage follows it (`docs/failures.md`). The TC string is now 455 units of 0.35/17 µm, taps at (143 + c)/455. `make crossings` on commit 34d5a90 (`docs/runs/crossings.md`, `tcwin`, schematic rcomp and tcdac) at every process corner with the resistors at both extremes: zero-slope code 5.5–29.98 at nine corners, 0.89 at sf with high resistors; every step at most 14.92 ppm/°C a code. | missed at sf_highres and no mismatch room at either end: pending (`tc-window-skew`), three attempts in `docs/attempts/tc-window-skew.md` |
| repair 2 | the non-regular cells' truth was a Python device list | `xschem/bias.sch`, `ota.sch` and `mirror.sch` are the edited sources, with their size comments; their generators and test cases are gone; `gen_dac.py` types out the two strings, and `tests/test_schematics.py` checks that its output is current and that no hand-edited schematic claims a generator. | fixed |
| repair 3 | the trimmed box TC is curvature | Recorded in the datasheet's trim section with its run: +1.04% at −40 °C against 25 °C, vertex at 58 °C, box 91.8 trimmed against 83.5 untrimmed at tt (extracted). | recorded |
| S1 | the core's loop row fails without VF's filter | The loop bench feeds VF through magdac itself, with its two MIM units, and VQ through tcdac, biases from bias: the three netlists are fixtures included by `benches/core_loop.sp`, whose header says so. `signoff run signoff/core.toml` in the clean-clone CI run of commit 39f93bb (extracted core): core_loop 72.6° tt, 71.2° ss_cold, 72.4° ff_hot (worst of MAG 32, 0, 63); `SIGNOFF PASS core`. | shown |
| S2 | model_check can miss by one MAG code | `benches/model_check.py` trims the transistor die once with `trim/`, then evaluates model and transistors at those codes over the grid (`compare`); `tests/test_model_dies.py::test_compare_uses_the_die_codes_and_never_retrims` shows that every evaluation uses the die's codes. In `signoff run signoff/iref.toml` on the tree of commit 5e81432 (extracted core): model_check 0.0096% at tt (the row: at most 0.5%), the die's codes TC 15, MAG 32. | shown |
| S3 | a schematic fault in rcomp never reaches an extracted simulation | True: every bench simulates the core extracted from its layout, so a slip in rcomp's schematic alone runs nowhere. Its reason differs here: this sign-off's LVS merges series resistors and compares the merged length (a shunt drawn 2 × 8 µm: "xrc/XRSH_0 is res_high_po W=1 L=13 in the schematic and W=1 L=16 in the layout"), so a longer or shorter rcomp resistor is refused by LVS; but it does not compare the number of segments, each of which carries its own head element in the kit's model (design review, third stage, T6; see S5). The model-moving fault is planted in tcdac, which stays schematic: `[[fault]]` tcdac_foot_long (`tests/faults/tcdac_foot_long.patch`) fails `model_yield`. | shown |
| S4 | the extracted core has no rcomp to fit | `model/fit.py` fits R1, the shunt (absolute values, heads at the kit's 300 Ω each) and the triode from the core of the signed-off netlist with a current forced into TOP, the OTA offset as V(TOP) − VF and the mirror's ratios from the macro. `tests/test_model_probe.py` runs that deck on `build/extracted/core.spice` (`make extract`) and reads R1 and the shunt through TOP. | shown |
| S5 | a wider TC window lets the trim absorb the shunt faults | The layout fault was sized after repair 1 and the widened window, in the direction the trim can't absorb: `[[fault]]` rcomp_resegmented (`tests/faults/rcomp_resegmented.patch`) draws R1 and the shunt in twice the segments of the same lengths. DRC and LVS pass (`signoff run signoff/core.toml --only drc,lvs` on a copy with the patch); each added segment brings one kit head of about 299 Ω, and the trimmed bench at ss_cold (core extracted) gave MAG 63 (the top), IOUT 19.08 µA, error 5.58%: `iout_error` fails (`docs/attempts/fault-layout.md`, last section, which also corrects the earlier premise that a slip LVS passes can add only capacitance). The OTA-input fault is planted in the drawn core (schematic and layout together). | shown (faults check: see the README) |

## The review of the signed-off design (third stage, T1–T9)

Each figure names its run and says whether it is from the schematic (bias,
magdac and tcdac; rcomp and the strings in the block benches), from the
core extracted from its layout (capacitance only), or from the model. Runs
on commit 1ccb906 are `signoff sim signoff/iref.toml BENCH --corner C
--samples 0`, one at a time, with the core extracted.

| id | finding | answered by | status |
|---|---|---|---|
| T1 | rcomp's nfet is not in triode | The `m1region` block bench (`make m1region`, `docs/runs/m1-region.md`, commit ae1b910, schematic rcomp and tcdac, TOP forced to 0.5 V) prints M1's Vds, vdsat, Vgs, Vth and current at −40, 25 and 85 °C, at the corner's trim code and at codes 0 and 31, at tt, ss, ff, sf and fs: Vds is above vdsat at every point (tt, trim code, 25 °C: 93.6 mV against 43.4 mV). Three re-sizings for triode are recorded in `docs/attempts/rcomp-triode.md`; the best (attempt 2) is in triode everywhere with 2.7 mV to spare but has the TC peak inside the window at five of nine corners, so the landed sizes stay. `xschem/rcomp.sch`, the README and the datasheet state the region. | pending (`rcomp-triode`) with the best figure and the reason |
| T2 | model_check can hardly fail | `model/fit.py` fits every parameter from block decks at the corner through the sign-off's header and netlist (the kit's single devices, rcomp alone with TOP forced over every code's VQ, the strings alone, the core fed as the macro feeds it for the offset and line term, the mirror with MID held for its ratios), never from the compared die. `tests/test_model_equations.py`: a known-answer `solve` with a finite TC-string resistance and a live triode; a swapped sign of the TC string's current fails it. model_check at tt on commit 1ccb906 (model fitted on the extracted core, against the transistor die trimmed to TC 15, MAG 32): `error_pct` 0.0154% (row: at most 0.5), `error_ends_pct` 0.0274% (worst at TC 31, MAG 0, 85 °C). | shown |
| T3 | the 1000 dies say little | `model/dies.py` draws process (nfet Vth 6 mV, Kn 0.90%, the body's sheet 3.5%, the heads 2.5%, from the kit's statistics block) and mismatch (the triode's Vth and Kn, R1's and the shunt's heads and bodies apart, the strings' units with the head term, the OTA's offset and the output ratios at −40, 25 and 85 °C); `tests/test_model_dies.py`: 2000 dies give each sigma within 10%. model_yield at tt on commit 1ccb906 (model): yield 100%, worst die 1.78% (TC 9, MAG 30), 99th percentile 1.61%. `make model-skew` (`docs/runs/model-skew.md`, model): yield 100% at sf and fs with high resistors, 98.7% with low ones, every lost die at MAG 0. | shown; the low-resistor skew corners below 99% (pending `model-yield-skew`) |
| T4 | two kit figures typed wrong | `model/kit.py` takes the res_high_po figures from the kit's combined models, the ones the sign-off's header loads: one head element 345.8312/(weff + 0.1558) Ω a device (299.5 Ω at w = 1 µm, no TC: `benches/blocks/res_head.sp` gives 299.5 Ω at −40, 25 and 85 °C), the body's tc1 +514 ppm/°C, mismatch 2.06%·µm/√(w·l) for the body and 6.3%/√w for the head, apart; `tests/test_model_kit.py` reads those numbers from the kit's files. | fixed |
| T5 | the model fault fails for a reason its text doesn't give | The rcomp fit's VQ sweep covers every code's VQ, the fault's too (0.463–0.690 V for the patched string), and `cover()` makes the fit fail if any code end (TC 0 and 31 × MAG 0 and 63 at the three temperatures) puts VQ, MID or the current outside the fitted box. The patch's text now gives the transistor and model figures of runs with the fit covering it (commit 8339de2, tt: die trimmed to TC 29, MAG 13, error 4.02%; model within 0.05% at those codes; model_yield 0% at tt and ss_cold). | fixed |
| T6 | a layout slip that LVS passes does fail a row | `[[fault]]` rcomp_resegmented (`tests/faults/rcomp_resegmented.patch`): R1 and the shunt drawn in twice the segments of the same lengths; DRC and LVS pass; the trimmed bench at ss_cold gave MAG 63 (the top), IOUT 19.08 µA, error 5.58% (extracted). See S5. | shown by the faults check (README) |
| T7 | start-up never starts from a dead bandgap | The fixture's bandgap follows VDD less 0.25 V with a 1 µs lag behind its 5 kΩ, and the die's power-up starts with VBG at 0 V; the startup bench adds a case with VBG 20 µs after EN and prints each output's peak current. Startup at ss_cold on commit 1ccb906 (extracted core): 13.8–17.4 µs on the 1 µs ramp, 0–17.45 µs on the 100 µs ramp (row: at most 50), peaks 22.0–39.8 µA. With VBG late the outputs pulse until it arrives (`docs/failures.md`). | shown; the pulses recorded, not removed |
| T8 | the compliance sweep stops short | `benches/compliance.py`: the step divides 0.3 V..VDD − 0.5 V, and a sweep whose last point is not VDD − 0.5 V is a broken bench (`tests/test_startup_compliance.py`). Compliance at ss_cold on commit 1ccb906 (extracted core): 18 points from 0.300 to 1.120 V in steps of 48.2 mV, the last at 1.1200 V; output change 0.115% (row: at most 1). | fixed |
| T9 | documents say more than the runs | The README's table is signoff's `table.md` pasted as it is, with a column for extracted or schematic; `tc_untrimmed` at each corner; R2, R3 and D3 above are answered from the 455-unit string; `signoff/pending` says code 1 at sf with high resistors is not clamped, and gives the fs run at 1.98 V and 85 °C. | fixed |
