#!/usr/bin/env python3
# ==============================================================================
# swing.py : state limit from an OTA's gain over its output range
# ==============================================================================

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.parameters import FULL_SCALE  # noqa: E402

POINT = re.compile(r"^swing_(up|down) (\S+) (\S+)\s*$", re.M)

# The state clips where the OTA's DC gain has fallen 20 dB below its gain at
# mid swing, on the worse polarity. Up to that point the loss of gain is left
# to the model's square law, and beyond it the gain collapses within about
# 0.1 V a side.
DROP_DB = 20.0
LEAST_POINTS = 8


class ReadError(ValueError):
    pass


def sweeps(text):
    """{polarity: (outputs in V differential, gains)} in the order run."""
    found = {"up": [], "down": []}
    for polarity, output, gain in POINT.findall(text):
        try:
            found[polarity].append((abs(float(output)), float(gain)))
        except ValueError:
            raise ReadError(f"unreadable sweep point: {output} {gain}") from None
    for polarity, points in found.items():
        if len(points) < LEAST_POINTS:
            raise ReadError(f"the {polarity} sweep holds {len(points)} points, not {LEAST_POINTS} or more")
    return {polarity: np.array(points).T for polarity, points in found.items()}


def drop_point(outputs, gains, drop_db=DROP_DB):
    """Output (V differential) at which the gain first falls drop_db below the first point's."""
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ReadError("the sweep holds a gain that is not a positive number")
    levels = 20 * np.log10(gains)
    floor = levels[0] - drop_db
    below = np.flatnonzero(levels < floor)
    if not below.size:
        raise ReadError(f"the gain stays within {drop_db:g} dB of mid swing up to {outputs[-1]:.3f} V")
    last = below[0]
    if last == 0:
        raise ReadError("the sweep starts below its own mid-swing gain")
    fraction = (levels[last - 1] - floor) / (levels[last - 1] - levels[last])
    return float(outputs[last - 1] + fraction * (outputs[last] - outputs[last - 1]))


def limit_fs(text):
    """The state limit (FS) from the swing points that a bench printed."""
    return min(drop_point(*points) for points in sweeps(text).values()) / FULL_SCALE


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        limit = limit_fs(log.read_text())
    except (OSError, ReadError) as error:
        raise SystemExit(f"swing: {error}")
    print(f"out_limit_fs = {limit:.4f}")


if __name__ == "__main__":
    main()
