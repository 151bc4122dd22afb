# ==============================================================================
# waveform.py : ngspice wrdata records and bit sampling
# ==============================================================================

import pathlib

import numpy as np

CLOCK_PERIOD = 1 / 256e3


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` signals: time, then one value each.

    wrdata repeats the time before every signal, so a row has 2 x columns numbers.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable record ({error})") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {table.shape[1]}")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: time must rise and values must be finite")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def read_named(path, columns, error=ValueError):
    """Read a record whose first line names its columns, as {name: values}.

    The header must equal `columns`, and the time must rise in at least three
    finite rows; each miss raises `error`.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise error(f"{path}: the columns must be {' '.join(columns)}")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(columns) or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise error(f"{path}: {table.shape[0]} rows of {table.shape[1]} finite columns")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise error(f"{path}: the time does not rise")
    return {name: table[:, k] for k, name in enumerate(columns)}


def sample_bits(time, volts, supply, cycles, phase=0.95, period=CLOCK_PERIOD):
    """One bit per clock cycle, read at `phase` of each period, as +1 or -1.

    A level between 20% and 80% of the supply is no valid bit and fails.
    """
    instants = (np.arange(cycles) + phase) * period
    if instants[-1] > time[-1]:
        raise ValueError(f"record ends at {time[-1]:.3e} s, before cycle {cycles}")
    levels = np.interp(instants, time, volts) / supply
    unsettled = np.flatnonzero((levels > 0.2) & (levels < 0.8))
    if unsettled.size:
        raise ValueError(f"no valid bit at cycle {unsettled[0]} ({levels[unsettled[0]]:.2f} of supply)")
    return np.where(levels >= 0.5, 1.0, -1.0)


def sample_states(time, volts, cycles, phase=0.0, period=CLOCK_PERIOD):
    """A differential voltage read at `phase` of every period, cycles + 1 values."""
    instants = (np.arange(cycles + 1) + phase) * period
    if instants[-1] > time[-1]:
        raise ValueError("record ends before the last state")
    return np.interp(instants, time, volts)
