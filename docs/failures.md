# Design failures

Each failure met while designing, with its cause and fix. Figures are from
ngspice runs of the schematics (block benches in `benches/blocks/` or the
macro's benches), never from a layout.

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
