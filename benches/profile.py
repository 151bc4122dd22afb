#!/usr/bin/env python3
# ==============================================================================
# profile.py : CPU cost of the whole-circuit deck and of its parts
# ==============================================================================
# The agreement's deck at +0.5 FS, cut to CYCLES cycles, runs in every variant
# side by side in one batch, one thread each, since a run's absolute time
# drifts from day to day on this machine. Each variant prints its analysis
# time and its timepoints from ngspice's rusage.

import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import transfer  # noqa: E402

CYCLES = 41
PERIOD_US = 3.90625
LEVEL = 0.5

# a second copy of a block beside the first, its outputs on nets of their own
SECOND_LOGIC = "xctl2 vdd 0 xdut.clk_logic rst_n xdut.y dout2 valid2 int_rst2 int_rstb2 dsm_ctrl\n"
SECOND_CLKGEN = ("xclk2 vdd 0 clk xdut.y c2p1 c2p1b c2p1d c2p1db c2p2 c2p2b c2p2d c2p2db "
                 "c2dp c2dpb c2dn c2dnb clkgen\n")

VARIANTS = {
    "plain":          (False, ""),
    "rtl_logic":      (True, ""),
    "second_logic":   (False, SECOND_LOGIC),
    "second_clkgen":  (False, SECOND_CLKGEN),
}

RUSAGE = {
    "analysis_s":      r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "accepted":        r"Accepted timepoints = (\d+)",
    "rejected":        r"Rejected timepoints = (\d+)",
    "iterations":      r"Transient iterations = (\d+)",
    "load_s":          r"Transient load time = ([0-9.eE+-]+)",
    "solve_s":         r"Transient solve time = ([0-9.eE+-]+)",
}


def deck(rtl_logic, extra):
    text = transfer.deck_text(LEVEL, rtl_logic)
    stop = f"{CYCLES * PERIOD_US:.4f}u"
    control = f".control\ntran 20n {stop} 0 100n\nrusage all\nquit\n.endc\n.end\n"
    text, count = re.subn(r"^\.control\n.*", lambda _: control, text, flags=re.M | re.S)
    if count != 1:
        raise SystemExit("benches/dc.sp: no .control block")
    return text.replace(".control\n", extra + ".control\n", 1)


def run(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rtl_logic, extra = VARIANTS[name]
    (folder / "run.sp").write_text(deck(rtl_logic, extra))
    try:
        text = blocks.run(["ngspice", "-b", "run.sp"], folder, "run.log")
        blocks.check_log(text, name)
    except RuntimeError as error:
        raise SystemExit(f"{name}: {error}")
    figures = {}
    for key, pattern in RUSAGE.items():
        match = re.search(pattern, text)
        if not match:
            raise SystemExit(f"{name}: no '{key}' in the rusage report, see {folder / 'run.log'}")
        figures[key] = float(match.group(1))
    return figures


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with concurrent.futures.ThreadPoolExecutor(len(VARIANTS)) as pool:
        jobs = {name: pool.submit(run, name, work / name) for name in VARIANTS}
        results = {name: job.result() for name, job in jobs.items()}

    plain = results["plain"]["analysis_s"]
    for name, figures in results.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
        print(f"{name}_relative = {figures['analysis_s'] / plain:.4f}")


if __name__ == "__main__":
    main()
