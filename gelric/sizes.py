"""Reading the sizes file that the schematic, the layout and the benches share."""

import math
import tomllib
from pathlib import Path

from .topology import OTA_DEVICES


SIZE_KEYS = ("w", "l", "ng")
# what the sizing tool notes beside a size, read by nothing else
NOTE_KEYS = ("gm_id", "id_ua")


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: {error}") from error
    devices = table.get("device", {})
    if not isinstance(devices, dict):
        raise SizesError(f"{path}: device must be a table of devices")
    missing = [device.name for device in OTA_DEVICES if device.name not in devices]
    if missing:
        raise SizesError(f"{path}: no sizes for {', '.join(missing)}")
    known = {device.name for device in OTA_DEVICES}
    if unknown := [name for name in devices if name not in known]:
        raise SizesError(f"{path}: unknown device {', '.join(unknown)}")
    for name, size in devices.items():
        if not isinstance(size, dict):
            raise SizesError(f"{path}: {name} must be a table of w, l and ng")
        if extra := [key for key in size if key not in SIZE_KEYS + NOTE_KEYS]:
            raise SizesError(f"{path}: {name} has unknown key {', '.join(extra)}")
        for key in SIZE_KEYS + tuple(key for key in NOTE_KEYS if key in size):
            value = size.get(key)
            # toml reads true as a bool, which python counts as the int 1
            if isinstance(value, bool):
                raise SizesError(f"{path}: {name}.{key} is {str(value).lower()}, not a number")
            if isinstance(value, float) and not math.isfinite(value):
                raise SizesError(f"{path}: {name}.{key} is {value}, not a finite number")
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizesError(f"{path}: {name}.{key} must be a positive number")
        if int(size["ng"]) != size["ng"]:
            raise SizesError(f"{path}: {name}.ng must be a whole number")
    return table


def spice_subckt(sizes, name="lpf_ota"):
    """The cell as a plain SPICE subcircuit, the reference that the xschem netlist must equal."""
    from .topology import OTA_PORTS

    lines = [f".subckt {name} {' '.join(OTA_PORTS)}"]
    for device in OTA_DEVICES:
        size = sizes["device"][device.name]
        lines.append(f"X{device.name} {' '.join(device.terminals)} {device.model} "
                     f"w={size['w']:g}u l={size['l']:g}u ng={int(size['ng'])} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
