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
sys.path.insert(0, str(ROOT / "tools"))
import extracted_loads  # noqa: E402

CELLS = ["bias", "ota1", "ota2", "cmfb", "tgate", "comparator", "clkgen", "integrator1"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
# d_cosim only warns where it can't load its Verilog, so that warning fails too
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!"
                     r"|transient op (started|finished|failed)|mismatched XSPICE/co-simulator", re.I | re.M)

# deck, post script, figures that it must print
DECKS = {
    "ota2":          ("benches/ota2.sp", "benches/swing.py",
                      ["gain_db", "out_swing_gain_db", "gbw_mhz", "loop_mhz", "out_limit_fs"]),
    "step":          ("benches/step.sp", "benches/step_post.py",
                      ["slew_v_us", "slew2_v_us", "slew_us", "step_fs", "residual_mv",
                       "steady_step_fs", "steady_x1_fs", "steady_residual_mv"]),
    "tail":          ("benches/ota_tail.sp", None, ["ota1_ua", "ota2_ua"]),
    "comparator":    ("benches/comparator_threshold.sp", None, ["offset_mv", "hysteresis_mv"]),
    "ota1_offset":   ("benches/ota1_offset.sp", "benches/ota1_offset_post.py", ["offset_mv"]),
    "clkgen":        ("benches/clkgen.sp", None, ["phase_us"]),
}
LOADS = ("benches/loads.sp", None, ["x1_pf", "x2_pf", "sum1_pf", "sum2_pf", "x1_cm_mv", "x2_cm_mv"])
# Each output's common mode lies within a few tens of mV of vcm at a true
# operating point (design review, R19), and far outside this on a false one.
COMMON_MODE_MV = 100.0
OTA1 = ["gain_db", "out_swing_gain_db", "gbw_mhz", "loop_mhz", "load_sum_p_ff", "out_limit_fs"]
NOISE = ["ota_band_uvrms", "ota_sampled_white_uvrms", "ktc_uvrms", "white_nv", "tau_ns", "feedback"]

# the run behind each group of figures
RUNS = {
    "ota1":          "benches/ota1.py --no-step",
    "ota2":          "benches/ota2.sp",
    "step":          "benches/step.sp",
    "tail":          "benches/ota_tail.sp",
    "noise":         "benches/noise.py",
    "comparator":    "benches/comparator_threshold.sp",
    "ota1_offset":   "benches/ota1_offset.sp",
    "clkgen":        "benches/clkgen.sp",
    "loads":         "benches/loads.sp",
    "caps":          "MIM capacitors of the netlist and the wiring across their plates",
    "temp_c":        "corner",
    "vdd":           "corner",
}
DERIVED = {
    "loads.load1_pf":    "loads.x1_pf - caps.ci1_pf",
    "loads.load2_pf":    "loads.x2_pf - caps.ci2_pf",
    "loads.cp1_pf":      "loads.sum1_pf - caps.ci1_pf - caps.cs1_pf",
    "loads.cp2_pf":      "loads.sum2_pf - caps.ci2_pf - caps.cs2a_pf - caps.cs2b_pf",
}



def derived(formula, figures):
    """A DERIVED formula, a figure less the others, taken from `figures`."""
    first, *others = formula.split(" - ")
    return figures[first] - sum(figures[name] for name in others)


# capacitors of the two integrators, by the nets that they join on each side
INTEGRATOR1_CAPS = {"cs1": (("top_p", "bot_p"), ("top_n", "bot_n")),
                    "ci1": (("sum_p", "outp"), ("sum_n", "outn"))}
INTEGRATOR2_CAPS = {"cs2a": (("top_p", "bota_p"), ("top_n", "bota_n")),
                    "cs2b": (("top_p", "botb_p"), ("top_n", "botb_n")),
                    "ci2": (("sum_p", "outp"), ("sum_n", "outn"))}
CAP_LINE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", re.I)

# top-level nets of the two states, with the wire loads of the top level
STATE_NETS = ("x1p", "x1n", "x2p", "x2n")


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
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"{where}: garbled figure line '{line.strip()}'") from None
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


def check_log(text, where):
    """Refuse an ngspice log that reports a failure.

    Where gmin and source stepping fail, ngspice takes the end of a short
    transient as its operating point and carries on with a note and exit code
    0. That state need not be a DC solution (a latch is left metastable), so
    the fallback is refused as a failure.
    """
    failure = FAILURE.search(text)
    if failure:
        start = text.rfind("\n", 0, failure.start()) + 1
        end = text.find("\n", failure.end())
        raise RuntimeError(f"{where}: '{text[start:end if end >= 0 else None].strip()}'")


def spice(folder, where, deck="run.sp", log="run.log"):
    """ngspice on a deck in `folder`, its log checked."""
    text = run(["ngspice", "-b", deck], folder, log)
    check_log(text, f"{where}, see {folder / log}")
    return text


def deck_figures(work, name, entry=None):
    deck, post, wanted = entry or DECKS[name]
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(deck))
    text = spice(folder, name)
    if post:
        text += run([sys.executable, str(ROOT / post)], folder, "post.log")
    return {f"{name}.{key}": value for key, value in figures_of(text, wanted, name).items()}


def command_figures(work, name, wanted):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    script, *options = RUNS[name].split()
    text = run([sys.executable, str(ROOT / script), *options], folder, "bench.log")
    return {f"{name}.{key}": value for key, value in figures_of(text, wanted, name).items()}


