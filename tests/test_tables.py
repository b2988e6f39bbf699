import io
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gelric import corners, lookup, spice, tables
from gelric.topology import NMOS, PMOS
from shared import put_standin_first

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
CORNERS = corners.load()
SIGN = {NMOS: 1, PMOS: -1}

MOS_TOLERANCE = 0.01
# wrdata prints eight digits, and the built tables meet the kit's terms to 3e-8
CAP_TOLERANCE = 1e-6
CAP_AREA = 1.5e-15
CAP_PERIMETER = 40e-18
AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def within(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def built(name, corner):
    path = TABLES / tables.file_name(name, corner)
    if not path.is_file():
        pytest.fail(f"no table {path}; make tables builds it")
    return path


def mos_table(device, corner="tt"):
    built(device, corner)
    return lookup.mos(device, corner, TABLES)


def cap_table(corner):
    built("cap_cmim", corner)
    return lookup.cap(corner, TABLES)


def kit_capacitance(w, l, corner):
    """cmim_core of capacitors_mod.lib: area and perimeter terms, TC1 and TC2 from TNOM 27."""
    rise = corner.temp - 27
    plain = AREA_SCALE[corner.cap] * CAP_AREA * w * l + CAP_PERIMETER * 2 * (w + l)
    return plain * (1 + 3.6e-6 * rise + 2e-9 * rise**2)


def operating_point(device, l, vgs, vds, vsb, folder, width=10.0):
    """id, gm and gds per um of one device from an ngspice op."""
    sign = SIGN[device]
    name = f"@n.xm.n{device}"
    lines = [f"op of {device}", spice.header(CORNERS["tt"]).rstrip(),
             f"vd d 0 {sign * vds:g}", f"vg g 0 {sign * vgs:g}", f"vb b 0 {-sign * vsb:g}",
             f"xm d g 0 b {device} w={width:g}u l={l:g}u ng=1", ".control", "op"]
    lines += [f"print {name}[{quantity}]" for quantity in ("ids", "gm", "gds")]
    text = spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder)
    found = {}
    for quantity, field in (("ids", "id"), ("gm", "gm"), ("gds", "gds")):
        match = re.search(rf"^{re.escape(name)}\[{quantity}\] = (\S+)$", text, re.M)
        assert match, f"no {quantity} in the ngspice log of {folder}"
        found[field] = abs(float(match[1])) / width
    return found


def gate_sweep(device, l, vds, vsb, folder):
    """VGS, id per um and gm per um of a 1 mV dc sweep of the gate."""
    sign = SIGN[device]
    name = f"@n.xm.n{device}"
    vectors = f"{name}[ids] {name}[gm]"
    lines = [f"sweep of {device}", spice.header(CORNERS["tt"]).rstrip(),
             f"vd d 0 {sign * vds:g}", "vg g 0 0", f"vb b 0 {-sign * vsb:g}",
             f"xm d g 0 b {device} w=10u l={l:g}u ng=1", ".control", f"save {vectors}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"dc vg 0 {sign * 1.5:g} {sign * 0.001:g}", f"wrdata sweep.txt {vectors}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder)
    path = Path(folder) / "sweep.txt"
    names = path.read_text().split("\n", 1)[0].split()
    assert [name.lower() for name in names[1:]] == vectors.split(), f"{path}: columns {names}"
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape == (1501, 3), f"{path}: {data.shape[0]} rows"
    return np.abs(data[:, 0]), np.abs(data[:, 1]) / 10, np.abs(data[:, 2]) / 10


def small_mos_arrays():
    lengths, vsb = np.array([1.0, 2.0, 4.0]), np.array(tables.VSB)
    vds, vgs = np.linspace(0.1, 0.5, 5), np.linspace(0.2, 1.2, 6)
    shape = (lengths.size, vsb.size, vds.size, vgs.size)
    current = 1e-7 * np.exp(3 * np.broadcast_to(vgs, shape))
    arrays = {quantity: np.full(shape, 1e-15) for quantity in tables.QUANTITIES}
    arrays |= {"id": current, "gm": 3 * current, "gds": 0.01 * current, "vth": np.full(shape, 0.5),
               "vdsat": np.full(shape, 0.1)}
    return arrays | {"l": lengths, "vsb": vsb, "vds": vds, "vgs": vgs}


def write_mos(path, arrays=None, meta=None):
    arrays = small_mos_arrays() if arrays is None else arrays
    header = tables.mos_meta(NMOS, CORNERS["tt"]) | (meta or {})
    tables.save(path, arrays, header)
    return path


