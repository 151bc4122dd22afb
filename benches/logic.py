#!/usr/bin/env python3
# ==============================================================================
# logic.py : self-checking Icarus bench and reset test of dsm_ctrl
# ==============================================================================
# Synthesises rtl/dsm_ctrl.sv with a copy of flow/synth.ys that reads and
# writes in $SIGNOFF_DIR, so that the RTL of this tree (a patched one too)
# reaches the netlist that is simulated. Then it compiles and runs, with
# iverilog and vvp:
#   rtl     tb/dsm_ctrl_tb.sv on rtl/dsm_ctrl.sv
#   gates   tb/dsm_ctrl_tb.sv on the netlist, with the kit's functional cell models
#   reset   tb/dsm_ctrl_reset_tb.sv on the netlist, from unknown states
# and prints the totals "failures = N", "checks = N" and "unknown_outputs = N".
# A failed tool, a non-zero exit, or a missing, garbled or repeated figure
# stops the bench with a non-zero exit and no figures.

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = ROOT / "rtl/dsm_ctrl.sv"
SYNTH_SCRIPT = ROOT / "flow/synth.ys"
BENCH_TB = ROOT / "tb/dsm_ctrl_tb.sv"
RESET_TB = ROOT / "tb/dsm_ctrl_reset_tb.sv"
TB_INCLUDES = ROOT / "tb"         # the files that the benches include

BENCH_FIGURES = ("failures", "checks")
RESET_FIGURES = ("unknown_before_reset", "unknown_outputs")
RESET_OUTPUTS = 4                # dout, valid, int_rst, int_rstb
TIMEOUT_S = 600
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")   # the cell models' functional view


class BenchError(Exception):
    """The bench could not produce its figures."""


def parse_figures(text, names):
    """Figures "name = N" (N a non-negative integer) from a bench's output.

    Each name must stand on exactly one line of that form. A line that starts
    with the name and an equals sign in any other form is garbled; a name
    that is missing or printed twice fails too.
    """
    figures = {}
    for name in names:
        about = re.compile(rf"^\s*{re.escape(name)}\s*=")
        exact = re.compile(rf"^{re.escape(name)} = (\d+)$")
        lines = [line.rstrip() for line in text.splitlines() if about.match(line)]
        if not lines:
            raise BenchError(f"no line '{name} = N'")
        if len(lines) > 1:
            raise BenchError(f"'{name}' printed {len(lines)} times")
        match = exact.match(lines[0])
        if not match:
            raise BenchError(f"garbled line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def run(command, log, cwd, environment=None):
    """Runs a tool; its output goes to log and is returned."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT_S} s, see {log}")
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}")
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}:\n{tail}")
    return done.stdout


def setting():
    """The run folder, the kit's cell library and its functional cell models."""
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set")
    work.mkdir(parents=True, exist_ok=True)
    return work, kit, [kit / "verilog/primitives.v", kit / "verilog/sky130_fd_sc_hd.v"]


def synthesise(work, kit, rtl=RTL, script_path=SYNTH_SCRIPT):
    """The netlist of this tree's RTL, by the project's synthesis script.

    The script reads rtl/NAME.sv and build/lib/tt.lib and writes
    build/rtl/NAME.v, NAME being the RTL file's stem; its copy in work reads
    this tree's RTL and writes work/NAME.v.
    """
    name = rtl.stem
    shutil.copyfile(kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib", work / "tt.lib")
    script = script_path.read_text()
    netlist = work / f"{name}.v"
    moved = {f"rtl/{name}.sv": rtl, "build/lib/tt.lib": work / "tt.lib",
             f"build/rtl/{name}.v": netlist}
    for old, new in moved.items():
        if old not in script:
            raise BenchError(f"{script_path} no longer names {old}")
        script = script.replace(old, str(new))
    if re.search(r"(^|\s)(build|rtl)/", script, flags=re.M):
        raise BenchError(f"{script_path} names a path that the bench does not move")
    (work / "synth.ys").write_text(script)
    netlist.unlink(missing_ok=True)
    # abc hangs where TERM is unset or dumb, or where TMPDIR is long
    environment = dict(os.environ, TERM="xterm", TMPDIR="/tmp")
    run(["yosys", "-q", "-l", work / "synth.log", "-s", work / "synth.ys"],
        work / "yosys.log", work, environment)
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise BenchError(f"yosys wrote no netlist, see {work / 'synth.log'}")
    return netlist


def simulate(work, name, sources, defines, figures, plusargs=()):
    """Compiles and runs one bench; its figures."""
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", TB_INCLUDES, *defines, "-o", program, *sources], work / f"{name}_compile.log", work)
    output = run(["vvp", "-n", program, *plusargs], work / f"{name}.log", work)
    return parse_figures(output, figures)


def report(runs, reset, outputs):
    """Judges the runs and the reset test, then prints the totals.

    runs maps a run's name to its failures and checks; reset holds the
    reset test's unknown outputs before and after reset, of outputs in all.
    """
    for name, figures in runs.items():
        if figures["checks"] == 0:
            raise BenchError(f"the {name} run made no check")
    if reset["unknown_before_reset"] != outputs:
        raise BenchError(f"the reset test started with {reset['unknown_before_reset']} of "
                         f"{outputs} outputs unknown, not from unknown states")
    if reset["unknown_outputs"] > outputs:
        raise BenchError(f"the reset test counted {reset['unknown_outputs']} unknown outputs of {outputs}")

    for name, figures in runs.items():
        print(f"{name}: {figures['failures']} failures in {figures['checks']} checks")
    print(f"failures = {sum(figures['failures'] for figures in runs.values())}")
    print(f"checks = {sum(figures['checks'] for figures in runs.values())}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


def main():
    work, kit, cell_models = setting()

    netlist = synthesise(work, kit)
    runs = {
        "rtl": simulate(work, "rtl", [BENCH_TB, RTL], (), BENCH_FIGURES),
        "gates": simulate(work, "gates", [BENCH_TB, netlist, *cell_models], GATE_DEFINES, BENCH_FIGURES),
    }
    reset = simulate(work, "reset", [RESET_TB, netlist, *cell_models], GATE_DEFINES, RESET_FIGURES)

    report(runs, reset, RESET_OUTPUTS)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
