#!/usr/bin/env python3
# ==============================================================================
# sinc3_flow.py : routed sinc3 decimator, its timing, area and power
# ==============================================================================

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import logic  # noqa: E402
from model import loop, sinc3  # noqa: E402

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

ReportError = flow.ReportError

RTL                = ROOT / "rtl/sinc3.sv"
CONFIG             = ROOT / "flow/sinc3/config.mk"
SYNTH_SCRIPT       = ROOT / "flow/sinc3/synth.ys"
EQUIVALENCE_SCRIPT = ROOT / "flow/sinc3/equivalence.ys"
POWER_SCRIPT       = ROOT / "flow/sinc3/corner_power.tcl"
TIMING_SCRIPT      = ROOT / "flow/corner_timing.tcl"
ACTIVITY_TB        = ROOT / "tb/sinc3_activity_tb.sv"
STAGES             = "sky130hd/sinc3/base"
NUMBER             = flow.NUMBER

# Power views
# The kit has no fast view above 100 C, so ff_hot (1.89 V, 125 C) is read
# from ff at 1.95 V and 100 C, whose leakage is lower than at 125 C.
POWER_VIEWS = {"tt":     "sky130_fd_sc_hd__tt_025C_1v80",
               "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95"}

# Workload
# dsm_ctrl's reset and settling, then the ideal loop's bits of a -3 dBFS
# sine at R = 64. The activity window opens once the first flagged word is
# out and holds 64 words.
RESET_CYCLES  = 4
SETTLE_CYCLES = 64
RATIO_CODE    = 0
RATIO         = sinc3.RATIOS[RATIO_CODE]
WINDOW_START  = RESET_CYCLES + SETTLE_CYCLES + sinc3.SETTLING_WORDS * RATIO
WINDOW_CYCLES = 64 * RATIO
TONE_DBFS     = -3.0
TONE_PERIODS  = 3


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def design_area(log):
    """Cell area in um^2 of the routed design, fill cells aside."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.$", log, re.M)
    if len(found) != 1:
        raise ReportError("no single design area in the final report")
    return float(found[0])


def equivalence_proven(log):
    """Whether Yosys proved every point of the two netlists equal."""
    found = re.findall(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$", log, re.M)
    if len(found) != 1:
        raise ReportError("no single count of proven points in the equivalence log")
    proven, unproven = (int(count) for count in found[0])
    if unproven or not proven or "Equivalence successfully proven!" not in log:
        raise ReportError(f"the routed netlist is not proven equal to the synthesised one: "
                          f"{unproven} of {proven + unproven} points unproven")
    return proven


def activity_annotated(report):
    """Pins whose activity the VCD gave; fails where any pin has none."""
    counts = {}
    for source in ("vcd", "unannotated"):
        found = re.findall(rf"^{source}\s+(\d+)$", report, re.M)
        if len(found) != 1:
            raise ReportError(f"no single '{source}' count of activity annotation")
        counts[source] = int(found[0])
    if counts["unannotated"] or not counts["vcd"]:
        raise ReportError(f"{counts['unannotated']} pins without activity from the simulation")
    return counts["vcd"]


def total_power_uw(report, library):
    """Total power in uW of a power report made with one Liberty view."""
    views = re.findall(r"^power libraries (.+)$", report, re.M)
    if views != [library]:
        raise ReportError(f"power read with {views}, not {library}")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$", report, re.M):
        raise ReportError("no power table")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$",
                        report, re.M)
    if len(totals) != 1:
        raise ReportError("no single total line in the power table")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"the power total {total:g} W is not the sum of its parts")
    return total * 1e6


def bench_counts(output):
    """cycles, words and word_sum printed by the activity bench."""
    counts = {}
    for name in ("cycles", "words", "word_sum"):
        found = re.findall(rf"^{name} = (-?\d+)$", output, re.M)
        if len(found) != 1:
            raise ReportError(f"no single '{name} = N' from the activity bench")
        counts[name] = int(found[0])
    return counts


# ------------------------------------------------------------------------------
# Synthesis and proof
# ------------------------------------------------------------------------------

def synthesise(folder, kit):
    """The netlist of this tree's RTL, by the project's synthesis script."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return logic.synthesise(folder, kit, RTL, SYNTH_SCRIPT)
    except logic.BenchError as error:
        raise ReportError(str(error))


