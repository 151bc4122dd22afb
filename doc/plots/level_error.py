#!/usr/bin/env python3
# ==============================================================================
# level_error.py : generates the decoded level error plot
# ==============================================================================

import argparse
import pathlib

import figure
from model import decoder

parser = argparse.ArgumentParser()
parser.add_argument("transfer", type=pathlib.Path, help="folder of a transfer bench run")
parser.add_argument("agreement", type=pathlib.Path, help="folder of an agreement bench run at the same corner")
parser.add_argument("png")
parser.add_argument("--supply", type=float, default=1.8)
parser.add_argument("--command", required=True, help="commands that made the runs")
args = parser.parse_args()

records = {level: args.transfer / f"level_{level:+.1f}" / "bits.txt" for level in (-0.7, 0.0, 0.7)}
records[0.5] = args.agreement / "whole" / "bits.txt"
levels = sorted(records)
errors = [100 * (decoder.decode_record(records[level], args.supply)[0] - level) for level in levels]

plot, axis = figure.new(1, 3.0)
axis.plot(levels, errors, "o-")
axis.axhspan(-1.5, 1.5, color="grey", alpha=0.12, label="limit, 1.5% FS")
axis.axhline(0, color="grey", linewidth=0.5)
axis.set_xlim(-1, 1)
axis.set_ylim(-2, 2)
axis.set_xlabel("input (FS)")
axis.set_ylabel("decoded level error (% FS)")
axis.legend(fontsize=8)
figure.save(plot, args.png, "level_error.py", args.command)
