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

RESULTS_TABLE

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up:

    make trim     # the main job: trims a simulated typical die, prints its codes and record
    make test     # the tests (installs the pinned Python packages, builds the netlists)

`.ci/run` runs `make test` and then `signoff run` on each configuration in
`signoff/`.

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
