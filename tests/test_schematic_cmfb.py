import shutil
from pathlib import Path

import pytest

from gelric import schematic, sizes
from gelric.topology import CMFB_CAPACITORS, CMFB_DEVICES, CMFB_PORTS
from shared import cell_netlist, changed_parts, netlist_parts

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/lpf_cmfb.sizes.toml"
SHEET = ROOT / "xschem/lpf_cmfb.sch"


def netlist(xschem_dir, build_dir, home):
    return cell_netlist("lpf_cmfb", xschem_dir, build_dir, home)


def changed_sizes():
    return changed_parts(sizes.load(DESIGN), CMFB_DEVICES + CMFB_CAPACITORS)


def test_netlist_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    ports, parts = netlist_parts(netlist(SHEET.parent, tmp_path / "build", tmp_path / "home"))
    reference_ports, reference_parts = netlist_parts(sizes.spice_subckt(sizes.load(DESIGN)))
    assert ports == reference_ports == CMFB_PORTS
    assert parts == reference_parts
    assert len(parts) == len(CMFB_DEVICES) + len(CMFB_CAPACITORS)


def test_netlist_of_changed_sizes_matches_reference(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    table = changed_sizes()
    schematic.write(table, tmp_path / "xschem", template=SHEET)
    shutil.copy(SHEET.with_suffix(".sym"), tmp_path / "xschem")
    ports, parts = netlist_parts(netlist(tmp_path / "xschem", tmp_path / "build", tmp_path / "home"))
    assert ports == CMFB_PORTS
    assert parts == netlist_parts(sizes.spice_subckt(table))[1]


def test_regenerated_sheet_is_the_committed_one(tmp_path):
    path = schematic.write(sizes.load(DESIGN), tmp_path)
    assert path.name == "lpf_cmfb.sch"
    assert path.read_bytes() == SHEET.read_bytes(), "xschem/lpf_cmfb.sch does not hold the sizes of the sizes file"


def test_capacitor_drawn_with_a_transistor_is_refused(tmp_path):
    text = SHEET.read_text()
    start = text.index("C {sg13g2_pr/cap_cmim.sym}")
    template = tmp_path / "lpf_cmfb.sch"
    template.write_text(text[:start] + text[start:].replace("cap_cmim.sym", "sg13_hv_nmos.sym", 1))
    with pytest.raises(schematic.SchematicError, match="is drawn with sg13g2_pr/sg13_hv_nmos.sym"):
        schematic.sized_text(sizes.load(DESIGN), template)


def test_capacitor_without_a_unit_count_is_refused(tmp_path):
    text = SHEET.read_text()
    start = text.index("name=CRn")
    template = tmp_path / "lpf_cmfb.sch"
    units = sizes.load(DESIGN)["device"]["CRn"]["units"]
    template.write_text(text[:start] + text[start:].replace(f"m={units}\n", "", 1))
    with pytest.raises(schematic.SchematicError, match="CRn has no m attribute"):
        schematic.sized_text(sizes.load(DESIGN), template)


@pytest.mark.parametrize("key, value, message", [
    ("units", 2.5, "CSp.units must be a whole number"),
    ("units", 0, "CSp.units must be a positive number"),
    ("units", True, "CSp.units is true, not a number"),
    ("ng", 1, "CSp has unknown key ng"),
])
def test_bad_capacitor_entry_is_refused(tmp_path, key, value, message):
    text = DESIGN.read_text()
    start = text.index("[device.CSp]")
    end = text.index("[device.CSn]")
    block = text[start:end]
    if key == "units":
        units = sizes.load(DESIGN)["device"]["CSp"]["units"]
        block = block.replace(f"units = {units}", f"units = {str(value).lower()}")
    else:
        block += f"{key} = {value}\n"
    path = tmp_path / "lpf_cmfb.sizes.toml"
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)


def test_unknown_cell_is_refused(tmp_path):
    path = tmp_path / "nokit.sizes.toml"
    path.write_text(DESIGN.read_text().replace('cell = "lpf_cmfb"', 'cell = "nokit_cell"'))
    with pytest.raises(sizes.SizesError, match="no cell 'nokit_cell'"):
        sizes.load(path)


def test_a_stray_capacitor_is_refused(tmp_path):
    template = tmp_path / "lpf_cmfb.sch"
    template.write_text(SHEET.read_text() + "C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CX1\nmodel=cap_cmim\nw=4u\nl=4u\n"
                        "m=1\nspiceprefix=X\n}\n")
    with pytest.raises(schematic.SchematicError, match="CX1 is not a device of lpf_cmfb"):
        schematic.sized_text(sizes.load(DESIGN), template)
