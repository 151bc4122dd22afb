#!/usr/bin/env python3
# ==============================================================================
# startup.py : generates the bias start-up plot on both ramps
# ==============================================================================

import argparse
import pathlib
import sys

import figure

sys.path.insert(0, str(figure.ROOT / "benches"))
import startup_post  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("run", type=pathlib.Path, help="folder of a startup bench run")
parser.add_argument("png")
parser.add_argument("--command", required=True, help="command that made the run")
args = parser.parse_args()

# both ramps on one time axis from the supply's 1.71 V crossing
reference = startup_post.read_record(args.run / "reference.txt")
plot, axes = figure.new(2, 2.8)
for axis, (ramp, name) in zip(axes, startup_post.RAMPS):
    record = startup_post.read_record(args.run / name)
    times = startup_post.judge(record, reference)
    time, (supply, *values) = record
    start = startup_post.crossing_index(supply)
    after = (time - time[start]) * 1e6
    for net, volts in zip(startup_post.VOLTAGES, values):
        axis.plot(after, volts, label=f"{net}, {times[net] * 1e6:.1f} us")
    axis.plot(after, supply, color="grey", linestyle="--", label="supply")
    axis.axvline(20, color="black", linewidth=0.8)
    axis.set_xlim(-15, after[-1])
    axis.set_ylabel("voltage (V)")
    title = f"{startup_post.ramp_time(record) * 1e6:.4g} us ramp: each net with its time to 1% of its .dc value"
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="center right")
axes[1].set_xlabel("time after the supply reaches 1.71 V (us)")
figure.save(plot, args.png, "startup.py", args.command)
