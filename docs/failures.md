# Design failures

Each failure met while designing, with its cause and fix. Unless a note
says otherwise, its figures are from ngspice runs of the schematics (block
benches in `benches/blocks/` or the macro's benches). Five notes come from
the drawn core: the stale Magic cell, the latch-up taps, the select
implants, the core_loop configuration and the OTA-input fault's patch; what
they found came from Magic's DRC, netgen's LVS and sign-off runs on the core
extracted from its layout (capacitance only). The model's notes come from its
fit decks, which run on that extracted core. The notes on the bias, magdac,
tcdac and top layouts come from Magic's DRC, LVS and sign-off runs of those
drawn blocks; the simulation notes say which run they timed.

## magdac: 4–6 units a step cannot span ±20%
Cause: with whole units a step and steps of 0.55–0.70%, rounding caps the
ratio of the top tap to the bottom tap over 63 steps at 1.488; ±20% about
0.5 V needs 1.5. Fix: 5 to 8 units a step on a geometric law (ratio 1.505):
2513 unit segments of W/L 1/1 µm, ends included (the design review's R8).
Cost: the string takes about 3 s to parse in ngspice.

## rcomp: first sizing left the magnitude code's TC shift at 45–59 ppm/°C
Cause: a 3-unit shunt and a W/L 40/1 triode device put the drain node at
0.13 V, where the device was saturated (Vds 0.13 V against Vdsat
0.03–0.06 V), and the gate's a·Vmid term scaled with VF. Fix: a 2-unit
shunt and W/L 90/1, which brought the shift to 9–18 ppm/°C (`tcwin` block
bench, five corners).

## tcdac: first TC window ran into the peak at the crossing corner
Cause: the zero crossings of the 25..85 °C TC spread about 48 mV of gate
voltage over the five corners; with 319 string units, fast transistors with
high resistors (ff_highres_hot) had the TC peak at code 32 and the zero at
code 3.3. Fix: re-centre the window.

## tcdac: second window still held the peak at the crossing corner
Cause: with 425 units the ff_highres_hot peak fell at code 30, inside the
window (smallest step −0.6 ppm/°C). Fix: 550 units and a finer code (about
2 mV of gate voltage a code), which puts the peak 9 codes above code 31 at
that corner.

## The simulated die: one ngspice run a reading was too slow
Cause: the macro's netlist (2800 res_high_po instances, each with two
resistors, their own models and two parasitic capacitors) takes 3–5 s to
expand before an operating point, and the trimmed bench needs about 60
readings a die. Fix: a die keeps one ngspice session (pipe mode); each
reading alters the supply and code bits and sets the temperature, then
solves an operating point.

## The simulated die: a failed source stepping gave a wrong current silently
Cause: when ngspice's source stepping fails, it goes on and prints a
current (15.85 µA where the converged value is 19.32 µA) with only a
warning line. Fix: the die's error check counts "source stepping failed",
as it counts a fallback to ngspice's transient operating point, as a failed
run, never a figure.

## Startup bench: an output seemed to carry 0.26 µA with EN low
Cause: at ngspice's default reltol (1e-3) the whole-macro transient held
IOUT0 at a steady 0.26 µA through the 30 µs with EN low, where a transient
at reltol 1e-4 from the same state falls to 2 nA within 10 µs and the
operating point with EN low gives 4 pA. Fix: every run of the sign-off
configuration uses reltol = 1e-5 (its `[spice]` options), as the core's
block benches already did.

## bias, ota: current ratios off across the kit's model bins
Cause: mirrors built from devices of different widths fell into different
model bins of the kit, so the OTA tail gave 2.9 µA instead of 4 µA at
ss_cold. Fix: every ratio is made by repeating one unit device.

## mirror: loop gain 20 dB short at ff_hot
Cause: the EN pull-up switch on the mirror gate (W/L 2/0.15) leaked through
drain-induced barrier lowering, about 32 nS on the gate node. Fix: the
switch is W/L 4/1.

## ota: DC gain 64.8 dB at ss_cold
Cause: the sinks and their cascodes had low output resistance at Vds
0.15–0.2 V. Fix: L = 8 µm for both and less current in the cascode branch;
gain 77.8 dB or more at the five corners (core `loop` block bench).

## ota: offset σ underestimated by a short mismatch run
Cause: 40 samples gave 0.82 mV; 100 samples gave 0.98–1.01 mV, over the
1 mV budget. Fix: the lvt pair doubled to W/L 100/8 (nf = 4): 0.77–0.80 mV
over 100 samples (a sequential mismatch script run outside the benches).

## mirror: phase margin 62.5° at ss_cold, 57.8° in one mismatch sample
Cause: the larger input pair added capacitance at the folding nodes. Fix:
larger mirror units (560/14 µm, more gate capacitance on the dominant
pole), which also improved matching: 69° or more in the core `loop` bench.

## ota: start-up too slow without help
Cause: the OTA's output current slews the 174–206 pF mirror gate in
27–54 µs at ss_cold. Fix: a slew boost (a detector at 1/40 of a mirror unit,
an inverter and a 1/1 NMOS on the OTA output), off in regulation and with
EN low: 4.1–6.1 µs in the core `startup` block bench.

## bias, mirror: floating nodes kicked above VDD when EN fell
Cause: the start-up stack, the middle node of the VCP stack and the
mirror's unit drains floated and were coupled 0.5 V above VDD, forward
biasing their well junctions and pushing about −0.4 µA into VDD. Fix: two of
the three start-up stack devices always on; VCP pulled to VSS with EN low,
with a cut switch at the top of its stack; the middle node of the VCN stack
held at VSS.

## bias: start-up pull-up drew 0.54 µA
Cause: one long PMOS pull-up. Fix: three 0.42/20 µm devices in series,
0.2 µA.

## Loop probe: a resistor in the probe path gave a wrong loop gain
Cause: a 0 Ω resistor between the probe and the node it breaks gave 83.5
where the loop's known gain was 90.9. Fix: the probe connects directly;
the combination of the two injections (benches/measure.py, `loop_gain`)
gives the known gain of a test loop exactly (tests/test_measure.py).

## The whole macro's loop: phase margin 51–58° with the real blocks
Cause: VF reaches the OTA's minus input through the magnitude string and
tree, 391–521 kΩ; the lvt pair's body is on its tail, so its gate
capacitance (several pF) ties the minus input to the moving tail node near
the loop's unity-gain frequency (120–215 kHz), and the loop lost 15–20°.
The core's block bench, with an ideal VF, had shown 69–75°. Fix: two
cap_mim_m3_1 units of 30 × 30 µm (about 3.6 pF) from VF to VSS in magdac:
70.8–74.4° at five corners (`loop_real` block bench, the whole core with a
probe between the OTA output and the mirror gate). Cost: VF settles through
the string after EN, so start-up of the whole core at ss_cold is about
21 µs (a transient of that block bench's circuit), against the
architecture's 20 µs budget; the specification's row is 50 µs.

## Simulation: every operating point needs about 500 Newton iterations
Cause: from no initial guess, plain Newton on the OTA and mirror does not
converge (the iterates jump by tens of volts) and ngspice falls back to
dynamic gmin stepping; in the HSPICE compatibility mode that the
sign-off's start-up file sets, a DC sweep also solves every point from
scratch, so sweeps save nothing. A reading of the whole macro costs 1.5–3 s.
Not fixed in the cells: shunts on every node, tolerances, gmin and
iteration limits, and removing the boost or start-up devices changed
nothing. A `.nodeset` of all core nodes converges in 7–11 iterations but
fails at 1.62 V and −40 °C. The benches take operating points one by one,
and the sign-off run's time follows from that (the `trimmed` bench's 33
dies are most of it).

## tcdac: the TC window clamped at the kit's skew corners
Cause: the skew corners of the kit's combined models move the nfet_01v8
threshold by ±27 mV (±15 mV at ss and ff), and the triode's zero-TC gate
voltage follows it; with the resistors at their extremes as well, the trim
clamped at code 0 (sf, high resistors) and code 31 (fs, low resistors) of
the 550-unit string. Fix: a 455-unit string of 0.35/17 µm with the taps at
(143 + c)/455 (`xschem/gen_dac.py`): the zero-slope code lies in 1..30 at
nine of ten corners, every step at most 14.92 ppm/°C (`make crossings`,
`docs/runs/crossings.md`, schematic). Still missed at sf with high
resistors (0.89) and with no room for mismatch at either end: pending,
with its attempts (`docs/attempts/tc-window-skew.md`).

## Core layout: a stale Magic cell shorted MID to VSS
Cause: Magic writes the kit generators' device cells as .mag files beside
the drawing and reads them back by name on the next run; a cell left from
an earlier drawing, with other sizes, replaced the new one, and LVS found
MID joined to VSS. Fix: `make layout` empties `build/layout` before every
drawing.

## OTA and mirror layouts: latch-up tap reach and a tap too near a gate
Cause: the first OTA and mirror drawings had diffusion farther than the
kit's latch-up reach from any tap (Magic's LU.2 and LU.3), and in the
mirror an n-tap strip butted to a source diffusion 0.28 µm from a gate
(poly.6). Fix: in the OTA, tap strips across its tap rings (the NMOS group's
substrate ring and the pair's well), so that every diffusion lies within
15 µm of a tap; in the mirror, n-tap strips between every pair of unit
fingers, each source diffusion beside them grown by 0.02 µm.

## Mirror layout: select implants over the butted taps
Cause: the generated devices kept their own psdm in their own cells, which
grew over the n-tap strips butted to them, and the drawing failed the
implant rules. Fix: the generated devices are flattened into the mirror
cell, where the implants are made once for the whole cell.

## core_loop: the analog sign-off judged the feeding blocks as undrawn cells
Cause: the first `signoff/core.toml` listed bias, magdac and tcdac as cells
with no layout, so that the loop bench could feed the core as the macro
does; a configuration of kind analog judges a row only on drawn cells, and
the row failed as "met on the schematic" in the clean-clone CI run of
851d3c2. Fix: the deck includes the three netlists as fixtures
(`benches/core_loop.sp`), which are no cells of that configuration; the
sign-off notes their devices as in no layout. core_loop 71.2–73.1° at the
three corners on the extracted core.

## The OTA-input fault no longer applied
Cause: the planted fault patched the OTA's line in `spice/iref.spice`, which
moved into `spice/core.spice` when the core was drawn; the faults check
failed on the patch itself in the clean-clone CI run of 851d3c2. Fix: the
patch swaps the inputs in `spice/core.spice` and in `layout/core.tcl`
together, and its build draws the layout again, so that LVS matches and the
extracted core carries the slip.

## Model: the rcomp fit deck did not converge with the core disabled
Cause: with EN low the OTA's and the mirror's inner nodes float; an
operating point solved from scratch at a new forced current fell through
gmin and source stepping to ngspice's transient op, which the die's runner
refuses. Fix: `.option rshunt=1e12` in that deck (1 TΩ from every node to
ground: 0.5 pA at TOP against the 15–25 µA forced).

## Model: the triode fit missed a point by 5.2% at ff_hot
Cause: the first VQ sweep reached 0.56 V, where at ff and 85 °C the triode
takes most of the forced current and MID falls to 16 mV, far from the loop's
operating point (VQ 0.42–0.53 V, MID 80–100 mV); the EKV law with one
mobility exponent did not hold there within the fit's 5% bar. Fix: the sweep
is 0.40–0.52 V; the worst point is then 3.1% off (ff_hot), 2.8% (ss_cold),
2.6% (tt).

## Model: the noise deck ran no analysis
Cause: `.noise` needs an input source with an AC value, and the bandgap's
source has none; and `meas` does not work on a noise plot. Fix: a dummy AC
source for the input, and the spectrum written to a file and read at the
spot frequencies by log-log interpolation (`model/noise.py`).

## Simulated die: the power-up transient in the session did not start from 0 V
Cause: to save one netlist parse a die, the power-up transient was moved into
the die's session, whose supply source carried a DC value (for operating
points) and a ramp from 0 V (for the transient). ngspice then takes the DC
value for the transient's initial operating point ("dc value used for op
instead of transient time=0 value"), so the "power-up" started from the
powered state and checked nothing; and it was no faster (clean-clone CI run
of 45940e4: the trimmed bench's samples took 220 s each against 195). Fix:
reverted; the power-up is a deck of its own again, its supply a ramp alone.

## rcomp: M1 saturated in weak inversion, not in triode
Cause: the kit's res_high_po has a positive TC, so M1 must give the
negative one, which nfet_01v8 has only near threshold; there vdsat is about
1.6 kT/q (32 mV at −40 °C), and the landed sizes put Vmid at 80–100 mV (tt,
trimmed, 25 °C: Vds 93.6 mV, vdsat 43.4 mV; `docs/runs/m1-region.md`).
Not fixed: three re-sizings are recorded in `docs/attempts/rcomp-triode.md`;
R1 in short head-heavy units with a 1.4 kΩ shunt and M1 of 1600/1 puts M1 in
triode at every corner (box TC 49–60 against 77–95 ppm/°C) but leaves the TC
peak inside the window at five of nine corners, so the landed sizes stay
and `rcomp-triode` is pending.

## rcomp: the landed R1 cannot compensate with Vmid under 32 mV
Cause: with a shunt small enough for triode at −40 °C (one unit of 1/3.3 µm,
1.4 kΩ) and M1 of 1600/1, the landed R1 (8 × 1/6.5 µm, 88% body) rises by
more than Vmid can fall: the 25..85 °C TC peaks at −135 ppm/°C (tcwin, tt),
no code reaches zero, and M1 still saturates at −40 °C by 2 mV. Fix (not
kept): R1 of 1/0.5 µm units, whose heads (299.5 Ω at −40, 25 and 85 °C, no TC:
`benches/blocks/res_head.sp`) are 56% of them, halves the
swing (attempt 2 of `docs/attempts/rcomp-triode.md`).

## Model: model_check compared the die with itself
Cause: the OTA's offset, the mirror's ratios and the line term were read
from the transistor die that model_check then compared with, and R1 and the
shunt fitted through that die's three temperatures, so at the trim point the
model returned the die's own current: dropping the TC string's current into
MID moved the agreement 0.13%, a swapped sign 0.27%, both inside the 0.5%
row (design review T2). Fix: every parameter from block decks of the same
netlist (`model/fit.py`: single resistors, the forced core, the strings, the
core in its loop, the mirror with I1 read at a held MID), and a unit test
with a known answer that a swapped sign of the string's current fails.

## Model: the 1000 dies drew mismatch about fixed nominals
Cause: each die was a mismatch draw about the corner's fitted nominal, the
offsets and ratios at 25 °C only, the string units without the kit's head
term, R1's TC fixed: with every sigma tripled the yield stayed 100% (design
review T3). Fix: dies draw the kit's process spreads (nfet Vth and Kn,
res_high_po sheet and heads) and mismatch of the triode's Vth and Kn, R1's
and the shunt's heads and bodies apart, the units with both kit terms, and
the offsets and ratios at −40, 25 and 85 °C (`model/dies.py`); a test draws
2000 dies and finds each sigma within 10% of its set value.

