#!/usr/bin/env python3
# ==============================================================================
# noise_density.py : generates ota1's input noise density plot
# ==============================================================================

import argparse
import pathlib

import numpy as np

import figure
from model import noise, waveform

parser = argparse.ArgumentParser()
parser.add_argument("run", type=pathlib.Path, help="folder of a noise bench run")
parser.add_argument("png")
parser.add_argument("--command", required=True, help="command that made the run")
args = parser.parse_args()

frequency, (output,) = waveform.read_wrdata(args.run / "output_noise.txt", 1)
density = noise.feedback_factor(args.run / "caps.txt") * output
band = (frequency > noise.BAND[0]) & (frequency <= noise.BAND[1])
running = [np.sqrt(noise.band_power(frequency, density, noise.BAND[0], top)) for top in frequency[band]]

plot, (left, right) = figure.new(2, 2.6)
left.loglog(frequency, density * 1e9)
left.axvspan(*noise.BAND, color="grey", alpha=0.15)
left.set_ylabel("density (nV/rtHz)")
right.semilogx(frequency[band], np.array(running) * 1e6)
right.set_ylabel("1 Hz to f (uVrms)")
right.set_xlabel("frequency (Hz)")
right.set_xlim(left.get_xlim())
figure.save(plot, args.png, "noise_density.py", args.command)
