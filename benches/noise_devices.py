#!/usr/bin/env python3
# ==============================================================================
# noise_devices.py : ota1 noise shares by device group
# ==============================================================================

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import extracted_loads  # noqa: E402

GROUPS = ("pair", "sinks", "resistors", "sources", "cascodes", "tail", "network", "bias")

# ngspice names a device's total "onoise_total.m.<path>.<model>" and a kit
# resistor's body "onoise_total_r.<path>.rbody"; suffixed lines are its parts
ENTRY = re.compile(r"^onoise_total[._]([mr])\.(\S+) = (\S+)$")
TOTAL = re.compile(r"^onoise_total = (\S+)$")


class ReadError(Exception):
    pass


def read_summary(path):
    """Total output noise and each device's part (V rms) from 'print all' of a .noise summary."""
    total, parts = None, {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            total = float(match.group(1))
            continue
        match = ENTRY.match(line)
        if not match:
            continue
        kind, name, value = match.groups()
        fields = name.split(".")
        if kind == "m" and fields[-1].startswith("msky130"):
            device = ".".join(fields[:-1])
        elif kind == "r" and fields[-1] in ("rbody", "rhead", "rend"):
            device = ".".join(fields[:-1])
        else:
            continue
        parts[device] = parts.get(device, 0.0) + float(value) ** 2
    if total is None or not parts:
        raise ReadError(f"{path}: no onoise_total or no device parts")
    if total <= 0:
        raise ReadError(f"{path}: total noise {total} is not positive")
    return total, parts


def device_terminals(netlist, subckt):
    """Instance name (lower case) to its nets and model, for one subcircuit of the netlist."""
    devices = {}
    for line in extracted_loads.subckt_lines(netlist, subckt):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nets = fields[1:fields.index(model)]
        devices[fields[0].lower()] = (nets, model)
    return devices


def group_of(nets, model, inside_ota=False):
    """Role of a device from its model and nets: ota1's own nets, or integrator1's with xota_."""
    if not inside_ota and not any(net.startswith("xota_") for net in nets):
        return "network"
    nets = [net.removeprefix("xota_") for net in nets]
    if "res_" in model:
        return "resistors"
    gate = nets[1]
    if gate in ("sum_p", "sum_n", "inp", "inn"):
        return "pair"
    if gate == "cmc":
        return "sinks"
    if "t1" in nets or "tail" in nets:
        return "tail"
    if gate == "vbp":
        return "sources"
    if gate in ("vbpc", "vbnc"):
        return "cascodes"
    raise ReadError(f"ota1 device on {' '.join(nets)} ({model}) fits no group")


def shares(summary, netlist, instance="xint1", subckt="integrator1"):
    """Share (%) of the output noise power of each device group.

    integrator1 is either flat (its extraction) or holds ota1 as xota (its schematic).
    """
    total, parts = read_summary(summary)
    devices = device_terminals(netlist, subckt)
    ota = None
    result = dict.fromkeys(GROUPS, 0.0)
    for device, power in parts.items():
        path = device.split(".")
        if path[0] == "xbias":
            group = "bias"
        elif path[0] != instance:
            group = "network"
        elif path[1] in devices:
            group = group_of(*devices[path[1]])
        elif path[1] == "xota" and len(path) > 2:
            ota = ota or device_terminals(netlist, "ota1")
            if path[2] not in ota:
                raise ReadError(f"{device}: no such instance in ota1")
            group = group_of(*ota[path[2]], inside_ota=True)
        elif len(path) > 2:
            group = "network"
        else:
            raise ReadError(f"{device}: no such instance in {subckt}")
        result[group] += power
    return {group: 100 * power / total ** 2 for group, power in result.items()}


def main():
    work = pathlib.Path(sys.argv[1])
    try:
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        for band, name in (("white", "noise_devices_white.txt"), ("band", "noise_devices_band.txt")):
            for group, share in shares(work / name, netlist).items():
                print(f"{band}_{group}_pct = {share:.2f}")
    except (ReadError, ValueError, OSError, KeyError) as error:
        raise SystemExit(f"noise shares: {error}")


if __name__ == "__main__":
    main()