## Model: two kit figures typed by hand
Cause: the fit took two 300 Ω heads a res_high_po segment; the kit's model
(`models_resistors.spice`) has one head element a device, 345.83/(w + 0.156)
Ω, 299.5 Ω at w = 1 µm, and a head mismatch of 6.3%/√w beside the body's
2.06%·µm/√(w·l) (design review T4). Fix: `model/kit.py` holds the kit's
expressions, a test reads them from the kit's files, and the fit measures
each width's head at the run's corner from single devices at l and 2l.

## Model: printed values cut by ngspice's notes
Cause: the first run of the wider rcomp sweep printed `p44_top = 7.98Note:
Starting dynamic gmin stepping` — the note and the printed values reach
the one log through separate buffers (the values in blocks), so a note can
land inside a value. Fix: every model deck keeps each operating
point's values in its own plot and prints them all into a file at the end
(`model.fit.op_steps`, `run_steps`); a garbled line there is an error.

## Model: the model fault failed through a law extrapolated past its fit
Cause: with `tcdac_foot_long` the codes put the triode's gate at 0.57–0.60 V
while the rcomp sweep stopped at 0.52 V, so model_yield failed on the law's
extrapolation, and the patch said the chosen code's TC was "far from zero"
where it was −12 ppm/°C (design review T5). Fix: the rcomp sweep's VQ and
current ranges follow the strings' unit counts of the netlist being fitted
(`model.fit.sweep`), so the patched netlist is fitted over its own codes
(0.463–0.690 V against 0.509–0.605 V reached); `model.fit.cover` fails a fit
that a code leaves. Runs of 8339de2 with the patch at tt: the transistor die
trims to TC 29, MAG 13, error 4.02% (flat from 25 to 85 °C, 4% low at
−40 °C); the model lies within 0.05% of it at those codes, and model_yield
gives 0% at tt and ss_cold. The patch now says that.

