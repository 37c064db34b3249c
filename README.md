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
The clean-clone CI run of commit e218830 (2026-12-25, 8 cores, 25.2
minutes): last line `SIGNOFF PASS iref` (spec 18 of 18, faults 4 of 4:
`ota_inputs_swapped`, `startup_tied_off`, `tcdac_foot_long`,
`rcomp_resegmented`). Every transistor row runs with the **core extracted**
(ota, mirror and rcomp drawn by `layout/core.tcl`, Magic's extraction,
capacitance only) and bias, magdac and tcdac as **schematics** (the xschem
leaf cells; they are not drawn yet), at the three sign-off corners and, for
the mismatch rows, in a 30-sample fixed-seed mismatch run at tt, each die
trimmed by the production procedure first. The two model rows come from the
**model** (`model/`), its parameters fitted on that same netlist at each
corner. The table below is signoff's own (`build/signoff/iref/spec/table.md`
of that run), pasted as it is, with one column added: what each row ran on.
Its status column says "met on the schematic" for every row because three of
the four leaf cells have no layout; the core in each of those runs is the
extracted one.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run on |
|---|---|---|---|---|---|---|---|---|
| Each output after trim, tt, 25 C, 1.8 V | at least 19.4, at most 20.6 | 20.019 | uA | tt | 20.017 | 20.019 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Each output after trim, at the corner's own supply and temperature | at least 19.4, at most 20.6 | 20.23 | uA | ss_cold | 19.948 | 20.23 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| After trim, worst \|Iout/20 uA - 1\| over -40..85 C and 1.62..1.98 V | at most 3 | 1.1521 | % | ss_cold | 0.80414 | 1.1521 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| As iout_error, every sample of the fixed-seed mismatch run | at most 3 | 1.4555 | % | tt sample 10 | 0.68368 | 1.4555 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| After trim, box TC over -40..85 C, worst output and supply | at most 150 | 91.802 | ppm/C | tt | 86.75 | 91.802 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| As tc_trimmed, every sample of the fixed-seed mismatch run | at most 150 | 95.585 | ppm/C | tt sample 6 | 84.982 | 95.585 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Box TC at the default codes, before trim (reported) | no limit | 83.489 | ppm/C | tt | 53.69 | 122.07 | measured on the schematic (stretch) | core extracted; bias, magdac, tcdac schematic |
| Stretch: box TC after trim at typical | at most 100 | 91.802 | ppm/C | tt | 91.802 | 91.802 | met on the schematic (stretch) | core extracted; bias, magdac, tcdac schematic |
| After trim, \|dI/I\| per volt from 1.62 to 1.98 V, worst output and temperature | at most 1 | 0.10397 | %/V | ss_cold | 0.040012 | 0.10397 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Stretch: line regulation | at most 0.3 | 0.10397 | %/V | ss_cold | 0.040012 | 0.10397 | met on the schematic (stretch) | core extracted; bias, magdac, tcdac schematic |
| Output current change from 0.3 V to VDD-0.5 V, each output | at most 1 | 0.11515 | % | ss_cold | 0.11515 | 0.11515 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Largest magnitude-code step, relative to the current | at most 0.8 | 0.70826 | % | tt | 0.70826 | 0.70826 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Smallest magnitude-code step (monotonic above 0) | at least 0 | 0.58957 | % | tt | 0.58957 | 0.58957 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| End-point TC change between magnitude codes 0 and 63, TC code held | at most 30 | 14.648 | ppm/C | tt | 14.648 | 14.648 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Smallest rise of the 25..85 C TC from one TC code to the next | at least 0 | 9.4902 | ppm/C | ff_hot | 9.4902 | 10.984 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| VDD current less the four outputs, after trim, 25 C, 1.8 V | at most 80 | 33.96 | uA | tt | 33.96 | 33.96 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Phase margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 60 | 71.267 | deg | ss_cold | 71.267 | 73.072 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Gain margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 10 | 18.351 | dB | ss_cold | 18.351 | 21.584 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| From VDD reaching 1.62 V on a supply ramp, and from enable, until every output is within 1% of its final value | at most 50 | 18.443 | us | ff_hot tramp=100u | 0 | 18.443 | met on the schematic | core extracted; bias, magdac, tcdac schematic |
| Model: share of 1000 sampled dies within 20 uA +-3% after the trim procedure | at least 99 | 99.5 | % | ff_hot | 99.5 | 100 | met on the schematic | model, fitted on the core extracted (bias, magdac, tcdac schematic) |
| Model against transistors: trimmed current, worst point of the grid | at most 0.5 | 0.015424 | % | tt | 0.015424 | 0.015424 | met on the schematic | model, fitted on the core extracted (bias, magdac, tcdac schematic) |

