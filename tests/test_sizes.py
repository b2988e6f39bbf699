import math
import re
import tomllib
from pathlib import Path

import pytest

from gelric import sizes
from shared import literal

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/lpf_ota.sizes.toml"
ENTRIES = tomllib.loads((ROOT / "tests/cases/sizes_entries.toml").read_text())


def changed(row, folder):
    """The design's sizes with the row's entry changed, written as a sizes file."""
    table = sizes.load(DESIGN)
    devices = table["device"]
    device = devices.setdefault(row["device"], dict(devices["M1a"]))
    if "key" not in row:
        devices[row["device"]] = row["value"]
    elif "value" not in row:
        del device[row["key"]]
    else:
        device[row["key"]] = row["value"]

    lines = [f"{key} = {literal(value)}" for key, value in table.items() if key != "device" and not isinstance(value, dict)]
    for name, entry in devices.items():
        if isinstance(entry, dict):
            lines += [f"[device.{name}]"] + [f"{key} = {literal(value)}" for key, value in entry.items()]
        else:
            lines.insert(0, f"device.{name} = {literal(entry)}")
    path = folder / "lpf_ota.sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def label(row):
    return f"{row['device']}.{row.get('key', '')}={row.get('value', '')}"


def test_design_loads():
    devices = sizes.load(DESIGN)["device"]
    assert all(math.isfinite(size[key]) for size in devices.values() for key in ("w", "l", "ng"))


@pytest.mark.parametrize("row", ENTRIES["refused"], ids=label)
def test_entry_is_refused(tmp_path, row):
    path = changed(row, tmp_path)
    with pytest.raises(sizes.SizesError, match=re.escape(row["message"]) + "$"):
        sizes.load(path)


@pytest.mark.parametrize("row", ENTRIES["accepted"], ids=label)
def test_entry_just_inside_passes(tmp_path, row):
    table = sizes.load(changed(row, tmp_path))
    if "value" in row:
        assert table["device"][row["device"]][row["key"]] == row["value"]
    else:
        assert row["key"] not in table["device"][row["device"]]
    assert f"X{row['device']} " in sizes.spice_subckt(table)


def test_unchanged_copy_loads(tmp_path):
    design = sizes.load(DESIGN)
    copy = sizes.load(changed({"device": "M1a", "key": "w", "value": design["device"]["M1a"]["w"]}, tmp_path))
    assert copy["device"] == design["device"] and copy["cell"] == design["cell"]
