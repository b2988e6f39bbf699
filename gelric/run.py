"""Schematic-level runs of the benches across corners, for design."""

import concurrent.futures
import os
from pathlib import Path

import pandas as pd

from . import corners, spice

BENCHES = ("ota_ac",)


def one(bench, cells_text, corner, folder):
    text = spice.bench(Path("benches") / f"{bench}.sp", cells_text, corner, Path(folder) / corner.name)
    return {"corner": corner.name, **spice.values(text)}


def across_corners(bench, netlist, folder, chosen=None, workers=None):
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench!r}; there are {', '.join(BENCHES)}")
    cells_text = Path(netlist).read_text()
    table = corners.load() | corners.CROSSINGS
    names = chosen or list(corners.load())
    if unknown := [name for name in names if name not in table]:
        raise ValueError(f"no corner {', '.join(unknown)}")
    workers = workers or max(1, min(len(names), (os.cpu_count() or 2)))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        rows = list(pool.map(one, [bench] * len(names), [cells_text] * len(names), [table[name] for name in names],
                             [folder] * len(names)))
    return pd.DataFrame(rows).set_index("corner")