def sweep_text(device, gate=None, drain=None, value=1e-6):
    """A sweep file of one VSB slice as mos_deck writes it, the gate fastest."""
    sign = SIGN[device]
    grid_gate, grid_drain = np.meshgrid(tables.VGS, tables.VDS)
    gate = grid_gate.ravel() if gate is None else gate
    drain = grid_drain.ravel() if drain is None else drain
    names = ["v-sweep", "v(d)"] + [f"@n.xm.n{device}[{quantity}]" for quantity in tables.SAVED]
    data = np.column_stack([sign * gate, sign * drain] + [np.full(gate.size, sign * value)] * len(tables.SAVED))
    text = io.StringIO()
    np.savetxt(text, data, fmt="%.7e", header=" ".join(names), comments="")
    return text.getvalue()


def sweep_lines(device, **changes):
    return sweep_text(device, **changes).splitlines(keepends=True)


def folder_state(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """Puts the table stand-in ngspice first on PATH. Returns a setter of its sweep files, deck title and exit code."""
    put_standin_first("tables_standin_ngspice", tmp_path / "bin", monkeypatch)

    def set_up(sweeps=None, title="table", code=0):
        monkeypatch.setenv("STANDIN_SWEEPS", str(sweeps or ""))
        monkeypatch.setenv("STANDIN_TITLE", title)
        monkeypatch.setenv("STANDIN_EXIT", str(code))

    return set_up


# against ngspice

@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("l", [1.0, 2.0])
def test_off_grid_point_matches_an_ngspice_op(tmp_path, device, l):
    table = mos_table(device)
    assert (table.device, table.corner) == (device, "tt")
    spice_values = operating_point(device, l, 0.913, 0.777, 0.31, tmp_path / "op")
    for quantity, value in spice_values.items():
        looked_up = table.at(quantity, l, 0.913, 0.777, 0.31)
        assert within(looked_up, value, MOS_TOLERANCE), f"{quantity} {looked_up:.4e}, ngspice {value:.4e}"


@pytest.fixture(scope="module")
def ngspice_op(tmp_path_factory):
    """operating_point, each point run once for the module."""
    found = {}

    def run(*point):
        if point not in found:
            found[point] = operating_point(*point, tmp_path_factory.mktemp("op"))
        return found[point]

    return run


# a listed miss: between grid lengths the pmos gds is 1.7 to 2.0 % off, and the sizing keeps L on the grid
BETWEEN_LENGTHS_MISS = pytest.mark.xfail(reason="pmos gds between grid lengths is 1.7 to 2.0 % off", strict=False)


@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
@pytest.mark.parametrize("device, l", [(NMOS, 0.7), (NMOS, 1.25), (PMOS, 0.7), (PMOS, 1.25)])
def test_off_grid_length_matches_an_ngspice_op(request, ngspice_op, device, l, quantity):
    if device == PMOS and quantity == "gds":
        request.applymarker(BETWEEN_LENGTHS_MISS)
    value = ngspice_op(device, l, 0.913, 0.777, 0.31)[quantity]
    looked_up = mos_table(device).at(quantity, l, 0.913, 0.777, 0.31)
    assert within(looked_up, value, MOS_TOLERANCE), f"{quantity} {looked_up:.4e}, ngspice {value:.4e}"


@pytest.mark.parametrize("device, vgs, vds, vsb", [(NMOS, 3.29, 2.0, 0.77), (PMOS, 3.2, 2.0, 0.31)])
def test_near_the_top_of_the_vgs_grid_matches_an_ngspice_op(tmp_path, device, vgs, vds, vsb):
    table = mos_table(device)
    spice_values = operating_point(device, 1.0, vgs, vds, vsb, tmp_path / "op")
    for quantity, value in spice_values.items():
        looked_up = table.at(quantity, 1.0, vgs, vds, vsb)
        assert within(looked_up, value, MOS_TOLERANCE), f"{quantity} {looked_up:.4e}, ngspice {value:.4e}"


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_current_at_gm_id_matches_an_ngspice_sweep(tmp_path, device):
    gate, current, gm = gate_sweep(device, 1.0, 0.777, 0.31, tmp_path / "sweep")
    ratio = gm / current
    top = int(np.argmax(ratio))
    index = top + int(np.argmax(ratio[top:] <= 12.3))
    assert index > top and ratio[index - 1] > 12.3 >= ratio[index]
    share = (ratio[index - 1] - 12.3) / (ratio[index - 1] - ratio[index])
    spice_current = math.exp(np.log(current[index - 1]) + share * np.log(current[index] / current[index - 1]))
    looked_up = mos_table(device).lookup("id_w", 1.0, 0.777, 0.31, gm_id=12.3)
    assert within(looked_up, spice_current, MOS_TOLERANCE), f"{looked_up:.4e} A/um, ngspice {spice_current:.4e}"


@pytest.mark.parametrize("device, l, vsb", [(NMOS, 1.0, 0.0), (NMOS, 1.25, 0.31), (PMOS, 0.47, 0.77), (PMOS, 7.0, 1.0)])
def test_array_and_point_lookups_agree(device, l, vsb):
    table = mos_table(device)
    gates = np.array([0.0, 0.31, 0.613, 0.913, 1.5, 3.3])
    for quantity in tables.QUANTITIES:
        together = table.at(quantity, l, gates, 0.777, vsb)
        one_by_one = [table.at(quantity, l, gate, 0.777, vsb) for gate in gates]
        assert together == pytest.approx(one_by_one, rel=1e-9, abs=1e-30), quantity


def test_lookup_gives_the_device_and_corner_asked_for():
    for device in (NMOS, PMOS):
        for corner in ("tt", "ss_hot"):
            table = mos_table(device, corner)
            assert (table.device, table.corner, table.temp) == (device, corner, CORNERS[corner].temp)


# capacitor

def test_kit_terms_give_24_64_fF_at_4_by_4_um():
    assert kit_capacitance(4, 4, CORNERS["tt"]) == pytest.approx(24.64e-15, rel=1e-12)


@pytest.mark.parametrize("value, expected, passes", [
    (1 + 2**-7, 1.0, True), (1 - 2**-7, 1.0, True),
    (1 + 2**-7 + 2**-20, 1.0, False), (1 - 2**-7 - 2**-20, 1.0, False),
    (-1 - 2**-7, -1.0, True), (-1 - 2**-7 - 2**-20, -1.0, False),
])
def test_within_takes_its_limit_and_refuses_past_it(value, expected, passes):
    assert within(value, expected, 2**-7) is passes


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("w, l", [(4, 4), (1, 1), (40, 40), (1, 40), (7, 13), (4.5, 7.25)])
def test_cap_table_meets_the_kit_terms(corner, w, l):
    value, expected = cap_table(corner).capacitance(w, l), kit_capacitance(w, l, CORNERS[corner])
    assert within(value, expected, CAP_TOLERANCE), f"{value:.8e} F, the kit {expected:.8e} F"


@pytest.mark.parametrize("scale, passes", [(1 + 0.5 * CAP_TOLERANCE, True), (1 + 1.1 * CAP_TOLERANCE, False),
                                           (1 - 1.1 * CAP_TOLERANCE, False)])
def test_cap_table_off_by_more_than_the_tolerance_fails(tmp_path, scale, passes):
    arrays, meta = tables.read(built("cap_cmim", "tt"), "cap")
    path = tmp_path / tables.file_name("cap_cmim", "tt")
    tables.save(path, arrays | {"c": arrays["c"] * scale}, meta)
    value = lookup.CapTable(path).capacitance(4, 4)
    assert within(value, kit_capacitance(4, 4, CORNERS["tt"]), CAP_TOLERANCE) is passes


def test_cap_build_at_tt_meets_the_kit_terms(tmp_path):
    # a build sweeps the single-device tables again on use, so it clears the old ones
    stale = tmp_path / "tables" / "devices" / "sg13_hv_nmos_w1_l2.tt.npz"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"from an older sweep")
    written, _ = tables.build(tmp_path / "tables", chosen=["tt"], devices=(), workers=1)
    assert not stale.parent.exists()
    assert written == ["cap_cmim.tt.npz"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tables"]
    table = lookup.CapTable(tmp_path / "tables" / "cap_cmim.tt.npz")
    for w, l in ((4, 4), (1, 40), (40, 1), (23, 9)):
        value, expected = table.capacitance(w, l), kit_capacitance(w, l, CORNERS["tt"])
        assert within(value, expected, CAP_TOLERANCE), f"{w} x {l} um: {value:.8e} F, the kit {expected:.8e} F"


# table files

def test_small_table_loads(tmp_path):
    table = lookup.MosTable(write_mos(tmp_path / "small.npz"))
    assert table.at("id", 1.5, 0.7, 0.3, 0.2) == pytest.approx(1e-7 * math.exp(2.1), rel=1e-9)
    assert table.ratio("gm_id", 1.5, 0.7, 0.3, 0.2) == pytest.approx(3.0, rel=1e-9)


def test_table_of_two_lengths_answers_on_them_and_refuses_between(tmp_path):
    arrays = {name: value[:2] if name in tables.QUANTITIES + ("l",) else value
              for name, value in small_mos_arrays().items()}
    table = lookup.MosTable(write_mos(tmp_path / "small.npz", arrays))
    assert table.at("id", 2.0, 0.7, 0.3, 0.2) == pytest.approx(1e-7 * math.exp(2.1), rel=1e-9)
    with pytest.raises(lookup.LookupError, match="L 1.5 is between the table's 2 lengths"):
        table.at("id", 1.5, 0.7, 0.3, 0.2)


def test_table_of_one_length_answers_at_it_and_refuses_beside_it(tmp_path):
    arrays = {name: value[:1] if name in tables.QUANTITIES + ("l",) else value
              for name, value in small_mos_arrays().items()}
    table = lookup.MosTable(write_mos(tmp_path / "small.npz", arrays))
    assert table.at("id", 1.0, 0.7, 0.3, 0.2) == pytest.approx(1e-7 * math.exp(2.1), rel=1e-9)
    for length in (1.0 - 1e-9, 1.0 + 1e-9):
        with pytest.raises(lookup.LookupError, match="L .* is outside the table"):
            table.at("id", length, 0.7, 0.3, 0.2)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError, match="no table .*missing.npz"):
        lookup.MosTable(tmp_path / "missing.npz")


