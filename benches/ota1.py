#!/usr/bin/env python3
# ==============================================================================
# ota1.py : ota1 bench with integrator1's extracted wiring loads
# ==============================================================================

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import branches  # noqa: E402
import extracted_loads  # noqa: E402
import swing  # noqa: E402

NETS = ("sum_p", "sum_n", "outp", "outn")
OTA_PORTS = {"inp": "sum_n", "inn": "sum_p", "outp": "outp", "outn": "outn"}

# integrator1 nets as the deck names them; any other net is an ac ground
BENCH_NODES = {
    "sum_p": "sump", "sum_n": "sumn", "outp": "outp", "outn": "outn",
    "top_p": "tp", "top_n": "tn", "bot_p": "bp", "bot_n": "bn", "cmc": "cmcs",
    "inp": "inp", "inn": "inn", "vcm": "vcm", "vcmi": "vcmi", "vrefp": "vrefp", "vrefn": "vrefn",
    "vdd": "vdd", "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn",
    "p1": "ph1", "p1b": "ph1b", "p1d": "ph1d", "p1db": "ph1db",
    "p2": "ph2", "p2b": "ph2b", "p2d": "ph2d", "p2db": "ph2db",
    "dp": "dp", "dpb": "dpb", "dn": "dn", "dnb": "dnb",
}
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$")

# instances of ota1 in the loop deck and of integrator1 in the step deck
OTA_INSTANCE = "xota"
INTEGRATOR_INSTANCE = "xint1"

# The step deck reads currents, not slopes, so its timestep ceiling is 10 ns
# where step.sp takes 2 ns. At tt both gave the same branch minimum within
# 5 nA, and the 2 ns ceiling took 2.7 times the CPU.
STEP_CEILING = "10n"


def loads_deck(netlist):
    loads = extracted_loads.outside_loads(netlist, "integrator1", "ota1", "xota_", OTA_PORTS, NETS)
    lines, totals = [], dict.fromkeys(NETS, 0.0)
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        lines.append(f"cload{index} {BENCH_NODES.get(first, '0')} {BENCH_NODES.get(second, '0')} {value:.5e}")
        for net in (first, second):
            if net in totals:
                totals[net] += value
    return "\n".join(lines) + "\n", totals


def step_deck(devices):
    """step.sp's circuit through the steady step, saving the branch and tail currents."""
    netlist, control = blocks.deck_text("benches/step.sp"), "\n.control\n"
    if netlist.count(control) != 1:
        raise SystemExit("ota1: step.sp must hold exactly one .control block")
    columns = branches.record_columns(devices, INTEGRATOR_INSTANCE)
    saved = " ".join(columns[1:])
    return (netlist.split(control)[0] + "\n"
            f".csparam stop = {{{branches.STEP_CYCLES} * period + 0.1u}}\n"
            ".control\n"
            f"save {saved}\n"
            f"tran 1n $&stop 0 {STEP_CEILING}\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            f"wrdata branch_wave.txt {saved}\n"
            ".endc\n"
            ".end\n")


def spice(work, deck, log, where):
    """ngspice on a deck in work, its log checked; its output."""
    try:
        return blocks.spice(work, where, deck, log)
    except RuntimeError as error:
        raise SystemExit(str(error))


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck, totals = loads_deck(netlist)
    (work / "loads.sp").write_text(deck)

    # devices of ota1's own extraction and of integrator1's
    try:
        ota_devices = branches.ota1_devices(netlist, "ota1")
        integrator_devices = branches.ota1_devices(netlist, "integrator1")
    except branches.ReadError as error:
        raise SystemExit(f"ota1: {error}")
    (work / "branches.inc").write_text(branches.reading_lines(ota_devices, OTA_INSTANCE))

    # loop gain, output range and the phase-2 operating point
    _, body = (ROOT / "benches/ota1.sp").read_text().split("\n", 1)
    (work / "run.sp").write_text(f"* ota1 in integrator1 with extracted loads\n{blocks.header()}{body}")
    stdout = spice(work, "run.sp", "run.log", "ota1")
    figures = [line.strip() for line in stdout.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        raise SystemExit(f"ota1: ngspice printed no figure, see {work}/run.log")
    try:
        limit = swing.limit_fs(stdout)
    except swing.ReadError as error:
        raise SystemExit(f"ota1 output range: {error}, see {work}/run.log")
    try:
        common_mode = blocks.figures_of(stdout, ["cm_error_mv"], "ota1")["cm_error_mv"]
        blocks.check_common_mode(common_mode, "ota1: outputs", work / "run.log")
        balance = branches.balance_figures(branches.readings_of(stdout, ota_devices, OTA_INSTANCE))
    except (RuntimeError, branches.ReadError) as error:
        raise SystemExit(f"ota1 operating point: {error}, see {work}/run.log")

    # largest step, steady cycle; the loop model's block runs leave it out
    step = {}
    if "--no-step" not in sys.argv[1:]:
        (work / "step.sp").write_text(step_deck(integrator_devices))
        spice(work, "step.sp", "step.log", "ota1 step")
        try:
            record = branches.read_record(work / "branch_wave.txt", integrator_devices, INTEGRATOR_INSTANCE)
            step = branches.step_figures(record, integrator_devices, INTEGRATOR_INSTANCE)
        except (OSError, branches.ReadError) as error:
            raise SystemExit(f"ota1 step: {error}, see {work}/step.log")

    for net, value in totals.items():
        print(f"load_{net}_ff = {value * 1e15:.2f}")
    for line in figures:
        print(line)
    print(f"out_limit_fs = {limit:.4f}")
    print(f"cm_error_abs_mv = {abs(common_mode):.3f}")

    # fixed places, so that a branch that is cut off reads 0 and not 1e-08 uA
    for name, value in (balance | step).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ua") else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
