"""Bench noise (no row; `make integrator`): IOUT0's current noise density at
the trimmed codes, from ngspice's .noise of the whole macro, 10 Hz to
100 MHz, 10 points a decade, IOUT0 into its consumer. A current-controlled
voltage source of 1 Ohm on the consumer's meter vm0 makes the noise output
V/sqrt(Hz) equal to IOUT0's A/sqrt(Hz); the consumer's own diode and filter
noise is in the figure too, as it is on the chip. ngspice's default solver
(KLU breaks .noise: model/noise.py).

The band integrals are sqrt(integral of the density squared) from the
spectrum (benches/integrator.band_rms, a power law between points); the
full band's is also printed as ngspice's own onoise_total.

Figures:
  in_pa          density at 10 Hz, 1 kHz, 100 kHz, 10 MHz, in that order, pA/sqrt(Hz)
  in_rms_na      integral 10 Hz..1 MHz, then 10 Hz..100 MHz, nA rms
  in_rms_ngspice_na   ngspice's onoise_total over 10 Hz..100 MHz, nA rms
Writes noise-curve.csv (f in Hz, density in A/sqrt(Hz)) into the run's folder.
"""

import numpy as np

from benches import integrator as ig
from benches.bench import corner, figure, main, trimmed_die
from trim.die import DieError

LO, HI = 10.0, 1e8
SPOTS_HZ = (10.0, 1e3, 1e5, 1e7)
BANDS_HZ = ((10.0, 1e6), (10.0, 1e8))


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    path = die.workdir / "noise-spectrum.txt"
    path.unlink(missing_ok=True)
    body = [*die.setup(temp, vdd, codes.tc, codes.mag),
            "hnz NZ 0 vm0 1", "vnzin NZIN 0 dc 0 ac 1", "rnzin NZIN 0 1k", ".control",
            f"noise v(NZ) vnzin dec 10 {LO:g} {HI:g}", "setplot noise1",
            f"wrdata {path} onoise_spectrum", "setplot noise2",
            "let nz_total = onoise_total", "print nz_total"]
    values, log = die.run("noise", body)
    if "nz_total" not in values:
        raise DieError(f"{log}: ngspice printed no nz_total")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DieError(f"{log}: no spectrum ({error})") from None
    if data.shape[1] != 2:
        raise DieError(f"{log}: the spectrum has {data.shape[1]} columns, not 2")
    f, density = data[:, 0], data[:, 1]
    for spot in SPOTS_HZ:
        figure("in_pa", 1e12 * 10 ** ig.at_frequency(f, np.log10(density), spot))
    for lo, hi in BANDS_HZ:
        figure("in_rms_na", 1e9 * ig.band_rms(f, density, lo, hi))
    figure("in_rms_ngspice_na", 1e9 * values["nz_total"])
    np.savetxt(die.workdir / "noise-curve.csv", np.column_stack([f, density]), delimiter=",",
               header="f_hz,density_a_per_rthz", comments="", fmt="%.6g")


if __name__ == "__main__":
    main(run, [])
