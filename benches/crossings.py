#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/modulator.toml"
LIMITS = "signoff/modulator.limits.toml"

BENCHES = ["ota1", "ota2", "startup", "noise", "clkgen", "comparator", "step"]

# Passives not named here stay typical.
CROSSINGS = [
    {"name": "ss_hot",               "process": "ss", "vdd": 1.71, "temp": 125},
    {"name": "ff_hot_low_vdd",       "process": "ff", "vdd": 1.71, "temp": 125},
    {"name": "ss_cold_passives_low", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low",  "cap": "low"},
    {"name": "ff_hot_passives_high", "process": "ff", "vdd": 1.89, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ff_cold",              "process": "ff", "vdd": 1.89, "temp": -40},
]

NUMBER = r"-?\d+(?:\.\d*)?(?:e[+-]?\d+)?"
ROW_LINE = re.compile(r"row (\w[\w.+-]*), ([a-z ]+): (.*)")


# ------------------------------------------------------------------------------
# Parsing of signoff sim output
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Figures of one summary line as name -> printed value, or None where signoff printed none."""
    if re.search(r" and \d+ more$", text):
        raise ValueError(f"signoff cut the figure list short: {text[-40:]!r}")
    figures = {}
    for word in text.split(", "):
        match = re.fullmatch(r"(\w+)=(.*)", word)
        if not match:
            raise ValueError(f"garbled figure {word!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"figure {name} printed twice")
        if value == "none":
            figures[name] = None
        elif re.fullmatch(rf"{NUMBER}(?:\.\.{NUMBER})?", value, re.I):
            figures[name] = value
        else:
            raise ValueError(f"garbled value of {name}: {value!r}")
    return figures


def parse_run(output, bench, corner):
    """Figures, fault and row verdicts of one `signoff sim` run of one bench at one corner."""
    run = {"figures": {}, "fault": "", "rows": {}}
    summary = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(summary) != 1:
        raise ValueError(f"no summary line for {bench} at {corner}")
    text = summary[0].split(": ", 1)[1]
    if re.match(r"\w+=", text):
        run["figures"] = parse_figures(text)
    else:
        run["fault"] = text
    for line in output.splitlines():
        if match := ROW_LINE.fullmatch(line):
            name, status, detail = match.groups()
            run["rows"][name] = (status, detail)
    return run


def missing_figures(runs):
    """Per run, the figures that some other run of the same bench printed and this one did not."""
    every = set().union(*(run["figures"] for run in runs.values() if not run["fault"]))
    return {key: sorted(name for name in every if run["figures"].get(name) is None)
            for key, run in runs.items() if not run["fault"]}


# ------------------------------------------------------------------------------
# Configuration and runs
# ------------------------------------------------------------------------------

def spec_rows():
    rows = {}
    for path in (LIMITS, CONFIG):
        for entry in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[entry["name"]] = entry
    return rows


def write_config(folder):
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    lines = [f'include = "{CONFIG}"', 'name    = "crossings"', ""]
    for crossing in CROSSINGS:
        lines.append("[[corner]]")
        for key, value in crossing.items():
            lines.append(f'{key:<7} = "{value}"' if isinstance(value, str) else f"{key:<7} = {value}")
        if typical.get("params"):
            pairs = ", ".join(f"{key} = {value}" for key, value in typical["params"].items())
            lines.append(f"params  = {{{pairs}}}")
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def run_one(config, folder, bench, corner):
    out = folder / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    (folder / "logs").mkdir(exist_ok=True)
    (folder / "logs" / f"{bench}.{corner}.txt").write_text(" ".join(command) + "\n" + output)
    try:
        run = parse_run(output, bench, corner)
    except ValueError as error:
        last = output.strip().splitlines()[-1:] or ["no output"]
        run = {"figures": {}, "fault": f"{error} ({last[0]})", "rows": {}}
    run["seconds"] = seconds
    return run


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def limit_words(entry):
    unit = f" {entry['unit']}" if entry.get("unit") else ""
    words = [f"{word} {entry[key]}{unit}" for key, word in (("min", "at least"), ("max", "at most")) if key in entry]
    return ", ".join(words) or "reported"


def bench_table(bench, runs, rows):
    names = [crossing["name"] for crossing in CROSSINGS]
    figures = list(dict.fromkeys(name for corner in names for name in runs[corner]["figures"]))
    missing = missing_figures(runs)
    failures = []
    lines = [f"### {bench}", "",
             f"The figures printed by the {bench} bench at each crossing are listed in the following table.", "",
             "| Figure | Row | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for figure in figures:
        # mismatch rows run at tt only, so they judge nothing here
        bound = [(name, entry) for name, entry in rows.items()
                 if entry.get("figure") == f"{bench}.{figure}" and not entry.get("samples")]
        cells = []
        for corner in names:
            run = runs[corner]
            value = run["figures"].get(figure)
            if run["fault"]:
                cells.append("run failed")
                continue
            if value is None:
                cells.append("none")
                continue
            verdicts = [run["rows"].get(name, ("not judged", ""))[0] for name, _ in bound]
            judged = [("pass" if status.startswith(("met", "measured")) else "FAIL") for status in verdicts]
            failures += [f"{corner}: row {name} {status}, {figure} = {value}"
                         for (name, _), status, word in zip(bound, verdicts, judged) if word == "FAIL"]
            cells.append(" ".join([value, *dict.fromkeys(judged)]))
        row_words = "<br>".join(f"{name} ({limit_words(entry)})" for name, entry in bound)
        lines.append(f"| {figure} | {row_words} | " + " | ".join(cells) + " |")
    lines.append("| wall time, s | | " + " | ".join(f"{runs[corner]['seconds']:.1f}" for corner in names) + " |")
    for corner in names:
        if runs[corner]["fault"]:
            failures.append(f"{corner}: run failed: {runs[corner]['fault']}")
        for figure in missing.get(corner, []):
            failures.append(f"{corner}: {figure} missing (printed at another crossing)")
    if failures:
        lines += ["", "Failures of this bench:", ""] + [f"- {line}" for line in failures]
    return lines + [""], failures


def crossing_table():
    lines = ["The crossings are listed in the following table. Passives not named are typical.", "",
             "| Crossing | Process | Supply, V | Temperature, C | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} | {crossing['temp']} | "
                     f"{crossing.get('res', 'typical')} | {crossing.get('cap', 'typical')} |")
    return lines + [""]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--out", default="build/crossings", help="scratch folder, under the project root")
    parser.add_argument("--jobs", type=int, default=3, help="benches at a time")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()

    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)
    corners = [crossing["name"] for crossing in CROSSINGS]

    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(bench, corner): pool.submit(run_one, config, folder, bench, corner)
                   for bench in args.benches for corner in corners}
        results = {key: future.result() for key, future in futures.items()}
    elapsed = time.monotonic() - started

    rows = spec_rows()
    lines = ["# Block benches at the corner crossings", "",
             f"Each bench was run once per crossing with `signoff sim {config.relative_to(ROOT)} BENCH --corner CROSSING`, "
             f"{args.jobs} at a time, {elapsed / 60:.1f} min in all. Rows are those of {LIMITS} and {CONFIG}. "
             "A value printed as a range came from several lines of the same name.", ""]
    lines += crossing_table()
    failures = []
    for bench in args.benches:
        table, missed = bench_table(bench, {corner: results[bench, corner] for corner in corners}, rows)
        lines += table
        failures += [f"{bench} {line}" for line in missed]
    text = "\n".join(lines)
    (folder / "table.md").write_text(text)
    print(text)
    print(f"{len(failures)} failures; table in {(folder / 'table.md').relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
