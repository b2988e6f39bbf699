"""Operating point of every OTA device at the nominal output of the ota_ac bench."""

import re
from pathlib import Path

import pandas as pd

from . import spice
from .topology import NMOS, OTA_DEVICES

QUANTITIES = ("ids", "gm", "gds", "vds", "vgs", "vth", "vdss")


def circuit(bench_path):
    """The bench's deck up to its control block, at its own parameters (vod = 0 for ota_ac)."""
    return re.split(r"(?im)^\.control\b", Path(bench_path).read_text())[0]


def deck(bench_path, instance="xdut", parameters=None):
    """The bench's circuit at vod = 0 with a control block that prints each device's quantities."""
    # the last .param of a name wins, so these override the bench's own
    lines = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [".control", "op"]
    for device in OTA_DEVICES:
        name = f"n.{instance}.x{device.name.lower()}.n{device.model}"
        for quantity in QUANTITIES:
            lines.append(f"print @{name}[{quantity}]")
    return circuit(bench_path) + "\n".join(lines + [".endc", ".end"]) + "\n"


def table(cells_text, corner, folder, bench_path="benches/ota_ac.sp", parameters=None):
    text = spice.bench_text(deck(bench_path, parameters=parameters), cells_text, corner, folder)
    found = {}
    for name, quantity, value in re.findall(r"(?m)^@n\.\w+\.x(\w+)\.n\w+\[(\w+)\]\s*=\s*(\S+)", text):
        found.setdefault(name, {})[quantity] = float(value)
    rows = []
    for device in OTA_DEVICES:
        values = found.get(device.name.lower())
        if not values or set(values) != set(QUANTITIES):
            raise spice.SimulationError(f"no operating point for {device.name} in {folder}")
        sign = 1 if device.model == NMOS else -1
        rows.append({"device": device.name, "role": device.role, "id_ua": abs(values["ids"]) * 1e6,
                     "gm_id": values["gm"] / abs(values["ids"]) if values["ids"] else float("nan"),
                     "gm_gds": values["gm"] / values["gds"] if values["gds"] else float("nan"),
                     "vds": sign * values["vds"], "vdsat": abs(values["vdss"]),
                     "margin": abs(values["vds"]) - abs(values["vdss"])})
    return pd.DataFrame(rows).set_index("device")
