"""IOUT0's current noise from ngspice's .noise of the whole macro (the die's
netlist, default solver: KLU breaks .noise): the density at 10 Hz, 1 kHz and
100 kHz, the integral from 10 Hz to 1 MHz, and the tester's reading noise,
the integral over its bandwidth (TESTER_BAND_HZ). A current-controlled
voltage source of 1 Ohm turns IOUT0's current (through the consumer's meter
vm0) into the noise output, so V/sqrt(Hz) there is A/sqrt(Hz)."""

import math

TESTER_BAND_HZ = (10.0, 1e3)     # a DC reading averaged over about 1 ms
SPOTS_HZ = (10.0, 1e3, 1e5)
BAND_HZ = (10.0, 1e6)


class NoiseError(RuntimeError):
    pass


def noise_deck(setup, spectrum_file):
    """The deck's body: the die's setup, the 1-Ohm meter and a dummy AC input
    (.noise needs one), then both noise runs; the first writes its spectrum."""
    lo, hi = BAND_HZ
    tlo, thi = TESTER_BAND_HZ
    return list(setup) + [
        "hnz NZ 0 vm0 1", "vnzin NZIN 0 dc 0 ac 1", "rnzin NZIN 0 1k", ".control",
        f"noise v(NZ) vnzin dec 20 {lo:g} {hi:g}", "setplot noise1",
        f"wrdata {spectrum_file} onoise_spectrum", "setplot noise2",
        "let nz_total = onoise_total", "print nz_total",
        f"noise v(NZ) vnzin dec 20 {tlo:g} {thi:g}", "setplot noise4",
        "let nz_tester = onoise_total", "print nz_tester"]


NAMES = ["nz_total", "nz_tester"]


def spot(freqs, density, f):
    """The density at f, log-log interpolated; f must lie in the sweep."""
    if not (freqs[0] <= f <= freqs[-1]):
        raise NoiseError(f"{f:g} Hz outside the sweep {freqs[0]:g}..{freqs[-1]:g} Hz")
    for k in range(1, len(freqs)):
        if freqs[k] >= f:
            a = math.log(f / freqs[k - 1]) / math.log(freqs[k] / freqs[k - 1])
            return math.exp(math.log(density[k - 1]) * (1 - a) + math.log(density[k]) * a)
    raise NoiseError("no point")


def noise_from(values, freqs, density):
    """{name: A/sqrt(Hz) or A rms} from the printed values and the spectrum."""
    missing = [n for n in NAMES if n not in values]
    if missing:
        raise NoiseError(f"noise deck: no {', '.join(missing)}")
    if len(freqs) < 2 or len(freqs) != len(density) or min(density) <= 0:
        raise NoiseError("noise deck: no spectrum")
    out = {n: values[n] for n in NAMES}
    bad = [n for n in NAMES if not (math.isfinite(out[n]) and out[n] > 0)]
    if bad:
        raise NoiseError(f"noise deck: not a positive number: {', '.join(bad)}")
    for f in SPOTS_HZ:
        out[f"nz_{int(f)}"] = spot(freqs, density, f)
    return out


def macro_noise(die, temp_c, vdd, tc, mag):
    from trim.die import SimulatedDie
    path = die.workdir / "model-noise-spectrum.txt"
    path.unlink(missing_ok=True)
    values, log = die.run("model-noise", noise_deck(SimulatedDie.setup(temp_c, vdd, tc, mag), path))
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        freqs = [float(r[0]) for r in rows]
        density = [float(r[1]) for r in rows]
    except (OSError, ValueError, IndexError) as error:
        raise NoiseError(f"{log}: no spectrum ({error})") from None
    return noise_from(values, freqs, density)
