"""Schematic-level runs of the benches across corners, for design."""

import concurrent.futures
import math
import os
from pathlib import Path

import pandas as pd

from . import corners, fbgain, hold, settle, spice, startup, step

BENCHES = ("ota_ac", "settle", "startup", "hold", "supply", "fbgain", "powerdown", "step")
FIGURES = {"ota_ac": ("gain_db", "gain_mid_db", "pm_deg", "ugf_mhz", "gbw_mhz"),
           "settle": ("settle_ns", "step_v", "vocm_v"),
           "startup": ("periods", "periods_vss", "periods_vdd", "deviation_vss_mv", "deviation_vdd_mv", "deviation_p1_vss_mv",
                       "deviation_p1_vdd_mv"),
           "hold": ("hold_uv",) + tuple(f"move_{name}_uv" for name in hold.LEVELS),
           "supply": ("idd_ua", "vdd_ua", "ibias_ua"),
           "fbgain": fbgain.FIGURES,
           "powerdown": ("idd_na", "ibias_na"),
           "step": step.FIGURES}
# the measurement that reads a bench's records, as the sign-off's post step runs it
POST = {"settle": settle.measure_folder, "startup": startup.measure_folder, "hold": hold.measure_folder,
        "fbgain": fbgain.measure_folder, "step": step.measure_folder}
# the netlists of the cells that a bench holds, when none are given
OTA_NETLISTS = ("build/lpf_ota.spice", "build/lpf_cmfb.spice")
LPF_NETLISTS = ("build/lpf.spice",) + OTA_NETLISTS
NETLISTS = dict.fromkeys(("ota_ac", "settle", "startup", "hold"), OTA_NETLISTS) | dict.fromkeys(
    ("supply", "fbgain", "powerdown", "step"), LPF_NETLISTS)


def one(bench, cells_text, corner, folder):
    folder = Path(folder) / corner.name
    text = spice.bench(Path("benches") / f"{bench}.sp", cells_text, corner, folder)
    figures = spice.values(text)
    if bench in POST:
        figures |= POST[bench](folder)
    return {"corner": corner.name, **figures}


def across_corners(bench, netlist, folder, chosen=None, workers=None):
    """netlist: one path, or a list of paths whose cells the bench instantiates, or None for NETLISTS[bench]."""
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench!r}; there are {', '.join(BENCHES)}")
    netlist = NETLISTS[bench] if netlist is None else netlist
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    cells_text = "".join(Path(path).read_text() for path in paths)
    table = corners.load() | corners.CROSSINGS
    names = chosen or list(corners.load())
    if unknown := [name for name in names if name not in table]:
        raise ValueError(f"no corner {', '.join(unknown)}")
    workers = workers or max(1, min(len(names), (os.cpu_count() or 2)))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        rows = list(pool.map(one, [bench] * len(names), [cells_text] * len(names), [table[name] for name in names],
                             [folder] * len(names)))
    return pd.DataFrame(rows).set_index("corner")


def check_figures(table, bench):
    """Every figure of the bench is a finite number at every corner of the table."""
    if bench not in FIGURES:
        raise ValueError(f"no figures listed for bench {bench!r}")
    if table.empty:
        raise ValueError(f"{bench}: the table holds no corner")
    gaps = []
    for figure in FIGURES[bench]:
        column = pd.to_numeric(table[figure], errors="coerce") if figure in table else pd.Series(math.nan, table.index)
        if missing := [str(corner) for corner, value in column.items() if not math.isfinite(value)]:
            gaps.append(f"{figure} at {', '.join(missing)}")
    if gaps:
        raise ValueError(f"{bench}: no value for {' and '.join(gaps)}")
