#!/usr/bin/env python3
# ==============================================================================
# blocks.py : block runs that set the loop model's parameters
# ==============================================================================
# The model and agreement benches each call block_figures() in their own run
# folder, so no bench reads another's results.

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["bias", "ota1", "ota2", "cmfb", "tgate", "comparator", "clkgen", "integrator1"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!", re.I | re.M)

# deck, post script, figures that it must print
DECKS = {
    "ota2":          ("benches/ota2.sp", None, ["gain_db", "gbw_mhz", "loop_mhz"]),
    "step":          ("benches/step.sp", "benches/step_post.py",
                      ["slew_v_us", "slew2_v_us", "slew_us", "step_fs", "residual_mv",
                       "steady_step_fs", "steady_x1_fs", "steady_residual_mv"]),
    "tail":          ("benches/ota_tail.sp", None, ["ota1_ua", "ota2_ua"]),
    "noise":         ("benches/noise.sp", "benches/noise_post.py",
                      ["ota_band_uvrms", "ota_sampled_white_uvrms", "ktc_uvrms", "white_nv", "tau_ns"]),
    "comparator":    ("benches/comparator_threshold.sp", None, ["offset_mv", "hysteresis_mv"]),
    "ota1_offset":   ("benches/ota1_offset.sp", "benches/ota1_offset_post.py", ["offset_mv"]),
}
OTA1 = ["gain_db", "out_swing_gain_db", "gbw_mhz", "loop_mhz", "load_sum_p_ff"]

# capacitors of the two integrators, by the nets that they join
INTEGRATOR1_CAPS = {"cs1": ("top_p", "bot_p"), "ci1": ("sum_p", "outp")}
INTEGRATOR2_CAPS = {"cs2a": ("top_p", "bota_p"), "cs2b": ("top_p", "botb_p"), "ci2": ("sum_p", "outp")}
CAP_LINE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", re.I)

# The states clip where ota1's output devices leave saturation, about
# 0.5 V from vcm a side at 1.8 V; no run of this bench reaches that level,
# so the limit is an estimate and gates nothing at -3 dBFS (x1 peaks at 0.79).
SWING_LIMIT_FS = 1.1


def header():
    return (f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')


def deck_text(deck):
    """A bench deck with this run's models and netlist in place of its title."""
    title, body = (ROOT / deck).read_text().split("\n", 1)
    # integrator1 comes from the netlist, as its extraction
    body = re.sub(r"^\.include \$ROOT/spice/integrator1\.sp\n", "", body, flags=re.M)
    return f"{title}\n{header()}{body}"


def figures_of(text, wanted, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RuntimeError(f"{where}: no figure {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def run(command, folder, log):
    environment = dict(os.environ, ROOT=str(ROOT), SIGNOFF_DIR=str(folder))
    result = subprocess.run(command, cwd=folder if command[0] == "ngspice" else ROOT, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {folder / log}")
    return text


def deck_figures(work, name):
    deck, post, wanted = DECKS[name]
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(deck))
    text = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    failure = FAILURE.search(text)
    if failure:
        raise RuntimeError(f"{name}: '{failure.group(0).strip()}' in {folder / 'run.log'}")
    if post:
        text += run([sys.executable, str(ROOT / post)], folder, "post.log")
    return {f"{name}.{key}": value for key, value in figures_of(text, wanted, name).items()}


def ota1_figures(work):
    folder = work / "ota1"
    folder.mkdir(parents=True, exist_ok=True)
    text = run([sys.executable, str(ROOT / "benches/ota1.py")], folder, "bench.log")
    return {f"ota1.{key}": value for key, value in figures_of(text, OTA1, "ota1").items()}


def capacitor_lines(text, subckt, nets):
    """The MIM instances of one subcircuit that join each pair of nets."""
    inside, lines = False, {name: [] for name in nets}
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {subckt} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            match = CAP_LINE.match(line.strip())
            for name, pair in nets.items():
                if match and {match.group(1), match.group(2)} == set(pair):
                    lines[name].append(match.group(3))
    empty = [name for name, found in lines.items() if not found]
    if empty:
        raise RuntimeError(f"{subckt}: no capacitor {', '.join(empty)}")
    return lines


def capacitor_figures(work):
    """Each integrator capacitor at this corner, from a 1 kHz admittance."""
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    network = (ROOT / "spice/integrator2_network.sp").read_text()
    groups = capacitor_lines(netlist, "integrator1", INTEGRATOR1_CAPS)
    groups |= capacitor_lines(network, "integrator2_network", INTEGRATOR2_CAPS)

    folder = work / "caps"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* integrator capacitors", header()]
    for name, instances in groups.items():
        lines.append(f"v{name} n_{name} 0 dc 0 ac 1")
        lines += [f"x{name}_{index} n_{name} 0 {device}" for index, device in enumerate(instances)]
    lines += [".control", "ac lin 1 1k 1k"]
    for name in groups:
        lines.append(f"let {name}_pf = abs(i(v{name})) / (2 * pi * 1e3) * 1e12")
        lines.append(f'echo "{name}_pf = $&{name}_pf"')
    lines += [".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    text = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    return {f"caps.{key}": value for key, value in figures_of(text, [f"{name}_pf" for name in groups], "caps").items()}


def block_figures(work, workers=3):
    """Every block figure that the loop model takes, from runs at this corner."""
    work = pathlib.Path(work)
    jobs = [lambda: ota1_figures(work), lambda: capacitor_figures(work)]
    jobs += [lambda name=name: deck_figures(work, name) for name in DECKS]
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(lambda job: job(), jobs):
            figures |= result

    # ota1's input capacitance from its loop: beta = loop / gbw = Ci1 / (Ci1 + Cs1 + Cp)
    beta = figures["ota1.loop_mhz"] / figures["ota1.gbw_mhz"]
    figures["caps.cp1_pf"] = max(figures["caps.ci1_pf"] / beta - figures["caps.ci1_pf"] - figures["caps.cs1_pf"], 0.0)
    figures["swing.x1_limit_fs"] = SWING_LIMIT_FS
    figures["swing.x2_limit_fs"] = SWING_LIMIT_FS
    figures["corner"] = os.environ["SIGNOFF_CORNER"]
    figures["temp_c"] = float(os.environ["SIGNOFF_TEMP"])
    figures["vdd"] = float(os.environ["SIGNOFF_VDD"])
    return figures
