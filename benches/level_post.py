#!/usr/bin/env python3
# ==============================================================================
# level_post.py : decode a modulator run and print its level error
# ==============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import decoder  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("--level", type=float, required=True, help="applied input in FS")
parser.add_argument("--figure", required=True)
args = parser.parse_args()

record = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "bits.txt"
level, _, _ = decoder.decode_record(record, float(os.environ["SIGNOFF_VDD"]))
print(f"level_fs = {level:.5f}")
print(f"{args.figure} = {100 * (level - args.level):.4f}")
