"""Bench psrr (no row; `make integrator`): IOUT0's supply rejection at the
trimmed codes, from an AC run with the AC source on VDD (1 V), IOUT0 into
its consumer (benches/consumers.spice), 10 Hz to 100 MHz, 10 points a decade.

PSRR = 20 log10(|i_ac(IOUT0)| / I0 / v_ac), in dB re 1/V: the output
current's relative change per volt of supply (-66 dB is 0.05 %/V; more
negative is better). I0 is IOUT0's DC current at the same operating point.
The fixture's code and enable drivers follow VDD as static gates on that
supply do, so the supply's ripple reaches the pins at high too; the bench's
bandgap is flat on VDD above 1.45 V (benches/fixture.spice), so the chip
bandgap's own rejection is not in this figure.

Figures:
  i0_ua            IOUT0's DC current
  psrr_db          at 10 Hz, 1 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz, in that order
  psrr_worst_db    the largest over the sweep, and psrr_worst_hz its frequency
Writes psrr-curve.csv (f in Hz, PSRR in dB) into the run's folder for the plot.
"""

import numpy as np

from benches import integrator as ig
from benches.bench import complex_waves, corner, figure, main, trimmed_die

SPOTS_HZ = (10.0, 1e3, 1e5, 1e6, 1e7, 1e8)
SWEEP = "ac dec 10 10 100meg"


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    i0 = die.read(temp, vdd, codes.tc, codes.mag).iout[0]
    figure("i0_ua", i0 * 1e6)
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, supply="dc {vdd} ac 1"), ".control", SWEEP]
    f, iac = complex_waves(die, "psrr", body, ["i(vm0)"])
    f = f.real
    db = ig.psrr_db(iac, i0)
    for spot in SPOTS_HZ:
        figure("psrr_db", ig.at_frequency(f, db, spot))
    where, worst = ig.worst_high(f, db)
    figure("psrr_worst_db", worst)
    figure("psrr_worst_hz", where)
    np.savetxt(die.workdir / "psrr-curve.csv", np.column_stack([f, db]), delimiter=",",
               header="f_hz,psrr_db", comments="", fmt="%.6g")


if __name__ == "__main__":
    main(run, [])
