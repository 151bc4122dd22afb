#!/usr/bin/env python3
# ==============================================================================
# step_post.py : slew rates of both integrators in the step bench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import waveform  # noqa: E402

COLUMNS = ["time", "v(p2)", "x1", "x2"]

# The deck samples u = -0.707 FS with y tied high, so in the phase read here
# x1 steps by a1 (u - 1) and x2 by a2 (0 - r): both fall.
STEPS = {"x1": ("slew_v_us", -1.0), "x2": ("slew2_v_us", -1.0)}

# p2 of the second cycle, the first after the release
PHASE_RISE = 2

LOW, HIGH = 0.3, 0.7
SMALLEST_SWING = 1e-3   # V


class ReadError(ValueError):
    pass


def crossings(time, wave, level):
    """Times at which wave rises through level, by linear interpolation."""
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase(time, clock, rise=PHASE_RISE):
    """Start and end of the phase that begins at the clock's rise-th rising edge."""
    middle = 0.5 * (np.max(clock) + np.min(clock))
    rises = crossings(time, clock, middle)
    falls = crossings(time, -clock, -middle)
    if rises.size < rise:
        raise ReadError(f"p2 rises {rises.size} times, the phase needs {rise}")
    start = rises[rise - 1]
    later = falls[falls > start]
    if not later.size:
        raise ReadError("p2 does not fall after the phase starts")
    return start, later[0]


def slope(time, wave, start, end, direction):
    """Slope (V/us) of the edge that follows a step in `direction` (+1 or -1).

    When the phase starts, the output first jumps the wrong way, and it can
    still lie on that side of its start when the phase ends. The edge is
    therefore read from the farthest point against the step to the value at
    the end of the phase, between 30% and 70% of that swing, on the first
    crossings in the step's own direction.
    """
    if direction not in (1.0, -1.0):
        raise ReadError(f"the step direction must be +1 or -1, not {direction}")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ReadError("fewer than 3 points in the phase")
    times = time[inside]
    values = direction * wave[inside]
    final = direction * np.interp(end, time, wave)

    farthest = int(np.argmin(values))
    swing = final - values[farthest]
    if not swing > SMALLEST_SWING:
        raise ReadError(f"the output moves {swing * 1e3:.3g} mV in the step's direction, "
                        f"less than {SMALLEST_SWING * 1e3:g} mV")
    low = values[farthest] + LOW * swing
    high = values[farthest] + HIGH * swing
    low_times = crossings(times[farthest:], values[farthest:], low)
    if not low_times.size:
        raise ReadError("no crossing of the 30% level in the step's direction")
    high_times = crossings(times[farthest:], values[farthest:], high)
    high_times = high_times[high_times > low_times[0]]
    if not high_times.size:
        raise ReadError("no crossing of the 70% level in the step's direction after the 30% level")

    rate = (high - low) / (high_times[0] - low_times[0]) * 1e-6
    if not (np.isfinite(rate) and rate > 0):
        raise ReadError(f"the slope reads {rate} V/us")
    return float(rate)


def read_wave(path):
    return waveform.read_named(path, COLUMNS, ReadError)


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "step_wave.txt"
    try:
        wave = read_wave(path)
        start, end = phase(wave["time"], wave["v(p2)"])
        figures = {figure: slope(wave["time"], wave[state], start, end, direction)
                   for state, (figure, direction) in STEPS.items()}
    except (OSError, ReadError) as error:
        raise SystemExit(f"step_post: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.5g}")


if __name__ == "__main__":
    main()
