# ==============================================================================
# noise.py : in-band input noise of the first integrator
# ==============================================================================

import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 256
BAND = (1.0, 500.0)


def band_power(freq, density, f_low=BAND[0], f_high=BAND[1]):
    """Integral of density^2 (V^2/Hz) from f_low to f_high.

    The density is taken as a power law between points, which is exact for
    1/f and white segments and needs no fine grid.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(freq) > 0)):
        raise ValueError("density must be finite and positive on rising frequencies")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"band {f_low}-{f_high} Hz lies outside the data")

    log_f, log_p = np.log(freq), np.log(density ** 2)
    edges = np.concatenate([[f_low], freq[(freq > f_low) & (freq < f_high)], [f_high]])
    levels = np.exp(np.interp(np.log(edges), log_f, log_p))
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def sampled_white(white_density, tau, osr=OSR):
    """In-band power of white OTA noise sampled by a one-pole loop: S / (4 tau OSR)."""
    if white_density <= 0 or tau <= 0:
        raise ValueError("white density and tau must be positive")
    return white_density ** 2 / (4 * tau * osr)


def ktc(cs, temp_c, osr=OSR):
    """Differential kT/C of the sampling capacitor per side in band: 4kT / (Cs OSR)."""
    if cs <= 0:
        raise ValueError("capacitance must be positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / (cs * osr)


def input_noise(freq, density, white_density, tau, cs, temp_c, osr=OSR):
    """Total in-band input noise in V rms and its parts in V^2.

    density is ota1's noise at its own input. Low-frequency noise reaches the
    modulator input with unity gain, because the top plate of Cs1 is reset
    every cycle, so it is integrated over the band as it is.
    """
    parts = {
        "ota_band": band_power(freq, density),
        "ota_sampled_white": sampled_white(white_density, tau, osr),
        "ktc": ktc(cs, temp_c, osr),
    }
    return float(np.sqrt(sum(parts.values()))), parts


def white_and_tau(freq, density, band=(100e3, 300e3)):
    """White level of a low-passed density and the time constant of its pole.

    The white level is the lowest density in `band`, which must lie above the
    flicker corner and below the loop bandwidth. The pole is where the density
    first falls to 1/sqrt(2) of that level above the band.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise ValueError("no points in the white band")
    white = float(density[inside].min())
    above = np.flatnonzero((freq > band[1]) & (density <= white / np.sqrt(2)))
    if not above.size:
        raise ValueError("the density never falls 3 dB below its white level")
    k = above[0]
    # log interpolation between the last point above and the first below
    f1, f2 = freq[k - 1], freq[k]
    d1, d2 = np.log(density[k - 1]), np.log(density[k])
    target = np.log(white / np.sqrt(2))
    pole = float(np.exp(np.log(f1) + (target - d1) / (d2 - d1) * np.log(f2 / f1)))
    return white, 1 / (2 * np.pi * pole)


def capacitor_reading(path):
    """Cs1 and Ci1 (pF) from the capacitor reading in `path`, one 'name = pF' a line."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = value
    try:
        cs1, ci1 = float(values["cs1_pf"]), float(values["ci1_pf"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable ci1_pf and cs1_pf") from None
    if not (ci1 > 0 and cs1 > 0):
        raise ValueError(f"{path}: Ci1 = {ci1} and Cs1 = {cs1} pF must both be positive")
    return cs1, ci1


def feedback_factor(path):
    """Ci1 / (Ci1 + Cs1) from the capacitor reading in `path`.

    Leaving out ota1's input capacitance makes it a little high, so the input
    noise referred through it errs high.
    """
    cs1, ci1 = capacitor_reading(path)
    return ci1 / (ci1 + cs1)