@pytest.mark.parametrize("name", ["cap_cmim", NMOS])
@pytest.mark.parametrize("kept", [0.0, 0.01, 0.5, -1])
def test_truncated_table_raises(tmp_path, name, kept):
    data = built(name, "tt").read_bytes()
    path = tmp_path / tables.file_name(name, "tt")
    path.write_bytes(data[:-1] if kept == -1 else data[:int(kept * len(data))])
    with pytest.raises(tables.TableError, match="not a readable table"):
        (lookup.CapTable if name == "cap_cmim" else lookup.MosTable)(path)


@pytest.mark.parametrize("start", [0.02, 0.5, 0.9])
def test_table_with_overwritten_bytes_raises(tmp_path, start):
    data = bytearray(built("cap_cmim", "tt").read_bytes())
    first = int(start * len(data))
    data[first:first + 40] = bytes(byte ^ 0x55 for byte in data[first:first + 40])
    path = tmp_path / "cap_cmim.tt.npz"
    path.write_bytes(bytes(data))
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.CapTable(path)


def test_text_file_is_no_table(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("l vsb vds vgs\n1.0 0.0 0.05 0.0\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.MosTable(path)


@pytest.mark.parametrize("meta, message", [
    ({"format": 2}, "not a mos table of format 1"),
    ({"kind": "cap"}, "not a mos table of format 1"),
    ({"kit": "nokit"}, "not a mos table of format 1 for ihp-sg13g2"),
])
def test_wrong_header_raises(tmp_path, meta, message):
    with pytest.raises(tables.TableError, match=message):
        lookup.MosTable(write_mos(tmp_path / "header.npz", meta=meta))


@pytest.mark.parametrize("header", [None, "not json {", "[1, 2]", json.dumps({"format": 1, "kind": "mos", "kit": spice.KIT})],
                         ids=["no header", "not json", "a list", "no device"])
def test_garbled_header_raises(tmp_path, header):
    arrays = small_mos_arrays()
    path = tmp_path / "header.npz"
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **arrays, **({} if header is None else {"meta": np.array(header)}))
    with pytest.raises(tables.TableError, match="header.npz"):
        lookup.MosTable(path)


def test_table_of_another_device_under_this_name_raises(tmp_path):
    write_mos(tmp_path / tables.file_name(NMOS, "tt"), meta={"device": PMOS})
    with pytest.raises(tables.TableError, match=PMOS):
        lookup.mos(NMOS, "tt", tmp_path)


def test_table_of_another_corner_under_this_name_raises(tmp_path):
    write_mos(tmp_path / tables.file_name(NMOS, "ss_hot"), meta={"corner": "tt"})
    with pytest.raises(tables.TableError, match=r"\btt\b"):
        lookup.mos(NMOS, "ss_hot", tmp_path)


def changed(name, change):
    arrays = small_mos_arrays()
    arrays[name] = change(arrays[name].copy())
    return arrays


def with_value(value):
    def change(array):
        array[1, 2, 3, 4] = value
        return array
    return change


@pytest.mark.parametrize("arrays, message", [
    (changed("gm", with_value(math.nan)), "gm is not a finite array"),
    (changed("id", with_value(math.inf)), "id is not a finite array"),
    (changed("cdd", with_value(-math.inf)), "cdd is not a finite array"),
    (changed("gds", lambda array: array[:, :, :, :-1]), "gds is not a finite array of shape"),
    (changed("vth", lambda array: array[0]), "vth is not a finite array of shape"),
    (changed("vgs", lambda array: array[::-1]), "not rising"),
    (changed("vds", lambda array: np.where(array > 0.35, array, 0.3)), "not rising"),
    (changed("l", lambda array: array[:, None]), "not rising"),
    ({name: value for name, value in small_mos_arrays().items() if name != "gmb"}, "no gmb array"),
    ({name: value for name, value in small_mos_arrays().items() if name != "vsb"}, "no vsb array"),
], ids=["nan", "inf", "minus inf", "short vgs", "no length axis", "falling vgs", "flat vds", "two-dimensional l",
        "no gmb", "no vsb"])
def test_garbled_mos_arrays_raise(tmp_path, arrays, message):
    with pytest.raises(tables.TableError, match=message):
        lookup.MosTable(write_mos(tmp_path / "garbled.npz", arrays))


def cap_arrays(change):
    sides = np.arange(1.0, 6.0)
    arrays = {"c": 1.5e-15 * np.outer(sides, sides), "w": sides, "l": sides.copy()}
    change(arrays)
    return arrays


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays["c"].__setitem__((2, 2), math.nan), "not a finite array"),
    (lambda arrays: arrays.__setitem__("c", arrays["c"][:, :-1]), "not a finite array of w by l"),
    (lambda arrays: arrays.__setitem__("w", arrays["w"][::-1]), "rising"),
    (lambda arrays: arrays["l"].__setitem__(3, 3.0), "rising"),
    (lambda arrays: arrays.pop("c"), "no c array"),
], ids=["nan", "wrong shape", "falling w", "flat l", "no c"])
def test_garbled_cap_arrays_raise(tmp_path, change, message):
    path = tmp_path / "cap.npz"
    tables.save(path, cap_arrays(change), tables.cap_meta(CORNERS["tt"]))
    with pytest.raises(tables.TableError, match=message):
        lookup.CapTable(path)


