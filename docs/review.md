# Design review table

Each finding of the design review of the plan (R1–R12), and each case of the
second review of the plan (D1–D3), with the test or run that answers it in
this project, or a plain statement that it is still open. Every figure here
is from the schematics (the xschem leaf cells netlisted and simulated in
ngspice through the sign-off command); nothing is from an extracted layout,
and the model is not built yet. "Block bench" runs are in `benches/blocks/`
(outside CI); "macro bench" runs are `signoff sim signoff/iref.toml BENCH
--corner C --samples 0` or the whole `signoff run`.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | OTA inputs swapped make positive feedback | VF on the OTA's minus input and TOP on its plus input (`spice/iref.spice`, the OTA's port comments). The macro's stability bench prints the DC loop gain and `feedback_sign`, and a positive DC loop gain is a circuit failure that fails both margin rows (`benches/stability.py`; `tests/test_measure.py::test_margins_refuse_positive_feedback`). Macro bench stability at tt: `feedback_sign = -1`, DC loop gain 98–101 dB. `[[fault]]` ota_inputs_swapped (`tests/faults/ota_inputs_swapped.patch`): the loop latches at 232 µA, the trim refuses the reading and both margin rows fail; caught in the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic). Start-up from 0 V: the startup row. | shown |
| R2 | TC window fixed on VBG while the TC peak moves between corners | The window was placed from `tcwin` block-bench sweeps at five corners, the crossings included: every zero crossing inside (codes 3.6–27.5), the top code 9 or more codes below every corner's peak, the smallest TC rise a code 6.8–9.7 ppm/°C. Macro bench tcsweep (`tc_monotonic`) in the clean-clone CI run of commit 7c19cfa: smallest rise 8.7 ppm/°C a code (ss_cold), 9.6 at tt and ff_hot. | shown |
| R3 | the gate-follows-drain factor is a = 1 − k, not 0.5 | rcomp sized at the real a: the TC string's taps sit at k = (176 + c)/550, a = 0.62–0.68 (`xschem/gen_dac.py`, `xschem/rcomp.sch`); `tcwin` block bench over the window at five corners. | shown |
| R4 | square-law triode model fails below threshold | The model is not built yet. | open: `signoff/pending` (`model`) |
| R5 | two insertions cannot keep the 25 °C readings and search MAG at 25 °C | Orders A (25 → 85 → 25 °C) and B (85 → 25 °C) in `trim/procedure.py`; `tests/test_trim_procedure.py` runs both orders on synthetic curves of both slope signs to the known codes. | shown |
| R6 | a power-down switch at the strings' 1.2 V end | Both strings are cut at their feet by an NMOS on EN (magdac to VSS, tcdac at MID). `magdac_sweep` block bench: VF at −40 °C and 1.62 V at ss_cold within 0.0054% of 25 °C. Macro bench trimmed at ss_cold in the clean-clone CI run of commit 7c19cfa: `iout_error` 1.14%. | shown |
| R7 | start-up figure negative on the 100 µs ramp | `tests/test_measure.py`: a case settling after the edge and one before it (0, not negative), and one never settling (a circuit failure). Macro bench startup at tt: 0 µs on the 100 µs ramp. | shown |
| R8 | unequal string segments make VF's TC depend on the code | The whole magnitude string, ends included, is 2513 units of one W/L 1/1 µm segment. `magdac_sweep`: VF's 25..85 °C TC differs by at most 0.09 ppm/°C between MAG 0 and 63 at five corners. Macro bench magsweep at tt: `mag_tc_shift` 14.6 ppm/°C (row: 30). | shown |
| R9 | mirror matching, gate capacitance and start-up don't close together | Mirror units pfet_01v8 560/14 µm at 0.5 µA/□, 7840 µm² each, 174–206 pF on the gate; a slew boost on the OTA output. Macro bench startup at tt: 10.5 µs. Out-to-out σ: 0.146% at ss_cold over 100 mismatch samples of the core (a sequential script outside the benches; estimate from the kit 0.16%). In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): startup 18.7 µs worst of three corners and both ramps (row 50 µs); `iout_error_mc` 1.49% worst of 30 samples. Start-up of the whole core at ss_cold is about 21 µs against the architecture's 20 µs budget since VF got its filter capacitor (`docs/failures.md`). | shown, the 20 µs budget missed by about 1 µs |
| R10 | planted faults the trim can absorb | `[[fault]]` startup_tied_off (the start-up kick's gate on VSS, `tests/faults/startup_tied_off.patch`): the die's power-up transient settles at 3.6 pA while a plain operating point finds 17.7 µA, and the startup row fails; caught in the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic) (faults: 2 of 2). The shunt at half its units waits for the model (`signoff/pending`: `fault-shunt-half`), the layout fault for the drawn core. | shown for the start-up fault; open for the other two |
| R11 | budget arithmetic | In the clean-clone CI run of commit 7c19cfa (`signoff run`, schematic): worst error after trim 1.14% at the three corners and 1.49% over 30 mismatch samples, against the ±3% budget; box TC 88.9–91.7 ppm/°C at the corners and at most 94.1 over the samples, against the architecture's 50 ppm/°C target (the specification's row is 150). | shown; the 50 ppm/°C box target is missed (rows met) |
| R12 | readings by operating point can sit in a dead state | `trim/die.py`: a bias-current check on every reading and one power-up transient a die that the first reading must match; `tests/test_trim_die.py`: a stand-in whose bias never starts is a `DeadDie` error, not a figure; an operating point that fell back to ngspice's transient op, a failed source stepping, or a missing value is an error. | shown |
| D1 | the start-up bench passes a macro that never restarts, or that EN never turns off | `benches/startup.py`: every output must end each ramp and each enable within 19.4–20.6 µA and lie below 0.2 µA before EN rises again, else the figure fails. `tests/test_measure.py`: a macro that never restarts (outputs settled at leakage) and one that EN does not turn off both fail. Macro bench startup at tt passes both. | fixed |
| D2 | production trim from a record file cannot reach the magnitude search | A record is a state: `trim/procedure.py` `next_step` replays a partial record and names the next reading (insertion, temperature, codes); `python3 -m trim next` prints it, and codes are written only when the search ends. `tests/test_trim_procedure.py` walks both orders one reading at a time through the record file and fails unrequested, missing or duplicate readings. | fixed |
| D3 | the three corners hide the worst TC-window spread; the crossing runs are missing | `benches/blocks/corners.toml` adds the crossings ss_lowres_cold and ff_highres_hot; the TC window was placed from `tcwin` at all five (the crossings set both ends: zero at code 27.5 and 3.6); `make crossings` runs each block's shortest bench at the five corners and writes `docs/runs/crossings.md` (run on commit 7c19cfa's cells: every block bench works at both crossings; the TC window holds the zero crossing at codes 27.5 and 3.6 there, the peak 9 or more codes above the top; loop phase margin 70.8–74.4° at five corners). | fixed |
