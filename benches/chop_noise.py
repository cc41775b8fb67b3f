#!/usr/bin/env python3
"""The chopped channel's 0.1 to 10 Hz noise estimate from the held-phase .noise of chop_noise.sp.

ngspice has no periodic noise analysis, so this is the estimate of design review R14, not a
simulation of the chopped noise. The deck writes, for each held phase, the input-referred total
and each group's contribution squared at OUT. Here each group's density is referred to the input
by the same gain, the two phases are averaged (power), and:

- the first stage (the DDA with its choppers and drivers) is taken as chopped: its noise reaches
  the band at f_chop and its odd harmonics, each folded with the square wave's weight
  8/(pi^2 n^2) (both sidebands of the harmonic 2/(n pi)), so the chopped density in the band is
  sum over odd n of 8/(pi^2 n^2) S1(n f_chop); the weights sum to 1, so a white density passes
  unchanged. Harmonics run to the sweep's last frequency, and the weight left beyond the last one
  is given that harmonic's density, which overstates a density that still falls;
- the rest is not chopped and is integrated from 0.1 to 10 Hz as it stands: the divider and TG_N
  (signal at FB, ahead of CH_B), stage 2 (after the demodulator, its flicker over A1), the bias,
  the rest of the test-mode block and the bench's resistors (REF's 50 ohm is signal at pair B).

Peak-to-peak is 6.6 times rms (+-3.3 sigma of a Gaussian, exceeded 0.1% of the time). Prints each
term and noise_pp_CLK_uv at CLK 0.25, 1 and 2 MHz (f_chop = CLK/64).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import MeasureError, noise_integral  # noqa: E402
from model.rawfile import RawFileError, read_plot  # noqa: E402

PHASES = (0, 1)
GROUPS = ("dda", "stage2", "divider", "tg_n", "testmode", "bias", "bench")
UNCHOPPED = GROUPS[1:]
BAND = (0.1, 10.0)
CLOCKS_MHZ = (0.25, 1.0, 2.0)
DIVIDE = 64
PP_PER_RMS = 6.6
# the first stage's share is the total less the named groups: a remainder below zero by more than
# this share of the total is no rounding, and means a group holds what it should not
REMAINDER_SLACK = 1e-6


class NoiseError(Exception):
    pass


def densities(path):
    """frequency and each group's input-referred power density (V^2/Hz) of one phase."""
    plot = read_plot(path, "Noise Spectral Density Curves")
    f = np.asarray(plot.vectors["frequency"], dtype=float)
    onoise = np.asarray(plot.vectors["onoise_spectrum"], dtype=float)
    inoise = np.asarray(plot.vectors["inoise_spectrum"], dtype=float)
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseError(f"{path}: a total density is zero or negative")
    gain2 = (onoise / inoise) ** 2
    found = {}
    for group in GROUPS:
        power = np.asarray(plot.vectors[f"g_{group}"], dtype=float)
        if not np.all(np.isfinite(power)):
            raise NoiseError(f"{path}: g_{group} is not finite")
        if group == "dda":
            low = power < -REMAINDER_SLACK * onoise ** 2
            if np.any(low):
                raise NoiseError(f"{path}: the first stage's remainder is negative at "
                                 f"{f[low][0]:g} Hz: a named group holds more than the total")
            power = np.maximum(power, 0.0)
        elif np.any(power < 0):
            raise NoiseError(f"{path}: g_{group} is negative")
        found[group] = power / gain2
    return f, found


def at(f, power, frequency):
    """A power density at one frequency, a power law between the sweep's points."""
    if not f[0] <= frequency <= f[-1]:
        raise NoiseError(f"{frequency:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    k = min(max(int(np.searchsorted(f, frequency)) - 1, 0), len(f) - 2)
    if power[k] <= 0 or power[k + 1] <= 0:
        return power[k] + (power[k + 1] - power[k]) * (frequency - f[k]) / (f[k + 1] - f[k])
    slope = math.log(power[k + 1] / power[k]) / math.log(f[k + 1] / f[k])
    return power[k] * (frequency / f[k]) ** slope


def chopped(f, power, f_chop):
    """The first stage's density folded into the band, and the weight given to the last harmonic."""
    total, weights, n = 0.0, 0.0, 1
    while n * f_chop <= f[-1]:
        weight = 8 / (math.pi ** 2 * n ** 2)
        total += weight * at(f, power, n * f_chop)
        weights += weight
        last = n
        n += 2
    if n == 1:
        raise NoiseError(f"f_chop {f_chop:g} Hz is beyond the sweep")
    rest = 1 - weights
    return total + rest * at(f, power, last * f_chop), rest


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise NoiseError("give the run's folder, or run as the post of bench chop_noise (SIGNOFF_DIR)")
    phases = [densities(work / f"chop_noise_ph{phase}.raw") for phase in PHASES]
    f = phases[0][0]
    if any(len(other) != len(f) or not np.allclose(other, f) for other, _ in phases[1:]):
        raise NoiseError("the phases' sweeps differ")
    mean = {group: sum(found[group] for _, found in phases) / len(phases) for group in GROUPS}

    # the held phases' own input noise from 0.1 to 10 Hz, as if the chopper stood still, and each
    # group's density at 10 kHz
    total = sum(mean.values())
    print(f"held_rms_nv = {1e9 * noise_integral(f, np.sqrt(total), *BAND):.6g}")
    for group in GROUPS:
        print(f"density_10k_{group}_nv = {1e9 * math.sqrt(at(f, mean[group], 1e4)):.6g}")

    # what chopping leaves alone
    held = {}
    for group in UNCHOPPED:
        held[group] = noise_integral(f, np.sqrt(mean[group]), *BAND)
        print(f"band_{group}_nv = {1e9 * held[group]:.6g}")
    held_rms = math.sqrt(sum(value ** 2 for value in held.values()))
    print(f"band_not_chopped_nv = {1e9 * held_rms:.6g}")

    width = BAND[1] - BAND[0]
    for clock in CLOCKS_MHZ:
        f_chop = clock * 1e6 / DIVIDE
        name = f"{clock:g}".replace(".", "p") + "mhz"
        density, rest = chopped(f, mean["dda"], f_chop)
        first = math.sqrt(density * width)
        rms = math.sqrt(first ** 2 + held_rms ** 2)
        print(f"fchop_{name}_hz = {f_chop:.6g}")
        print(f"chopped_density_{name}_nv = {1e9 * math.sqrt(density):.6g}")
        print(f"chopped_weight_beyond_{name} = {rest:.6g}")
        print(f"band_first_stage_{name}_nv = {1e9 * first:.6g}")
        print(f"noise_rms_{name}_nv = {1e9 * rms:.6g}")
        print(f"noise_pp_{name}_uv = {1e6 * PP_PER_RMS * rms:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, RawFileError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