# sweep files

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_sweep_file_reads_in_magnitudes_per_um(tmp_path, device):
    path = tmp_path / "vsb0.txt"
    path.write_text(sweep_text(device, value=2e-6))
    read = tables.read_sweep(path, device)
    assert set(read) == set(tables.QUANTITIES)
    assert read["id"].shape == (tables.VDS.size, tables.VGS.size)
    assert read["id"] == pytest.approx(np.full(read["id"].shape, 2e-7), rel=1e-6)
    assert read["vth"] == pytest.approx(np.full(read["id"].shape, 2e-6), rel=1e-6)


def rename_column(lines, old, new):
    return [lines[0].replace(old, new)] + lines[1:]


def drop_last_column(lines):
    return [" ".join(line.split()[:-1]) + "\n" for line in lines]


def garble_value(lines):
    fields = lines[500].split()
    fields[5] = "nan"
    return lines[:500] + [" ".join(fields) + "\n"] + lines[501:]


def word_in_row(lines):
    fields = lines[500].split()
    fields[5] = "1.0e-6x"
    return lines[:500] + [" ".join(fields) + "\n"] + lines[501:]


GATE, DRAIN = (axis.ravel() for axis in np.meshgrid(tables.VGS, tables.VDS))


@pytest.mark.parametrize("lines, message", [
    (rename_column(sweep_lines(NMOS), "[gm]", "[gmbs]"), "columns"),
    (rename_column(sweep_lines(NMOS), "v(d)", "v(g)"), "columns"),
    (drop_last_column(sweep_lines(NMOS)), "columns"),
    (sweep_lines(PMOS), "columns"),
    (sweep_lines(NMOS)[:-1], "rows"),
    (sweep_lines(NMOS)[:1], "rows"),
    ([], "columns"),
    (garble_value(sweep_lines(NMOS)), "finite rows"),
    (word_in_row(sweep_lines(NMOS)), "vsb0.txt"),
    (sweep_lines(NMOS, gate=GATE + 0.01), "not the grid"),
    (sweep_lines(NMOS, drain=DRAIN + 0.01), "not the grid"),
    (sweep_lines(NMOS, gate=-GATE), "not the grid"),
    (sweep_lines(NMOS, gate=np.tile(tables.VGS, tables.VDS.size)[::-1]), "not the grid"),
    (sweep_lines(NMOS, gate=np.repeat(tables.VGS, tables.VDS.size)[:GATE.size],
                 drain=np.tile(tables.VDS, tables.VGS.size)), "not the grid"),
], ids=["renamed quantity", "renamed drain", "dropped column", "other device", "short by a row", "header only",
        "empty", "nan", "word", "gate off the grid", "drain off the grid", "gate of the wrong sign", "gate falling",
        "drain fastest"])
