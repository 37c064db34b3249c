# scout-iref

scout-iref is a trimmed 20 µA current reference macro for SKY130 (1.8 V
devices), for the LNA, mixer and VCO biases of a radio transceiver: each of
its four cascoded PMOS outputs is to hold 20 µA within ±3% from −40 to 85 °C
and 1.62 to 1.98 V after a two-temperature production trim. It forces a tap
of the chip's 1.2 V bandgap across a resistor built to cancel its own
temperature coefficient: res_high_po (positive TC in this kit) in series with
an nfet_01v8 in triode below its zero-TC gate voltage (negative TC), shunted
by res_high_po, its gate following part of its drain through the TC string's
foot. A 6-bit magnitude code and a 5-bit TC code select taps of two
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

From `bash .ci/run` in a clean clone of commit 7c19cfa with `../shared` beside it (2026-12-24, 8 cores; clean-clone runs of f5b11fb and 66fc61c gave the same table): `signoff run signoff/iref.toml`, last line `SIGNOFF OPEN` (what fails is on the pending list: the model rows). Every figure is from the **schematic**: the xschem leaf cells in ngspice at the three sign-off corners and a 30-sample fixed-seed mismatch run at tt, each die trimmed by the production procedure first. Nothing is from an extracted layout or from the model. "Worst" is the worst value over the corners (and samples, for the _mc rows); the table is signoff's own (`build/signoff/iref/spec/table.md`), with the row names added.

| row | what | limit | worst | unit | where | status |
|---|---|---|---|---|---|---|
| `iout_tt` | Each output after trim, tt, 25 C, 1.8 V | at least 19.4, at most 20.6 | 20.02 | uA | tt | met on the schematic |
| `iout_corner` | Each output after trim, at the corner's own supply and temperature | at least 19.4, at most 20.6 | 20.229 | uA | ss_cold | met on the schematic |
| `iout_error` | After trim, worst \|Iout/20 uA - 1\| over -40..85 C and 1.62..1.98 V | at most 3 | 1.1434 | % | ss_cold | met on the schematic |
| `iout_error_mc` | As iout_error, every sample of the fixed-seed mismatch run | at most 3 | 1.4915 | % | tt sample 30 | met on the schematic |
| `tc_trimmed` | After trim, box TC over -40..85 C, worst output and supply | at most 150 | 91.737 | ppm/C | tt | met on the schematic |
| `tc_trimmed_mc` | As tc_trimmed, every sample of the fixed-seed mismatch run | at most 150 | 94.075 | ppm/C | tt sample 25 | met on the schematic |
| `tc_untrimmed` | Box TC at the default codes, before trim (reported) | no limit | 84.834 | ppm/C | tt | measured on the schematic (stretch) |
| `tc_trimmed_stretch` | Stretch: box TC after trim at typical | at most 100 | 91.737 | ppm/C | tt | met on the schematic (stretch) |
| `line_regulation` | After trim, \|dI/I\| per volt from 1.62 to 1.98 V, worst output and temperature | at most 1 | 0.10378 | %/V | ss_cold | met on the schematic |
| `line_regulation_stretch` | Stretch: line regulation | at most 0.3 | 0.10378 | %/V | ss_cold | met on the schematic (stretch) |
| `compliance` | Output current change from 0.3 V to VDD-0.5 V, each output | at most 1 | 0.11174 | % | ss_cold | met on the schematic |
| `mag_step_max` | Largest magnitude-code step, relative to the current | at most 0.8 | 0.70825 | % | tt | met on the schematic |
| `mag_monotonic` | Smallest magnitude-code step (monotonic above 0) | at least 0 | 0.58957 | % | tt | met on the schematic |
| `mag_tc_shift` | End-point TC change between magnitude codes 0 and 63, TC code held | at most 30 | 14.641 | ppm/C | tt | met on the schematic |
| `tc_monotonic` | Smallest rise of the 25..85 C TC from one TC code to the next | at least 0 | 8.7365 | ppm/C | ss_cold | met on the schematic |
| `supply_current` | VDD current less the four outputs, after trim, 25 C, 1.8 V | at most 80 | 33.961 | uA | tt | met on the schematic |
| `phase_margin` | Phase margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 60 | 71.172 | deg | ss_cold | met on the schematic |
| `gain_margin` | Gain margin of the OTA loop, at the trimmed codes and both magnitude-code ends | at least 10 | 18.64 | dB | ss_cold | met on the schematic |
| `startup` | From the end of a supply ramp, and from enable, until every output is within 1% of its final value | at most 50 | 18.737 | us | ff_hot tramp=100u | met on the schematic |
| `model_yield` | Model: share of 1000 sampled dies within 20 uA +-3% after the trim procedure | at least 99 | – | % | – | not built yet (pending: the model) |
| `model_agreement` | Model against transistors: trimmed current, worst point of the grid | at most 0.5 | – | % | – | not built yet (pending: the model) |

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up:

    make trim     # the main job: trims a simulated typical die, prints its codes and record
    make test     # the tests (installs the pinned Python packages, builds the netlists)

`.ci/run` runs `make test` and then `signoff run` on each configuration in
`signoff/`. The whole of CI took 29 minutes on 8 cores in a clean-clone run
of commit 66fc61c (within the specification's aim of 30 minutes; the same
table as above). It scales with the number of cores: the `trimmed` bench's 33 dies
(three corners and 30 mismatch samples) are most of it.

## Tools

- `signoff`, the project's sign-off command (`signoff help`): it runs the
  benches at the specification's corners and holds every figure to the
  locked limits. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what fails is on the pending list
  (`signoff/pending`), which CI prints.
- ngspice 45 and xschem 3.4 with the sky130A kit under `$PDK_ROOT`
  (`/opt/pdk`), as this kind of machine ships them.
- Python 3.11 with the packages of `requirements.txt` (pinned), GNU make.

## Make targets

| target | what it does |
|---|---|
| `make netlists` | netlists each xschem leaf cell to `build/spice/` |
| `make test` | the tests: trim procedure, figure code, generated schematics |
| `make trim` | production trim of a simulated typical die (`signoff sim … trim --corner tt`) |
| `make signoff` | the whole sign-off, `signoff run signoff/iref.toml` (minutes) |
| `make crossings` | each block's shortest bench at the corners and at the crossings of transistors against passives; writes `docs/runs/crossings.md` |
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
`spice/iref.spice` the hand-written top · `benches/` fixture, consumer models
and the command benches · `trim/` the production trim procedure · `signoff/`
the locked limits, the configuration and the pending list · `tests/` ·
`docs/` review table, failures, datasheet.
