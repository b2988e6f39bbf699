"""Reading the sizes file that the schematic, the layout and the benches share."""

import tomllib
from pathlib import Path

from .topology import OTA_DEVICES


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: {error}") from error
    devices = table.get("device", {})
    missing = [device.name for device in OTA_DEVICES if device.name not in devices]
    if missing:
        raise SizesError(f"{path}: no sizes for {', '.join(missing)}")
    for name, size in devices.items():
        for key in ("w", "l", "ng"):
            if not isinstance(size.get(key), (int, float)) or size[key] <= 0:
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
