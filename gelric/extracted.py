"""Wiring capacitance of the nets of a netlist that Magic extracted."""

import math
from collections import defaultdict

from . import spice


class ExtractedError(ValueError):
    pass


def farads(text):
    try:
        value = spice.number(text)
    except ValueError as error:
        raise ExtractedError(f"capacitance {error}") from error
    if not math.isfinite(value) or value < 0:
        raise ExtractedError(f"capacitance {text!r} is not a finite positive number")
    return value


def net_of(node):
    """With rc extraction a net's pieces are named NET__piece."""
    return node.split("__")[0]


def subcircuit(text, cell):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ExtractedError(f"{len(starts)} subcircuits named {cell} in the netlist")
    for end in range(starts[0] + 1, len(lines)):
        keyword = lines[end].split()[:1]
        if keyword == [".ends"]:
            return lines[starts[0]:end + 1]
        if keyword == [".subckt"]:
            break
    raise ExtractedError(f"the subcircuit {cell} has no .ends")


def couplings(text, cell):
    """{(net, other net): fF} of every capacitor, both orders; a capacitor within one net is left out."""
    found = defaultdict(float)
    count = 0
    for line in subcircuit(text, cell):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ExtractedError(f"unread capacitor line: {line}")
        first, second = net_of(fields[1]), net_of(fields[2])
        value = farads(fields[3]) * 1e15
        count += 1
        if first != second:
            found[first, second] += value
            found[second, first] += value
    if count == 0:
        raise ExtractedError(f"the subcircuit {cell} holds no capacitor, so it was not extracted with parasitics")
    return dict(found)


def totals(text, cell, nets=None):
    """{net: fF to every other net}; a net asked for that the netlist lacks is an error."""
    summed = defaultdict(float)
    for (net, _), value in couplings(text, cell).items():
        summed[net] += value
    if nets is None:
        return dict(summed)
    missing = [net for net in nets if net not in summed]
    if missing:
        raise ExtractedError(f"no net {', '.join(missing)} in the extracted {cell}")
    return {net: summed[net] for net in nets}


def between(text, cell, pairs):
    """{(net, other net): fF between the two} for each pair; a net that the netlist lacks is an error."""
    found = couplings(text, cell)
    present = {net for net, _ in found}
    missing = sorted({net for pair in pairs for net in pair if net not in present})
    if missing:
        raise ExtractedError(f"no net {', '.join(missing)} in the extracted {cell}")
    return {(net, other): found.get((net, other), 0.0) for net, other in pairs}
