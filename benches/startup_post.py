#!/usr/bin/env python3
# ==============================================================================
# startup_post.py : start-up times of the bias outputs from the startup bench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

# record columns after the supply: the five bias nets, then the currents of
# the source and sink probes and the core (as the drop across its resistor)
OUTPUTS = ("vbp", "vbpc", "vbnc", "vbn", "vcmi", "source", "sink", "core")
VOLTAGES = OUTPUTS[:5]
RAMPS = (("fast", "ramp_fast.txt"), ("slow", "ramp_slow.txt"))
BAND = 0.01
CROSSING_V = 1.71


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path, columns=1 + len(OUTPUTS)):
    """An ngspice wrdata record as its first column and one array a signal.

    The first signal's own column is the sweep or the time, which wrdata
    repeats before every signal; the repeats must agree.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable record ({error})") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns and two rows at least, found {table.shape}")
    if not np.all(np.isfinite(table)) or not np.all(table[:, 0::2] == table[:, :1]):
        raise ValueError(f"{path}: values must be finite and the sweep columns equal")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def crossing_index(supply):
    """First sample at 1.71 V, or just below the end of a ramp that stops short of it."""
    return np.flatnonzero(supply >= min(CROSSING_V, supply[-1] - 1e-4))[0]


def reference_at(supply, reference_supply, reference_value):
    """The .dc value at the instantaneous supply, held at the ends of the sweep."""
    order = np.argsort(reference_supply)
    return np.interp(supply, reference_supply[order], reference_value[order])


def settling_time(time, supply, value, reference_supply, reference_value, band=BAND):
    """Seconds from the supply's crossing to the last sample outside the band about the .dc value.

    An output still outside the band at the end of the run reads as the whole run.
    """
    start = crossing_index(supply)
    target = reference_at(supply[start:], reference_supply, reference_value)
    if np.any(target == 0):
        raise ValueError("a .dc value of zero can't be judged by a relative band")
    outside = np.flatnonzero(np.abs(value[start:] / target - 1) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == supply.size - start - 1:
        return time[-1] - time[0]
    return time[start + outside[-1]] - time[start]


def ramp_time(record):
    """Time at which the supply reaches its final value."""
    time, (supply, *_) = record
    return time[np.flatnonzero(supply >= supply[-1] - 1e-6)[0]]


def judge(record, reference):
    """Settling time of each output of one ramp, in seconds."""
    time, (supply, *values) = record
    reference_supply, (_, *reference_values) = reference
    return {name: settling_time(time, supply, value, reference_supply, target)
            for name, value, target in zip(OUTPUTS, values, reference_values)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    reference = read_record(work / "reference.txt")
    records = {ramp: read_record(work / name) for ramp, name in RAMPS}
    times = {ramp: judge(record, reference) for ramp, record in records.items()}

    for ramp, _ in RAMPS:
        for name in OUTPUTS:
            print(f"{name}_{ramp}_us = {times[ramp][name] * 1e6:.3f}")

    # .dc values of the nets at the end of the ramps
    reference_supply, (_, *reference_values) = reference
    final = records["fast"][1][0][-1]
    for name, target in zip(VOLTAGES, reference_values):
        print(f"{name}_dc_v = {reference_at(final, reference_supply, target):.4f}")

    worst = {ramp: max(times[ramp].values()) for ramp, _ in RAMPS}
    print(f"time_fast_us = {worst['fast'] * 1e6:.3f}")
    print(f"time_slow_us = {worst['slow'] * 1e6:.3f}")
    ramp, name = max(((ramp, name) for ramp, _ in RAMPS for name in OUTPUTS), key=lambda key: times[key[0]][key[1]])
    print(f"time_us = {times[ramp][name] * 1e6:.3f}")
    # a figure must be a number, so the slowest output is printed as its
    # place in OUTPUTS (1 to 8, or 0 where every output reads zero), and
    # named on a line of its own
    if times[ramp][name] > 0:
        print(f"slowest_output = {OUTPUTS.index(name) + 1}")
        print(f"slowest output: {name}, {ramp} ramp of {ramp_time(records[ramp]) * 1e6:.4g} us")
    else:
        print("slowest_output = 0")
        print("slowest output: none, every output within the band from the crossing on")


if __name__ == "__main__":
    sys.exit(main())
