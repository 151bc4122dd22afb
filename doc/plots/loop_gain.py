#!/usr/bin/env python3
# ==============================================================================
# loop_gain.py : generates ota1's loop gain plot in both phases
# ==============================================================================

import argparse
import pathlib

import numpy as np

import figure
from model import waveform

parser = argparse.ArgumentParser()
parser.add_argument("run", type=pathlib.Path, help="folder of an ota1 bench run")
parser.add_argument("png")
parser.add_argument("--command", required=True, help="command that made the run")
args = parser.parse_args()

plot, (gain, phase) = figure.new(2, 2.6)
for name, label in (("loop_phase2.txt", "phase 2, integrating"), ("loop_phase1.txt", "phase 1, holding")):
    frequency, (magnitude, degrees) = waveform.read_wrdata(args.run / name, 2)
    gain.semilogx(frequency, 20 * np.log10(magnitude), label=label)
    phase.semilogx(frequency, degrees, label=label)
gain.axhline(0, color="grey", linewidth=0.5)
gain.set_ylabel("loop gain (dB)")
gain.legend()
phase.set_ylabel("phase (deg)")
phase.set_xlabel("frequency (Hz)")
figure.save(plot, args.png, "loop_gain.py", args.command)
