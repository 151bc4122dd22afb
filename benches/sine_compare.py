#!/usr/bin/env python3
# ==============================================================================
# sine_compare.py : transistor sine record beside the model, same tone
# ==============================================================================

import argparse
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import decoder, loop, parameters, spectrum  # noqa: E402

POINTS = 4096
TONE_BIN = 2
AMPLITUDE = 0.7071
CYCLES = decoder.VALID_CYCLE + POINTS

# Hann leaves a coherent tone in three bins, so a 4096-point record measures
# five noise bins of the eight in the band and gives the other three their
# mean; Blackman-Harris would measure none.
WINDOW = "hann"


def model_bits(params, cycles=CYCLES):
    """The model with its noise off, driven by the sine as the circuit samples it."""
    instants = (np.arange(cycles) + 0.5) / POINTS
    bits, _, _ = loop.simulate(AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * instants), params)
    return bits[decoder.VALID_CYCLE:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=pathlib.Path, help="bits.txt of a sine bench run")
    parser.add_argument("figures", type=pathlib.Path, help="figures.json of a model bench run, same corner")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    args = parser.parse_args()

    record = decoder.read_record(args.record, args.supply, cycles=CYCLES)
    transistors, amplitude = spectrum.sndr_db(record.bits[decoder.VALID_CYCLE:], TONE_BIN, window=WINDOW)
    figures = json.loads(args.figures.read_text())
    model, _ = spectrum.sndr_db(model_bits(parameters.from_figures(figures)), TONE_BIN, window=WINDOW)

    print(f"corner = {figures['corner']}")
    print(f"cycles = {CYCLES}")
    print(f"amplitude_fs = {amplitude:.5f}")
    print(f"sndr_transistors_db = {transistors:.2f}")
    print(f"sndr_model_db = {model:.2f}")
    print(f"sndr_difference_db = {transistors - model:.2f}")


if __name__ == "__main__":
    main()