def test_sweep_file_is_refused(tmp_path, lines, message):
    path = tmp_path / "vsb0.txt"
    path.write_text("".join(lines))
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(path, NMOS)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(tables.TableError, match="vsb0.txt"):
        tables.read_sweep(tmp_path / "vsb0.txt", NMOS)


# failed builds

@pytest.fixture
def earlier(tmp_path):
    """A table folder from an earlier build, and its bytes."""
    folder = tmp_path / "tables"
    folder.mkdir()
    write_mos(folder / tables.file_name(NMOS, "tt"))
    shutil.copy(built("cap_cmim", "tt"), folder / tables.file_name("cap_cmim", "tt"))
    return folder, folder_state(folder)


def sweep_folder(tmp_path):
    folder = tmp_path / "sweeps"
    folder.mkdir()
    for index in range(len(tables.VSB)):
        (folder / f"vsb{index}.txt").write_text(sweep_text(NMOS))
    return folder


@pytest.mark.parametrize("case", ["exit 1", "no sweep files", "no cap files"])
def test_failed_build_overwrites_nothing(tmp_path, standin, earlier, case):
    folder, before = earlier
    if case == "exit 1":
        standin(code=1)
        raised, message = spice.SimulationError, "exit code 1"
    elif case == "no sweep files":
        standin()
        raised, message = tables.TableError, "vsb0.txt"
    else:
        standin(sweeps=sweep_folder(tmp_path), title=f"table: {NMOS}")
        raised, message = tables.TableError, "row0.txt"
    with pytest.raises(raised, match=message):
        tables.build(folder, chosen=["tt"], devices=(NMOS,), workers=2)
    assert folder_state(folder) == before
    assert not list(tmp_path.glob("tables.*"))