## Startup bench: the bandgap was 1.2 V from t = 0
Cause: the bench's bandgap was a flat 1.2 V source, so VBG stood at 1.2 V
while VDD ramped from 0 V and charged VF and VQ before the macro had a
supply; a bandgap arriving late was never run (design review, T7). Fix: the
fixture's bandgap (`benches/fixture.spice`) follows VDD less 0.25 V up to
vbg, with a 1 µs lag, behind its rbg of 5 kΩ, and has a ready input; the
startup bench adds a case with VBG 20 µs after EN, and the die's power-up
starts with VBG at 0 V. Every operating point stays that of the flat source:
the trimmed bench at tt (`signoff sim signoff/iref.toml trimmed --corner tt
--samples 0`, schematic with the core extracted) at commit 2854f57 and at
its parent a2ee902 printed the same figures, and its 54 readings agree
within 1e-9 relative.

## Compliance bench: the sweep stopped at 1.10 V
Cause: `dc vo 0.3 1.12 0.05` stops at the last whole step below its end,
1.10 V at ss_cold, so VDD − 0.5 V was never simulated (design review, T8).
Fix: the step is the one nearest below 50 mV that divides 0.3 V..VDD − 0.5 V
(48.2 mV, 18 points at 1.62 V), and a sweep whose first or last point is
not the range's end is a broken bench, never a figure.

