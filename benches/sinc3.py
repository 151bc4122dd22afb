#!/usr/bin/env python3
# ==============================================================================
# sinc3.py : model cases and reset test of the sinc3 decimator
# ==============================================================================
# The RTL of this tree, a patched one too, is synthesised in $SIGNOFF_DIR by a
# copy of flow/sinc3/synth.ys whose paths point there. A failed tool or a
# missing, garbled or repeated figure stops the bench with no figures.

import os
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.logic import BenchError, parse_figures, run  # noqa: E402

RTL          = ROOT / "rtl/sinc3.sv"
SYNTH_SCRIPT = ROOT / "flow/sinc3/synth.ys"
BENCH_TB     = ROOT / "tb/sinc3_tb.sv"
RESET_TB     = ROOT / "tb/sinc3_reset_tb.sv"
CASES        = ROOT / "tests/cases"

SYNTH_PATHS = ("rtl/sinc3.sv", "build/lib/tt.lib", "build/rtl/sinc3.v")

BENCH_FIGURES  = ("failures", "checks")
RESET_FIGURES  = ("unknown_before_reset", "unknown_outputs")
RESET_OUTPUTS  = 27              # word[25:0], word_valid


def synthesise(work, kit):
    """The netlist of this tree's RTL, by the project's synthesis script."""
    shutil.copyfile(kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib", work / "tt.lib")
    script = SYNTH_SCRIPT.read_text()
    moved = {"rtl/sinc3.sv": RTL, "build/lib/tt.lib": work / "tt.lib",
             "build/rtl/sinc3.v": work / "sinc3.v"}
    for old in SYNTH_PATHS:
        if old not in script:
            raise BenchError(f"{SYNTH_SCRIPT} no longer names {old}")
        script = script.replace(old, str(moved[old]))
    if re.search(r"(^|\s)(build|rtl)/", script, flags=re.M):
        raise BenchError(f"{SYNTH_SCRIPT} names a path that the bench does not move")
    (work / "sinc3_synth.ys").write_text(script)

    netlist = work / "sinc3.v"
    netlist.unlink(missing_ok=True)
    # abc hangs where TERM is unset or dumb, or where TMPDIR is long
    environment = dict(os.environ, TERM="xterm", TMPDIR="/tmp")
    run(["yosys", "-q", "-l", work / "synth.log", "-s", work / "sinc3_synth.ys"],
        work / "yosys.log", work, environment)
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise BenchError(f"yosys wrote no netlist, see {work / 'synth.log'}")
    return netlist


def simulate(work, name, sources, defines, figures, plusargs=()):
    """Compiles and runs one bench; its figures."""
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *defines, "-o", program, *sources], work / f"{name}_compile.log", work)
    output = run(["vvp", "-n", program, *plusargs], work / f"{name}.log", work)
    return parse_figures(output, figures)


def main():
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set")
    work.mkdir(parents=True, exist_ok=True)
    cell_models = [kit / "verilog/primitives.v", kit / "verilog/sky130_fd_sc_hd.v"]
    gate_defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    cases = [f"+cases={CASES}"]

    netlist = synthesise(work, kit)
    runs = {
        "rtl":   simulate(work, "rtl", [BENCH_TB, RTL], [], BENCH_FIGURES, cases),
        "gates": simulate(work, "gates", [BENCH_TB, netlist, *cell_models], gate_defines,
                          BENCH_FIGURES, cases),
    }
    reset = simulate(work, "reset", [RESET_TB, netlist, *cell_models], gate_defines, RESET_FIGURES)

    for name, figures in runs.items():
        if figures["checks"] == 0:
            raise BenchError(f"the {name} run made no check")
    if runs["rtl"]["checks"] != runs["gates"]["checks"]:
        raise BenchError(f"the rtl run made {runs['rtl']['checks']} checks and the gates run "
                         f"{runs['gates']['checks']}, over the same cases")
    if reset["unknown_before_reset"] != RESET_OUTPUTS:
        raise BenchError(f"the reset test started with {reset['unknown_before_reset']} of "
                         f"{RESET_OUTPUTS} outputs unknown, not from unknown states")
    if reset["unknown_outputs"] > RESET_OUTPUTS:
        raise BenchError(f"the reset test counted {reset['unknown_outputs']} unknown outputs of {RESET_OUTPUTS}")

    for name, figures in runs.items():
        print(f"{name}: {figures['failures']} failures in {figures['checks']} checks")
    print(f"failures = {sum(figures['failures'] for figures in runs.values())}")
    print(f"checks = {sum(figures['checks'] for figures in runs.values())}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sinc3: {error}")
