# ==============================================================================
# decoder.py : bitstream decoding, triangular window and state-corrected level
# ==============================================================================

import numpy as np

from model import waveform
from model.loop import A1

SETTLE_CYCLES = 64
WINDOW_CYCLES = 128
FULL_SCALE = 0.9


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


RELEASE_CYCLES = 8
# int_rst after the release, as a share of the supply
RESET_LIMIT = 0.1
# The benches release rst_n a quarter cycle after the fourth rising edge.
# dsm_ctrl releases the integrators on the second rising edge after it
# (cycle 6) and raises valid on the 64th after that.
VALID_CYCLE = 6 + SETTLE_CYCLES
RECORD_CYCLES = VALID_CYCLE + WINDOW_CYCLES


class Record:
    """Bits and states of a whole-circuit record, one value per cycle."""

    def __init__(self, bits, x1, x2, valid_cycle):
        self.bits, self.x1, self.x2, self.valid_cycle = bits, x1, x2, valid_cycle


def read_record(path, supply, cycles=RECORD_CYCLES, valid_cycle=VALID_CYCLE):
    """Bits, x1 and x2 (FS) of a whole-circuit bench record, checked.

    The record holds dout, the differential x1, int_rst, the comparator's y,
    valid and the differential x2, as the benches write them. A record in
    which the integrators are reset again after their release, in which dout
    is not the decision y of its cycle, or in which valid does not rise on
    the cycle that dsm_ctrl gives and stay high, is no conversion and fails.
    """
    time, (dout, x1_volts, reset, decision, valid, x2_volts) = waveform.read_wrdata(path, 6)
    late = (time > RELEASE_CYCLES * waveform.CLOCK_PERIOD) & (reset > RESET_LIMIT * supply)
    if late.any():
        raise ValueError(f"int_rst asserted at {time[late][0]:.3e} s")
    bits = waveform.sample_bits(time, dout, supply, cycles)
    # y is set as phase 1 starts and holds through phase 2
    decisions = waveform.sample_bits(time, decision, supply, cycles, phase=0.75)
    # dout is held low by rst_n for the first cycles
    wrong = RELEASE_CYCLES + np.flatnonzero(bits[RELEASE_CYCLES:] != decisions[RELEASE_CYCLES:])
    if wrong.size:
        raise ValueError(f"dout differs from y in {wrong.size} cycles, first {wrong[0]}")
    # valid changes on a rising edge, so it is read in mid-cycle
    flags = waveform.sample_bits(time, valid, supply, cycles, phase=0.5)
    expected = np.where(np.arange(cycles) >= valid_cycle, 1.0, -1.0)
    if not np.array_equal(flags, expected):
        first = np.flatnonzero(flags > 0)
        raise ValueError(f"valid high first in cycle {first[0] if first.size else None}, "
                         f"expected {valid_cycle} onwards")
    # x1[n] and x2[n] are read in phase 1, before y[n] acts
    x1 = waveform.sample_states(time, x1_volts, cycles, phase=0.25) / FULL_SCALE
    x2 = waveform.sample_states(time, x2_volts, cycles, phase=0.25) / FULL_SCALE
    return Record(bits, x1, x2, valid_cycle)


def decode_record(path, supply):
    """Decoded level, bits and x1 (FS) of a whole-circuit bench record.

    The window starts on the first cycle with valid high.
    """
    record = read_record(path, supply)
    return decode(record.bits, start=record.valid_cycle), record.bits, record.x1


def worst_error(levels, decoded):
    """Largest absolute error between decoded and applied levels."""
    levels, decoded = np.asarray(levels, float), np.asarray(decoded, float)
    if levels.shape != decoded.shape or levels.size == 0 or not np.all(np.isfinite(decoded)):
        raise ValueError("one finite decoded level is needed for every applied level")
    return float(np.max(np.abs(decoded - levels)))