## Macro: with EN high and VBG late, the outputs pulse
Cause, read from the outputs alone (the boost's own nodes were not probed):
with VBG at 0 V nothing regulates; the outputs kick to a first peak, then
pulse every 3.5–8 µs until VBG arrives, which fits the OTA's slew boost
(above, "ota: start-up too slow without help") firing each time the output
current falls below its detector's threshold. The startup bench's late case
(`signoff sim signoff/iref.toml startup --corner C`, tramp = 1 µs, commit
2854f57, schematic with the core extracted): first peak 43 µA, then
4.1–25 µA (tt); 28 µA, then 1.8–19 µA (ss_cold); 56 µA, then 8.5–31 µA
(ff_hot). Fix: none yet. The start-up row holds: the late case settles in
11.9–13.9 µs from VBG's ready edge; the peaks are printed.

## res_head deck: the head's TC read from a model no bench simulates
Cause: `benches/blocks/res_head.sp` first loaded libs.tech/ngspice's
library, whose older libs.ref res_high_po gives the head tc1 −430 ppm/°C
(326 / 300 / 303 Ω at −40 / 25 / 85 °C); rcomp's schematic, a comment in the
strings' generator, a failure note and the rcomp-triode record were changed
to say so. signoff's header loads libs.tech/combined, whose head has no TC.
Fix: the deck loads libs.tech/combined's library (head 299.5 Ω at all three
temperatures), and the four texts say so again.

