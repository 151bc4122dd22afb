#!/usr/bin/env python3
# ==============================================================================
# sine_post.py : record checks and spectrum of the transistor sine run
# ==============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import decoder, spectrum  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from sine_compare import CYCLES, TONE_BIN, WINDOW, model_bits  # noqa: E402

supply = float(os.environ["SIGNOFF_VDD"])
path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "bits.txt"
record = decoder.read_record(path, supply, cycles=CYCLES)
print(f"cycles = {CYCLES}")

sndr, amplitude = spectrum.sndr_db(record.bits[decoder.VALID_CYCLE:], TONE_BIN, window=WINDOW)
print(f"sndr_db = {sndr:.2f}")
print(f"amplitude_fs = {amplitude:.5f}")

# the ideal loop on the same tone, sampled as the circuit samples it
ideal, _ = spectrum.sndr_db(model_bits(Parameters.ideal()), TONE_BIN, window=WINDOW)
print(f"ideal_sndr_db = {ideal:.2f}")
