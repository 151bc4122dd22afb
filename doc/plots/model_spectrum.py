#!/usr/bin/env python3
# ==============================================================================
# model_spectrum.py : generates the model's spectrum of its worst tone
# ==============================================================================

import argparse
import json
import pathlib

import numpy as np
from scipy import signal

import figure
from model import budget, loop, parameters

parser = argparse.ArgumentParser()
parser.add_argument("run", type=pathlib.Path, help="folder of a model bench run")
parser.add_argument("png")
parser.add_argument("--command", required=True, help="command that made the run")
args = parser.parse_args()

# the worst tone again, with the first of the bench's seeds
model = parameters.from_figures(json.loads((args.run / "figures.json").read_text()))
tones = budget.sndr_three_tones(model)
index = list(tones.bins).index(tones.worst_hz)
tone_bin = tones.bins[tones.worst_hz]
cycles = np.arange(budget.POINTS)
tone = budget.AMPLITUDE * np.sin(2 * np.pi * tone_bin * cycles / budget.POINTS)
bits, _, _ = loop.simulate(tone, model, noise_seed=(budget.SEEDS[0], index))

weights = signal.get_window("blackmanharris", bits.size, fftbins=True)
power = np.abs(np.fft.rfft(bits * weights)) ** 2
power /= power.max()
frequency = np.arange(power.size) * budget.CLOCK / bits.size

plot, axis = figure.new(1, 3.4)
axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
axis.axvspan(1, 500, color="grey", alpha=0.15, label="band, 1 to 500 Hz")
axis.set_xlim(10, budget.CLOCK / 2)
axis.set_ylim(-180, 5)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("power (dB to the tone)")
axis.set_title(f"{model.corner}: {tones.worst_hz:.0f} Hz at -3 dBFS, SNDR {tones.worst_db:.1f} dB over "
               f"{len(budget.SEEDS)} seeds, seed {budget.SEEDS[0]} drawn (flicker added to the figure, not drawn)",
               fontsize=8)
axis.legend(fontsize=8)
figure.save(plot, args.png, "model_spectrum.py", args.command)
