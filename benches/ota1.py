#!/usr/bin/env python3
# ==============================================================================
# ota1.py : ota1 bench with integrator1's extracted wiring loads
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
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


def loads_deck(netlist):
    loads = extracted_loads.outside_loads(netlist, "integrator1", "ota1", "xota_", OTA_PORTS, NETS)
    lines, totals = [], dict.fromkeys(NETS, 0.0)
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        lines.append(f"cload{index} {BENCH_NODES.get(first, '0')} {BENCH_NODES.get(second, '0')} {value:.5e}")
        for net in (first, second):
            if net in totals:
                totals[net] += value
    return "\n".join(lines) + "\n", totals


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck, totals = loads_deck(netlist)
    (work / "loads.sp").write_text(deck)

    _, body = (ROOT / "benches/ota1.sp").read_text().split("\n", 1)
    (work / "run.sp").write_text(f"* ota1 in integrator1 with extracted loads\n{blocks.header()}{body}")

    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                            capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line.strip())]
    if result.returncode != 0 or not figures:
        raise SystemExit(f"ngspice failed, see {work}/run.log")
    try:
        blocks.check_log(result.stdout + result.stderr, f"ota1, see {work}/run.log")
    except RuntimeError as error:
        raise SystemExit(str(error))
    try:
        limit = swing.limit_fs(result.stdout)
    except swing.ReadError as error:
        raise SystemExit(f"ota1 output range: {error}, see {work}/run.log")

    for net, value in totals.items():
        print(f"load_{net}_ff = {value * 1e15:.2f}")
    for line in figures:
        print(line.strip())
    print(f"out_limit_fs = {limit:.4f}")


if __name__ == "__main__":
    main()
