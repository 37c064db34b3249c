# scout-iref

scout-iref is a trimmed 20 µA current reference macro for SKY130 (1.8 V
devices), for the LNA, mixer and VCO biases of a radio transceiver: each of
its four cascoded PMOS outputs is to hold 20 µA within ±3% from −40 to 85 °C
and 1.62 to 1.98 V after a two-temperature production trim. It forces a tap
of the chip's 1.2 V bandgap across a resistor built to cancel its own
temperature coefficient: res_high_po (positive TC in this kit) in series with
an nfet_01v8 below its zero-TC gate voltage (negative TC), shunted by
res_high_po, its gate following part of its drain through the TC string's
foot. The specification puts that nfet in triode; in this design it is
**saturated in weak inversion** (Vds above vdsat at every temperature, code
and corner of the `m1region` block bench: at tt, trimmed, 25 °C, Vds
93.6 mV against vdsat 43.4 mV, schematic, `docs/runs/m1-region.md`). Three
re-sizings that put it in triode left the TC peak inside the window and
were not kept (`docs/attempts/rcomp-triode.md`); the item is pending. A 6-bit magnitude code and a 5-bit TC code select taps of two
res_high_po strings; the production procedure sets TC first (25 and 85 °C)
and magnitude second (25 °C).

```
 EN ─► bias ── tail, cascode and sink biases ─────────────► ota, mirror
 VBG ─┬─► magdac (64 taps, MAG) ── VF 0.40..0.60 V ─► ota (−)
      └─► tcdac  (32 taps, TC) ─── VQ ─► rcomp gate
              foot ◄── rcomp MID                   ota out ─► mirror gate G
 VDD ─ mirror: pass PMOS + cascode ── TOP ─► rcomp (R1 + triode ∥ shunt) ─► VSS
                     TOP ─► ota (+)   (the PMOS pass device inverts)
       4 cascoded copies ─► IOUT0..3 ─► consumers
```

## Results