def prove_equivalent(work):
    """Yosys's proof, run in the work folder whose paths its script names."""
    log = work / "equivalence.log"
    log.unlink(missing_ok=True)
    command = ["yosys", "-q", "-l", str(log), "-s", str(EQUIVALENCE_SCRIPT)]
    with open(work / "equivalence_yosys.log", "w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    proven = equivalence_proven(flow.read(log))
    if done.returncode != 0:
        raise ReportError(f"yosys exited with {done.returncode}, see {log}")
    return proven


# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------

def workload():
    """rst_n, valid, ratio and dout of every cycle."""
    cycles = np.arange(WINDOW_START + WINDOW_CYCLES)
    rst_n = (cycles >= RESET_CYCLES).astype(int)
    valid = (cycles >= RESET_CYCLES + SETTLE_CYCLES).astype(int)
    ratio = np.full(cycles.size, RATIO_CODE)
    tone = 10 ** (TONE_DBFS / 20) * np.sin(2 * np.pi * TONE_PERIODS * cycles / WINDOW_CYCLES)
    bits, _, _ = loop.run(tone)
    return rst_n, valid, ratio, (bits > 0).astype(int)


def record_activity(folder, netlist, kit):
    """VCD of the routed netlist over the window, its words checked against the model."""
    folder.mkdir(parents=True, exist_ok=True)
    rst_n, valid, ratio, dout = workload()
    inputs = folder / "inputs.txt"
    np.savetxt(inputs, np.column_stack([rst_n, valid, ratio, dout]), fmt="%d")

    program, vcd = folder / "activity.vvp", folder / "sinc3.vcd"
    program.unlink(missing_ok=True)
    vcd.unlink(missing_ok=True)
    flow.run_logged(["iverilog", "-g2012", "-I", str(logic.TB_INCLUDES), *logic.GATE_DEFINES,
                     "-o", str(program), str(ACTIVITY_TB), str(netlist),
                     str(kit / "verilog/primitives.v"), str(kit / "verilog/sky130_fd_sc_hd.v")],
                    folder / "compile.log")
    log = folder / "activity.log"
    flow.run_logged(["vvp", "-n", str(program), f"+inputs={inputs}", f"+vcd={vcd}",
                     f"+window_start={WINDOW_START}"], log)

    counts = bench_counts(flow.read(log))
    words, flags = sinc3.run(dout, valid, ratio, rst_n)
    expected = {"cycles": dout.size, "words": int(flags.sum()), "word_sum": int(words[flags].sum())}
    if counts != expected:
        raise ReportError(f"the routed netlist gave {counts}, the model {expected}")
    if not vcd.is_file():
        raise ReportError(f"no VCD from the activity bench, see {log}")
    return vcd


def corner_power(work, corner, vcd, kit):
    library = POWER_VIEWS[corner]
    log = flow.corner_run(POWER_SCRIPT, work / f"power_{corner}.log", work / "results" / STAGES,
                          [str(kit / "lib" / f"{library}.lib")], ACTIVITY_VCD=str(vcd))
    report = flow.read(log)
    pins = flow.unannotated_drivers(report)
    if pins:
        raise ReportError(f"{len(pins)} drivers without parasitics: {' '.join(pins)}")
    activity_annotated(report)
    return total_power_uw(report, library)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures(work, kit):
    logs = work / "logs" / STAGES
    results = work / "results" / STAGES
    synthesise(work / "synth", kit)
    flow.run_logged([str(ROOT / "flow/run.sh"), str(work), str(CONFIG)], work / "flow.log")
    prove_equivalent(work)

    report = flow.read(logs / "6_report.log")
    libraries = flow.corner_libraries(report)
    values = {"route_violations": flow.route_violations(flow.read(logs / "5_2_route.log")),
              "derate_pct": flow.derate_pct(flow.read(results / "6_final.sdc"))}
    for corner in ("slow", "fast"):
        timing = flow.read(flow.corner_run(TIMING_SCRIPT, work / f"timing_{corner}.log", results,
                                           libraries[corner]))
        values[f"setup_slack_{corner}_ns"] = flow.annotated_slack(timing, "max")
        values[f"hold_slack_{corner}_ns"] = flow.annotated_slack(timing, "min")
    values["area_um2"] = design_area(report)

    vcd = record_activity(work / "activity", results / "6_final.v", kit)
    for corner in POWER_VIEWS:
        values[f"power_{corner}_uw"] = corner_power(work, corner, vcd, kit)
    return values


def main():
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    except KeyError as missing:
        raise SystemExit(f"sinc3_flow: {missing.args[0]} is not set")
    work.mkdir(parents=True, exist_ok=True)
    try:
        values = figures(work, kit)
    except ReportError as error:
        raise SystemExit(f"sinc3_flow: {error}")
    for name, value in values.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
