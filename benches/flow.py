#!/usr/bin/env python3
# ==============================================================================
# flow.py : routed dsm_ctrl, its violations, derate and corner slack
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys
from functools import partial

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gates_to_spice  # noqa: E402

STAGES = "sky130hd/dsm_ctrl/base"
SIMULATED = ROOT / "build/rtl/dsm_ctrl.v"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CLOCK_BUFFER = re.compile(r"sky130_fd_sc_hd__clkbuf_\d+")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def route_violations(log):
    """Violations left after the last pass of the detailed router."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("no violation count in the routing log")
    return int(counts[-1])


def corner_libraries(log):
    """{corner: [Liberty paths]} as the flow read them, ss views as slow."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)$", log, re.M):
        libraries.setdefault(corner, []).append(path)
    if sorted(libraries) != ["fast", "slow"]:
        raise ReportError(f"the flow read corners {sorted(libraries)}, not slow and fast")
    for corner, process in (("slow", "ss"), ("fast", "ff")):
        for path in libraries[corner]:
            if f"__{process}_" not in pathlib.Path(path).name:
                raise ReportError(f"{corner} corner reads {path}, not an {process} view")
    return libraries


def derate_pct(sdc):
    """Smallest early or late derate of cell and net delays, in percent.

    Every pairing of cell or net delay, data or clock path, early or late must
    be derated, or the derate counts as missing.
    """
    margins = {}
    for line in re.findall(r"^\s*set_timing_derate\b.*$", sdc, re.M):
        words = line.split()[1:]
        flags = {word.lstrip("-") for word in words if word.startswith("-")}
        values = [word for word in words if re.fullmatch(NUMBER, word)]
        if len(values) != 1 or len(flags) + 1 != len(words) or not flags & {"early", "late"}:
            raise ReportError(f"unreadable or instance derate: {line.strip()}")
        value = float(values[0])
        if "cell_check" in flags:
            continue
        kinds = flags & {"cell_delay", "net_delay"} or {"cell_delay", "net_delay"}
        paths = flags & {"data", "clock"} or {"data", "clock"}
        for side in flags & {"early", "late"}:
            margin = 100 * (1 - value if side == "early" else value - 1)
            for kind in kinds:
                for path in paths:
                    key = (kind, path, side)
                    margins[key] = min(margins.get(key, margin), margin)
    if len(margins) != 8:
        raise ReportError("the SDC does not derate every delay early and late")
    return round(min(margins.values()), 3)


def unannotated_drivers(report):
    """Driver pins that the SPEF leaves wholly or partly without parasitics."""
    pins = []
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.\n((?: \S+\n)*)", report, re.M)
        if len(found) != 1:
            raise ReportError(f"no single count of {kind} drivers in the timing report")
        count, listed = found[0]
        if len(listed.split()) != int(count):
            raise ReportError(f"{count} {kind} drivers reported, {len(listed.split())} listed")
        pins += listed.split()
    return pins


