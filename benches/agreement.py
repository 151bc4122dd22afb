#!/usr/bin/env python3
# ==============================================================================
# agreement.py : loop model against the transistors at +0.5 FS
# ==============================================================================

import concurrent.futures
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import transfer  # noqa: E402
from model import agreement, decoder, parameters  # noqa: E402

LEVEL = 0.5


def whole_circuit(work):
    folder = work / "whole"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(transfer.deck_text(LEVEL))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                              stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise SystemExit(f"ngspice failed on the whole circuit, see {folder}/run.log")
    return decoder.read_record(folder / "bits.txt", float(os.environ["SIGNOFF_VDD"]))


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(whole_circuit, work)
        figures = pool.submit(blocks.block_figures, work / "blocks")
        record, figures = record.result(), figures.result()

    # devices are silent in an ngspice transient, so the model's noise is off
    model = parameters.from_figures(figures)
    start = record.valid_cycle
    level = agreement.compare_levels(record.bits, record.x1, record.x2, start, LEVEL, model)
    steps = agreement.step_error(record.bits, record.x1, record.x2, start, LEVEL, model)

    print(f"window_start = {start}")
    print(f"level_transistors_fs = {level.transistors:.5f}")
    print(f"level_model_fs = {level.model:.5f}")
    print(f"parting_cycle = {level.parting if level.parting is not None else -1}")
    print(f"corrected_transistors_fs = {level.corrected_transistors:.5f}")
    print(f"corrected_model_fs = {level.corrected_model:.5f}")
    print(f"gap_pct = {level.gap_pct:.4f}")
    print(f"step_error_pct = {steps:.3f}")


if __name__ == "__main__":
    main()
