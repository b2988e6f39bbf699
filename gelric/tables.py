"""gm/ID and capacitor tables of the kit, swept in batch ngspice."""

import concurrent.futures
import json
import math
import os
import shutil
import tempfile
import time
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import corners, spice
from .topology import NMOS, PMOS

FOLDER = Path("build/tables")
WIDTH = 10.0
LENGTHS = {NMOS: (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0), PMOS: (0.40, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)}
VGS = np.round(np.arange(0, 166) * 0.02, 3)
VDS = np.round(0.05 + np.arange(0, 66) * 0.05, 3)
VSB = (0.0, 0.5, 1.0)
CAP_SIDES = np.arange(1.0, 41.0)

# per micron of width; caps include overlap and junction, so they are what a node sees, and idb is the drain's
# current to the bulk, impact ionisation and junction, which loads a cascode's drain at high VDS
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "css", "vth", "vdsat", "idb")
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "css", "cjs", "vth", "vdss", "idb")
FORMAT = 1


class TableError(RuntimeError):
    pass


def device_sign(device):
    if device not in LENGTHS:
        raise TableError(f"no table for device {device!r}; there are {', '.join(LENGTHS)}")
    return 1 if device == NMOS else -1


def mos_deck(device, length, corner, width=WIDTH):
    sign = device_sign(device)
    name = f"@n.xm.n{device}"
    saved = " ".join(f"{name}[{quantity}]" for quantity in SAVED)
    written = " ".join(["v(d)"] + [f"{name}[{quantity}]" for quantity in SAVED])
    vgs_end, vgs_step = sign * VGS[-1], sign * (VGS[1] - VGS[0])
    vds_start, vds_end, vds_step = sign * VDS[0], sign * VDS[-1], sign * (VDS[1] - VDS[0])
    lines = [f"table: {device} l={length:g}u at {corner.name}", spice.header(corner).rstrip(),
             "vd d 0 0", "vg g 0 0", "vb b 0 0",
             f"xm d g 0 b {device} w={width:g}u l={length:g}u ng=1", ".control", f"save {saved} v(d)",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {-sign * vsb:g}",
                  f"dc vg 0 {vgs_end:g} {vgs_step:g} vd {vds_start:g} {vds_end:g} {vds_step:g}",
                  f"wrdata vsb{index}.txt {written}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_sweep(path, device, width=WIDTH):
    """One VSB slice as {quantity: array (vds, vgs)}, in magnitudes per micron."""
    sign = device_sign(device)
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from error
    wanted = ["v(d)"] + [f"@n.xm.n{device}[{quantity}]" for quantity in SAVED]
    if len(names) != len(wanted) + 1 or [name.lower() for name in names[1:]] != wanted:
        raise TableError(f"{path}: columns {' '.join(names)} are not the sweep's")
    shape = (VDS.size, VGS.size)
    if data.shape != (shape[0] * shape[1], len(names)) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: {data.shape[0]} rows, not {shape[0] * shape[1]} finite rows")
    gate = data[:, 0].reshape(shape) * sign
    drain = data[:, 1].reshape(shape) * sign
    if np.abs(gate - VGS[None, :]).max() > 1e-6 or np.abs(drain - VDS[:, None]).max() > 1e-6:
        raise TableError(f"{path}: the sweep's gate and drain voltages are not the grid")
    raw = {quantity: data[:, index + 2].reshape(shape) for index, quantity in enumerate(SAVED)}
    scale = 1 / width
    # psp gives the pmos current and threshold as positive numbers too
    return {
        "id": np.abs(raw["ids"]) * scale,
        "gm": raw["gm"] * scale,
        "gds": raw["gds"] * scale,
        "gmb": raw["gmb"] * scale,
        "cgg": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) * scale,
        "cgd": (raw["cgdol"] + raw["cgd"]) * scale,
        "cdd": (raw["cdd"] + raw["cjd"] + raw["cgdol"]) * scale,
        "css": (raw["css"] + raw["cjs"] + raw["cgsol"]) * scale,
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdss"]),
        "idb": np.abs(raw["idb"]) * scale,
    }


def sweep_one(device, length, corner, folder, width=WIDTH):
    folder = Path(folder)
    spice.run(mos_deck(device, length, corner, width), folder)
    slices = [read_sweep(folder / f"vsb{index}.txt", device, width) for index in range(len(VSB))]
    return {quantity: np.stack([piece[quantity] for piece in slices]) for quantity in QUANTITIES}


def cap_deck(corner):
    lines = [f"table: cap_cmim at {corner.name}", spice.header(corner).rstrip(), "vin top 0 dc 0 ac 1"]
    currents = []
    for row, width in enumerate(CAP_SIDES):
        for column, length in enumerate(CAP_SIDES):
            lines += [f"vc{row}_{column} top n{row}_{column} 0",
                      f"xc{row}_{column} n{row}_{column} 0 cap_cmim w={width:g}u l={length:g}u"]
            currents.append(f"i(vc{row}_{column})")
    lines += [".control", "save " + " ".join(currents), "ac lin 1 1meg 1meg", "set wr_vecnames", "option numdgt=7",
              "let scale = 1/(2*pi*1e6)"]
    # one wrdata per row keeps the lines short
    for row in range(CAP_SIDES.size):
        vectors = " ".join(f"imag(i(vc{row}_{column}))*scale" for column in range(CAP_SIDES.size))
        lines.append(f"wrdata row{row}.txt {vectors}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_caps(corner, folder):
    folder = Path(folder)
    spice.run(cap_deck(corner), folder)
    rows = []
    for row in range(CAP_SIDES.size):
        path = folder / f"row{row}.txt"
        try:
            values = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: {error}") from error
        # wrdata writes a frequency column before each vector
        if values.shape != (1, 2 * CAP_SIDES.size):
            raise TableError(f"{path}: {values.shape[1]} columns, not {2 * CAP_SIDES.size}")
        rows.append(np.abs(values[0, 1::2]))
    capacitance = np.array(rows)
    if not np.all(np.isfinite(capacitance)) or capacitance.min() <= 0:
        raise TableError(f"{folder}: a capacitance that is not a positive number")
    return capacitance


def save(path, arrays, meta):
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(json.dumps(meta)), **arrays)


