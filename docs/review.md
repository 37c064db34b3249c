# Design review table

Each finding of the design review of the plan (R1–R12), and each case of the
second review of the plan (D1–D3), with the test or run that answers it in
this project, or a plain statement that it is still open. "Schematic" means
the xschem leaf cells netlisted and simulated in ngspice through the
sign-off command; nothing here is from an extracted layout, and the model is
not built yet.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | OTA inputs swapped make positive feedback | STATUS_R1 | |
| R2 | TC window fixed on VBG while the TC peak moves between corners | STATUS_R2 | |
| R3 | the gate-follows-drain factor is a = 1 − k, not 0.5 | STATUS_R3 | |
| R4 | square-law triode model fails below threshold | the model is not built yet | open: listed in `signoff/pending` (`model`) |
| R5 | two insertions cannot keep the 25 °C readings and search MAG at 25 °C | `tests/test_trim*.py`: orders A (25 → 85 → 25 °C) and B (85 → 25 °C) on synthetic curves of both slope signs | STATUS_R5 |
| R6 | a power-down switch at the strings' 1.2 V end | STATUS_R6 | |
| R7 | start-up figure negative on the 100 µs ramp | `tests/test_measure.py`: `test_tstart_settling_after_the_edge`, `test_tstart_settling_before_the_edge_is_zero_not_negative`, `test_tstart_never_settling_is_an_error` | shown |
| R8 | unequal string segments make VF's TC depend on the code | STATUS_R8 | |
| R9 | mirror matching, gate capacitance and start-up don't close together | STATUS_R9 | |
| R10 | planted faults the trim can absorb | STATUS_R10 | |
| R11 | budget arithmetic | the trimmed bench at three corners; the 30-sample mismatch run | STATUS_R11 |
| R12 | readings by operating point can sit in a dead state | STATUS_R12 | |
| D1 | the start-up bench passes a macro that never restarts, or that EN never turns off | STATUS_D1 | |
| D2 | production trim from a record file cannot reach the magnitude search | STATUS_D2 | |
| D3 | the three corners hide the worst TC-window spread; the crossing runs are missing | STATUS_D3 | |
