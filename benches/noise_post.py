#!/usr/bin/env python3
# ==============================================================================
# noise_post.py : in-band input noise from the noise bench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise, waveform  # noqa: E402

work = pathlib.Path(os.environ["SIGNOFF_DIR"])
feedback = noise.feedback_factor(work / "caps.txt")
cs1 = noise.capacitor_reading(work / "caps.txt")[0] * 1e-12
freq, (output_density,) = waveform.read_wrdata(work / "output_noise.txt", 1)

density = feedback * output_density
white_density, tau = noise.white_and_tau(freq, density)

total, parts = noise.input_noise(freq, density, white_density, tau, cs1,
                                 float(os.environ["SIGNOFF_TEMP"]))
print(f"input_uvrms = {total * 1e6:.3f}")
for name, power in parts.items():
    print(f"{name}_uvrms = {np.sqrt(power) * 1e6:.3f}")
print(f"white_nv = {white_density * 1e9:.2f}")
print(f"tau_ns = {tau * 1e9:.1f}")
print(f"feedback = {feedback:.4f}")

# vcmi is sampled on both sides of Cs1 alike, so it reaches the differential
# input only through their mismatch; it is printed and not added
freq, (vcmi_density,) = waveform.read_wrdata(work / "vcmi_noise.txt", 1)
print(f"vcmi_band_uvrms = {np.sqrt(noise.band_power(freq, vcmi_density)) * 1e6:.3f}")
