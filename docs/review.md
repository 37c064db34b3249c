# Design review table

Each finding of the design review of the plan (R1–R12), each case of the
second review of the plan (D1–D3), and each finding of the review of the
drawn core and the model (S1–S5, and the three repairs asked of the landed
design), with the test or run that answers it in this project, or a plain
statement that it is still open. The first table's figures are from the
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
| R2 | TC window fixed on VBG while the TC peak moves between corners | The window was placed from `tcwin` block-bench sweeps at five corners, the crossings included: every zero crossing inside (codes 3.6–27.5), the top code 9 or more codes below every corner's peak, the smallest TC rise a code 6.8–9.7 ppm/°C. Macro bench tcsweep (`tc_monotonic`) in the clean-clone CI run of commit 7c19cfa: smallest rise 8.7 ppm/°C a code (ss_cold), 9.6 at tt and ff_hot. | shown |
| R3 | the gate-follows-drain factor is a = 1 − k, not 0.5 | rcomp sized at the real a: the TC string's taps sit at k = (176 + c)/550, a = 0.62–0.68 (`xschem/gen_dac.py`, `xschem/rcomp.sch`); `tcwin` block bench over the window at five corners. | shown |
| R4 | square-law triode model fails below threshold | The model's triode is a charge-based (EKV) channel law, F(x) = ln²(1 + e^(x/2)), valid from weak to strong inversion (`model/equations.py`); `tests/test_model_equations.py` checks its weak-inversion (exponential) and strong-inversion (triode square law) limits. Fitted on the extracted core's forced TOP over VQ 0.40–0.52 V at −40, 25, 85 °C: worst point 2.6% (tt), 2.8% (ss_cold), 3.1% (ff_hot) of the triode's current; model_check 0.0096% at tt in `signoff run signoff/iref.toml` on the tree of commit 5e81432. | shown |
| R5 | two insertions cannot keep the 25 °C readings and search MAG at 25 °C | Orders A (25 → 85 → 25 °C) and B (85 → 25 °C) in `trim/procedure.py`; `tests/test_trim_procedure.py` runs both orders on synthetic curves of both slope signs to the known codes. | shown |
| R6 | a power-down switch at the strings' 1.2 V end | Both strings are cut at their feet by an NMOS on EN (magdac to VSS, tcdac at MID). `magdac_sweep` block bench: VF at −40 °C and 1.62 V at ss_cold within 0.0054% of 25 °C. Macro bench trimmed at ss_cold in the clean-clone CI run of commit 7c19cfa: `iout_error` 1.14%. | shown |
| R7 | start-up figure negative on the 100 µs ramp | `tests/test_measure.py`: a case settling after the edge and one before it (0, not negative), and one never settling (a circuit failure). Macro bench startup at tt: 0 µs on the 100 µs ramp. | shown |
| R8 | unequal string segments make VF's TC depend on the code | The whole magnitude string, ends included, is 2513 units of one W/L 1/1 µm segment. `magdac_sweep`: VF's 25..85 °C TC differs by at most 0.09 ppm/°C between MAG 0 and 63 at five corners. Macro bench magsweep at tt: `mag_tc_shift` 14.6 ppm/°C (row: 30). | shown |
| R9 | mirror matching, gate capacitance and start-up don't close together | Mirror units pfet_01v8 560/14 µm at 0.5 µA/□, 7840 µm² each, 174–206 pF on the gate; a slew boost on the OTA output. Macro bench startup at tt: 10.5 µs. Out-to-out σ: 0.146% at ss_cold over 100 mismatch samples of the core (a sequential script outside the benches; estimate from the kit 0.16%). In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): startup 18.7 µs worst of three corners and both ramps (row 50 µs); `iout_error_mc` 1.49% worst of 30 samples. Start-up of the whole core at ss_cold is about 21 µs against the architecture's 20 µs budget since VF got its filter capacitor (`docs/failures.md`). | shown, the 20 µs budget missed by about 1 µs |
| R10 | planted faults the trim can absorb | `[[fault]]` startup_tied_off (the start-up kick's gate on VSS, `tests/faults/startup_tied_off.patch`): the die's power-up transient settles at 3.6 pA while a plain operating point finds 17.7 µA, and the startup row fails; caught in the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic) (faults: 2 of 2). The fault that moves a model figure is tcdac_foot_long (see S3 below: model_yield 100% → 0–0.5%); for the layout fault see S5 below. | shown for the start-up and the model fault; the layout fault open (S5) |
| R11 | budget arithmetic | In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): worst error after trim 1.14% at the three corners and 1.49% over 30 mismatch samples, against the ±3% budget; box TC 88.9–91.7 ppm/°C at the corners and at most 94.1 over the samples, against the architecture's 50 ppm/°C target (the specification's row is 150). | shown; the 50 ppm/°C box target is missed (rows met) |
| R12 | readings by operating point can sit in a dead state | `trim/die.py`: a bias-current check on every reading and one power-up transient a die that the first reading must match; `tests/test_trim_die.py`: a stand-in whose bias never starts is a `DeadDie` error, not a figure; an operating point that fell back to ngspice's transient op, a failed source stepping, or a missing value is an error. | shown |
| D1 | the start-up bench passes a macro that never restarts, or that EN never turns off | `benches/startup.py`: every output must end each ramp and each enable within 19.4–20.6 µA and lie below 0.2 µA before EN rises again, else the figure fails. `tests/test_measure.py`: a macro that never restarts (outputs settled at leakage) and one that EN does not turn off both fail. Macro bench startup at tt passes both. | fixed |
| D2 | production trim from a record file cannot reach the magnitude search | A record is a state: `trim/procedure.py` `next_step` replays a partial record and names the next reading (insertion, temperature, codes); `python3 -m trim next` prints it, and codes are written only when the search ends. `tests/test_trim_procedure.py` walks both orders one reading at a time through the record file and fails unrequested, missing or duplicate readings. | fixed |
| D3 | the three corners hide the worst TC-window spread; the crossing runs are missing | `benches/blocks/corners.toml` adds the crossings ss_lowres_cold and ff_highres_hot; the TC window was placed from `tcwin` at all five (the crossings set both ends: zero at code 27.5 and 3.6); `make crossings` runs each block's shortest bench at the five corners and writes `docs/runs/crossings.md` (run on commit 7c19cfa's cells: every block bench works at both crossings; the TC window holds the zero crossing at codes 27.5 and 3.6 there, the peak 9 or more codes above the top; loop phase margin 70.8–74.4° at five corners). | fixed |

