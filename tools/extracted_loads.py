# ==============================================================================
# extracted_loads.py : wiring capacitance of nets in an extracted netlist
# ==============================================================================

import re

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def subckt_lines(netlist, cell):
    """The body of .subckt `cell`, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt "):
            inside = line.split()[1] == cell
            found = found or inside
            continue
        if inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return lines


def value(text):
    """A SPICE number, with its scale suffix if it has one."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def capacitors(netlist, cell):
    """Plain capacitors of a cell as {(net, net): farads}, the pair sorted."""
    pairs = {}
    for line in subckt_lines(netlist, cell):
        if not line or line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) != 4 or not VALUE.match(fields[3]):
            raise ValueError(f"{cell}: unreadable capacitor line: {line}")
        key = tuple(sorted(fields[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value(fields[3])
    return pairs


def outside_loads(netlist, parent, child, child_prefix, child_ports, nets):
    """Capacitance on `nets` of the parent's extraction less the child's own.

    child_ports maps each child port to the parent net it is wired to. Pairs
    that reach an inner net of the child (named child_prefix...) belong to the
    child alone. Returns {(net, other): farads} for each net of `nets`, with
    every other net as the parent names it.
    """
    parent_caps = capacitors(netlist, parent)
    child_caps = {}
    for (first, second), value in capacitors(netlist, child).items():
        if first in child_ports and second in child_ports:
            key = tuple(sorted((child_ports[first], child_ports[second])))
            child_caps[key] = child_caps.get(key, 0.0) + value

    loads = {}
    for (first, second), value in parent_caps.items():
        if first.startswith(child_prefix) or second.startswith(child_prefix):
            continue
        if first not in nets and second not in nets:
            continue
        remainder = value - child_caps.get((first, second), 0.0)
        if remainder > 0:
            loads[(first, second)] = remainder
    missing = [net for net in nets if not any(net in pair for pair in loads)]
    if missing:
        raise ValueError(f"{parent}: no wiring capacitance on {', '.join(missing)}")
    return loads