def mos_meta(device, corner, width=WIDTH):
    return {"format": FORMAT, "kind": "mos", "kit": spice.KIT, "device": device, "corner": corner.name,
            "process": corner.process, "temp": corner.temp, "width_um": width, "quantities": list(QUANTITIES),
            "axes": ["l", "vsb", "vds", "vgs"]}


def cap_meta(corner):
    return {"format": FORMAT, "kind": "cap", "kit": spice.KIT, "device": "cap_cmim", "corner": corner.name,
            "cap": corner.cap, "temp": corner.temp, "axes": ["w", "l"], "unit": "F"}


def file_name(device, corner_name):
    return f"{device}.{corner_name}.npz"


def build(folder=FOLDER, chosen=None, devices=(NMOS, PMOS), workers=None, kit=None):
    """Every table into folder. Nothing there is replaced unless every run succeeds."""
    if kit is not None and kit != spice.KIT:
        raise TableError(f"no kit {kit!r}; gelric sweeps {spice.KIT}")
    spice.kit_root()
    table = corners.load()
    names = chosen or list(table)
    if unknown := [name for name in names if name not in table]:
        raise TableError(f"no corner {', '.join(unknown)}; there are {', '.join(table)}")
    for device in devices:
        device_sign(device)
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="tables.", dir=folder.parent))
    started = time.monotonic()
    try:
        jobs = [(device, length, table[name]) for name in names for device in devices for length in LENGTHS[device]]
        workers = workers or os.cpu_count() or 1
        with concurrent.futures.ProcessPoolExecutor(workers) as pool:
            runs = {(device, length, corner.name): pool.submit(sweep_one, device, length, corner,
                                                               staging / "run" / f"{device}_{corner.name}_{length:g}")
                    for device, length, corner in jobs}
            caps = {name: pool.submit(sweep_caps, table[name], staging / "run" / f"cap_{name}") for name in names}
            written = []
            for name in names:
                for device in devices:
                    pieces = [runs[(device, length, name)].result() for length in LENGTHS[device]]
                    arrays = {quantity: np.stack([piece[quantity] for piece in pieces]) for quantity in QUANTITIES}
                    arrays |= {"l": np.array(LENGTHS[device]), "vsb": np.array(VSB), "vds": VDS, "vgs": VGS}
                    save(staging / file_name(device, name), arrays, mos_meta(device, table[name]))
                    written.append(file_name(device, name))
                save(staging / file_name("cap_cmim", name),
                     {"c": caps[name].result(), "w": CAP_SIDES, "l": CAP_SIDES}, cap_meta(table[name]))
                written.append(file_name("cap_cmim", name))
        folder.mkdir(parents=True, exist_ok=True)
        for name in written:
            os.replace(staging / name, folder / name)
        # the tables of single devices came from the sweep as it was, so they are swept again on use
        shutil.rmtree(folder / "devices", ignore_errors=True)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return written, time.monotonic() - started


def device_name(device, width, length):
    return f"{device}_w{width:g}_l{length:g}"


def device_table(device, width, length, corner_name, folder=FOLDER):
    """A table of one narrow device at its own width and length, swept once and kept beside the others.

    The main tables are per micron of a 10 um finger, and a finger of a few microns runs up to a third off
    them at the same bias, so the narrow bias devices are read from a sweep of their own.
    """
    device_sign(device)
    table = corners.load()
    if corner_name not in table:
        raise TableError(f"no corner {corner_name!r}; there are {', '.join(table)}")
    if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
        raise TableError(f"{device}: w {width} and l {length} must be positive")
    folder = Path(folder) / "devices"
    path = folder / file_name(device_name(device, width, length), corner_name)
    if path.is_file():
        return path
    folder.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="device.", dir=folder))
    try:
        arrays = sweep_one(device, length, table[corner_name], staging / "run", width)
        arrays = {quantity: values[None] for quantity, values in arrays.items()}
        arrays |= {"l": np.array([length]), "vsb": np.array(VSB), "vds": VDS, "vgs": VGS}
        save(staging / path.name, arrays, mos_meta(device, table[corner_name], width))
        os.replace(staging / path.name, path)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return path


def read(path, kind):
    """The arrays and the header of one table file; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}; build the tables with python3 -m gelric tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table ({error})") from error
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: no readable header") from error
    if not isinstance(meta, dict):
        raise TableError(f"{path}: the header is not a table of names")
    if meta.get("format") != FORMAT or meta.get("kind") != kind or meta.get("kit") != spice.KIT:
        raise TableError(f"{path}: not a {kind} table of format {FORMAT} for {spice.KIT}")
    if missing := [key for key in ("device", "corner", "temp") if key not in meta]:
        raise TableError(f"{path}: the header has no {', '.join(missing)}")
    return arrays, meta
