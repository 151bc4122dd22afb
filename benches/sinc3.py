#!/usr/bin/env python3
# ==============================================================================
# sinc3.py : model cases and reset test of the sinc3 decimator
# ==============================================================================
# The RTL of this tree, a patched one too, is synthesised in $SIGNOFF_DIR by a
# copy of flow/sinc3/synth.ys whose paths point there. A failed tool or a
# missing, garbled or repeated figure stops the bench with no figures.

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.logic import GATE_DEFINES, BenchError, report, setting, simulate, synthesise  # noqa: E402

RTL          = ROOT / "rtl/sinc3.sv"
SYNTH_SCRIPT = ROOT / "flow/sinc3/synth.ys"
BENCH_TB     = ROOT / "tb/sinc3_tb.sv"
RESET_TB     = ROOT / "tb/sinc3_reset_tb.sv"
CASES        = ROOT / "tests/cases"

BENCH_FIGURES  = ("failures", "checks")
RESET_FIGURES  = ("unknown_before_reset", "unknown_outputs")
RESET_OUTPUTS  = 27              # word[25:0], word_valid


def main():
    work, kit, cell_models = setting()
    cases = [f"+cases={CASES}"]

    netlist = synthesise(work, kit, RTL, SYNTH_SCRIPT)
    runs = {
        "rtl":   simulate(work, "rtl", [BENCH_TB, RTL], (), BENCH_FIGURES, cases),
        "gates": simulate(work, "gates", [BENCH_TB, netlist, *cell_models], GATE_DEFINES,
                          BENCH_FIGURES, cases),
    }
    reset = simulate(work, "reset", [RESET_TB, netlist, *cell_models], GATE_DEFINES, RESET_FIGURES)

    if runs["rtl"]["checks"] != runs["gates"]["checks"]:
        raise BenchError(f"the rtl run made {runs['rtl']['checks']} checks and the gates run "
                         f"{runs['gates']['checks']}, over the same cases")
    report(runs, reset, RESET_OUTPUTS)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sinc3: {error}")
