import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gelric import schematic, sizes
from gelric.topology import HALVES, LPF_CAPACITORS, LPF_DEVICES, LPF_INSTANCES, LPF_PORTS
from shared import cell_netlist, changed_parts, kit_pins, netlist_parts, placed, wire_groups

ROOT = Path(__file__).resolve().parent.parent
DESIGN = (ROOT / "design/lpf.sizes.toml", ROOT / "design/lpf.caps.toml")
SHEET = ROOT / "xschem/lpf.sch"
TERMINAL_OF_PIN = {"D": 0, "G": 1, "S": 2, "B": 3, "c0": 0, "c1": 1}
# the nets inside a half that must be drawn with wires: every plate of every capacitor and the C3 nodes
HALF_NETS = ("b2", "t2", "a3", "o3") + tuple(f"bt{bit}" for bit in range(4))
KIT_ONLY = {"sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym", "sg13g2_pr/cap_cmim.sym"}
DRAWING = {"lab_pin.sym", "lab_wire.sym", "ipin.sym", "opin.sym", "iopin.sym", "lpf_ota.sym", "lpf_cmfb.sym"}


def netlist(xschem_dir, build_dir, home):
    return cell_netlist("lpf", xschem_dir, build_dir, home)


def copy_symbols(folder):
    for name in ("lpf.sym", "lpf_ota.sym", "lpf_cmfb.sym"):
        shutil.copy(ROOT / "xschem" / name, folder)


def capacitor_sizes():
    return tomllib.loads(DESIGN[1].read_text())["device"]


def changed_sizes():
    return changed_parts(sizes.load(*DESIGN), LPF_DEVICES + LPF_CAPACITORS)


def test_netlist_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    ports, parts = netlist_parts(netlist(SHEET.parent, tmp_path / "build", tmp_path / "home"))
    reference_ports, reference_parts = netlist_parts(sizes.spice_subckt(sizes.load(*DESIGN)))
    assert ports == reference_ports == LPF_PORTS
    assert parts == reference_parts
    units = sum(size["units"] for size in capacitor_sizes().values())
    assert len(parts) == len(LPF_DEVICES) + units + len(LPF_INSTANCES)


def test_every_capacitor_unit_is_an_instance_of_its_own():
    _, parts = netlist_parts(sizes.spice_subckt(sizes.load(*DESIGN)))
    capacitors = [part for part in parts if part[1] == "cap_cmim"]
    assert capacitors and all(dict(part[3])["m"] == "1" for part in capacitors)
    found = {}
    for name, *_ in capacitors:
        base, index = re.fullmatch(r"X(\w+)\[(\d+)\]", name).groups()
        found.setdefault(base, set()).add(int(index))
    table = capacitor_sizes()
    assert found == {name: set(range(size["units"])) for name, size in table.items()}


def test_netlist_of_changed_sizes_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    table = changed_sizes()
    schematic.write(table, tmp_path / "xschem", template=SHEET)
    copy_symbols(tmp_path / "xschem")
    ports, parts = netlist_parts(netlist(tmp_path / "xschem", tmp_path / "build", tmp_path / "home"))
    assert ports == LPF_PORTS
    assert parts == netlist_parts(sizes.spice_subckt(table))[1]


def test_regenerated_sheet_is_the_committed_one(tmp_path):
    """draw_lpf.py places and wires the sheet and its symbol; gelric write puts in the sizes."""
    subprocess.run([sys.executable, ROOT / "xschem/draw_lpf.py", tmp_path], check=True, capture_output=True)
    assert (tmp_path / "lpf.sym").read_bytes() == (ROOT / "xschem/lpf.sym").read_bytes()
    path = schematic.write(sizes.load(*DESIGN), tmp_path / "sized", template=tmp_path / "lpf.sch")
    assert path.read_bytes() == SHEET.read_bytes(), "xschem/lpf.sch is not what draw_lpf.py and gelric write make"


