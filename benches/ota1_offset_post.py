#!/usr/bin/env python3
# ==============================================================================
# ota1_offset_post.py : ota1 offset from the drift of x1
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import waveform  # noqa: E402

COLUMNS = ["time", "v(p2)", "v(y)", "x1", "vref_diff"]

# p2 rises once in every cycle, the reset's included, and the first phase 2
# after the release is that of cycle 1
FIRST_CYCLE = 1
SETTLE_CYCLES = 2
MEASURED_CYCLES = 4

# x1 is read this long before p2 rises, at the end of phase 1
LEAD = 10e-9

# a1 is 1/4 by design; a gain outside this range means a broken record
GAIN_RANGE = (0.15, 0.35)


class ReadError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_wave(path):
    return waveform.read_named(path, COLUMNS, ReadError)


def rises(time, wave, level):
    """Times at which wave rises through level, by linear interpolation."""
    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_samples(wave):
    """x1, y (+1 or -1) and the reference at the end of phase 1 of every cycle."""
    time, clock = wave["time"], wave["v(p2)"]
    high = np.max(clock)
    if not high > 0.5:
        raise ReadError(f"p2 peaks at {high:.3g} V")
    starts = rises(time, clock, 0.5 * high)
    starts = starts[starts - LEAD > time[0]]
    last = FIRST_CYCLE + SETTLE_CYCLES + MEASURED_CYCLES
    if starts.size < last + 1:
        raise ReadError(f"p2 rises {starts.size} times, the record needs {last + 1}")
    starts = starts[:last + 1]

    x1 = np.interp(starts - LEAD, time, wave["x1"])
    level = np.interp(starts, time, wave["v(y)"])
    if np.any(np.abs(level - 0.5 * high) < 0.25 * high):
        raise ReadError("y lies between its levels as a phase 2 starts")
    y = np.where(level > 0.5 * high, 1.0, -1.0)
    vref = np.interp(starts - LEAD, time, wave["vref_diff"])
    return x1, y, vref


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset(x1, y, vref):
    """Input-referred offset (V) and integrator gain from the measured cycles.

    Each step is x1[n+1] - x1[n] = g (u + e - y[n] vref) with u = 0. Over
    cycles with as many y = +1 as y = -1, the steps' sum is the drift N g e,
    and their sum weighted by -y is N g vref.
    """
    first = FIRST_CYCLE + SETTLE_CYCLES
    chosen = slice(first, first + MEASURED_CYCLES)
    steps = np.diff(x1)[chosen]
    signs = y[chosen]
    if steps.size != MEASURED_CYCLES:
        raise ReadError(f"{steps.size} steps, not {MEASURED_CYCLES}")
    if np.sum(signs) != 0:
        raise ReadError(f"y is +1 in {np.count_nonzero(signs > 0)} of {signs.size} measured cycles")
    reference = float(np.mean(vref[first:first + MEASURED_CYCLES + 1]))
    if not reference > 0:
        raise ReadError(f"the reference reads {reference:.3g} V")

    weighted = float(np.sum(-signs * steps))
    gain = weighted / (MEASURED_CYCLES * reference)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ReadError(f"the integrator gain reads {gain:.4g}, outside {GAIN_RANGE}")
    return reference * float(np.sum(steps)) / weighted, gain


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "offset_wave.txt"
    try:
        error, gain = offset(*cycle_samples(read_wave(path)))
    except (OSError, ValueError) as problem:
        raise SystemExit(f"ota1_offset_post: {problem}")
    print(f"gain = {gain:.5g}")
    print(f"offset_mv = {error * 1e3:.5g}")


if __name__ == "__main__":
    main()
