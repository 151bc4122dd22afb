#!/usr/bin/env python3
# ==============================================================================
# sine_post.py : record checks and spectrum of the transistor sine run
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import decoder, loop, spectrum  # noqa: E402

POINTS = 4096
TONE_BIN = 2
AMPLITUDE = 0.7071
CYCLES = decoder.VALID_CYCLE + POINTS

# Hann leaves a coherent tone in three bins, so a 4096-point record measures
# five noise bins of the eight in the band and gives the other three their
# mean; Blackman-Harris would measure none.
WINDOW = "hann"

supply = float(os.environ["SIGNOFF_VDD"])
path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "bits.txt"
record = decoder.read_record(path, supply, cycles=CYCLES)
bits = record.bits[decoder.VALID_CYCLE:]
print(f"cycles = {CYCLES}")

sndr, amplitude = spectrum.sndr_db(bits, TONE_BIN, window=WINDOW)
print(f"sndr_db = {sndr:.2f}")
print(f"amplitude_fs = {amplitude:.5f}")

# the ideal loop on the same tone, sampled as the circuit samples it
instants = (np.arange(CYCLES) + 0.5) / POINTS
ideal_bits, _, _ = loop.run(AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * instants))
ideal, _ = spectrum.sndr_db(ideal_bits[decoder.VALID_CYCLE:], TONE_BIN, window=WINDOW)
print(f"ideal_sndr_db = {ideal:.2f}")