def test_only_kit_devices_and_the_held_cells_are_drawn():
    symbols = set(re.findall(r"^C \{([^}]+)\}", SHEET.read_text(), re.MULTILINE))
    assert symbols & KIT_ONLY == KIT_ONLY
    assert symbols - KIT_ONLY <= DRAWING, f"other symbols: {sorted(symbols - KIT_ONLY - DRAWING)}"


def test_symbol_pins_keep_the_port_order():
    text = (ROOT / "xschem/lpf.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}", text, re.MULTILINE)
    assert sorted(pins, key=lambda pin: int(pin[1])) == [(port, str(index + 1)) for index, port in enumerate(LPF_PORTS)]


def test_a_vector_capacitor_drawn_as_one_instance_is_refused(tmp_path):
    template = tmp_path / "lpf.sch"
    template.write_text(re.sub(r"name=C3n\[\d+:0\]", "name=C3n", SHEET.read_text()))
    with pytest.raises(schematic.SchematicError, match=r"C3n must be drawn as the vector C3n\[UNITS-1:0\]"):
        schematic.sized_text(sizes.load(*DESIGN), template)


def test_a_capacitor_drawn_twice_is_refused(tmp_path):
    text = SHEET.read_text()
    start = text.index("C {sg13g2_pr/cap_cmim.sym}")
    end = text.index("}\n", start) + 2
    template = tmp_path / "lpf.sch"
    template.write_text(text + text[start:end].replace(" -", " 9", 1))
    with pytest.raises(schematic.SchematicError, match="drawn more than once: C2p"):
        schematic.sized_text(sizes.load(*DESIGN), template)


def test_the_width_of_a_vector_is_written_from_the_count(tmp_path):
    table = sizes.load(*DESIGN)
    table["device"]["C2n"]["units"] = 7
    text = schematic.sized_text(table, SHEET)
    assert "name=C2n[6:0]\n" in text and text.count("name=C2n[") == 1
    start = text.index("name=C2n[6:0]")
    assert "\nm=1\n" in text[start:text.index("}", start)]


def test_two_files_share_the_devices_out(tmp_path):
    table = sizes.load(*DESIGN)
    assert set(table["device"]) == {part.name for part in LPF_DEVICES + LPF_CAPACITORS}
    with pytest.raises(sizes.SizesError, match="no sizes for C2p"):
        sizes.load(DESIGN[0])
    with pytest.raises(sizes.SizesError, match="no sizes for MSNp"):
        sizes.load(DESIGN[1])


def test_a_device_sized_in_both_files_is_refused(tmp_path):
    path = tmp_path / "lpf.caps.toml"
    path.write_text(DESIGN[1].read_text() + "[device.MSNp]\nw = 1\nl = 1\nng = 1\n")
    with pytest.raises(sizes.SizesError, match="MSNp also sized in"):
        sizes.load(DESIGN[0], path)


def test_files_of_two_cells_are_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="sizes of lpf_cmfb, not of lpf"):
        sizes.load(DESIGN[0], ROOT / "design/lpf_cmfb.sizes.toml")


def test_a_garbled_second_file_is_refused(tmp_path):
    path = tmp_path / "lpf.caps.toml"
    path.write_text(DESIGN[1].read_text().replace("units = 54", "units = = 54", 1))
    with pytest.raises(sizes.SizesError, match=str(path)):
        sizes.load(DESIGN[0], path)


