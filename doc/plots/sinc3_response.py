#!/usr/bin/env python3
# ==============================================================================
# sinc3_response.py : generates the sinc3 decimator's response plot
# ==============================================================================

import argparse

import numpy as np

import figure
from model import sinc3

parser = argparse.ArgumentParser()
parser.add_argument("png")
args = parser.parse_args()

wide = np.geomspace(10.0, sinc3.CLOCK / 2, 4000)
narrow = np.linspace(0.0, 1200.0, 1201)

# figure.new shares x between panels, and these two have their own
plot, (whole, band) = figure.plt.subplots(2, 1, figsize=(6.4, 5.2))
for ratio in sorted(set(sinc3.RATIOS.values())):
    taps = sinc3.impulse_response(ratio)
    rate = sinc3.CLOCK / ratio
    # each null added to the log grid, so that every notch is drawn to the floor
    frequency = np.union1d(wide, np.arange(1, ratio // 2 + 1) * rate)
    label = f"R = {ratio}, {rate / 1e3:g} kHz words"
    whole.semilogx(frequency, 20 * np.log10(sinc3.taps_gain(taps, frequency) + 1e-9), linewidth=0.6,
                   label=label)
    band.plot(narrow, 20 * np.log10(sinc3.taps_gain(taps, narrow)), linewidth=1.0, label=label)

for axis in (whole, band):
    axis.axvspan(1, 500, color="grey", alpha=0.15, label="band, 1 to 500 Hz")
whole.set_xlim(10, sinc3.CLOCK / 2)
whole.set_ylim(-140, 5)
whole.set_xlabel("frequency (Hz)")
whole.set_ylabel("gain (dB to DC)")
whole.set_title("sinc3 decimator, from the model's impulse response at 256 kHz", fontsize=8)
whole.legend(fontsize=7, loc="lower left")
band.axhline(-3, color="grey", linewidth=0.5, linestyle="--", label="-3 dB")
band.set_xlim(0, 1200)
band.set_ylim(-20, 1)
band.set_xlabel("frequency (Hz)")
band.set_ylabel("gain (dB to DC)")
band.legend(fontsize=7, loc="lower left")
figure.save(plot, args.png, "sinc3_response.py", "model/sinc3.py, no simulation")
