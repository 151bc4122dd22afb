#!/usr/bin/env python3
# ==============================================================================
# noise.py : noise bench with the netlist's own Cs1 and Ci1
# ==============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        caps = blocks.capacitor_figures(work, second=False)
        (work / "caps.txt").write_text("".join(f"{key.split('.', 1)[1]} = {value:.6g}\n"
                                               for key, value in caps.items()))

        (work / "run.sp").write_text(blocks.deck_text("benches/noise.sp"))
        text = blocks.spice(work, "noise")
        offset = blocks.figures_of(text, ["x1_cm_mv"], "noise")["x1_cm_mv"]
        blocks.check_common_mode(offset, "noise: x1", work / "run.log")
        text += blocks.run([sys.executable, str(ROOT / "benches/noise_post.py")], work, "post.log")
        text += blocks.run([sys.executable, str(ROOT / "benches/noise_devices.py"), str(work)], work, "devices.log")
    except RuntimeError as error:
        raise SystemExit(str(error))

    for key, value in caps.items():
        print(f"{key.split('.', 1)[1]} = {value:.6g}")
    for line in text.splitlines():
        if blocks.FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    main()
