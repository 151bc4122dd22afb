# ==============================================================================
# branches.py : ota1's branch, sink and tail currents from its devices
# ==============================================================================

import collections
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import extracted_loads  # noqa: E402
import step_post  # noqa: E402
from model import waveform  # noqa: E402

Finger = collections.namedtuple("Finger", "name drain gate source bulk model width length")
Device = collections.namedtuple("Device", "role model gate end other fingers")

READING = re.compile(r"^reading (\S+) (\S*)\s*$", re.M)

# the integrating phase of the steady step: the ninth rise of p2 (step.sp)
STEADY_RISE = 9
STEP_CYCLES = 9


class ReadError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Devices by their terminals
# ------------------------------------------------------------------------------

def fingers_of(netlist, cell):
    """Every MOS instance of .subckt `cell`, one per finger as the netlist holds them."""
    try:
        lines = extracted_loads.subckt_lines(netlist, cell)
    except ValueError as error:
        raise ReadError(str(error)) from None
    fingers = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not re.search(r"__[np]fet", words[5]):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        fingers.append(Finger(words[0], *words[1:6], values.get("w"), values.get("l")))
    return fingers


def find(fingers, role, kind, end, gate=None, other=None, cell=""):
    """The one device of `kind` (nfet or pfet) with a channel end on `end`.

    The gate and the far end narrow the search where given. Fingers of one
    size with the same terminals, in either orientation, form one device.
    Anything but exactly one device fails.
    """
    groups = {}
    for finger in fingers:
        ends = (finger.drain, finger.source)
        if f"__{kind}" not in finger.model or end not in ends or ends[0] == ends[1]:
            continue
        far = ends[1] if ends[0] == end else ends[0]
        if (gate is not None and finger.gate != gate) or (other is not None and far != other):
            continue
        key = (finger.model, finger.gate, finger.bulk, far, finger.width, finger.length)
        groups.setdefault(key, []).append(finger.name)

    wanted = f"{kind} with an end on {end}"
    wanted += f", gate {gate}" if gate is not None else ""
    wanted += f", far end {other}" if other is not None else ""
    if len(groups) != 1:
        raise ReadError(f"{cell}: {role} is the {wanted}, and {len(groups)} such devices were found")
    (model, gate_net, _, far, _, _), names = next(iter(groups.items()))
    return Device(role, model, gate_net, end, far, tuple(names))


def ota1_devices(netlist, cell):
    """MC1, MC2, MN1, MN2 and MT1 of ota1, in its own extraction or in integrator1's.

    Each is found from the ports that it shares with integrator1 and from the
    devices found before it, so the inner nets keep whatever names the
    extraction gave them.
    """
    fingers = fingers_of(netlist, cell)
    mc1 = find(fingers, "MC1", "nfet", "outn", gate="vbnc", cell=cell)
    mc2 = find(fingers, "MC2", "nfet", "outp", gate="vbnc", cell=cell)
    mn1 = find(fingers, "MN1", "nfet", mc1.other, gate="cmc", cell=cell)
    mn2 = find(fingers, "MN2", "nfet", mc2.other, gate="cmc", cell=cell)
    mp1 = find(fingers, "MP1", "pfet", mc1.other, cell=cell)
    mt2 = find(fingers, "MT2", "pfet", mp1.other, gate="vbpc", cell=cell)
    mt1 = find(fingers, "MT1", "pfet", mt2.other, gate="vbp", other="vdd", cell=cell)
    return {device.role: device for device in (mc1, mc2, mn1, mn2, mt1)}


# ------------------------------------------------------------------------------
# ngspice names and readings
# ------------------------------------------------------------------------------
# Each kit device is a subcircuit around one BSIM4 instance named m<model>.
# Its [id] reads the channel current as positive whichever end the extraction
# wrote as drain, and it includes the instance's m, so fingers are summed
# with no sign of their own.

def path(instance, finger):
    return f"{instance}.{finger}".lower()


def vector(instance, device, finger):
    return f"@m.{path(instance, finger)}.m{device.model}[id]".lower()


def reading_lines(devices, instance):
    """Control lines that echo each finger's current as 'reading PATH VALUE'."""
    lines = []
    for device in devices.values():
        for finger in device.fingers:
            lines.append(f"let reading = {vector(instance, device, finger)}")
            lines.append(f'echo "reading {path(instance, finger)} $&reading"')
    return "\n".join(lines) + "\n"


def readings_of(text, devices, instance):
    """Each device's current (A) from the echoed readings, its fingers summed."""
    found = {}
    for name, value in READING.findall(text):
        if name in found:
            raise ReadError(f"{name} is read twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReadError(f"{name} reads '{value}', not a number") from None
    currents = {}
    for role, device in devices.items():
        total = 0.0
        for finger in device.fingers:
            name = path(instance, finger)
            if name not in found:
                raise ReadError(f"no reading of {role} ({name})")
            if not math.isfinite(found[name]):
                raise ReadError(f"{role} ({name}) reads {found[name]}")
            total += found[name]
        currents[role] = total
    return currents


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def balance_figures(currents):
    """Currents at the operating point (uA) and the smaller sink over the tail."""
    if not currents["MT1"] > 0:
        raise ReadError(f"the tail MT1 carries {currents['MT1']} A")
    figures = {f"{role.lower()}_ua": value * 1e6 for role, value in currents.items()}
    figures["sink_tail_ratio"] = min(currents["MN1"], currents["MN2"]) / currents["MT1"]
    return figures


def record_columns(devices, instance, roles=("MC1", "MC2", "MT1")):
    return ["time", "v(p2)"] + [vector(instance, devices[role], finger)
                                for role in roles for finger in devices[role].fingers]


def step_figures(record, devices, instance, rise=STEADY_RISE):
    """Lowest current of each folded branch over one integrating phase.

    The lower of the two is also given as a share of the tail current at the
    same instant.
    """
    def current(role):
        return sum(record[vector(instance, devices[role], finger)] for finger in devices[role].fingers)

    time = record["time"]
    try:
        start, end = step_post.phase(time, record["v(p2)"], rise)
    except step_post.ReadError as error:
        raise ReadError(str(error)) from None
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ReadError("fewer than 3 points in the integrating phase")

    tail = current("MT1")[inside]
    figures, lowest = {}, None
    for role in ("MC1", "MC2"):
        branch = current(role)[inside]
        index = int(np.argmin(branch))
        figures[f"{role.lower()}_min_ua"] = branch[index] * 1e6
        if lowest is None or branch[index] < lowest[0]:
            lowest = (branch[index], tail[index])
    if not lowest[1] > 0:
        raise ReadError(f"the tail MT1 carries {lowest[1]} A at the branch minimum")
    figures["step_tail_ua"] = lowest[1] * 1e6
    figures["branch_min_pct"] = 100 * lowest[0] / lowest[1]
    return figures


def read_record(file, devices, instance):
    return waveform.read_named(file, record_columns(devices, instance), ReadError)
