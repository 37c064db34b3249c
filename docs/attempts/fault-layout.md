# The layout fault: attempts

What is asked: a slip in the core's layout script that only the extracted
simulation sees (LVS still matches), caught by the shortest row that sees it,
in a direction the trim cannot absorb (design review S5). Pending key:
`fault-layout`.

The planted layout fault is now `rcomp_resegmented` (see the last section):
the premise of the first three attempts below, that a slip LVS passes can
change only capacitance, was wrong.

What the sign-off can see of a layout. `signoff run signoff/core.toml`
extracts capacitance only (the style of this project); its LVS (signoff
1.6c: Magic and netgen) compares every device's kind, terminals and size
within 1% after parallel devices and series resistors are merged, and drops
a device only when all its terminals are on one net. So a slip that LVS
passes can change only capacitance, or a size by under 1%.

How much capacitance the rows need. The core's loop is the most sensitive
row to capacitance (`core_phase_margin`, at least 60°; 72.6° at tt on the
extracted core, commit of this record). Its sensitivity was measured by
adding 1 pF in a copy of `benches/core_loop.sp` at tt (signoff sim,
extracted core, MAG 32/0/63, worst of the three):

| 1 pF between | core_loop pm_deg |
|---|---|
| none (the drawn core) | 72.58 |
| TOP and VF (the OTA's two inputs) | 69.64 |
| TOP and VQ | 70.56 |
| G and X1 (the OTA's load node) | 70.93 |
| TOP and ground | 70.97 |
| G and TOP | 71.43 |
| F2 (folding node) and ground | 71.81 |
| G and F1, G and F2 | 71.88, 71.90 |
| VQ and ground | 72.21 |
| G and VQ, G and MID | 72.54, 72.61 |
| G and VF | 73.91 (better) |

At most 3° a pF: the row fails only with 4 pF or more between TOP and VF, or
about 8 pF more on TOP. Metal over this core gives some 0.01–0.09 fF/µm²;
the core is 1.07·10⁵ µm² in all.

## Attempt 1: a met3 plate over the mirror array, tied to TOP
`layout/core.tcl` copy: a met3 plate from x = 2 to 200 µm over the whole
mirror (3.0·10⁴ µm² over the gates), joined to TOP's pad. DRC zero, LVS
match (`signoff run signoff/core.toml --only drc,lvs,pex`). Extracted: G to
TOP 564 fF, TOP to VDD 710 fF, each output drain 13–15 fF. core_loop at tt:
69.88° (from 72.58°). Not caught; a plate this size is already larger than
any slip of the script would draw.

## Attempt 2: two mirror dummies with their gates on TOP
`layout/mirror.tcl` copy: the left dummy fingers of rows 0 and 1 (70/14 µm)
with their gate contacts on top, strapped on met2 to the TOP riser; source,
drain and body stay on VDD. DRC zero. LVS fails: "pfet_01v8: 20 in the
layout, 19 in the schematic" (the two dummies are one more device, since not
all their terminals are on one net). A run of the same netlist through the
loop bench (the fault was extracted by `signoff sim`, which does not judge
LVS) gave 54.8–56.5° at tt (that run also had 0.1 pF added between G
and TOP). Caught by LVS, not by a simulation: not the
fault asked for.

## Attempt 3: the shunt drawn longer
`layout/core.tcl` copy: `rcomp_draw 8 2 6.5 8.0 10 9` (the two shunt
segments 8 µm instead of 6.5). LVS fails: "xrc/XRSH_0 is res_high_po W=1
L=13 in the schematic and W=1 L=16 in the layout". This sign-off compares a
resistor's merged length, so the premise of design review S3 ("LVS ignores
resistor bodies") does not hold here, and a longer shunt is caught by LVS.

## Also tried in simulation
Dummies that LVS would drop (gate, source and drain on TOP, body on VDD;
70/14 µm, added to a copy of the loop bench at tt): four give 64.9–67.2°,
eight (every dummy finger of the mirror) 58.1–61.7°. Rewiring all eight
dummies of the array onto TOP is no slip of one line, and still leaves the
row met at MAG 0.

## Where this stood after three attempts (superseded below)
No slip that LVS passes moves a row past its limit: the loop keeps 11.2° of
room at its worst corner (71.2° at ss_cold, 72.4° at ff_hot, 72.6° at tt:
`make crossings`, docs/runs/crossings.md) and capacitance costs it at most
3° a pF. The fault stays pending
(`fault-layout`), with this record. The OTA-input fault of the phase-margin
row is planted in the layout and the schematic alike
(`tests/faults/ota_inputs_swapped.patch`), so the drawn core's loop is
covered by a planted fault that the extracted simulation catches.

## The premise corrected: a re-segmented resistor (the planted fault)
The first paragraph's reading of LVS left out one thing: series
res_high_po devices are merged and compared by their total length only, so
the number of segments is not compared. In the kit's model
(`sky130_fd_pr__res_high_po.model.spice` under `$PDK_ROOT/sky130A/libs.ref`)
each res_high_po device is a body of about 317 Ohm a square plus one head
element of its own, `rhead` about 299 Ohm at w = 1 um (tc1 -430 ppm/C,
tc2 12 ppm/C^2). Drawing the same lengths in more segments adds one head a
segment to the extracted core, which LVS does not see (design review, third
stage, T6).

`tests/faults/rcomp_resegmented.patch` changes the core's rcomp call to
`rcomp_draw 16 4 3.25 3.25 10 9` (R1 in 16 and the shunt in 4 segments of
3.25 um, in place of 8 and 2 of 6.5 um): R1 gains 8 heads, about 2.4 kOhm.
Runs on a copy of commit a2ee902 with the patch applied, after
`make netlists layout`:
- `signoff run signoff/core.toml --only drc,lvs`: DRC 1 of 1 and LVS 1 of 1
  passed (area 1.0671e5 um^2, as drawn).
- `signoff sim signoff/iref.toml trimmed --corner ss_cold --samples 0`
  (core extracted, capacitance only; bias, magdac and tcdac schematic): TC
  code 12, MAG code 63 (the top of its range), IOUT 19.082..19.086 uA,
  error 5.58% (row: at most 3), box TC 84.8 ppm/C. Rows iout_tt,
  iout_corner and iout_error missed; the rest met.
The fault's entry in `signoff/iref.toml` expects `spec:iout_error` to fail.
The slip lowers the current beyond the magnitude code's +20% at the slow
corner with high resistors, so the trim cannot absorb it (a slip the other
way, fewer and longer segments, was not run). The pending row
`fault-layout` is removed.