`tc_untrimmed` (box TC at the default codes TC 16, MAG 32; reported, no
limit) at each corner of the same run: 83.5 ppm/°C at tt, **122.1 at
ss_cold** (the worst), 53.7 at ff_hot; signoff's "Worst" column names tt
only because the row has no limit. The model's yield at each corner: 100%
at tt (worst die 1.78%), 100% at ss_cold (1.75%), 99.5% at ff_hot (4.46%;
the five lost dies all trimmed to MAG 0, as at the low-resistor skew
corners below). The
start-up row at each corner (ramps of 1 and 100 µs, EN, and VBG 20 µs
late): 13.5 µs at tt, 17.4 at ss_cold, 18.4 at ff_hot; each output's peak
current over those cases 20.2–49.5, 22.0–39.8 and 20.2–58.8 µA.

### The drawn core (`signoff/core.toml`)
`signoff run signoff/core.toml` in the same clean-clone CI run: `SIGNOFF
PASS core`. DRC zero (Magic's full rules and the kit's KLayout deck), LVS
match (netgen: 51 devices and 16 ports after merging), area
1.0671·10⁵ µm², 137 devices in the extracted netlist, one a finger, none
with m=. Its one locked row, `core_phase_margin` (at least 60°), on the
extracted core with VF fed through magdac and its two MIM units, VQ through
tcdac and the biases from bias (schematic fixtures of the deck): 72.58° at
tt, 71.21° at ss_cold, 72.36° at ff_hot (worst of MAG 32, 0 and 63).

![The drawn core: OTA bottom left, rcomp beside it, the mirror array above, the met3 channel between](docs/core_layout.png)

