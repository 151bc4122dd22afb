# ==============================================================================
# spectrum.py : band-limited residual of a bitstream against a tone
# ==============================================================================

import functools

import numpy as np
from scipy import signal

from model import decoder


def lowpass(bits, length=decoder.WINDOW_CYCLES):
    """Moving triangular average of a bitstream, the decoder's window at every cycle."""
    bits = decoder._as_bits(bits)
    if bits.size < length:
        raise ValueError(f"need at least {length} cycles, have {bits.size}")
    return np.convolve(bits, decoder.triangular_window(length), mode="valid")


def tone_residual(signal, period_cycles):
    """Rms of a signal less its least-squares fit of one tone, offset included.

    The fit takes its own amplitude and phase, so a delay or gain of the loop
    does not count, and the residual is noise and distortion alone.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 8 or not np.all(np.isfinite(signal)):
        raise ValueError("a finite record of at least 8 samples is needed")
    if not period_cycles > 2:
        raise ValueError("the tone period must exceed 2 cycles")
    phase = 2 * np.pi * np.arange(signal.size) / period_cycles
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(signal.size)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.sqrt(np.mean((signal - basis @ coefficients) ** 2))), float(np.hypot(*coefficients[:2]))


# Bins either side of a coherent tone that hold its power, per window.
TONE_BINS = {"hann": 1, "blackmanharris": 3}


def coherent_bin(frequency, points, clock=256e3):
    """The FFT bin nearest `frequency`, made odd so that it shares no factor with 2^k records."""
    near = int(round(frequency * points / clock))
    return near if near % 2 else near + 1


@functools.lru_cache(maxsize=8)
def _weights(window, points):
    weights = signal.get_window(window, points, fftbins=True)
    weights.flags.writeable = False
    return weights


def _band_bins(samples, tone_bin, band, clock, window):
    """Windowed power spectrum, its scale, the tone's bins and the noise in each bin.

    The noise runs from bin 1 up to `band`. The bins that DC spreads over and
    the tone's own bins hold noise as well, so each of these gaps takes the
    mean of the nearest noise bins, twice as many as the gap is wide.
    """
    samples = np.asarray(samples, dtype=float)
    if window not in TONE_BINS:
        raise ValueError(f"no tone width known for window {window}")
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("a finite record of at least 64 samples is needed")
    points = samples.size
    spread = TONE_BINS[window]
    top = int(np.floor(band * points / clock))
    if tone_bin is not None and not (spread < tone_bin <= top - 1 - spread):
        raise ValueError(f"tone bin {tone_bin} must lie clear of DC inside the band of {top} bins")

    weights = _weights(window, points)
    power = np.abs(np.fft.rfft(samples * weights)) ** 2
    tone = np.zeros(power.size, dtype=bool)
    gaps = [np.arange(1, spread + 1)]
    if tone_bin is not None:
        tone[tone_bin - spread:tone_bin + spread + 1] = True
        gaps.append(np.flatnonzero(tone))

    counted = np.zeros(power.size, dtype=bool)
    counted[1:top + 1] = True
    for gap in gaps:
        counted[gap] = False
    noise = np.where(counted, power, 0.0)
    kept = np.flatnonzero(counted)
    for gap in gaps:
        nearest = kept[np.argsort(np.abs(kept - gap.mean()), kind="stable")[:2 * gap.size]]
        noise[gap] = power[nearest].mean()
    return power, points * np.sum(weights ** 2), tone, noise


def sndr_db(samples, tone_bin, band=500.0, clock=256e3, window="blackmanharris"):
    """In-band signal to noise and distortion of a tone on an exact FFT bin.

    The tone's power is taken from its bin and the bins either side that the
    window spreads it over. Noise and distortion are the rest of the band from
    bin 1 up to `band`, with the bins under the tone and at DC taken from their
    neighbours. Returns the ratio in dB and the tone's amplitude in the
    samples' unit.
    """
    power, scale, tone, noise = _band_bins(samples, tone_bin, band, clock, window)
    if noise.sum() <= 0:
        raise ValueError("no noise in the band")
    amplitude = 2 * np.sqrt(power[tone].sum() / scale)
    return float(10 * np.log10(power[tone].sum() / noise.sum())), float(amplitude)


def noise_power(samples, tone_bin=None, band=500.0, clock=256e3, window="blackmanharris"):
    """In-band noise power of a record, less its DC and, if given, its tone.

    The noise is what sndr_db counts, scaled so that a sine of amplitude A on
    a bin would read A^2 / 2, in the samples' unit squared.
    """
    _, scale, _, noise = _band_bins(samples, tone_bin, band, clock, window)
    return float(2 * noise.sum() / scale)


def sndr_with_noise_db(samples, tone_bin, added_power, band=500.0, clock=256e3, window="blackmanharris"):
    """sndr_db with a further in-band noise power (samples' unit squared) added.

    Used for noise that a record is too short to hold, such as flicker noise
    below its lowest bins. Returns the ratio in dB and the tone's amplitude.
    """
    if not (np.isfinite(added_power) and added_power >= 0):
        raise ValueError("the added noise power must be finite and not negative")
    ratio_db, amplitude = sndr_db(samples, tone_bin, band, clock, window)
    tone = amplitude ** 2 / 2
    noise = tone / 10 ** (ratio_db / 10) + added_power
    return float(10 * np.log10(tone / noise)), amplitude


def worst_tone(sndr_by_tone):
    """The tone with the lowest SNDR and that SNDR, from a mapping tone -> dB."""
    if not sndr_by_tone:
        raise ValueError("no tones to compare")
    values = {tone: float(value) for tone, value in sndr_by_tone.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"a tone's SNDR is not finite: {values}")
    tone = min(values, key=values.get)
    return tone, values[tone]


def power_mean_db(ratios_db):
    """The ratio (dB) of the mean noise power over several runs, each run's ratio given in dB."""
    ratios = np.asarray(ratios_db, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError(f"need one finite ratio a run: {ratios_db!r}")
    return float(-10 * np.log10(np.mean(10 ** (-ratios / 10))))
