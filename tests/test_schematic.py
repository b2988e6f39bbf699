import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gelric import schematic, sizes
from gelric.topology import OTA_PORTS

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "design/lpf_ota.sizes.toml"


def parse(netlist):
    """Ports of the .subckt line and the set of (name, model, terminals, w, l, ng, m) of its devices."""
    ports = None
    devices = []
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            ports = tuple(line.split()[2:])
        elif line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields if "=" in field)
            name, *terminals, model = [field for field in fields if "=" not in field]
            devices.append((name, model, tuple(terminals), float(values["w"].removesuffix("u")),
                            float(values["l"].removesuffix("u")), int(values["ng"]), int(values["m"])))
        else:
            assert not line.strip() or line.startswith(("*", ".ends")), f"unexpected line: {line}"
    assert len(devices) == len(set(devices))
    return ports, set(devices)


def test_netlist_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    table = sizes.load(ROOT / DESIGN)
    schematic.write(table, tmp_path / "xschem")
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["make", "-s", "netlist", f"XSCHEM_DIR={tmp_path / 'xschem'}", f"BUILD_DIR={tmp_path / 'build'}"],
                   cwd=ROOT, env={**os.environ, "HOME": str(home)}, check=True)

    ports, devices = parse((tmp_path / "build/lpf_ota.spice").read_text())
    reference_ports, reference_devices = parse(sizes.spice_subckt(table))
    assert ports == reference_ports == OTA_PORTS
    assert devices == reference_devices


def test_regenerated_files_are_identical(tmp_path):
    table = sizes.load(ROOT / DESIGN)
    first = schematic.write(table, tmp_path / "first")
    second = schematic.write(sizes.load(ROOT / DESIGN), tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()
        assert one.read_bytes() == (ROOT / "xschem" / one.name).read_bytes(), f"xschem/{one.name} is stale"
    first_text = next(line for line in first[0].read_text().splitlines() if line.startswith("T "))
    assert "python -m gelric write" in first_text and "do not edit by hand" in first_text


@pytest.mark.parametrize("case, message", [
    ("sizes_missing_device.toml", "no sizes for MN5"),
    ("sizes_garbled_value.toml", "M0c.l must be a positive number"),
    ("sizes_garbled_syntax.toml", "line 37"),
])
def test_bad_sizes_overwrite_nothing(tmp_path, case, message):
    path = ROOT / "tests/cases" / case
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)

    for name in ("lpf_ota.sch", "lpf_ota.sym"):
        (tmp_path / name).write_text("old\n")
    result = subprocess.run([sys.executable, "-m", "gelric", "write", "--sizes", str(path), "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lpf_ota.sch", "lpf_ota.sym"]
    assert all((tmp_path / name).read_text() == "old\n" for name in ("lpf_ota.sch", "lpf_ota.sym"))