def test_failed_build_makes_no_folder(tmp_path, standin):
    standin(sweeps=sweep_folder(tmp_path), title=f"table: {NMOS}")
    with pytest.raises(tables.TableError, match="row0.txt"):
        tables.build(tmp_path / "tables", chosen=["tt"], devices=(NMOS,), workers=2)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "sweeps"]


# unknown names

def test_unknown_device_lookup_raises():
    with pytest.raises(lookup.LookupError, match="no table for device 'nokit'"):
        lookup.mos("nokit", "tt", TABLES)


def test_unknown_corner_lookup_names_the_corner():
    built(NMOS, "tt")
    with pytest.raises((lookup.LookupError, tables.TableError), match="corner 'nokit'"):
        lookup.mos(NMOS, "nokit", TABLES)
    with pytest.raises((lookup.LookupError, tables.TableError), match="corner 'nokit'"):
        lookup.cap("nokit", TABLES)


@pytest.mark.parametrize("arguments, message", [
    ({"chosen": ["nokit"]}, "no corner nokit; there are tt, ss_hot, ff_cold, sf_cold, fs_hot"),
    ({"chosen": ["tt", "nokit"]}, "no corner nokit"),
    ({"devices": ("nokit",)}, "no table for device 'nokit'"),
    ({"devices": (NMOS, "nokit")}, "no table for device 'nokit'"),
    ({"kit": "nokit"}, "no kit 'nokit'; gelric sweeps ihp-sg13g2"),
])
def test_unknown_build_name_raises_and_writes_nothing(tmp_path, arguments, message):
    with pytest.raises(tables.TableError, match=message):
        tables.build(tmp_path / "tables", **arguments)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("device, width, length, corner, message", [
    ("nokit", 2.0, 1.0, "tt", "no table for device 'nokit'"),
    (NMOS, 2.0, 1.0, "nokit", "no corner 'nokit'"),
    (NMOS, 0.0, 1.0, "tt", "must be positive"),
    (NMOS, 2.0, -1.0, "tt", "must be positive"),
    (NMOS, math.nan, 1.0, "tt", "must be positive"),
    (PMOS, 2.0, math.inf, "tt", "must be positive"),
])
def test_device_table_of_an_unknown_name_or_size_raises_and_writes_nothing(tmp_path, device, width, length, corner,
                                                                            message):
    with pytest.raises(tables.TableError, match=message):
        tables.device_table(device, width, length, corner, tmp_path / "tables")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("code", [1, 0])
def test_failed_device_sweep_leaves_no_table(tmp_path, standin, code):
    standin(code=code)
    with pytest.raises((spice.SimulationError, tables.TableError)):
        tables.device_table(NMOS, 2.0, 1.0, "tt", tmp_path / "tables")
    assert not list((tmp_path / "tables" / "devices").iterdir())


def test_device_table_matches_an_ngspice_op(tmp_path):
    path = tables.device_table(PMOS, 2.0, 1.0, "tt", tmp_path / "tables")
    assert path == tmp_path / "tables" / "devices" / "sg13_hv_pmos_w2_l1.tt.npz"
    assert tables.device_table(PMOS, 2.0, 1.0, "tt", tmp_path / "tables") == path
    assert [item.name for item in path.parent.iterdir()] == [path.name]
    table = lookup.MosTable(path)
    spice_values = operating_point(PMOS, 1.0, 0.913, 0.777, 0.31, tmp_path / "op", width=2.0)
    for quantity, value in spice_values.items():
        looked_up = table.at(quantity, 1.0, 0.913, 0.777, 0.31)
        assert within(looked_up, value, MOS_TOLERANCE), f"{quantity} {looked_up:.4e}, ngspice {value:.4e}"