## magdac layout: notches between via pads on one wire
Cause: in the first drawing of `layout/magdac.tcl`, the tree's input jogs
(met1, 0.3 µm) and the channel's tracks (met3, 0.3 µm) were narrower than
the via pads at their ends (0.44 µm); where a jog or a track was short, the
two pads left a notch under the metal's spacing (Magic met1.2 and met3.2,
KLayout m1.2 and m3.2, all inside one net), and the lone met3 pads of the
tree's input stacks (0.44 µm square) were under met3's minimum area (m3.6).
Fix: jogs, stubs and tracks as wide as their pads, met3 and met4 pads
0.5 µm square.

## magdac layout: the MIM units stacked 0.6 µm apart
Cause: the two cap_mim_m3_1 units were first stacked at the left edge with
their bottom plates 0.6 µm apart, under the kit's 1.2 µm between bottom
plates (capm.2b) and its 1.34 µm from a MIM to unrelated met3 (capm.11).
Fix: side by side under the tree, 1.4 µm apart, each bottom plate on the
VSS strap.

## magdac layout: VF shorted to VSS through the MIM generator's strip
Cause: the kit's cap_mim_m3_1 generator draws a via3 and a met4 strip on the
bottom plate up each unit's right edge (also with bconnect 0); the met4
strip that joined both top plates to VF crossed the first unit's strip, and
LVS found the ports VSS and VF shorted. Fix: VF reaches the top plates from
above, on a met4 strip over both units and a stub down into each plate.