def worst_slack(report, kind):
    """Worst slack in ns of one corner's timing report, kind max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", report, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise ReportError(f"no finite worst {kind} slack in the timing report")
    return float(found[0])


def annotated_slack(report, kind):
    """Worst slack of a corner whose every driver has its parasitics."""
    pins = unannotated_drivers(report)
    if pins:
        raise ReportError(f"{len(pins)} drivers without parasitics: {' '.join(pins)}")
    return worst_slack(report, kind)


# ------------------------------------------------------------------------------
# Routed netlist against the simulated one
# ------------------------------------------------------------------------------

def gate_cells(text):
    """{instance: (cell, {pin: net})} of a gate netlist, each alias joined to its port."""
    header = re.search(r"\bmodule\s+\w+\s*\(([^)]*)\)", text)
    if not header:
        raise ReportError("no module header in the netlist")
    try:
        _, aliases, instances = gates_to_spice.parse_verilog(text)
    except ValueError as error:
        raise ReportError(f"unreadable netlist: {error}")
    ports = {gates_to_spice.net_name(port) for port in header.group(1).split(",")}
    resolve, shorts = gates_to_spice.join_aliases(ports, aliases)
    if shorts:
        raise ReportError(f"ports joined in the netlist: {shorts}")
    return {name: (cell, {pin: resolve(net) for pin, net in pins.items()})
            for cell, name, pins in instances}


def netlist_differences(simulated, routed):
    """Every cell that the flow added, dropped, swapped or rewired.

    The clock tree is the one addition allowed: its buffers are taken out and
    the pins that they drive are moved back to the tree's root net.
    """
    expected, found = gate_cells(simulated), gate_cells(routed)
    if not expected:
        raise ReportError("no cells in the simulated netlist")
    clocks = {pins[pin] for _, pins in expected.values() for pin in ("CLK", "CLK_N") if pin in pins}
    buffers = {name: pins for name, (cell, pins) in found.items()
               if name not in expected and CLOCK_BUFFER.fullmatch(cell) and {"A", "X"} <= pins.keys()}
    source = {pins["X"]: pins["A"] for pins in buffers.values()}

    def root(net):
        seen = set()
        while net in source and net not in seen:
            seen.add(net)
            net = source[net]
        return net

    tree = {name for name, pins in buffers.items() if root(pins["X"]) in clocks}
    source = {pins["X"]: pins["A"] for name, pins in buffers.items() if name in tree}

    differences = [f"{name} ({expected[name][0]}) is missing" for name in sorted(expected.keys() - found.keys())]
    differences += [f"{name} ({found[name][0]}) is added"
                    for name in sorted(found.keys() - expected.keys() - tree)]
    for name in sorted(expected.keys() & found.keys()):
        (cell, pins), (routed_cell, routed_pins) = expected[name], found[name]
        if routed_cell != cell:
            differences.append(f"{name} is {routed_cell}, simulated as {cell}")
        elif {pin: root(net) for pin, net in routed_pins.items()} != pins:
            differences.append(f"{name} ({cell}) is connected otherwise")
    return differences


# ------------------------------------------------------------------------------
# Flow and corner timing
# ------------------------------------------------------------------------------

def run_logged(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text().splitlines(True)[-20:])
        raise SystemExit(f"{command[0]} failed, see {log}\n{tail}")


def corner_run(script, log, results, libraries, **variables):
    """One OpenROAD script on the routed design, with one corner's Liberty views."""
    environment = dict(os.environ, RESULTS_DIR=str(results), CORNER_LIBS=" ".join(libraries),
                       **variables)
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log, environment)
    return log


def corner_timing(work, corner, libraries):
    return corner_run(ROOT / "flow/corner_timing.tcl", work / f"timing_{corner}.log",
                      work / "results" / STAGES, libraries)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def show(name, parse, path):
    """Print one figure, or return False where its report is missing or unreadable."""
    try:
        value = parse(read(path))
    except ReportError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return False
    print(f"{name} = {value:g}")
    return True


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    logs = work / "logs" / STAGES
    results = work / "results" / STAGES
    run_logged([str(ROOT / "flow/run.sh"), str(work)], work / "flow.log")

    try:
        differences = netlist_differences(read(SIMULATED), read(results / "6_final.v"))
        libraries = corner_libraries(read(logs / "6_report.log"))
    except ReportError as error:
        raise SystemExit(f"error: {error}")
    if differences:
        raise SystemExit("error: the routed netlist is not the simulated one:\n  " + "\n  ".join(differences))

    shown = [show("route_violations", route_violations, logs / "5_2_route.log"),
             show("derate_pct", derate_pct, results / "6_final.sdc")]
    for corner in ("slow", "fast"):
        report = corner_timing(work, corner, libraries[corner])
        shown.append(show(f"setup_slack_{corner}_ns", partial(annotated_slack, kind="max"), report))
        shown.append(show(f"hold_slack_{corner}_ns", partial(annotated_slack, kind="min"), report))
    if not all(shown):
        sys.exit(1)


if __name__ == "__main__":
    main()