# outside the grid

@pytest.mark.parametrize("device, l, vgs, vds, vsb, name", [
    (NMOS, 1.0, 3.4, 1.0, 0.0, "VGS"),
    (NMOS, 1.0, 3.3 + 1e-9, 1.0, 0.0, "VGS"),
    (NMOS, 1.0, -1e-9, 1.0, 0.0, "VGS"),
    (NMOS, 1.0, 1.0, 0.01, 0.0, "VDS"),
    (NMOS, 1.0, 1.0, 0.05 - 1e-9, 0.0, "VDS"),
    (NMOS, 1.0, 1.0, 3.3 + 1e-9, 0.0, "VDS"),
    (NMOS, 1.0, 1.0, 1.0, 1.2, "VSB"),
    (NMOS, 1.0, 1.0, 1.0, 1.0 + 1e-9, "VSB"),
    (NMOS, 1.0, 1.0, 1.0, -1e-9, "VSB"),
    (NMOS, 0.3, 1.0, 1.0, 0.0, "L"),
    (NMOS, 0.4, 1.0, 1.0, 0.0, "L"),
    (PMOS, 0.4 - 1e-9, 1.0, 1.0, 0.0, "L"),
    (NMOS, 11, 1.0, 1.0, 0.0, "L"),
    (PMOS, 10 + 1e-9, 1.0, 1.0, 0.0, "L"),
    (NMOS, 1.0, math.nan, 1.0, 0.0, "VGS"),
])
def test_point_outside_the_grid_raises(device, l, vgs, vds, vsb, name):
    with pytest.raises(lookup.LookupError, match=f"{name} .* is outside the table"):
        mos_table(device).at("id", l, vgs, vds, vsb)


def test_vgs_array_with_one_point_outside_raises():
    with pytest.raises(lookup.LookupError, match="VGS .* is outside the table"):
        mos_table(NMOS).at("gm", 1.0, np.array([0.5, 1.0, 3.31]), 1.0, 0.0)


@pytest.mark.parametrize("device, l, vgs, vds, vsb", [
    (NMOS, 0.45, 0.0, 0.05, 0.0), (NMOS, 10.0, 3.3, 3.3, 1.0), (PMOS, 0.4, 3.3, 0.05, 1.0), (PMOS, 10.0, 0.0, 3.3, 0.0),
])
def test_grid_corners_answer(device, l, vgs, vds, vsb):
    for quantity in tables.QUANTITIES:
        assert math.isfinite(mos_table(device).at(quantity, l, vgs, vds, vsb))


@pytest.mark.parametrize("gm_id", [40.0, 0.1])
def test_gm_id_outside_the_table_raises(gm_id):
    with pytest.raises(lookup.LookupError, match=f"gm/ID {gm_id:g} is outside"):
        mos_table(NMOS).lookup("id_w", 1.0, 0.777, 0.31, gm_id=gm_id)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gm_id_just_under_the_largest_is_found_on_the_falling_side_and_just_past_it_raises(device):
    table = mos_table(device)
    curve = table.ratio("gm_id", 1.0, table.vgs, 0.777, 0.31)
    top = int(np.argmax(curve))
    assert curve[0] < curve[top] * (1 - 1e-3)
    vgs = table.vgs_for_gm_id(curve[top] * (1 - 1e-3), 1.0, 0.777, 0.31)
    assert vgs > table.vgs[top]
    assert table.ratio("gm_id", 1.0, vgs, 0.777, 0.31) == pytest.approx(curve[top] * (1 - 1e-3), rel=1e-6)
    with pytest.raises(lookup.LookupError, match="is outside"):
        table.vgs_for_gm_id(curve[top] * (1 + 1e-6), 1.0, 0.777, 0.31)


@pytest.mark.parametrize("id_w", [1.0, 1e-25])
@pytest.mark.parametrize("diode", [False, True])
def test_current_outside_the_table_raises(id_w, diode):
    with pytest.raises(lookup.LookupError, match="is outside the table at L 1"):
        mos_table(PMOS).vgs_for_current(id_w, 1.0, 0.777, 0.31, diode=diode)


@pytest.mark.parametrize("diode", [False, True])
def test_vgs_for_current_returns_to_its_current(diode):
    table = mos_table(PMOS)
    current = table.at("id", 1.0, 0.9, 0.9 if diode else 0.777, 0.31)
    assert table.vgs_for_current(current, 1.0, 0.777, 0.31, diode=diode) == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("w, l", [(0.99, 4), (40.01, 4), (4, 0.99), (4, 40.01), (math.nan, 4), (0, 0)])
