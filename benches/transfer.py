#!/usr/bin/env python3
# ==============================================================================
# transfer.py : decoded levels at -0.7, 0 and +0.7 FS, in parallel
# ==============================================================================
# The three levels start at once, beside whatever signoff runs, so that they
# pack with the other benches; dsm_ctrl runs from its RTL in each.

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import decoder  # noqa: E402

LEVELS = (-0.7, 0.0, 0.7)


def deck_text(level, rtl_logic):
    source = (ROOT / "benches/dc.sp").read_text()
    source, count = re.subn(r"^\.param level = .*$", f".param level = {level}", source, flags=re.M)
    if rtl_logic:
        source, logic = re.subn(r"^\.include \$ROOT/build/rtl/dsm_ctrl\.spice$",
                                ".include $ROOT/build/rtl/dsm_ctrl_cosim.spice", source, flags=re.M)
    else:
        logic = len(re.findall(r"^\.include \$ROOT/build/rtl/dsm_ctrl\.spice$", source, flags=re.M))
    if count != 1 or logic != 1:
        raise SystemExit("benches/dc.sp: no single .param level line or dsm_ctrl include")
    # integrator1 comes from the netlist, as its extraction, so the drive file
    # is read in without the schematic's copy
    drive = (ROOT / "benches/modulator_drive.inc").read_text()
    drive, count = re.subn(r"^\.include \$ROOT/spice/integrator1\.sp\n", "", drive, flags=re.M)
    source, found = re.subn(r"^\.include \$ROOT/benches/modulator_drive\.inc$", lambda _: drive, source, flags=re.M)
    if count != 1 or found != 1:
        raise SystemExit("benches/dc.sp or modulator_drive.inc: drive file or integrator1 include not found")
    _, body = source.split("\n", 1)
    return f"* transfer: modulator at {level:+.1f} FS\n{blocks.header()}{body}"


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # the decks include the project's files through $ROOT
    environment = dict(os.environ, ROOT=str(ROOT))
    supply = float(os.environ["SIGNOFF_VDD"])
    runs = []
    for level in LEVELS:
        folder = work / f"level_{level:+.1f}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck_text(level, rtl_logic=True))
        log = open(folder / "run.log", "w")
        runs.append((level, folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                                     stdout=log, stderr=subprocess.STDOUT)))

    decoded = []
    for level, folder, process in runs:
        if process.wait() != 0:
            for _, _, other in runs:
                other.kill()
            raise SystemExit(f"ngspice failed at level {level}, see {folder}/run.log")
        try:
            blocks.check_log((folder / "run.log").read_text(), f"transfer at level {level}, see {folder}/run.log")
        except RuntimeError as error:
            raise SystemExit(str(error))
        value, _, _ = decoder.decode_record(folder / "bits.txt", supply)
        print(f"level_{'m' if level < 0 else 'p'}{abs(level) * 10:.0f}_fs = {value:.5f}")
        decoded.append(value)

    print(f"error_max_pct = {100 * decoder.worst_error(LEVELS, decoded):.4f}")


if __name__ == "__main__":
    main()
