# ==============================================================================
# decoder.py : bitstream decoding, triangular window and state-corrected level
# ==============================================================================

import numpy as np

SETTLE_CYCLES = 64
WINDOW_CYCLES = 128
A1 = 0.25


def _as_bits(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("a bitstream holds only -1 and +1")
    return bits


def triangular_window(length=WINDOW_CYCLES):
    rising = np.arange(1, length // 2 + 1, dtype=float)
    weights = np.concatenate([rising, rising[::-1]]) if length % 2 == 0 else \
        np.concatenate([rising, [length // 2 + 1], rising[::-1]])
    return weights / weights.sum()


def decode(bits, start=SETTLE_CYCLES, length=WINDOW_CYCLES):
    """Level in FS: triangular-weighted mean of y over length cycles from start."""
    bits = _as_bits(bits)
    if start < 0 or start + length > bits.size:
        raise ValueError(f"need {start + length} cycles, have {bits.size}")
    return float(np.dot(triangular_window(length), bits[start:start + length]))


def state_corrected(bits, x1, start=SETTLE_CYCLES, length=WINDOW_CYCLES, a1=A1):
    """Input in FS from the first loop equation: mean(y) + change of x1 / (a1 length).

    x1[n] is the first state in FS before bit n is fed back, so the window of
    bits start..start+length-1 runs from x1[start] to x1[start+length].
    """
    bits = _as_bits(bits)
    x1 = np.asarray(x1, dtype=float)
    if start < 0 or start + length > bits.size or start + length >= x1.size:
        raise ValueError("window runs past the record")
    if not np.all(np.isfinite(x1[start:start + length + 1])):
        raise ValueError("x1 holds a non-finite value")
    change = x1[start + length] - x1[start]
    return float(bits[start:start + length].mean() + change / (a1 * length))


def decode_record(path, supply, cycles=SETTLE_CYCLES + WINDOW_CYCLES):
    """Decoded level and state-corrected level of a bench record.

    The record holds dout and the differential x1 (volts), as the dc bench writes it.
    """
    from model import waveform

    time, (dout, x1_volts) = waveform.read_wrdata(path, 2)
    bits = waveform.sample_bits(time, dout, supply, cycles)
    # dout of cycle n is y[n]; x1 is read as the cycle starts, before y[n] acts
    x1 = waveform.sample_states(time, x1_volts, cycles, phase=0.25)
    return decode(bits), bits, x1


def worst_error(levels, decoded):
    """Largest absolute error between decoded and applied levels."""
    levels, decoded = np.asarray(levels, float), np.asarray(decoded, float)
    if levels.shape != decoded.shape or levels.size == 0 or not np.all(np.isfinite(decoded)):
        raise ValueError("one finite decoded level is needed for every applied level")
    return float(np.max(np.abs(decoded - levels)))
