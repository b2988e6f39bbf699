import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gelric.topology import CMFB_DEVICES, CMFB_PORTS, PMOS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design/lpf_cmfb.sizes.toml"
PORTS = list(CMFB_PORTS)
CLOCKS = ["p1", "p1b", "p1d", "p1db", "p2d", "p2db"]
METALS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5", 126: "topmetal1"}
# GDS layers of the wiring from metal1 up to TopMetal1, bottom up
STACK = [("metal1", 8), ("via1", 19), ("metal2", 10), ("via2", 29), ("metal3", 30), ("via3", 49), ("metal4", 50),
         ("via4", 66), ("metal5", 67), ("topvia1", 125), ("topmetal1", 126)]
MIM = (36, 0)
# GDS layers of the transistors: Activ, GatPoly, Cont, pSD and NWell
FRONT = {"activ": 1, "poly": 5, "contact": 6, "psd": 14, "nwell": 31}
HALVES = {"outp": "outn", "outn": "outp", "rop": "ron", "ron": "rop", "rgp": "rgn", "rgn": "rgp"}


def build(folder, sizes=DESIGN, makefile=ROOT / "layout/Makefile"):
    """Runs the layout rule of lpf_cmfb; returns the finished process, which may have failed."""
    folder.mkdir(parents=True, exist_ok=True)
    return subprocess.run(["make", "-s", "-f", str(makefile), f"BUILD={folder}", f"SIZES_CMFB={sizes}", f"{folder}/lpf_cmfb.gds"],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "HOME": str(folder)})


def read(path):
    gds = db.Layout()
    gds.read(str(path))
    return gds


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    done = build(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "lpf_cmfb.gds"


@pytest.fixture(scope="module")
def layout(built):
    return read(built)


def labels(gds):
    """{text: [(layer, x, y)]} of the top cell, in um."""
    found = {}
    top = gds.top_cell()
    for index in gds.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append(
                (gds.get_info(index).layer, shape.text.x * gds.dbu, shape.text.y * gds.dbu))
    return found


def region(gds, layer, datatype=0):
    index = gds.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(gds.top_cell().begin_shapes_rec(index)).merged()


def units_of(path):
    """{group: count} of the capacitor units in a sizes file."""
    devices = tomllib.loads(Path(path).read_text())["device"]
    return {name: devices[name]["units"] for name in ("CSp", "CSn", "CRp", "CRn")}


@pytest.mark.parametrize("port", PORTS)
def test_every_port_is_labelled_once_on_metal(layout, port):
    found = labels(layout)
    assert len(found.get(port, [])) == 1
    (layer, x, y), = found[port]
    assert layer in METALS
    point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
    assert any(polygon.inside(point) for polygon in region(layout, layer).each())


def test_no_other_label(layout):
    assert set(labels(layout)) == set(PORTS)


def gaps(box, outline):
    """Distances of a box's sides to the matching sides of the outline."""
    return [box.left - outline.left, outline.right - box.right, box.bottom - outline.bottom, outline.top - box.top]


@pytest.mark.parametrize("port", PORTS)
def test_every_port_is_labelled_at_the_edge_on_metal_that_reaches_it(layout, port):
    (layer, x, y), = labels(layout)[port]
    edges = db.Region()
    for number in METALS:
        edges += region(layout, number)
    outline = edges.bbox()
    point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
    assert min(gaps(db.Box(point, point), outline)) <= round(0.5 / layout.dbu)
    shape, = [polygon.bbox() for polygon in region(layout, layer).each() if polygon.inside(point)]
    assert min(gaps(shape, outline)) <= round(0.05 / layout.dbu)


def test_outputs_are_mirrored_about_the_axis(layout):
    found = labels(layout)
    (left_layer, left_x, left_y), = found["outn"]
    (right_layer, right_x, right_y), = found["outp"]
    assert left_layer == right_layer
    assert left_y == pytest.approx(right_y, abs=1e-6)
    assert left_x == pytest.approx(-right_x, abs=1e-6)
    assert left_x < 0


def test_outline_is_centred_on_the_mirror_axis(layout):
    box = layout.top_cell().bbox()
    assert box.left == -box.right


def extract(gds):
    """The mim units and the transistors of the cell. A unit is (centre x, y in um, width, height, top plate net, bottom
    plate net); a transistor is (kind, gate, the two source and drain nets sorted, body or None, w, l, x, y) with w and l
    in um and x, y the centre of its gate. A net is its label, or #n for one with none."""
    top = gds.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(gds, top, []))

    def layer(number, name):
        index = gds.find_layer(number, 0)
        return extractor.make_layer(gds.layer(number, 0) if index is None else index, name)

    layers = {name: layer(number, name) for name, number in STACK}
    front = {name: layer(number, name) for name, number in FRONT.items()}
    poly, contact, nwell = front["poly"], front["contact"], front["nwell"]
    p_active = front["activ"] & front["psd"]
    n_active = front["activ"] - front["psd"]
    p_diffusion, n_diffusion = p_active - poly, n_active - poly
    p_gate, n_gate = p_active & poly, n_active & poly
    for shapes, name in ((p_diffusion, "p_diffusion"), (n_diffusion, "n_diffusion"), (p_gate, "p_gate"), (n_gate, "n_gate")):
        extractor.register(shapes, name)
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                              {"SD": p_diffusion, "G": p_gate, "P": poly, "W": nwell})
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": n_diffusion, "G": n_gate, "P": poly})

    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for shapes in (p_diffusion, n_diffusion, poly):
        extractor.connect(shapes, contact)
    extractor.connect(contact, layers["metal1"])
    # the n taps of the well
    extractor.connect(nwell, n_diffusion)
    for shapes in list(layers.values()) + [p_diffusion, n_diffusion, poly, contact, nwell]:
        extractor.connect(shapes)
    for name, number in STACK:
        index = gds.find_layer(number, 25)
        if name in METALS.values() and index is not None:
            text = extractor.make_text_layer(index, f"{name}_text")
            extractor.connect(layers[name], text)
    extractor.extract_netlist()
    extractor.netlist().combine_devices()

    def net_name(net):
        return net.name or f"#{net.cluster_id}"

    def net(layer, x, y):
        found = extractor.probe_net(layers[layer], db.DPoint(x, y))
        assert found is not None, f"no {layer} at {x}, {y}"
        return net_name(found)

    units = []
    for polygon in region(gds, *MIM).each():
        assert polygon.is_box()
        box = polygon.bbox().to_dtype(gds.dbu)
        x, y = box.center().x, box.center().y
        # the bottom plate reaches 0.6 um beyond the mim (MIM.c)
        units.append((x, y, box.width(), box.height(), net("topmetal1", x, y), net("metal5", x, box.bottom - 0.3)))

    transistors = []
    for device in extractor.netlist().circuit_by_name(top.name).each_device():
        kind = device.device_class().name
        terminal = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        ends = tuple(sorted(net_name(device.net_for_terminal(terminal[end])) for end in ("S", "D")))
        body = net_name(device.net_for_terminal(terminal["B"])) if "B" in terminal else None
        place = device.trans.disp
        transistors.append((kind, net_name(device.net_for_terminal(terminal["G"])), ends, body,
                            round(device.parameter("W"), 3), round(device.parameter("L"), 3),
                            round(place.x, 3), round(place.y, 3)))
    return named(units, transistors)


