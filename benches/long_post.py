#!/usr/bin/env python3
# ==============================================================================
# long_post.py : record checks and residual of the long sine run
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import decoder, loop, spectrum, waveform  # noqa: E402

CYCLES = 1344
PERIOD_CYCLES = 1024
AMPLITUDE = 0.707

supply = float(os.environ["SIGNOFF_VDD"])
record = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "bits.txt"
time, (dout, _, reset, decision) = waveform.read_wrdata(record, 4)

# record checks, printed before they fail the run
released = time > decoder.RELEASE_CYCLES * waveform.CLOCK_PERIOD
reset_peak = 100 * reset[released].max() / supply
bits = waveform.sample_bits(time, dout, supply, CYCLES)
decisions = waveform.sample_bits(time, decision, supply, CYCLES, phase=0.75)
start = decoder.RELEASE_CYCLES
mismatches = int(np.count_nonzero(bits[start:] != decisions[start:]))
print(f"cycles = {CYCLES}")
print(f"int_rst_peak_pct = {reset_peak:.3f}")
print(f"dout_mismatches = {mismatches}")

# residual against the ideal loop on the same tone, after settling
settled = decoder.RELEASE_CYCLES + decoder.SETTLE_CYCLES
tone = AMPLITUDE * np.sin(2 * np.pi * (np.arange(CYCLES) + 0.5) / PERIOD_CYCLES)
ideal_bits, _, _ = loop.run(tone)
residual, amplitude = spectrum.tone_residual(spectrum.lowpass(bits[settled:]), PERIOD_CYCLES)
ideal_residual, _ = spectrum.tone_residual(spectrum.lowpass(ideal_bits[settled:]), PERIOD_CYCLES)
print(f"residual_fs = {residual:.6f}")
print(f"ideal_residual_fs = {ideal_residual:.6f}")
print(f"amplitude_fs = {amplitude:.5f}")

if reset_peak > decoder.RESET_LIMIT * 100 or mismatches:
    sys.exit("record check failed: int_rst rose after the release or dout differs from y")