## magdac layout: tap strips and contact rows against the contact rules
Cause: the tap strips' contacts ran to the strips' ends (licon.7: 0.12 µm of
tap beyond the contact in one direction), the diffusion contact rows had
their li cut flush with the contact (li.5: 0.08 µm in one direction), and
the foot switch's tap strip had mcon without met1 over it (m1.4). Fix: the
tap strips drawn as rcomp's ring is (contacts 0.34 µm inside each end, met1
over the mcon), li 0.08 µm past each contact row.

## magdac layout: the extracted string simulated ten times slower
Cause: in the first drawing the rows were 1 µm apart, and Magic's extraction
coupled each head to the head facing it in the next row, 4 to 112 units
further along the string (the serpentine turns at each row end): the
string's matrix became a two-dimensional mesh, and each operating point of
the extracted magdac took about 1.4 s against 0.2 s for its schematic (a
deck of 30 codes at tt, ngspice alone), and a run of the macro's trimmed
bench at tt with it took 15–19 s a reading (on a machine shared with other
runs) where the README gives 1.5–3 s. Fix: a 1.6 µm gap between rows holding a grounded strip of
head material (xpc, li, mcon, met1, joined to the dummy columns' VSS). A
strip of poly, li and met1 did not stop the coupling between xpc heads
(Magic's sidewall rule for xpc looks through poly); an xpc strip does. The
extracted magdac then takes 0.42 s an operating point against the
schematic's 0.21 s (the same 30-code deck); the rest is the tap tracks' met2
over the rows and a few couplings at the straps.

## tcdac_steps: the code loop read no VQ
Cause: the deck's `.control` loop keeps its sums in the `const` plot,
since every `op` makes a new plot current; `let const.vnow = v(VQ)` in the
new plot does not create a vector there, it only assigns one that exists,
so every code printed an empty VQ and the figure failed (first run of
`signoff sim signoff/tcdac.toml tcdac_steps --corner tt`, extracted tcdac).
Fix: the loop's vectors are made in `const` before the first `op`; 32
codes, step_min_mv 2.025 at tt.

## bias layout: the 20/8 row's middle out of the latch-up reach
Cause: the first drawing put the NMOS 20/8 row and RBM (8 segments 1 x 25
µm, 29.2 µm tall with their heads) in one substrate ring, whose top side
then lay 16 µm above the middle of the 20 µm fingers: Magic's DRC found 23
LU.2 errors (N-diffusion farther than 15 µm from a p-tap) along the row's
middle (`signoff run signoff/bias.toml --only drc,lvs`). Fix: RBM has a
ring of its own beside the row, sharing one side; row A's ring top is 1.2
µm above its gate contacts. DRC zero in Magic and the kit's KLayout deck.

## bias_start bench: a branch current read through a source kept an error of 30% for milliseconds
Cause: under ngspice's trapezoidal rule, the current read through the zero-volt
source of an observer branch (a copy of a bias branch on its output's gate)
kept an error after each edge while every node voltage had settled: the VCN
branch read 1.04 µA with a 200 ns step limit and 1.12 µA with 50 ns before
EN was cycled, 1.37–1.50 µA after it, with VCN the same to 2 µV, and the
error decayed over milliseconds (the devices' charge terms ringing from
step to step). The first run of the deck at tt (extracted, commit 619afe9)
printed 150.1 µs for the ramp case. Fix: the deck integrates with Gear
(`.option method=gear`): 1.094 µA before and after the EN cycle, at either
step limit; 5.8 and 5.9 µs at tt.

## bias_start bench: the VCP branch seemed to stay on with EN low
Cause: EN low pulls VCP to VSS by design (the PMOS cascodes stay on, so no
node under them floats); the deck's VCP observer, a copy of MPC1/MPC2 on
VCP, then conducts 5.2 µA, and the deck's check that every branch is off
with EN low printed nan for the enable case. Fix: the off check reads the
VBP, VBN and VCN observers only; VCP's still counts in the settling time.

## The top: via4 drawn too small, so no cut at all
Cause: `layout/iref.tcl` first painted each via4 as a 0.8 µm square (the cut's
own size). Magic's sky130 via4 is a contact area that must hold the 0.8 µm
cut and 0.19 µm round it (1.18 µm); a smaller area writes no cut to the GDS,
and neither Magic's DRC nor the KLayout deck sees a via that is not there.
DRC passed; LVS of the flat macro found every leaf's VDD apart from the
macro's VDD strap (229 PMOS bodies off the port), since every met4-to-met5
step of the supplies and trunks was open. Fix: via4 areas of 1.2 µm in the
1.6 µm pads; LVS then gave the next fault below.

## The top: leaves placed by their bounding box, pins computed from their origin
Cause: Magic's `getcell` puts a cell's bounding box, not its origin, at the
box's lower-left corner. The script placed each leaf at its target less its
bounding box's offset, so bias landed 2.6 µm left and 1.4 µm low, tcdac
0.97 µm low, and each riser from a pin stopped short of the pad it was drawn
for (LVS: tcdac's codes, EN and VDD and bias's outputs open). Fix: the leaf is
placed at its target, its landing point read back and checked, and its pins
are moved by what it moved.

## The top: the abstract's pins held their whole nets
Cause: Magic's `lef write` writes all the metal of a port's net as its PIN,
down into the leaves (wells and diffusion too); signoff's LEF check found
VSS's PIN on shapes that its extraction put on other nets. Fix: `lef write
-pinonly -hide`: each PIN is the labelled metal at the edge, the rest one
obstruction a layer. EN's trunk also ran 0.8 µm past the top edge, outside
the abstract's size; it now stops at the edge.

## Simulation: the extracted strings' coupling capacitors slowed every operating point
Cause: with bias, magdac and tcdac extracted, a trimmed die at tt took
7 min 16 s (`signoff sim signoff/iref.toml trimmed --corner tt --samples 0`,
commit 53c9e25). One operating point at the default codes (tt, 25 °C,
`ngspice -b` alone on that run's netlist) took 672 Newton iterations, as
with the three as schematics (666), but its factorisations took 3.9 s
against 0.33 s: the 14472 capacitors of the extracted netlist, open at DC,
still add their entries to the matrix. Fix: the die's session,
which only solves operating points, reads a copy of the netlist without its
capacitors (`trim/die.py`, dc_netlist; the power-up transient and every
other deck keep them). The same reading gave the same currents to seven
digits; the trimmed die then took 3 min 26 s with the same figures to the
digits signoff prints.
Tried first and not kept: ngspice's KLU solver (`.option klu`). In the
header it broke the power-up transient (timestep too small at 9.9 µs, in
bias); in the session alone an operating point failed source stepping.
Neither larger iteration limits (itl1 300, itl2 400), a 1 TΩ shunt on every
node nor a coarser gmin factor let a DC sweep reuse its previous point: each
point still needed gmin stepping, so sweeps save nothing.

## Startup bench: two transients ran past the die's 600 s guard
Cause: with every leaf extracted, one transient of the startup bench (three
cases, 531 to 630 µs, its step held to 50 ns) took about ten minutes, and at
tt and ss_cold with the 100 µs ramp ngspice was stopped by the die's guard
against a hung process (600 s), so the start-up row was not measured
(`signoff run signoff/iref.toml --only spec` at commit 53c9e25 with the
session fix above: 17 of 18 rows, 29.8 minutes). The held step, not the
circuit, set the number of time points in the long quiet stretches. Fix: the
largest step is 200 ns (benches/startup.py, TMAX_S), the figures'
resolution; the truncation-error control still shortens it at every edge.
At tt the transient then took about 4.2 minutes, and the figures moved by at
most 0.37 µs (ramp case 15.31 against 15.28 µs, enable case 14.58 against
14.95 µs); the peaks agreed within 0.01 µA.

## Trim target: the curvature at the specification's code under-aims the tilt
Cause: the first design target was 65 K times the trimmed parabola's
curvature at the code that the specification's procedure picks (model, tt:
1.22 ppm/K² at TC 15, 79.2 ppm/°C). The curvature grows with the TC code
(on the transistor die and in the model alike; its cause in the circuit was
not separated): trimmed to 79.2 ppm/°C the tt
transistor die landed on TC 21 at 80.2 ppm/°C, where its seven IOUT0 points
fit 1.34 ppm/K² with the vertex at 24.6 °C, not 22.5, and its box TC was
45.9 ppm/°C (worst output and supply), not the 38 that tilting the
specification's curve foretold; the same curve tilted to its own best slope,
87.5 ppm/°C, gives 42.1 (`make trim-target` at commit 7217e1f: one
transistor die a corner, all four leaves extracted, capacitance only; the
model's nominal die at TC 21 gave 45.5). Fix: `model/target.py` takes the
curvature where the target puts the code: from the specification's code,
the nominal model die is trimmed again to 65 K · b until its code repeats
(tt: codes 15, 21, 22; 1.34 ppm/K², 87.3 ppm/°C). At commit f1beca2 the
transistor dies then read 45.6 ppm/°C at tt (code 22, +94.5 ppm/°C: a code
is 14 ppm/°C there, so the gain is small), 42.3 at ss_cold (against 49.0
at 79.2 ppm/°C) and 47.4 at ff_hot (against 45.5); the model's 1000 dies
at tt 45.5 ppm/°C median (against 47.1).

## enoff bench: the outputs' EN-low leakage is ngspice's gmin at tt
Cause: the enoff bench (operating points, EN low, outputs held by sources)
gave 8–20 pA of leakage on each output at tt (`make integrator` at commit
b824c51). ngspice puts gmin (1e-12 S) across every junction, and an output
node touches a few tens of them, so at 0.3–1.3 V gmin alone carries that
much. Rerunning that run's tt deck by hand with `.option gmin=1e-15` gave
0.03 pA on each output at 0.9 V (VDD current 1.69 nA against 2.06); at
ff_hot it gave 10.3 pA against 27.5 (VDD 261.9 nA against 262.4). At tt
with the outputs held at 0.3 V the same gmin let the operating point settle
on another solution: 15.6 µA from VDD, 376 nA from each output. A transient
of the same deck with that gmin (every capacitor, EN low, VDD ramped from 0
in 10 µs, outputs at 0.3 V) did not go there: 2.9 nA from VDD and 0.18 nA
from IOUT0 at its end, 60 µs (3.2 nA and 0.19 nA at the default gmin). Fix: none in the circuit. The datasheet gives the
leakage at the default gmin as an upper bound set by the simulator, and the
bench is unchanged (a smaller gmin found a solution that the transient from
power-up does not reach). Which of the two gmin solutions is physical at
0.3 V was not settled.

## Range port: the model's fit decks still placed the core without RANGE
Cause: the core gained a port (RANGE, after EN) for the low-power range, and
model/fit.py places the core itself in three of its decks (the forced core,
the loop and the MID-held loop) with the old port list; ngspice refused
them ("Too few parameters for subcircuit type core"), which the model's
probe test on the extracted core showed (`make test`, 1 of 237 failed).
Fix: each of those instances takes RANGE tied low (the 20 µA range, as
every locked row), as do the block benches that place the core or the
mirror themselves; the decks that include the fixture drive it from RNGCTL.

## The range switch beside rcomp left the re-segmented rcomp no room
Cause: the drawn core with RANGE (commit 91eadba) put the range switch
(`rangesw`) at the bottom right, at x = 180 µm, right of rcomp's row, which
then ended at 173.7 µm. rcomp's row grows to the right with its segment
count: drawn in twice the segments (the planted layout fault
`rcomp_resegmented`, design review T6) it ends at 191.7 µm, over the
switch, and the clean-clone CI run of commit 4316cb4 could not extract the
patched core ("the ports VDD and VSS are shorted"), so the fault gave no
figure. The same run's `ota_inputs_swapped` patch no longer applied: its
context in `spice/core.spice` had changed with the RANGE port. Fix: the
switch sits above rcomp's row at (188, 20) µm, its VSS pad taken down to
the bottom VSS run on a met4 strap; both patches typed out again against
the new files. `signoff run signoff/core.toml` passes on the product and
on a copy with `rcomp_resegmented` applied (DRC, LVS, the loop row).