## The drawn core and the review of the landed design

| id | finding | answered by | status |
|---|---|---|---|
| repair 1 | the TC window clamps at the skew corners | Cause: the kit's skew corners move the nfet_01v8 threshold by ±27 mV (±15 mV at ss and ff; `sw_vth0` in the combined models), and the triode's zero-TC gate voltage follows it (`docs/failures.md`). The TC string is now 455 units of 0.35/17 µm, taps at (143 + c)/455. `make crossings` on commit 34d5a90 (`docs/runs/crossings.md`, `tcwin`, schematic rcomp and tcdac) at every process corner with the resistors at both extremes: zero-slope code 5.5–29.98 at nine corners, 0.89 at sf with high resistors; every step at most 14.92 ppm/°C a code. | missed at sf_highres and no mismatch room at either end: pending (`tc-window-skew`), three attempts in `docs/attempts/tc-window-skew.md` |
| repair 2 | the non-regular cells' truth was a Python device list | `xschem/bias.sch`, `ota.sch` and `mirror.sch` are the edited sources, with their size comments; their generators and test cases are gone; `gen_dac.py` types out the two strings, and `tests/test_schematics.py` checks that its output is current and that no hand-edited schematic claims a generator. | fixed |
| repair 3 | the trimmed box TC is curvature | Recorded in the datasheet's trim section with its run: +1.04% at −40 °C against 25 °C, vertex at 58 °C, box 91.8 trimmed against 83.5 untrimmed at tt (extracted). | recorded |
| S1 | the core's loop row fails without VF's filter | The loop bench feeds VF through magdac itself, with its two MIM units, and VQ through tcdac, biases from bias: the three netlists are fixtures included by `benches/core_loop.sp`, whose header says so. `signoff run signoff/core.toml` in the clean-clone CI run of commit 39f93bb (extracted core): core_loop 72.6° tt, 71.2° ss_cold, 72.4° ff_hot (worst of MAG 32, 0, 63); `SIGNOFF PASS core`. | shown |
| S2 | model_check can miss by one MAG code | `benches/model_check.py` trims the transistor die once with `trim/`, then evaluates model and transistors at those codes over the grid (`compare`); `tests/test_model_dies.py::test_compare_uses_the_die_codes_and_never_retrims` shows that every evaluation uses the die's codes. In `signoff run signoff/iref.toml` on the tree of commit 5e81432 (extracted core): model_check 0.0096% at tt (the row: at most 0.5%), the die's codes TC 15, MAG 32. | shown |
| S3 | a schematic fault in rcomp never reaches an extracted simulation | True, and its premise differs here: this sign-off's LVS compares a resistor's merged length (a shunt drawn 2 × 8 µm: "xrc/XRSH_0 is res_high_po W=1 L=13 in the schematic and W=1 L=16 in the layout"), so a rcomp slip is refused by LVS rather than passed unseen (`docs/attempts/fault-layout.md`, attempt 3). The model-moving fault is planted in tcdac, which stays schematic: `[[fault]]` tcdac_foot_long (`tests/faults/tcdac_foot_long.patch`, the string's foot 40 units long) fails `model_yield`. In `signoff run signoff/iref.toml` on the tree of commit 5e81432: model_yield 100% at the three corners without the fault, 0%, 0% and 0.5% with it (faults 3 of 3). | shown |
| S4 | the extracted core has no rcomp to fit | `model/fit.py` fits R1, the shunt (absolute values, heads at the kit's 300 Ω each) and the triode from the core of the signed-off netlist with a current forced into TOP, the OTA offset as V(TOP) − VF and the mirror's ratios from the macro. `tests/test_model_probe.py` runs that deck on `build/extracted/core.spice` (`make extract`) and reads R1 and the shunt through TOP. | shown |
| S5 | a wider TC window lets the trim absorb the shunt faults | The layout fault was sized after repair 1, against the loop: capacitance is all that a slip passing LVS adds to the extracted core, at most 3° a pF on the loop, which has 11.2° of room; a met3 plate on TOP over the whole mirror gives 69.9°; a longer shunt and dummies gated on TOP are refused by LVS (`docs/attempts/fault-layout.md`, three attempts). The OTA-input fault is planted in the drawn core (schematic and layout together) and is caught on the extracted core (faults 2 of 2 in the clean-clone CI run of commit 39f93bb). | layout fault open: `signoff/pending` (`fault-layout`) |
