#!/usr/bin/env python3
# ==============================================================================
# startup.py : generates the bias start-up plot on both ramps
# ==============================================================================

import argparse
import pathlib

import figure
from model import waveform

parser = argparse.ArgumentParser()
parser.add_argument("run", type=pathlib.Path, help="folder of a startup bench run")
parser.add_argument("png")
parser.add_argument("--command", required=True, help="command that made the run")
args = parser.parse_args()

plot, axes = figure.new(2, 2.6)
for axis, name, title in zip(axes, ("ramp_fast.txt", "ramp_slow.txt"), ("10 us ramp", "1 ms ramp")):
    time, (supply, *currents) = waveform.read_wrdata(args.run / name, 5)
    for current, label in zip(currents, ("branch a", "branch b", "branch n", "core")):
        axis.plot(time * 1e6, abs(current) * 1e6, label=label)
    right = axis.twinx()
    right.plot(time * 1e6, supply, color="grey", linestyle="--")
    right.set_ylabel("supply (V)")
    axis.set_ylabel("current (uA)")
    axis.set_title(title, fontsize=9)
axes[0].legend(fontsize=7)
axes[1].set_xlabel("time (us)")
figure.save(plot, args.png, "startup.py", args.command)
