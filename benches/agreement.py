#!/usr/bin/env python3
# ==============================================================================
# agreement.py : loop model against the transistors at +0.5 FS
# ==============================================================================

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import transfer  # noqa: E402
from model import agreement, decoder, parameters, waveform  # noqa: E402

LEVEL = 0.5
POWER_LINE = re.compile(r"^power_uw = (\S+)$", re.M)


def power_window(deck):
    """Start and end (s) of the deck's power measurement."""
    found = re.findall(r"^meas tran power_w avg supply_power from=(\S+)u to=(\S+)u$", deck, flags=re.M)
    if len(found) != 1:
        raise SystemExit("the whole-circuit deck holds no single power measurement")
    return tuple(float(value) * 1e-6 for value in found[0])


def read_power(log_text):
    """Supply power (uW) that the deck echoed, which must be one finite number."""
    found = POWER_LINE.findall(log_text)
    if len(found) != 1:
        raise SystemExit(f"the whole-circuit log holds {len(found)} power lines, not one")
    power = float(found[0])
    if not power > 0:
        raise SystemExit(f"the whole-circuit power reads {power} uW")
    return power


def whole_circuit(work):
    folder = work / "whole"
    folder.mkdir(parents=True, exist_ok=True)
    deck = transfer.deck_text(LEVEL, rtl_logic=False)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                              stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise SystemExit(f"ngspice failed on the whole circuit, see {folder}/run.log")
    record = decoder.read_record(folder / "bits.txt", float(os.environ["SIGNOFF_VDD"]))

    # the power is averaged over exactly the cycles that the decoder weighs
    start, end = power_window(deck)
    window = (record.valid_cycle * waveform.CLOCK_PERIOD,
              (record.valid_cycle + decoder.WINDOW_CYCLES) * waveform.CLOCK_PERIOD)
    if max(abs(start - window[0]), abs(end - window[1])) > 1e-9:
        raise SystemExit(f"power window {start:.4e} to {end:.4e} s is not the decoding window "
                         f"{window[0]:.4e} to {window[1]:.4e} s")
    return record, read_power((folder / "run.log").read_text())


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(whole_circuit, work)
        figures = pool.submit(blocks.block_figures, work / "blocks")
        (record, power), figures = record.result(), figures.result()

    # devices are silent in an ngspice transient, so the model's noise is off
    model = parameters.from_figures(figures)
    start = record.valid_cycle
    level = agreement.compare_levels(record.bits, record.x1, record.x2, start, LEVEL, model)
    steps = agreement.step_error(record.bits, record.x1, record.x2, start, LEVEL, model)

    print(f"window_start = {start}")
    print(f"level_fs = {level.transistors:.5f}")
    print(f"level_error_pct = {100 * (level.transistors - LEVEL):.4f}")
    print(f"power_uw = {power:.3f}")
    print(f"level_transistors_fs = {level.transistors:.5f}")
    print(f"level_model_fs = {level.model:.5f}")
    print(f"parting_cycle = {level.parting if level.parting is not None else -1}")
    print(f"corrected_transistors_fs = {level.corrected_transistors:.5f}")
    print(f"corrected_model_fs = {level.corrected_model:.5f}")
    print(f"gap_pct = {level.gap_pct:.4f}")
    print(f"step_error_pct = {steps:.3f}")


if __name__ == "__main__":
    main()