### The macro (`signoff/iref.toml`)
The clean-clone CI run of commit 72c1905 (2026-12-25, 8 cores, 48.9
minutes): last line `SIGNOFF PASS iref` (spec 24 of 24, faults 5 of 5:
`ota_inputs_swapped`, `startup_tied_off`, `tcdac_foot_long`,
`rcomp_resegmented`, `range_quarter_on_vcs`). The first 21 rows are the
specification's (the locked file), judged with RANGE low; the last six are
the project's own rows for the low-power range (RANGE high, 5 µA an output
with the codes of the one 20 µA trim), in `signoff/iref.toml`. Every
transistor row runs with **all four leaves extracted** (bias, core, magdac
and tcdac, each drawn by its own script in `layout/`, Magic's extraction,
capacitance only), the drawn top's wiring between them as the lumped
capacitors of `spice/iref.spice` (taken from the top's extraction), at the
three sign-off corners and, for the mismatch rows, in a 30-sample
fixed-seed mismatch run at tt, each die trimmed by the production procedure
first. The two model rows come from the **model** (`model/`), its
parameters fitted on that same netlist at each corner. The table below is
signoff's own (`build/signoff/iref/spec/table.md` of that run), pasted as
it is, with one column added: what each row ran on.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run on |
|---|---|---|---|---|---|---|---|---|
| Each output after trim, tt, 25 C, 1.8 V | at least 19.4, at most 20.6 | 20.019 | uA | tt | 20.017 | 20.019 | met | all four leaves extracted |
| Each output after trim, at the corner's own supply and temperature | at least 19.4, at most 20.6 | 20.23 | uA | ss_cold | 19.947 | 20.23 | met | all four leaves extracted |
| After trim, worst \|Iout/20 uA - 1\| over -40..85 C and 1.62..1.98 V | at most 3 | 1.1499 | % | ss_cold | 0.80169 | 1.1499 | met | all four leaves extracted |
| As iout_error, every sample of the fixed-seed mismatch run | at most 3 | 1.7001 | % | tt sample 8 | 0.68599 | 1.7001 | met | all four leaves extracted |
| After trim, box TC over -40..85 C, worst output and supply | at most 150 | 91.755 | ppm/C | tt | 86.671 | 91.755 | met | all four leaves extracted |
| As tc_trimmed, every sample of the fixed-seed mismatch run | at most 150 | 98.781 | ppm/C | tt sample 24 | 84.522 | 98.781 | met | all four leaves extracted |
| Box TC at the default codes, before trim (reported) | no limit | 83.43 | ppm/C | tt | 53.651 | 121.99 | measured (stretch) | all four leaves extracted |
| Stretch: box TC after trim at typical | at most 100 | 91.755 | ppm/C | tt | 91.755 | 91.755 | met (stretch) | all four leaves extracted |
| After trim, \|dI/I\| per volt from 1.62 to 1.98 V, worst output and temperature | at most 1 | 0.10802 | %/V | ss_cold | 0.040164 | 0.10802 | met | all four leaves extracted |
| Stretch: line regulation | at most 0.3 | 0.10802 | %/V | ss_cold | 0.040164 | 0.10802 | met (stretch) | all four leaves extracted |
| Output current change from 0.3 V to VDD-0.5 V, each output | at most 1 | 0.12735 | % | ss_cold | 0.12735 | 0.12735 | met | all four leaves extracted |
| Largest magnitude-code step, relative to the current | at most 0.8 | 0.70827 | % | tt | 0.70827 | 0.70827 | met | all four leaves extracted |
| Smallest magnitude-code step (monotonic above 0) | at least 0 | 0.58958 | % | tt | 0.58958 | 0.58958 | met | all four leaves extracted |
| End-point TC change between magnitude codes 0 and 63, TC code held | at most 30 | 14.786 | ppm/C | tt | 14.786 | 14.786 | met | all four leaves extracted |
| Smallest rise of the 25..85 C TC from one TC code to the next | at least 0 | 9.4925 | ppm/C | ff_hot | 9.4925 | 10.983 | met | all four leaves extracted |
| VDD current less the four outputs, after trim, 25 C, 1.8 V | at most 80 | 33.376 | uA | tt | 33.376 | 33.376 | met | all four leaves extracted |
| Phase margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 60 | 71.492 | deg | ss_cold | 71.492 | 74.179 | met | all four leaves extracted |
| Gain margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 10 | 18.549 | dB | ss_cold | 18.549 | 21.415 | met | all four leaves extracted |
| From VDD reaching 1.62 V on a supply ramp, and from enable, until every output is within 1% of its final value | at most 50 | 19.21 | us | ss_cold tramp=100u | 0 | 19.21 | met | all four leaves extracted |
| Model: share of 1000 sampled dies within 20 uA +-3% after the trim procedure | at least 99 | 99.5 | % | ff_hot | 99.5 | 100 | met | model, fitted on the four leaves extracted |
| Model against transistors: trimmed current, worst point of the grid | at most 0.5 | 0.01606 | % | tt | 0.01606 | 0.01606 | met | model, fitted on the four leaves extracted |
| RANGE high, after the 20 uA trim: worst \|Iout/5 uA - 1\| over -40..85 C and 1.62..1.98 V | at most 3 | 1.1561 | % | ss_cold | 0.80421 | 1.1561 | met | all four leaves extracted |
| As iout_low_error, every sample of the fixed-seed mismatch run | at most 3 | 1.8011 | % | tt sample 17 | 0.80693 | 1.8011 | met | all four leaves extracted |
| RANGE high: output current change from 0.3 V to VDD-0.5 V, each output | at most 1 | 0.1274 | % | ss_cold | 0.1274 | 0.1274 | met | all four leaves extracted |
| From a RANGE edge while running, both ways, until every output is within 1% of its new value | at most 10 | 8.3266 | us | ss_cold | 6.702 | 8.3266 | met | all four leaves extracted |
| RANGE high: phase margin of the OTA loop at the trimmed codes | at least 60 | 74.743 | deg | ss_cold | 74.743 | 76.466 | met | all four leaves extracted |
| RANGE high: VDD current less the four outputs, after trim, 25 C, 1.8 V | at most 80 | 33.376 | uA | tt | 33.376 | 33.376 | met | all four leaves extracted |

`tc_untrimmed` (box TC at the default codes TC 16, MAG 32; reported, no
limit) at each corner of the same run: 83.4 ppm/°C at tt, **122.0 at
ss_cold** (the worst), 53.7 at ff_hot; signoff's "Worst" column names tt
only because the row has no limit. The model's yield at each corner: 100%
at tt (worst die 1.63%), 100% at ss_cold (1.69%), 99.5% at ff_hot (4.39%;
the five lost dies all trimmed to MAG 0, as at the low-resistor skew
corners below). The start-up row at each corner (ramps of 1 and 100 µs, EN,
and VBG 20 µs late; the transient's largest step 200 ns): 15.1 µs at tt,
19.2 at ss_cold, 19.1 at ff_hot; each output's peak current over those
cases 20.2–50.1, 22.3–39.3 and 20.2–58.7 µA. The codes the procedure chose:
TC 15 / MAG 32 at tt, 19 / 50 at ss_cold, 12 / 9 at ff_hot; the mismatch
samples' codes TC 14–16, MAG 30–33. With RANGE high each output gives
5.004–5.005 µA at tt, 5.057–5.058 at ss_cold and 4.987 at ff_hot, a
quarter of its RANGE-low current to four digits; the settling after a
RANGE edge, rising / falling, is 7.49 / 7.76 µs at tt, 6.70 / 8.33 at
ss_cold and 6.83 / 6.90 at ff_hot.

The planted faults of the same run, each a patch on a copy: `startup_tied_off`
(MSU3's gate on VSS) caught by the start-up row (no value from any of its six
runs); `ota_inputs_swapped` by the phase-margin row (no value); the layout
slip `rcomp_resegmented` by `iout_error` (5.59% at ss_cold, MAG clamped at
63); `tcdac_foot_long` by `model_yield`; `range_quarter_on_vcs` (IOUT3's
always-on quarter with its cascode on the switched net) by
`iout_low_error` (99.9999% at tt and ss_cold: IOUT3 gives nothing at RANGE
high). The three that change a drawn leaf patch its schematic and its
layout script alike and redraw it, so the extracted netlist that every
bench simulates carries them; the core's re-segmented rcomp changes the
layout alone, which LVS cannot see.

### The drawn macro (`signoff/macro.toml`)
The whole macro, drawn by `layout/iref.tcl` over the four leaves' GDS: the
same CI run printed `SIGNOFF PASS macro`. DRC zero (Magic's full rules and
the kit's KLayout deck), LVS of the flat layout against the whole
hierarchy's schematic (3489 devices and 20 ports match), its abstract
`build/lef/iref.lef` true of the layout (size, 20 pins on their own nets,
all metal under a PIN or OBS). Outline 621.58 × 534.65 µm, area
3.3233·10⁵ µm² (signoff's figure). Its locked row `macro_iout` (each output
after trim, 19.4–20.6 µA) on the macro extracted flat (capacitance only),
one die a corner trimmed by the production procedure: 20.017–20.019 µA at
tt (TC 15, MAG 32), 20.224–20.230 µA at ss_cold (19, 50), 19.947–19.949 µA
at ff_hot (12, 9): the same codes as the macro's benches with the leaves
extracted one by one, and the same currents to 0.001 µA.

Pins: the codes, EN, RANGE and VBG on the top edge (met5 pads 1.6 µm
square), the four outputs on the left edge (met3, 2 µm pitch, y 185.05 to
191.05 µm), VDD and VSS the whole met4 straps across the top (y
526.65–530.65 µm) and the bottom (y 2.0–6.0 µm), reachable from either
side; every position is in the datasheet's pin table, read from the LEF by
`docs/lef_pins.py`.

![The whole macro: magdac top left, bias bottom left, the core in the middle, tcdac right, the met5 trunks in the channels beside the core](docs/iref_layout.png)

### The drawn leaves
Each leaf has its own configuration of kind analog, its locked row on the
extracted cell at the three corners (loaded by its next stage), in the same
CI run; every one printed `SIGNOFF PASS`, with DRC zero in Magic and the
kit's KLayout deck and an LVS match:

| block | script | outline (µm) | area (µm²) | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| core (OTA, mirror with the range switch, rcomp) | `layout/core.tcl` | 214.00 × 504.65 | 1.0800·10⁵ | `core_phase_margin` ≥ 60° | 72.67° | 71.34° | 72.42° |
| bias | `layout/bias.tcl` | 179.56 × 66.82 | 11997 | `bias_startup` ≤ 50 µs | 5.68 µs | 6.06 µs | 10.6 µs |
| magdac | `layout/magdac.tcl` | 192.10 × 312.20 | 59974 | `magdac_step_max` ≤ 0.8% | 0.6997% | 0.6997% | 0.6996% |
| tcdac | `layout/tcdac.tcl` | 127.48 × 224.75 | 28650 | `tcdac_monotonic` ≥ 0 mV | 2.025 mV | 2.318 mV | 1.846 mV |

bias's configuration also plants `startup_tied_off` (MSU3's gate on VSS in
the schematic and the layout script alike): caught by `bias_startup` in the
same run (no value from any of its runs). The matching drawn in each leaf:
- core: the mirror's five units (pass and four outputs) common-centroid
  with dummies, the OTA's lvt pair ABBA/BAAB with dummies and its sinks and
  loads interdigitated, R1 and the shunt as one row of equal segments with
  the shunt in the middle and a dummy at each end.
- bias: the beta multiplier's eight K units in one row of 20/8 devices
  about MN1 with a dummy at each end, the PMOS mirror between two dummies,
  RBM in eight 1 × 25 µm segments with a dummy segment at each end.
- magdac: 2513 equal units in one array of 45 rows of 57, a dummy at each
  row end, running row by row (neighbouring codes in neighbouring units),
  a grounded strip between rows, the tree and VF's two MIM units beside it.
- tcdac: 455 equal units of 0.35 × 17 µm in 7 serpentine rows of 65 with a
  dummy at each row end, the 32 taps in neighbouring units of one row, the
  tap tree beside.

![The drawn core: OTA bottom left, rcomp beside it, the mirror array above, the met3 channel between](docs/core_layout.png)

![The drawn bias: the 20/8 row and RBM at the bottom, the PMOS row (left) and the small NMOS devices (right) above, the met3 trunks at the right edge, the port pads on the top edge](docs/bias_layout.png)

![The drawn magdac: the tree on the left, the tap channel, the string's array](docs/magdac_layout.png)

![The drawn tcdac: the string array on the right, the tap tree at the bottom left, the tap tracks between](docs/tcdac_layout.png)

Still open (`signoff/pending`, printed by CI; none is a row of the
specification that fails at its corners):
- `rcomp-triode`: rcomp's M1 is saturated in weak inversion, not in triode
  (three re-sizings recorded in `docs/attempts/rcomp-triode.md`);
- `tc-window-skew`: the TC window at sf with high resistors and fs with low
  ones has no room left at its ends (`docs/attempts/tc-window-skew.md`);
- `model-yield-skew`: the model's yield at sf and fs with low resistors is
  98.7% (`make model-skew`, `docs/runs/model-skew.md`; not sign-off corners);
- `ci-time`: CI takes 48.9 minutes against the specification's aim of 30
  (below);
- `enoff-second-state`: with EN low and the outputs at 0.3 V, a smaller
  gmin than ngspice's default found a second operating point that draws
  15.6 µA; which one is physical is not settled (`docs/failures.md`).

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up:

    make trim     # the main job: trims a simulated typical die, prints its codes and record
    make test     # the tests (installs the pinned Python packages, builds the netlists,
                  # draws and extracts the core)

and `bash .ci/run` runs the whole of CI (its last lines, one a configuration,
must read `SIGNOFF PASS`).

`.ci/run` runs `make test` (which draws and extracts the core), draws every
block (`make layout`: the four leaves, then the macro's top and its LEF) and
then `signoff run` on each of the six configurations in `signoff/`. The
whole of CI took **48.9 minutes** (2931 s) on 8 cores in the clean-clone run
of commit 72c1905 (2026-12-25), with all four leaves extracted in every
bench, **over the specification's aim of 30 minutes**: tests 50 s, the
macro's spec 1644 s and its five faults 862 s, the drawn macro's spec 176 s,
and the layouts with the other five configurations' checks about 200 s.
The low-power range added six rows to the macro's spec: 21 more operating
points a die in the trimmed bench's 33 dies, four sweeps, one loop a
corner, and the isupply transient, now 400 µs and run at all three corners;
and one fault (the run of commit 8dbb902, before the range: 42.3 minutes).
A second clean-clone run, of commit a8c09ae (only the README, the
datasheet, its plots and the pending list changed since 72c1905), printed
SIGNOFF PASS for all six and the same table to the last digit, and took
60.6 minutes (3634 s: the macro's spec 2178 s, its faults 976 s); the same
work took a quarter longer on this machine from one run to the next.
The item stands in `signoff/pending` as `ci-time`, its attempts in `docs/attempts/ci-time.md`. The cause: the extracted
strings carry about 11 000 coupling capacitors (magdac 9618), which fill the
circuit matrix, so each factorisation took ten times as long as with the
strings as schematics, and each operating point still needs about 670
Newton iterations of gmin stepping (`docs/failures.md`). What was done: the
die's operating points solve on the netlist without its capacitors (no
operating point changes; a trimmed die at tt 7 min 16 s to 3 min 26 s), the
compliance sweep too, and the startup transient's largest step is 200 ns
(about 10 to 4.2 minutes a transient). The `trimmed` bench's 33 dies (three
corners and 30 mismatch samples, each with its power-up transient on the
whole netlist) and the startup bench's six transients are most of what is
left. Earlier runs: e218830 (core extracted, the other leaves schematics)
25.2 minutes; a57ac0f 22.8; 45940e4 37.3 (its dies ran their power-up
transient in the die's session, since reverted); 39f93bb 23.6.

## Tools

- `signoff`, the project's sign-off command (`signoff help`): it runs the
  benches at the specification's corners and holds every figure to the
  locked limits. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what fails is on the pending list
  (`signoff/pending`), which CI prints.
- ngspice 45 and xschem 3.4 with the sky130A kit under `$PDK_ROOT`
  (`/opt/pdk`), Magic 8.3 (the drawing of every block, its DRC, extraction and the LEF), netgen
  (LVS), KLayout (the kit's DRC deck and the layout picture) and Icarus
  Verilog (`iverilog`, which reads the SystemVerilog view in the tests), as
  this kind of machine ships them.
- Python 3.11 with the packages of `requirements.txt` (pinned), GNU make.

## Make targets

| target | what it does |
|---|---|
| `make netlists` | netlists each xschem leaf cell to `build/spice/` |
| `make test` | the tests: trim procedure, figure code, the die, the model, generated schematics, the pin table's reader, the model's probes on the extracted core, and the SystemVerilog view `views/iref.sv` read by Icarus against `.subckt iref` and the LEF (draws every block and extracts the core first) |
| `make extract` | the core's extracted netlist, `build/extracted/core.spice` (`signoff extract`) |
| `make layout` | draws each block of `LAYOUTS` (the core, `layout/core.tcl`; bias, `layout/bias.tcl`; magdac, `layout/magdac.tcl`; tcdac, `layout/tcdac.tcl`; then the macro's top, `layout/iref.tcl`, over the four) in Magic, batch, each in an emptied `build/layout/BLOCK.d/` with its .mag files, copies its GDS to `build/layout/BLOCK.gds`, and the top's abstract to `build/lef/iref.lef` |
| `make trim` | production trim of a simulated typical die (`signoff sim … trim --corner tt`) |
| `make model` | the model at typical: `model_check` (its fit and its check against a trimmed transistor die) and `model_yield` (1000 sampled dies through the trim), each printing its figures |
| `make plots RUN="name"` | the datasheet's curves from the last `make signoff` run (`docs/plot_datasheet.py`, `docs/plot_tcsweep.py`; matplotlib from `docs/requirements.txt`) |
| `make signoff` | the whole sign-off of the six configurations in `signoff/` (bias, core, iref, macro, magdac, tcdac), one after another (about 40 minutes on 8 cores) |
| `make crossings` | each block's shortest bench at the corners and at the crossings of transistors against passives; writes `docs/runs/crossings.md` |
| `make m1region` | rcomp's M1: Vds, vdsat, Vgs, Vth and current at −40, 25 and 85 °C, at the trim code and codes 0 and 31, at five process corners (block bench, schematic); writes `docs/runs/m1-region.md` |
| `make model-skew` | the model's `model_yield` bench at sf and fs with the resistors at both extremes (outside CI); writes `docs/runs/model-skew.md` |
| `make trim-target` | the trim's target-slope option (`python3 -m trim … --target-slope PPM`) against the specification's procedure: the design's target from the model's fit at tt, then one transistor die and the model's 1000 dies at each sign-off corner trimmed both ways (outside CI); writes `docs/runs/trim-target.md` |
| `make integrator` | what an integrator reads (benches no row reads, so outside CI): PSRR, noise, EN-low currents, supply current at the three corners, output resistance, code-step settling, pin capacitance; writes `docs/runs/integrator.md`, `docs/psrr.png`, `docs/noise.png` |
| `make clean` | removes `build/` |

## Ports

`iref VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 IOUT0 IOUT1 IOUT2 IOUT3`

| port | level | note | in the layout (`build/lef/iref.lef`) |
|---|---|---|---|
| VDD, VSS | 1.62–1.98 V | one supply | met4 straps 4 µm wide across the top (VDD) and the bottom (VSS), from the left edge to the right |
| VBG | 1.2 V | the chip bandgap, 5 kΩ output resistance | top edge, met5 |
| EN | CMOS | high = on; low = every branch off, outputs off, strings cut at their feet | top edge, met5 |
| RANGE | CMOS, static | low (default) = 20 µA an output; high = 5 µA an output with the same trim codes: three of each output's four quarter units cut at their cascodes, the mirror gate and the loop unchanged | top edge, met5, beside EN |
| TC4..0 | static | default 16; a higher code makes the current's TC larger | top edge, met5, right |
| MAG5..0 | static | default 32; a higher code gives more current | top edge, met5, left |
| IOUT0..3 | 0.3 V .. VDD − 0.5 V | 20 µA sourced each; the tester reads IOUT0 | left edge, met3, 2 µm pitch |

Positions of every pin: the datasheet's "Layout (the whole macro)".

## Repository

`xschem/` leaf cells (`gen_dac.py` types out the two DAC schematics) ·
`spice/core.spice` the hand-written core (ota, mirror, rcomp) and
`spice/iref.spice` the hand-written top · `layout/` the Magic Tcl
scripts of the drawn blocks (`core.tcl`, with its parts `ota.tcl`,
`rcomp.tcl`, `mirror.tcl`; `bias.tcl`; `magdac.tcl`; `tcdac.tcl`, its
string's sizes read from `xschem/gen_dac.py`; `iref.tcl`, the macro's top) ·
`benches/` fixture, consumer models, the command benches, the core's loop
deck and the leaves' decks (bias's start-up, the strings' steps); `benches/blocks/` block benches outside CI (`make crossings`, `make m1region`, `make model-skew`, `make integrator`) · `views/` the macro's SystemVerilog blackbox for chip-level netlists and its check · `trim/`
the production trim procedure · `model/` the error and noise model (node
equations, their fit from the signed-off netlist, sampled dies, noise) ·
`signoff/` the locked limits, the
configurations (`iref.toml` the macro with its leaves extracted one by
one; `macro.toml` the drawn macro extracted flat; `core.toml`, `bias.toml`,
`magdac.toml` and `tcdac.toml` the drawn leaves) and the
pending list · `tests/` · `docs/` review table, failures, attempts at
figures still missed, runs, datasheet and its pictures with their scripts
(`plot_layout.py` the layout pictures, `lef_pins.py` the pin table).