def named(units, transistors):
    """Gives the refresh nets their names: the bottom plate of a refresh pair is rop where a switch joins it to outp,
    its top plate rgp; the n half likewise."""
    names = {}
    for *_, top, bottom in units:
        if not (top.startswith("#") and bottom.startswith("#")) or top == bottom or top in names:
            continue
        outputs = {net for _, _, ends, *_ in transistors if bottom in ends for net in ends} & {"outp", "outn"}
        assert len(outputs) == 1, f"the refresh plate {bottom} meets {outputs or 'no output'} through its switches"
        half = outputs.pop()[-1]
        names[top], names[bottom] = "rg" + half, "ro" + half

    def rename(net):
        return names.get(net, net)

    units = [(x, y, width, height, rename(top), rename(bottom)) for x, y, width, height, top, bottom in units]
    transistors = [(kind, rename(gate), tuple(sorted(map(rename, ends))), body and rename(body), *rest)
                   for kind, gate, ends, body, *rest in transistors]
    return units, transistors


def plates(gds):
    return extract(gds)[0]


def switches(gds):
    return extract(gds)[1]


def groups(found):
    """{group: [(x, y)]} of the units by their nets."""
    sorted_units = {"CSp": [], "CSn": [], "CRp": [], "CRn": [], "dummy": [], "other": []}
    for x, y, _, _, top, bottom in found:
        if top == bottom == "vss":
            sorted_units["dummy"].append((x, y))
        elif top == "cmfb" and bottom in ("outp", "outn"):
            sorted_units["CS" + bottom[-1]].append((x, y))
        elif (top, bottom) in (("rgp", "rop"), ("rgn", "ron")):
            sorted_units["CR" + bottom[-1]].append((x, y))
        else:
            sorted_units["other"].append((x, y, top, bottom))
    return sorted_units


def mirrored(places):
    return sorted((round(-x, 3), round(y, 3)) for x, y in places)