def test_write_takes_both_files_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gelric", "write", "--sizes", *map(str, DESIGN), "--template",
                             str(SHEET), "--folder", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lpf.sch").read_bytes() == SHEET.read_bytes()
    result = subprocess.run([sys.executable, "-m", "gelric", "write", "--sizes", str(DESIGN[0]), "--template",
                             str(SHEET), "--folder", str(tmp_path / "none")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no sizes for C2p" in result.stderr
    assert not (tmp_path / "none").exists()


def placements(text):
    """name: (symbol, x, y, rotation, flip) of each device and capacitor of the sheet."""
    found = {}
    for match in re.finditer(r"^C \{(sg13g2_pr/\S+)\} (\S+) (\S+) (\d) (\d) \{name=(\w+)", text, re.MULTILINE):
        symbol, x, y, rotation, flip, name = match.groups()
        found[name] = (symbol, float(x), float(y), int(rotation), int(flip))
    return found


def drawn_pins(text):
    parts = {part.name: part for part in LPF_DEVICES + LPF_CAPACITORS}
    pins = {}
    for name, (symbol, x, y, rotation, flip) in placements(text).items():
        for pin, (pin_x, pin_y) in kit_pins(symbol).items():
            point = placed(x, y, rotation, flip, pin_x, pin_y)
            pins.setdefault(point, []).append((name, parts[name].terminals[TERMINAL_OF_PIN[pin]]))
    return pins


@pytest.mark.parametrize("side", HALVES)
@pytest.mark.parametrize("net", HALF_NETS)
def test_nets_inside_a_half_are_wired(side, net):
    net = f"{net}{side}"
    text = SHEET.read_text()
    pins = drawn_pins(text)
    groups = wire_groups(text)
    ends = [point for point, found in pins.items() if any(terminal == net for _, terminal in found)]
    assert len(ends) >= 2, f"{net}: {len(ends)} device pins"
    reached = [groups.get(point, set()) for point in ends]
    assert all(reached), f"{net}: a device pin that no wire ends on"
    shared = set.intersection(*reached)
    assert shared, f"{net}: its device pins are not joined by wires"
    others = {terminal for point, found in pins.items() if groups.get(point, set()) & shared for _, terminal in found}
    assert others == {net}, f"{net}: its wires also reach {sorted(others - {net})}"


def test_the_halves_are_mirrored():
    found = placements(SHEET.read_text())
    pairs = 0
    for name, (symbol, x, y, rotation, flip) in found.items():
        if not name.endswith("p") or name[:-1] + "n" not in found:
            continue
        other = found[name[:-1] + "n"]
        assert other[0] == symbol and other[1:4] == (-x, y, rotation) and other[4] == 1 - flip, name
        pairs += 1
    halves = [part for part in LPF_DEVICES + LPF_CAPACITORS if part.name.endswith("p") and part.name[:-1] + "n" in found]
    assert pairs == len(halves) > 40


def test_a_quoted_attribute_is_read_whole(tmp_path):
    """A quoted value, with escaped quotes and what looks like a size inside, is one attribute."""
    template = tmp_path / "lpf.sch"
    note = 'note="xy \\"q\\" w=9u"'
    template.write_text(SHEET.read_text().replace("{name=MSNp\n", "{name=MSNp " + note + "\n", 1))
    text = schematic.sized_text(sizes.load(*DESIGN), template)
    assert text == SHEET.read_text().replace("{name=MSNp\n", "{name=MSNp " + note + "\n", 1)


def test_a_capacitor_vector_drawn_with_another_symbol_is_refused(tmp_path):
    text = SHEET.read_text()
    start = text.index("name=C2p[")
    symbol = text.rindex("C {sg13g2_pr/cap_cmim.sym}", 0, start)
    template = tmp_path / "lpf.sch"
    template.write_text(text[:symbol] + "C {sg13g2_pr/rhigh.sym}" + text[symbol + len("C {sg13g2_pr/cap_cmim.sym}"):])
    with pytest.raises(schematic.SchematicError, match="C2p is drawn with sg13g2_pr/rhigh.sym"):
        schematic.sized_text(sizes.load(*DESIGN), template)


def test_an_unknown_device_in_the_second_file_is_refused(tmp_path):
    path = tmp_path / "lpf.caps.toml"
    path.write_text(DESIGN[1].read_text() + "[device.CX9p]\nw = 4\nl = 4\nunits = 1\n")
    with pytest.raises(sizes.SizesError, match="unknown device CX9p"):
        sizes.load(DESIGN[0], path)
