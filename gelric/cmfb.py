"""Sizing of lpf_cmfb: sense and refresh capacitors against the folding sinks' gates, and its switches."""

import math
from pathlib import Path

from . import corners, lookup, sizing, tables
from .topology import CMFB_CAPACITORS, CMFB_DEVICES, NMOS

SIZES = Path("design/lpf_cmfb.sizes.toml")
KEYS = ("unit_um", "division", "refresh", "refresh_tau_ns")
# the output levels that the switch to the output sees, about vcm
SWING = (-1.0, 0.0, 1.0)


class CmfbError(ValueError):
    pass


def load_targets(path=sizing.TARGETS):
    table = sizing.section(path, "cmfb", CmfbError)
    if extra := sorted(set(table) - set(KEYS) - {"nmos", "pmos"}):
        raise CmfbError(f"{path}: [cmfb] has unknown key {', '.join(extra)}")
    values = {}
    for key in KEYS:
        if key not in table:
            raise CmfbError(f"{path}: [cmfb] has no {key}")
        values[key] = sizing.positive(table[key], f"{path}: cmfb.{key}", CmfbError)
    for key in ("division", "refresh"):
        if values[key] >= 1:
            raise CmfbError(f"{path}: cmfb.{key} is {values[key]:g}, a share must be under 1")
    for kind in ("nmos", "pmos"):
        switch = table.get(kind)
        if not isinstance(switch, dict) or set(switch) != {"w", "l"}:
            raise CmfbError(f"{path}: [cmfb.{kind}] must give w and l")
        values[kind] = {key: sizing.positive(switch[key], f"{path}: cmfb.{kind}.{key}", CmfbError) for key in ("w", "l")}
    return values


def gate_capacitance(ota_sizes, targets, corner="tt", folder=tables.FOLDER):
    """Capacitance on cmfb at the nominal output: both folding sinks' gates and the power-down switch's drain."""
    circuit = sizing.Circuit(ota_sizes, corner, targets.vdd, folder)
    nodes, halves = sizing.operating_point(circuit, targets.vcmi, targets.vcm, targets.ibias_ua * 1e-6)
    gates = sum(half["devices"]["M3"]["cgg"] for half in halves.values())
    switch = circuit.small("MS4", 0.0, nodes["cmfb"])["cdd"]
    return gates + switch, nodes, halves


def counts(unit, gate, division, refresh):
    """Even unit counts of Cs and Cr: the fewest Cs that reach the division, the Cr nearest the refresh."""
    sense = 2
    while 2 * sense * unit / (2 * sense * unit + gate) < division:
        sense += 2
        if sense > 100:
            raise CmfbError(f"no count of Cs up to 100 units reaches a division of {division:g}")
    # rounded, so that a tie is a tie
    wanted = round(sense * (1 - refresh) / refresh, 9)
    choices = range(2, 2 * sense + 1, 2)
    refresh_units = min(choices, key=lambda count: (abs(count - wanted), count))
    return sense, refresh_units


def on_resistances(values, corner, levels, folder):
    """Resistance of a transmission gate at each level and of an nmos switch at vbcm, from one ngspice op."""
    nmos, pmos = values["nmos"], values["pmos"]
    gates, singles = sizing.switch_resistances(corner, Path(folder) / "switches",
                                               [(nmos, pmos, level) for level in levels["gate"]],
                                               [(nmos, levels["vbcm"])])
    return gates, singles[0]


def refresh_time_constants(values, refresh_farads, ota_sizes, targets, folder=tables.FOLDER, runs="build/run"):
    """Worst time constant of each refresh switch with Cr, in ns, over the corners."""
    worst = {}
    outputs = [targets.vcm + factor * targets.swing for factor in SWING]
    for name, corner in corners.load().items():
        vbcm = sizing.bias_point(sizing.Circuit(ota_sizes, name, corner.vdd, folder), targets.ibias_ua * 1e-6)["vbcm"]
        gates, switch = on_resistances(values, corner, {"gate": [targets.vcm] + outputs, "vbcm": vbcm}, runs)
        # the gate to vbcm is counted as its nmos alone; its pmos is barely on at vbcm
        found = {"vcm": gates[0], "output": max(gates[1:]), "vbcm": switch, "cmfb": switch}
        for role, resistance in found.items():
            worst[role] = max(worst.get(role, 0.0), resistance * refresh_farads * 1e9)
    return worst


def size(ota_sizes, targets, values, folder=tables.FOLDER, runs="build/run"):
    """Sizes of lpf_cmfb and what they give, at tt."""
    gate, nodes, halves = gate_capacitance(ota_sizes, targets, "tt", folder)
    side = values["unit_um"]
    unit = lookup.cap("tt", Path(folder)).capacitance(side, side)
    sense, refresh = counts(unit, gate, values["division"], values["refresh"])
    taus = refresh_time_constants(values, refresh * unit, ota_sizes, targets, folder, runs)
    slow = max(taus, key=taus.get)
    if taus[slow] > values["refresh_tau_ns"]:
        raise CmfbError(f"the {slow} switch charges Cr with a time constant of {taus[slow]:.2f} ns, "
                        f"over {values['refresh_tau_ns']:g} ns; widen it")

    division = 2 * sense * unit / (2 * sense * unit + gate)
    sink = halves["a"]["devices"]["M3"]
    loop_gain = division * sink["gm"] * sizing.transimpedance(halves["a"]["devices"]).real

    sizes = {}
    for capacitor in CMFB_CAPACITORS:
        sizes[capacitor.name] = {"w": side, "l": side, "units": sense if capacitor.role == "sense" else refresh}
    for device in CMFB_DEVICES:
        switch = values["nmos" if device.model == NMOS else "pmos"]
        sizes[device.name] = {"w": switch["w"], "l": switch["l"], "ng": 1}
    notes = {"gate_ff": gate * 1e15, "unit_ff": unit * 1e15, "division": division,
             "refresh": sense / (sense + refresh), "loop_gain_db": 20 * math.log10(loop_gain),
             "cmfb_v": nodes["cmfb"], "vbcm_v": nodes["vbcm"]}
    notes |= {f"tau_{switch}_ns": value for switch, value in taus.items()}
    return {"sizes": sizes, "notes": notes}


def text(result, source=sizing.TARGETS):
    lines = [f"# written by python3 -m gelric size from {source} and the gm/ID and capacitor tables; do not edit by hand",
             "# capacitors: w and l of one cap_cmim unit in um and the number of units; switches: w and l in um, "
             "ng fingers",
             'cell = "lpf_cmfb"', ""]
    for name, size in result["sizes"].items():
        lines.append(f"[device.{name}]")
        lines += [f"{key} = {value:g}" for key, value in size.items()]
    lines += ["", "# at tt: capacitance on cmfb (fF), the share of the sensed common mode at the sink gates, the error",
              "# left after a period, the common-mode loop gain at DC, and the worst refresh time constants (ns)",
              "[notes]"]
    lines += [f"{key} = {value:.4g}" for key, value in result["notes"].items()]
    return "\n".join(lines) + "\n"
