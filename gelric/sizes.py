"""Reading the sizes files that the schematics, the layouts and the benches share."""

import math
import tomllib
from pathlib import Path

from .topology import CELLS, Capacitor

TRANSISTOR_KEYS = ("w", "l", "ng")
CAPACITOR_KEYS = ("w", "l", "units")
# what the sizing tool notes beside a size, read by nothing else
NOTE_KEYS = ("gm_id", "id_ua", "sigma_mv")


class SizesError(ValueError):
    pass


def cell_of(table, path):
    name = table.get("cell", "lpf_ota")
    if name not in CELLS:
        raise SizesError(f"{path}: no cell {name!r}; there are {', '.join(CELLS)}")
    return CELLS[name]


def _read(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: {error}") from error
    devices = table.get("device", {})
    if not isinstance(devices, dict):
        raise SizesError(f"{path}: device must be a table of devices")
    return table, devices


def load(path, *more):
    """One cell's sizes, from one file or from several that share its devices out (lpf's switches and capacitors)."""
    table, devices = _read(path)
    cell = cell_of(table, path)
    for other in more:
        found, extra = _read(other)
        if cell_of(found, other) is not cell:
            raise SizesError(f"{other}: sizes of {found.get('cell', 'lpf_ota')}, not of {cell.name} as in {path}")
        if twice := [name for name in extra if name in devices]:
            raise SizesError(f"{other}: {', '.join(twice)} also sized in {path}")
        devices = devices | extra
    table = table | {"device": devices}
    path = " and ".join(str(name) for name in (path,) + more)
    parts = {part.name: part for part in cell.parts}
    missing = [name for name in parts if name not in devices]
    if missing:
        raise SizesError(f"{path}: no sizes for {', '.join(missing)}")
    if unknown := [name for name in devices if name not in parts]:
        raise SizesError(f"{path}: unknown device {', '.join(unknown)}")
    for name, size in devices.items():
        capacitor = isinstance(parts[name], Capacitor)
        keys = CAPACITOR_KEYS if capacitor else TRANSISTOR_KEYS
        if not isinstance(size, dict):
            raise SizesError(f"{path}: {name} must be a table of {', '.join(keys[:-1])} and {keys[-1]}")
        if extra := [key for key in size if key not in keys + NOTE_KEYS]:
            raise SizesError(f"{path}: {name} has unknown key {', '.join(extra)}")
        for key in keys + tuple(key for key in NOTE_KEYS if key in size):
            value = size.get(key)
            # toml reads true as a bool, which python counts as the int 1
            if isinstance(value, bool):
                raise SizesError(f"{path}: {name}.{key} is {str(value).lower()}, not a number")
            if isinstance(value, float) and not math.isfinite(value):
                raise SizesError(f"{path}: {name}.{key} is {value}, not a finite number")
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizesError(f"{path}: {name}.{key} must be a positive number")
        if int(size[keys[-1]]) != size[keys[-1]]:
            raise SizesError(f"{path}: {name}.{keys[-1]} must be a whole number")
    return table


def instance(part, size):
    """The lines of one part in a plain SPICE subcircuit; a capacitor drawn unit by unit has a line a unit."""
    if isinstance(part, Capacitor) and part.each:
        return "\n".join(f"X{part.name}[{unit}] {' '.join(part.terminals)} cap_cmim "
                         f"w={size['w']:g}u l={size['l']:g}u m=1" for unit in reversed(range(int(size["units"]))))
    if isinstance(part, Capacitor):
        return (f"X{part.name} {' '.join(part.terminals)} cap_cmim "
                f"w={size['w']:g}u l={size['l']:g}u m={int(size['units'])}")
    return (f"X{part.name} {' '.join(part.terminals)} {part.model} "
            f"w={size['w']:g}u l={size['l']:g}u ng={int(size['ng'])} m=1")


def spice_subckt(sizes, name=None):
    """The cell as a plain SPICE subcircuit, the reference that the xschem netlist must equal."""
    cell = CELLS[sizes.get("cell", "lpf_ota")]
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)}"]
    lines += [instance(part, sizes["device"][part.name]) for part in cell.parts]
    # the cells it holds, with their ports in the order of their symbols
    for instance_name, (held, nets) in cell.instances.items():
        lines.append(f"{instance_name} {' '.join(nets[port] for port in CELLS[held].ports)} {held}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