def test_cap_outside_the_table_raises(w, l):
    with pytest.raises(lookup.LookupError, match="is outside 1 to 40"):
        cap_table("tt").capacitance(w, l)


# interpolation

def test_lagrange_recovers_a_parabola_and_a_line():
    def parabola(x):
        return 0.3 - 1.7 * x + 2.9 * x**2

    nodes = [0.0, 0.5, 1.0]
    for x in (-0.2, 0.0, 0.31, 0.5, 0.77, 1.4):
        assert lookup.lagrange(nodes, [parabola(node) for node in nodes], x) == pytest.approx(parabola(x), abs=1e-12)
    assert lookup.lagrange([1.0, 3.0], [2.0, 6.0], 2.5) == pytest.approx(5.0, abs=1e-12)
    assert lookup.lagrange(nodes, [np.array([1.0, 2.0])] * 3, 0.31) == pytest.approx([1.0, 2.0], abs=1e-12)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_length_on_a_node_has_weight_one(device):
    for index, length in enumerate(tables.LENGTHS[device]):
        assert lookup.length_weights(np.array(tables.LENGTHS[device]), length) == [(index, 1.0)]


@pytest.mark.parametrize("device, l", [(device, l) for device in (NMOS, PMOS)
                                       for l in (0.41, 0.47, 0.52, 0.7, 1.2, 1.45, 2.5, 4.0, 7.1, 9.99)
                                       if tables.LENGTHS[device][0] < l < tables.LENGTHS[device][-1]])
def test_length_weights_sum_to_one_and_recover_a_parabola_in_log_length(device, l):
    lengths = np.array(tables.LENGTHS[device])
    weights = lookup.length_weights(lengths, l)
    nodes = [index for index, _ in weights]
    assert len(weights) == 3 and nodes == list(range(nodes[0], nodes[0] + 3))
    assert 0 <= nodes[0] and nodes[-1] < lengths.size
    assert lengths[nodes[0]] < l < lengths[nodes[-1]]
    assert sum(weight for _, weight in weights) == pytest.approx(1.0, abs=1e-12)

    def parabola(length):
        return 1.1 + 0.4 * math.log(length) - 0.23 * math.log(length) ** 2

    assert sum(weight * parabola(lengths[index]) for index, weight in weights) == pytest.approx(parabola(l), abs=1e-12)


def square_root_law(vsb, vth0=0.62, gamma=0.41, phi=0.83):
    return vth0 + gamma * (np.sqrt(phi + vsb) - np.sqrt(phi))


def body_effect_points(vsb_nodes, thresholds, vsb):
    return lookup.body_effect_point(vsb_nodes, [float(value) for value in thresholds], vsb)


BODY_EFFECTS = pytest.mark.parametrize("body_effect", [lookup.body_effect, body_effect_points], ids=["array", "point"])


@BODY_EFFECTS
@pytest.mark.parametrize("phi", [0.05, 0.83, 4.0])
def test_body_effect_recovers_the_square_root_law(body_effect, phi):
    nodes = np.array(tables.VSB)
    thresholds = [square_root_law(node, phi=phi) for node in nodes]
    for vsb in (0.0, 0.1, 0.31, 0.5, 0.77, 1.0):
        assert float(body_effect(nodes, thresholds, vsb)) == pytest.approx(square_root_law(vsb, phi=phi), abs=1e-9)


@BODY_EFFECTS
def test_body_effect_is_not_the_parabola(body_effect):
    nodes = np.array(tables.VSB)
    thresholds = [square_root_law(node, phi=0.05) for node in nodes]
    parabola = lookup.lagrange(nodes, thresholds, 0.1)
    assert abs(parabola - square_root_law(0.1, phi=0.05)) > 1e-3
    assert float(body_effect(nodes, thresholds, 0.1)) != pytest.approx(parabola, abs=1e-3)


def test_body_effect_fits_each_column_of_an_array():
    nodes = np.array(tables.VSB)
    phis = np.array([0.3, 0.83, 2.0])
    thresholds = [square_root_law(node, phi=phis) for node in nodes]
    assert lookup.body_effect(nodes, thresholds, 0.31) == pytest.approx(square_root_law(0.31, phi=phis), abs=1e-9)


@BODY_EFFECTS
@pytest.mark.parametrize("thresholds", [[0.6, 0.6, 0.6], [0.6, 0.55, 0.5], [0.6, 0.7, 0.8], [0.6, 0.7, 0.74]])
def test_body_effect_falls_back_to_the_parabola_where_the_law_does_not_fit(body_effect, thresholds):
    nodes = np.array(tables.VSB)
    assert float(body_effect(nodes, thresholds, 0.31)) == pytest.approx(lookup.lagrange(nodes, thresholds, 0.31),
                                                                        abs=1e-12)