### The drawn magdac (`signoff/magdac.toml`)
The magnitude string, its tree, code inverters, foot switch and VF's two MIM
units, drawn by `layout/magdac.tcl`: the string as one array of 45 rows of
57 equal units with a dummy at each row end, running row by row so that
neighbouring codes sit in neighbouring units; the tree beside it. DRC zero
(Magic and the kit's KLayout deck), LVS match, 191.9 × 312.2 µm. Its locked
row `magdac_step_max` (at most 0.8%) on the extracted cell, VBG behind
5 kΩ and the OTA's input device on VF (`signoff sim signoff/magdac.toml
magdac_steps --corner C`, commit 734686e): 0.6997% at tt and ss_cold,
0.6996% at ff_hot; smallest step 0.5856%. Since that commit every bench of
`signoff/iref.toml` simulates magdac extracted too; the figures in the table
above are from e218830, with magdac as a schematic (figures with it
extracted: `docs/datasheet.md`, "Layout (drawn magdac)").

![The drawn magdac: the tree on the left, the tap channel, the string's array](docs/magdac_layout.png)

### The drawn tcdac (`signoff/tcdac.toml`)
From commit 2af15b2 on, tcdac is drawn (`layout/tcdac.tcl`) and every macro
bench simulates it extracted (capacitance only), beside the extracted core;
the table above is from the CI run before it. `signoff run
signoff/tcdac.toml` on that commit: `SIGNOFF PASS tcdac`. DRC zero (Magic's
full rules and the kit's KLayout deck), LVS match, 469 res_high_po units
(455 and 14 dummies) and 135 transistors in the extracted netlist. From
commit 65ad6d8 on, its ports are met3 pads 1.6 µm along its outline, as the
macro's top finds them: MID, VQ, VSS, VDD and EN on the left edge, TC0..TC4
and VBG on the top edge (positions in the datasheet's Layout section); the
outline is 127.48 × 224.75 µm (2.865·10⁴ µm²). `signoff run
signoff/tcdac.toml` on 65ad6d8: `SIGNOFF PASS tcdac`, DRC zero, LVS 590
devices and 11 ports match, `tcdac_monotonic` 2.025, 2.318 and 1.846 mV at
tt, ss_cold and ff_hot, as before; `signoff sim signoff/iref.toml trimmed
--corner tt --samples 0` with it extracted: TC 15, MAG 32, 20.017–20.019 µA,
1.139%, box TC 91.83 ppm/°C, the same as on d669388. The string's 455 units of 0.35 × 17 µm
are painted alike, one direction, in 7 serpentine rows of 65 with a dummy at
each row end, taps 0..31 in neighbouring units of the third row; the tap
tree, code inverters and foot switch beside it. Its locked row,
`tcdac_monotonic` (smallest rise of VQ from one TC code to the next, at
least 0), on the extracted tcdac with its foot on rcomp's MID and TOP held at
VF from magdac at MAG 32 (`benches/tcdac_steps.sp`): 2.025 mV at tt, 2.318 at
ss_cold, 1.846 at ff_hot. With tcdac extracted in the macro (`signoff sim
signoff/iref.toml trimmed --corner tt --samples 0` and `… tcsweep --corner
tt --samples 0`, commit d669388): TC 15, MAG 32, IOUT 20.017–20.019 µA,
iout_error 1.139%, box TC 91.83 ppm/°C, tc_untrimmed 83.51 ppm/°C;
tc_monotonic 10.983 ppm/°C, TC −195.7..+214.8 ppm/°C; `trimmed` at
ss_cold: TC 19, MAG 50, 20.225–20.230 µA, 1.152%, box 86.77 ppm/°C; at
ff_hot: TC 12, MAG 9, 19.948–19.949 µA, 0.804%, box 91.75 ppm/°C. Each
agrees with the CI run's (tcdac schematic) to the digits that this README
and the datasheet print of it: the same codes, currents within 0.001 µA,
TCs within 0.03 ppm/°C where two decimals are printed.

![The drawn tcdac: the string array on the right, the tap tree at the bottom left, the tap tracks between](docs/tcdac_layout.png)

### The drawn bias (`signoff/bias.toml`)
Drawn after that CI run by `layout/bias.tcl`; `signoff run
signoff/bias.toml` on commit 0d86205: `SIGNOFF PASS bias`. DRC zero
(Magic's full rules and the kit's KLayout deck), LVS match, area 11997 µm²
(bounding box 179.6 × 66.8 µm, x 2.63 to 182.185 and y 1.4 to 68.215 µm from
the cell's origin), 45 devices in the extracted netlist (the 39 of the
schematic and six shorted dummies). Its eight ports are met3 pads of
1.6 × 1.6 µm on the top edge, their upper side on the bounding box (the
macro's port convention), centres at x = 7.5 (VDD), 147.785 (EN), 152.785
(ENB), 157.785 (VSS), 162.785 (VBP), 167.785 (VBN), 172.785 (VCN) and
177.785 µm (VCP); no met4 or met5 in the cell. The beta multiplier's eight K units
sit in one row of 20/8 devices symmetrically about MN1, with MN3, MSU2 and
MNC1 beside them and a dummy at each end; the PMOS mirror MP2, MP1, MP3
between two dummies; RBM in eight series segments of 1 × 25 µm with a dummy
segment at each end, in a ring of its own. The schematic holds the same
eight segments, so that it simulates as the extracted cell does: each
segment carries the kit's head element (about 299 Ω), so the bias current
is 4.2% lower than with RBM as one piece (1.151 to 1.103 µA at tt, 25 °C,
schematic; 1.102 µA extracted). Its one locked row, `bias_startup` (at most
50 µs), on the extracted cell loaded by the core's bias inputs
(`benches/bias_start.sp`): 5.7 µs at tt, 6.0 at ss_cold, 10.6 at ff_hot
(worst of ramps of 1 and 100 µs and of EN); the planted fault
`startup_tied_off` prints no value there, so the row fails.

![The drawn bias: the 20/8 row and RBM at the bottom, the PMOS row (left) and the small NMOS devices (right) above, the met3 trunks at the right edge, the port pads on the top edge](docs/bias_layout.png)

Still open (`signoff/pending`, printed by CI; none is a row of the
specification that fails at its corners):
- `rcomp-triode`: rcomp's M1 is saturated in weak inversion, not in triode
  (three re-sizings recorded in `docs/attempts/rcomp-triode.md`);
- `tc-window-skew`: the TC window at sf with high resistors and fs with low
  ones has no room left at its ends (`docs/attempts/tc-window-skew.md`);
- `model-yield-skew`: the model's yield at sf and fs with low resistors is
  98.7% (`make model-skew`, `docs/runs/model-skew.md`; not sign-off corners);
- `macro-drawn`: the macro's top is not drawn yet; its locked row waits
  for its layout.

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up:

    make trim     # the main job: trims a simulated typical die, prints its codes and record
    make test     # the tests (installs the pinned Python packages, builds the netlists,
                  # draws and extracts the core)

`.ci/run` runs `make test` (which draws and extracts the core), draws the
drawn blocks (`make layout`: the core and tcdac) and then `signoff run` on each configuration in
`signoff/`. The whole of CI took 25.2 minutes (1513 s) on 8 cores in the
clean-clone run of commit e218830 (2026-12-25), with the core extracted in
every bench and the model's benches, within the specification's aim of 30
minutes (tests 50 s, core sign-off 35 s for its spec, macro spec 1028 s,
macro faults 389 s for four faults). The run of commit a57ac0f, with three
faults and the model fitted on the compared die, took 22.8 minutes; that of 45940e4, whose dies ran their power-up transient
in the die's session (since reverted, `docs/failures.md`), took 37.3
minutes (2236 s); that of 39f93bb, before the model's benches, 23.6. It
scales with the number of cores: the `trimmed` bench's 33 dies (three
corners and 30 mismatch samples) are most of it; a die's netlist takes
about 40 s to parse, and each operating point 1.5–3 s.

## Tools

- `signoff`, the project's sign-off command (`signoff help`): it runs the
  benches at the specification's corners and holds every figure to the
  locked limits. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what fails is on the pending list
  (`signoff/pending`), which CI prints.
- ngspice 45 and xschem 3.4 with the sky130A kit under `$PDK_ROOT`
  (`/opt/pdk`), Magic 8.3 (the core's drawing, DRC and extraction), netgen
  (LVS) and KLayout (the kit's DRC deck and the layout picture), as this
  kind of machine ships them.
- Python 3.11 with the packages of `requirements.txt` (pinned), GNU make.

## Make targets

| target | what it does |
|---|---|
| `make netlists` | netlists each xschem leaf cell to `build/spice/` |
| `make test` | the tests: trim procedure, figure code, the model, generated schematics, and the model's probes on the extracted core (draws and extracts the core first) |
| `make extract` | the core's extracted netlist, `build/extracted/core.spice` (`signoff extract`) |
| `make layout` | draws each block of `LAYOUTS` (the core, `layout/core.tcl`; bias, `layout/bias.tcl`; magdac, `layout/magdac.tcl`; tcdac, `layout/tcdac.tcl`; then the macro's top, `layout/iref.tcl`, over the four) in Magic, batch, each in an emptied `build/layout/BLOCK.d/` with its .mag files, copies its GDS to `build/layout/BLOCK.gds`, and the top's abstract to `build/lef/iref.lef` |
| `make trim` | production trim of a simulated typical die (`signoff sim … trim --corner tt`) |
| `make model` | the model at typical: `model_check` (its fit and its check against a trimmed transistor die) and `model_yield` (1000 sampled dies through the trim), each printing its figures |
| `make plots RUN="name"` | the datasheet's curves from the last `make signoff` run (`docs/plot_datasheet.py`, `docs/plot_tcsweep.py`; matplotlib from `docs/requirements.txt`) |
| `make signoff` | the whole sign-off of the six configurations in `signoff/` (bias, core, iref, macro, magdac, tcdac), one after another (about half an hour) |
| `make crossings` | each block's shortest bench at the corners and at the crossings of transistors against passives; writes `docs/runs/crossings.md` |
| `make m1region` | rcomp's M1: Vds, vdsat, Vgs, Vth and current at −40, 25 and 85 °C, at the trim code and codes 0 and 31, at five process corners (block bench, schematic); writes `docs/runs/m1-region.md` |
| `make model-skew` | the model's `model_yield` bench at sf and fs with the resistors at both extremes (outside CI); writes `docs/runs/model-skew.md` |
| `make clean` | removes `build/` |

## Ports

`iref VDD VSS VBG EN TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 IOUT0 IOUT1 IOUT2 IOUT3`

| port | level | note |
|---|---|---|
| VDD, VSS | 1.62–1.98 V | one supply |
| VBG | 1.2 V | the chip bandgap, 5 kΩ output resistance |
| EN | CMOS | high = on; low = every branch off, outputs off, strings cut at their feet |
| TC4..0 | static | default 16; a higher code makes the current's TC larger |
| MAG5..0 | static | default 32; a higher code gives more current |
| IOUT0..3 | 0.3 V .. VDD − 0.5 V | 20 µA sourced each; the tester reads IOUT0 |

## Repository

`xschem/` leaf cells (`gen_dac.py` types out the two DAC schematics) ·
`spice/core.spice` the hand-written core (ota, mirror, rcomp) and
`spice/iref.spice` the hand-written top · `layout/` the Magic Tcl
scripts of the drawn blocks (`core.tcl`, with its parts `ota.tcl`,
`rcomp.tcl`, `mirror.tcl`; `bias.tcl`; `magdac.tcl`; `tcdac.tcl`, its
string's sizes read from `xschem/gen_dac.py`) ·
`benches/` fixture, consumer models, the command benches, the core's loop
deck and the leaves' decks (bias's start-up, the strings' steps); `benches/blocks/` block benches outside CI (`make crossings`, `make m1region`, `make model-skew`) · `trim/`
the production trim procedure · `model/` the error and noise model (node
equations, their fit from the signed-off netlist, sampled dies, noise) ·
`signoff/` the locked limits, the
configurations (`iref.toml` the macro; `core.toml`, `bias.toml`,
`magdac.toml` and `tcdac.toml` the drawn leaves) and the
pending list · `tests/` · `docs/` review table, failures, attempts at
figures still missed, runs, datasheet and its pictures with their scripts.
