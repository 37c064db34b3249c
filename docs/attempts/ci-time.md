# CI's time with every leaf extracted: attempts

What is asked (specification, "The check"): CI aims at 30 minutes on
the project's machine (8 cores). Pending key: `ci-time`.

## Where the time goes
The clean-clone CI run of commit 8dbb902 took 42.3 minutes (2539 s): tests
52 s, the macro's spec (`signoff/iref.toml`) 1534 s and its four faults
596 s, the drawn macro's spec 149 s, and the layouts with the other five
configurations' checks about 208 s. In the macro's spec, the wall time that
each bench's runs took in a spec run at 53c9e25 (the sum over each bench's
runs, on a loaded machine, before the fixes below): trimmed 4962 s (33 dies),
startup 4126 s (6 runs, two stopped at the die's 600 s guard), compliance
843 s, tcsweep 797 s, model_yield 794 s, stability 646 s, magsweep 271 s,
model_check 238 s, isupply 224 s.

Two costs came with the extracted strings, both measured with `ngspice -b`
alone on a run's netlist at tt (rusage):
- Every operating point takes about 670 Newton iterations of dynamic gmin
  stepping, as with the strings as schematics (666); its factorisations
  took 3.9 s against 0.33 s: the extracted netlist's 11 320 coupling
  capacitors (magdac 9618, tcdac 1452), open at DC, still put their entries
  in the matrix.
- Transients need those capacitors. The die's power-up transient (80 µs) at
  ss_cold took 1015 time points and 3460 iterations, 51 s, of which 24 s
  factorisation and 18 s loading.

## Attempt 1: operating points on the netlist without capacitors (landed)
The die's session and the compliance sweep read a copy of the netlist
without its capacitor elements (`trim/die.py`, dc_netlist). Same currents to
seven digits at one operating point; a trimmed die at tt went from 7 min
16 s to 3 min 26 s, with the same figures to signoff's digits
(`signoff sim signoff/iref.toml trimmed --corner tt --samples 0`, 53c9e25
and 56a5f30); the compliance figure is unchanged (0.12734% at ss_cold).

## Attempt 2: the startup transient's step (landed)
The startup bench held its step to 50 ns over 531–630 µs; now its largest
step is 200 ns, the truncation-error control shortening it at every edge.
At tt a transient went from about 10 to 4.2 minutes; the figures moved by at
most 0.37 µs (`docs/failures.md`).

## Attempt 3: a faster solver or fewer iterations (not kept)
- ngspice's KLU solver (`.option klu`): in the header, the power-up
  transient stopped with "timestep too small" at 9.9 µs (in bias); in the
  session alone, an operating point failed source stepping; in the startup
  deck alone, "timestep too small" at 2.7 µs (in tcdac).
- DC sweeps to reuse a neighbouring solution: with or without `noopiter`,
  with `itl2` 400, with a 1 TΩ shunt on every node, every sweep point still
  went to gmin stepping (390 iterations a point over seven supply points).
- Other gmin settings: `gminfactor=100` took 745 iterations (the same
  operating point); `gminsteps=3`, `gminsteps=20` and source stepping
  (`gminsteps=0`, with and without `srcsteps=5`) took 1744 to 4942
  iterations, and every one of them stopped at another IOUT0 (19.76 to
  20.17 µA against 20.04 µA at the default codes).

## Best figure and what is left
42.3 minutes (8dbb902), before the low-power range. With the range's six
rows and its fault (commit 72c1905) the clean-clone run took 48.9 minutes
(2931 s): tests 50 s, the macro's spec 1644 s and its five faults 862 s, the
drawn macro's spec 176 s, the rest about 200 s. The range's figures were
added to benches that already trim their die (the trimmed bench's grid at
RANGE high, four more compliance sweeps, one more loop, the isupply
transient stepping RANGE), so no bench trims a die for them alone. What is left is mostly the trimmed bench's 33 dies
(each a power-up transient on the whole netlist and 33 to 54 operating
points) and the startup bench's six transients. Not tried yet: solving a
die's grid as one DC sweep from a regularised state (each point needs
gmin stepping now, so it needs a cure for that first), and a cheaper guard
transient for the dies.