def rounded(places):
    return sorted((round(x, 3), round(y, 3)) for x, y in places)


@pytest.fixture(scope="module")
def ten(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb_ten")
    done = build(folder, CASES / "cmfb_sizes_ten.toml")
    assert done.returncode == 0, done.stdout + done.stderr
    return read(folder / "lpf_cmfb.gds")


@pytest.mark.parametrize("case", ["design", "ten"])
def test_the_array_holds_each_group_and_a_full_dummy_ring(layout, ten, case):
    gds, sizes = (layout, DESIGN) if case == "design" else (ten, CASES / "cmfb_sizes_ten.toml")
    wanted = units_of(sizes)
    device = tomllib.loads(sizes.read_text())["device"]["CSp"]
    found = plates(gds)
    assert {(round(width, 3), round(height, 3)) for _, _, width, height, _, _ in found} == {(device["w"], device["l"])}
    sorted_units = groups(found)
    assert sorted_units["other"] == []
    for group, count in wanted.items():
        assert len(sorted_units[group]) == count, group

    # a full grid of units, the dummies on its border and nowhere else
    xs = sorted({round(x, 3) for x, *_ in found})
    ys = sorted({round(y, 3) for _, y, *_ in found})
    assert len(xs) == 6
    assert len(found) == len(xs) * len(ys)
    border = [(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    assert rounded(sorted_units["dummy"]) == sorted(border)
    assert 2 * (len(xs) + len(ys)) - 4 == len(border)


@pytest.mark.parametrize("case", ["design", "ten"])
def test_each_group_centres_on_the_array_and_mirrors_into_its_other_half(layout, ten, case):
    found = plates(layout if case == "design" else ten)
    sorted_units = groups(found)
    centre_x = sum(x for x, *_ in found) / len(found)
    centre_y = sum(y for _, y, *_ in found) / len(found)
    assert centre_x == pytest.approx(0, abs=1e-6)
    for group in ("CSp", "CSn", "CRp", "CRn"):
        places = sorted_units[group]
        assert sum(x for x, _ in places) / len(places) == pytest.approx(centre_x, abs=1e-6), group
        assert sum(y for _, y in places) / len(places) == pytest.approx(centre_y, abs=1e-6), group
    assert mirrored(sorted_units["CSp"]) == rounded(sorted_units["CSn"])
    assert mirrored(sorted_units["CRp"]) == rounded(sorted_units["CRn"])


def test_the_design_array_is_the_planned_core(layout):
    sorted_units = groups(plates(layout))
    names = {"CSp": "Sp", "CSn": "Sn", "CRp": "Rp", "CRn": "Rn"}
    place = {}
    for group, code in names.items():
        for x, y in sorted_units[group]:
            place[round(x, 3), round(y, 3)] = code
    xs = sorted({x for x, _ in place})
    ys = sorted({y for _, y in place}, reverse=True)
    rows = [" ".join(place[x, y] for x in xs) for y in ys]
    assert rows == ["Sn Sp Sn Sp", "Sp Rn Rp Sn", "Sn Rp Rn Sp", "Sp Rn Rp Sn", "Sn Rp Rn Sp", "Sp Sn Sp Sn"]


@pytest.mark.parametrize("case, says", [
    ("cmfb_sizes_rows.toml", "must fill an even number of rows of four"),
    ("cmfb_sizes_unequal.toml", "must have the same number of units"),
    ("cmfb_sizes_refresh.toml", "the refresh units sit in the inner columns"),
    ("cmfb_sizes_halves.toml", "MBPp and MBPn must have the same w"),
])
def test_sizes_that_do_not_fit_the_arrangement_fail_the_build(tmp_path, case, says):
    done = build(tmp_path, CASES / case)
    assert done.returncode != 0
    assert not (tmp_path / "lpf_cmfb.gds").exists()
    assert says in (tmp_path / "lpf_cmfb.magic.log").read_text()


def test_a_missing_sizes_file_fails_the_build(tmp_path):
    done = build(tmp_path, tmp_path / "nothing.toml")
    assert done.returncode != 0
    assert not (tmp_path / "lpf_cmfb.gds").exists()


def test_sizes_without_the_pmos_to_vbcm_fail_the_build(tmp_path):
    done = build(tmp_path, CASES / "cmfb_sizes_no_mbp.toml")
    assert done.returncode != 0
    assert not (tmp_path / "lpf_cmfb.gds").exists()
    assert "no w for MBPp" in (tmp_path / "lpf_cmfb.magic.log").read_text()


def test_a_garbled_count_fails_the_build(tmp_path):
    done = build(tmp_path, CASES / "cmfb_sizes_garbled.toml")
    assert done.returncode != 0
    assert not (tmp_path / "lpf_cmfb.gds").exists()
    assert "no units for CSp" in (tmp_path / "lpf_cmfb.magic.log").read_text()


def schematic_switches(sizes, exchanged=False):
    """(kind, gate, sorted source and drain, body, w, l) of each switch of the schematic with the sizes of a sizes file;
    exchanged puts the switches to vcm on vbcm and those to vbcm on vcm."""
    devices = tomllib.loads(Path(sizes).read_text())["device"]
    levels = {"vcm": "vbcm", "vbcm": "vcm"} if exchanged else {}
    found = []
    for device in CMFB_DEVICES:
        kind = "pmos" if device.model == PMOS else "nmos"
        ends = tuple(sorted(levels.get(net, net) for net in (device.drain, device.source)))
        size = devices[device.name]
        found.append((kind, device.gate, ends, device.body if kind == "pmos" else None,
                      round(size["w"], 3), round(size["l"], 3)))
    return sorted(found)


def wiring(transistors):
    return sorted(transistor[:6] for transistor in transistors)


@pytest.fixture(scope="module", params=["design", "fingers"])
def exchanged(request, tmp_path_factory):
    """Sizes and the layouts before and after the two level lines are exchanged, as the fault cmfb_sense_crossed
    patches them. In two fingers the ends of a switch come from its nets in the generator's table of switches, not
    from its place in the row."""
    sizes = DESIGN if request.param == "design" else CASES / "cmfb_sizes_fingers.toml"
    folder = tmp_path_factory.mktemp(f"cmfb_exchanged_{request.param}")
    layout_folder = folder / "layout"
    layout_folder.mkdir()
    for name in ("Makefile", "lib.tcl", "lpf_cmfb.tcl"):
        shutil.copy(ROOT / "layout" / name, layout_folder / name)
    generator = layout_folder / "lpf_cmfb.tcl"
    text = generator.read_text()
    assert text.count("\nset level_out vcm\n") == 1 and text.count("\nset level_gate vbcm\n") == 1
    done = build(folder / "before", sizes)
    assert done.returncode == 0, done.stdout + done.stderr
    generator.write_text(text.replace("\nset level_out vcm\n", "\nset level_out vbcm\n")
                         .replace("\nset level_gate vbcm\n", "\nset level_gate vcm\n"))
    done = build(folder / "after", sizes, makefile=layout_folder / "Makefile")
    assert done.returncode == 0, done.stdout + done.stderr
    return sizes, folder / "before/lpf_cmfb.gds", folder / "after/lpf_cmfb.gds"


def test_the_exchanged_levels_move_only_vias_on_the_level_buses(exchanged):
    """The drawing keeps all but its via2 cuts."""
    _, before, after = exchanged
    before, after = read(before), read(after)
    layers = {(info.layer, info.datatype) for gds in (before, after) for info in map(gds.get_info, gds.layer_indexes())}
    changed = {layer for layer in layers if not (region(before, *layer) ^ region(after, *layer)).is_empty()}
    assert changed == {(29, 0)}


def test_the_exchanged_levels_exchange_vcm_and_vbcm_on_every_refresh_switch(exchanged):
    sizes, before, after = exchanged
    assert wiring(switches(read(before))) == schematic_switches(sizes)
    assert wiring(switches(read(after))) == schematic_switches(sizes, exchanged=True)


@pytest.mark.parametrize("case", ["design", "ten"])
def test_the_switches_are_wired_and_sized_as_the_schematic(layout, ten, case):
    gds, sizes = (layout, DESIGN) if case == "design" else (ten, CASES / "cmfb_sizes_ten.toml")
    assert wiring(switches(gds)) == schematic_switches(sizes)


# a device of combined fingers sits where one of them does, so the design's single fingers are compared
def test_each_switch_mirrors_into_its_other_half(layout):
    transistors = switches(layout)
    places = {(x, y): (kind, gate, ends, body, w, l) for kind, gate, ends, body, w, l, x, y in transistors}
    assert len(places) == len(transistors)
    for (x, y), (kind, gate, ends, body, w, l) in places.items():
        assert x != 0
        other_ends = tuple(sorted(HALVES.get(net, net) for net in ends))
        assert places.get((round(-x, 3), y)) == (kind, gate, other_ends, body, w, l), (x, y)


def test_the_pmos_share_one_row(layout):
    rows = {y for kind, *_, y in switches(layout) if kind == "pmos"}
    assert len(rows) == 1


@pytest.mark.parametrize("clock", CLOCKS)
def test_every_clock_is_labelled_at_the_bottom_edge(layout, clock):
    (_, _, y), = labels(layout)[clock]
    assert y - layout.top_cell().dbbox().bottom <= 0.5
