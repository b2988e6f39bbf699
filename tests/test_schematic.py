import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gelric import schematic, sizes
from gelric.topology import OTA_DEVICES, OTA_PORTS
from shared import cell_netlist, kit_pins, placed, wire_groups

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "design/lpf_ota.sizes.toml"
SHEET = ROOT / "xschem/lpf_ota.sch"
CASES = ROOT / "tests/cases"
SIGNAL_NETS = ("fa", "fb", "pa", "pb", "outp", "outn", "tail", "tailc")
TERMINAL_OF_PIN = {"D": 0, "G": 1, "S": 2, "B": 3}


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


def changed_sizes():
    """The committed sizes with every w, l and ng moved, and no w equal to its l."""
    table = sizes.load(ROOT / DESIGN)
    for index, device in enumerate(OTA_DEVICES):
        size = table["device"][device.name]
        size["w"] = round(size["w"] * 1.5 + 0.25, 3)
        size["l"] = round(size["l"] + 0.01 * (index + 1), 3)
        size["ng"] = int(size["ng"]) + 1
        assert size["w"] != size["l"]
    return table


def instance_sizes(text):
    """The w, l and ng lines of each device instance, read from the multi-line attributes as xschem saves them."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"C \{sg13g2_pr/sg13_hv_[np]mos\.sym\} .* \{name=(\S+)$", line)
        if match:
            name = match[1]
            found[name] = {}
        elif line == "}":
            name = None
        elif name and line.split("=")[0] in ("w", "l", "ng"):
            key, value = line.split("=")
            found[name][key] = value
    return found


def netlist(xschem_dir, build_dir, home):
    return cell_netlist("lpf_ota", xschem_dir, build_dir, home)


def test_netlist_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    table = sizes.load(ROOT / DESIGN)
    ports, devices = parse(netlist(SHEET.parent, tmp_path / "build", tmp_path / "home"))
    reference_ports, reference_devices = parse(sizes.spice_subckt(table))
    assert ports == reference_ports == OTA_PORTS
    assert devices == reference_devices


def test_netlist_of_changed_sizes_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    table = changed_sizes()
    schematic.write(table, tmp_path / "xschem", template=SHEET)
    shutil.copy(SHEET.with_suffix(".sym"), tmp_path / "xschem")
    ports, devices = parse(netlist(tmp_path / "xschem", tmp_path / "build", tmp_path / "home"))
    assert ports == OTA_PORTS
    assert devices == parse(sizes.spice_subckt(table))[1]


def test_regenerated_sheet_is_the_committed_one(tmp_path):
    table = sizes.load(ROOT / DESIGN)
    first = schematic.write(table, tmp_path / "first", template=SHEET)
    second = schematic.write(table, tmp_path / "second", template=first)
    assert first.read_bytes() == SHEET.read_bytes(), "xschem/lpf_ota.sch does not hold the sizes of " + DESIGN
    assert second.read_bytes() == first.read_bytes()
    assert sorted(item.name for item in (tmp_path / "first").iterdir()) == ["lpf_ota.sch"]

    notice = [line for line in SHEET.read_text().splitlines() if line.startswith("T ") and "gelric write" in line]
    assert len(notice) == 1 and DESIGN in notice[0] and "drawn" in notice[0]


def test_written_in_place(tmp_path):
    table = changed_sizes()
    shutil.copy(SHEET, tmp_path / "lpf_ota.sch")
    schematic.write(table, tmp_path, template=tmp_path / "lpf_ota.sch")
    assert (tmp_path / "lpf_ota.sch").read_bytes() == schematic.sized_text(table, SHEET).encode()
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lpf_ota.sch"]


def test_changed_sizes_change_only_sizes(tmp_path):
    table = changed_sizes()
    path = schematic.write(table, tmp_path, template=SHEET)
    old = SHEET.read_text().splitlines(keepends=True)
    new = path.read_text().splitlines(keepends=True)
    assert len(new) == len(old)
    changed = [(before, after) for before, after in zip(old, new) if before != after]
    assert all(re.fullmatch(r"(w|l|ng)=\S+\n", line) for pair in changed for line in pair), changed
    assert len(changed) == 3 * len(OTA_DEVICES)

    written = instance_sizes(path.read_text())
    assert sorted(written) == sorted(device.name for device in OTA_DEVICES)
    for device in OTA_DEVICES:
        size = table["device"][device.name]
        assert written[device.name] == {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": str(size["ng"])}


def test_minimal_template_is_accepted(tmp_path):
    table = sizes.load(ROOT / DESIGN)
    path = schematic.write(table, tmp_path, template=CASES / "schematic_minimal.sch")
    for name, model in (("M1a", "sg13_hv_pmos"), ("MN5", "sg13_hv_nmos")):
        size = table["device"][name]
        assert f"name={name} w={size['w']:g}u l={size['l']:g}u ng={size['ng']} m=1 model={model}" in path.read_text()


REFUSALS = [
    ("schematic_missing_device.sch", "no instance of MN5"),
    ("schematic_duplicate_device.sch", "drawn more than once: M1a"),
    ("schematic_unknown_device.sch", "line 39: MX1 is not a device of lpf_ota"),
    ("schematic_wrong_model.sch", "line 13: M5a has model sg13_lv_nmos, the topology has sg13_hv_nmos"),
    ("schematic_wrong_symbol.sch", "line 18: M9b is drawn with sg13g2_pr/sg13_hv_nmos.sym, the topology needs "
                                   "sg13g2_pr/sg13_hv_pmos.sym"),
    ("schematic_no_size_attribute.sch", "line 9: M0 has no ng attribute"),
    ("schematic_garbled.sch", "line 38: a brace opened here is never closed"),
    ("schematic_garbled_instance.sch", "line 35: an instance that is not C {symbol} x y rotation flip {attributes}"),
    ("schematic_not_text.sch", "cannot read the schematic"),
    ("schematic_absent.sch", "cannot read the schematic"),
    ("sizes_garbled_value.toml", "not an xschem file"),
]


@pytest.mark.parametrize("case, message", REFUSALS)
def test_bad_template_writes_nothing(tmp_path, case, message):
    (tmp_path / "lpf_ota.sch").write_text("old\n")
    for folder in (tmp_path, tmp_path / "new"):
        with pytest.raises(schematic.SchematicError, match=re.escape(message)):
            schematic.write(sizes.load(ROOT / DESIGN), folder, template=CASES / case)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lpf_ota.sch"]
    assert (tmp_path / "lpf_ota.sch").read_text() == "old\n"


@pytest.mark.parametrize("case, message", [
    ("schematic_missing_device.sch", "no instance of MN5"),
    ("schematic_absent.sch", "cannot read the schematic"),
])
def test_bad_template_on_the_command_line(tmp_path, case, message):
    (tmp_path / "lpf_ota.sch").write_text("old\n")
    result = subprocess.run([sys.executable, "-m", "gelric", "write", "--template", str(CASES / case),
                             "--folder", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lpf_ota.sch"]
    assert (tmp_path / "lpf_ota.sch").read_text() == "old\n"


def test_sizes_that_do_not_fit_write_nothing(tmp_path):
    table = sizes.load(ROOT / DESIGN)
    del table["device"]["MS6"]
    with pytest.raises(sizes.SizesError, match="no sizes for MS6"):
        schematic.write(table, tmp_path, template=SHEET)
    table = sizes.load(ROOT / DESIGN) | {"cell": "lpf_cmfb"}
    with pytest.raises(sizes.SizesError, match="no sizes for MVNp"):
        schematic.write(table, tmp_path, template=SHEET)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, message", [
    ("sizes_missing_device.toml", "no sizes for MN5"),
    ("sizes_garbled_value.toml", "M0c.l must be a positive number"),
    ("sizes_garbled_syntax.toml", "line 37"),
])
def test_bad_sizes_overwrite_nothing(tmp_path, case, message):
    path = ROOT / "tests/cases" / case
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)

    (tmp_path / "lpf_ota.sch").write_text("old\n")
    result = subprocess.run([sys.executable, "-m", "gelric", "write", "--sizes", str(path), "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lpf_ota.sch"]
    assert (tmp_path / "lpf_ota.sch").read_text() == "old\n"


def symbol_pins(symbol):
    """Name and centre of each pin box of a kit symbol."""
    pins = kit_pins(symbol)
    assert set(pins) == set(TERMINAL_OF_PIN), f"{symbol}: pins {sorted(pins)}"
    return pins


def drawn_pins(text):
    """Each device pin of the sheet as (name, terminal net) by its position."""
    devices = {device.name: device for device in OTA_DEVICES}
    pins = {}
    for match in re.finditer(r"^C \{(\S+)\} (\S+) (\S+) (\d) (\d) \{name=(\w+)", text, re.MULTILINE):
        symbol, x, y, rotation, flip, name = match.groups()
        if name not in devices:
            continue
        for pin, (pin_x, pin_y) in symbol_pins(symbol).items():
            point = placed(float(x), float(y), int(rotation), int(flip), pin_x, pin_y)
            pins.setdefault(point, []).append((name, devices[name].terminals[TERMINAL_OF_PIN[pin]]))
    assert len({name for found in pins.values() for name, _ in found}) == len(OTA_DEVICES)
    return pins


def test_signal_path_is_wired():
    text = SHEET.read_text()
    pins = drawn_pins(text)
    groups = wire_groups(text)
    for net in SIGNAL_NETS:
        ends = [point for point, found in pins.items() if any(terminal == net for _, terminal in found)]
        assert ends, f"no device pin on {net}"
        reached = [groups.get(point, set()) for point in ends]
        assert all(reached), f"{net}: a device pin that no wire ends on"
        shared = set.intersection(*reached)
        assert shared, f"{net}: its device pins are not joined by wires"
        others = {terminal for point, found in pins.items() if groups.get(point, set()) & shared
                  for _, terminal in found}
        assert others == {net}, f"{net}: its wires also reach {sorted(others - {net})}"
