# ==============================================================================
# spectrum.py : band-limited residual of a bitstream against a tone
# ==============================================================================

import numpy as np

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