def spice_value(text):
    try:
        return extracted_loads.value(text)
    except ValueError:
        raise RuntimeError(f"unreadable capacitance {text}") from None


def state_wires():
    """The top level's wire capacitors on x1 and x2, as deck lines with every other net grounded."""
    lines = extracted_loads.subckt_lines((ROOT / "spice/amploop_dsm.sp").read_text(), "amploop_dsm")
    wires = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC" or not set(fields[1:3]) & set(STATE_NETS):
            continue
        if len(fields) != 4:
            raise RuntimeError(f"amploop_dsm: unreadable capacitor line: {line}")
        nodes = [net if net in STATE_NETS else "0" for net in fields[1:3]]
        wires.append(f"{fields[0]} {nodes[0]} {nodes[1]} {spice_value(fields[3]):.5e}")
    missing = [net for net in STATE_NETS if not any(f" {net} " in f" {wire} " for wire in wires)]
    if missing:
        raise RuntimeError(f"amploop_dsm: no wire capacitance on {', '.join(missing)}")
    return "\n".join(wires) + "\n"


def load_figures(work):
    folder = work / "loads"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wires.sp").write_text(state_wires())
    figures = deck_figures(work, "loads", LOADS)
    for state in ("x1", "x2"):
        check_common_mode(figures.pop(f"loads.{state}_cm_mv"), f"loads: {state}", folder / "run.log")
    return figures


def check_common_mode(offset_mv, where, log):
    """Refuse an operating point whose output common mode ended far from vcm."""
    if not abs(offset_mv) <= COMMON_MODE_MV:
        raise RuntimeError(f"{where} settled {offset_mv:.0f} mV from vcm, a false operating point, see {log}")


def plate_coupling(text, subckts, sides):
    """Plain capacitance between one capacitor's plates in `subckts`, mean of its sides (pF)."""
    pairs = {}
    for subckt in subckts:
        try:
            found = extracted_loads.capacitors(text, subckt)
        except ValueError as error:
            raise RuntimeError(str(error)) from None
        for key, value in found.items():
            pairs[key] = pairs.get(key, 0.0) + value
    total = sum(pairs.get(tuple(sorted(side)), 0.0) for side in sides)
    return total / len(sides) * 1e12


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


def capacitor_figures(work, second=True):
    """Each integrator capacitor at this corner, per side.

    The MIM devices are read from a 1 kHz admittance. The extraction also
    holds wiring between the plates of each capacitor (0.38 pF beside Ci1),
    which integrates as the MIM devices do, so it is added to the capacitor
    and printed as its across figure.
    """
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    groups = capacitor_lines(netlist, "integrator1", {name: sides[0] for name, sides in INTEGRATOR1_CAPS.items()})
    across = {name: plate_coupling(netlist, ["integrator1"], sides) for name, sides in INTEGRATOR1_CAPS.items()}
    if second:
        network = (ROOT / "spice/integrator2_network.sp").read_text()
        wires = (ROOT / "spice/integrator2.sp").read_text()
        groups |= capacitor_lines(network, "integrator2_network",
                                  {name: sides[0] for name, sides in INTEGRATOR2_CAPS.items()})
        across |= {name: plate_coupling(network + wires, ["integrator2_network", "integrator2"], sides)
                   for name, sides in INTEGRATOR2_CAPS.items()}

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
    text = spice(folder, "caps")

    figures = {}
    for key, value in figures_of(text, [f"{name}_pf" for name in groups], "caps").items():
        name = key.removesuffix("_pf")
        figures[f"caps.{name}_pf"] = value + across[name]
        figures[f"caps.{name}_across_pf"] = across[name]
    return figures


def block_figures(work, workers=3):
    """Every block figure that the loop model takes, from runs at this corner."""
    work = pathlib.Path(work)
    jobs = [lambda: command_figures(work, "ota1", OTA1), lambda: command_figures(work, "noise", NOISE),
            lambda: capacitor_figures(work), lambda: load_figures(work)]
    jobs += [lambda name=name: deck_figures(work, name) for name in DECKS]
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(lambda job: job(), jobs):
            figures |= result

    # Loads beyond each integrating capacitor and the summing-node parasitics,
    # from the node readings of loads.sp less the whole capacitors. Counted:
    # every device, junction, wire and MIM capacitor on the node at its
    # phase-2 operating point (the OTA's own output or input, cmfb's sense
    # capacitor, the off switches, the comparator's inputs on x2, the top
    # level's wires).
    for key, formula in DERIVED.items():
        figures[key] = derived(formula, figures)

    # Cp1 again from ota1's loop, beta = loop / gbw = Ci1 / (Ci1 + Cs1 + Cp1),
    # printed beside the node reading and not used. It reads high, because the
    # loop bench takes the open-loop gain with its injection source between
    # ota1's gates and the summing node. The gates' own 0.2 to 0.3 pF then
    # hang outside the node that Ci1 drives, Ci1 loads the output less than
    # in the loop, and gbw_mhz reads high.
    beta = figures["ota1.loop_mhz"] / figures["ota1.gbw_mhz"]
    figures["ota1.cp1_loop_pf"] = figures["caps.ci1_pf"] / beta - figures["caps.ci1_pf"] - figures["caps.cs1_pf"]
    figures["corner"] = os.environ["SIGNOFF_CORNER"]
    figures["temp_c"] = float(os.environ["SIGNOFF_TEMP"])
    figures["vdd"] = float(os.environ["SIGNOFF_VDD"])
    return figures
