import math
import re
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gelric import check, corners, lookup, run, sizes, sizing, spice, tables
from gelric.topology import NMOS, OTA_DEVICES, PMOS
from shared import literal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
TARGETS = ROOT / "design" / "lpf.toml"
ENTRIES = tomllib.loads((CASES / "sizing_targets_entries.toml").read_text())
POINTS = ("baseline", "low_power", "fast")
# design review R1: the shortest-cascode prediction against ngspice
SHORTEST_AGREEMENT_DB = 0.5


@pytest.fixture(scope="module", autouse=True)
def in_root():
    # the benches, the targets and the tables are named from the repository root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield


def toml_lines(table, prefix=""):
    """A table as toml text, its plain entries before its sub-tables."""
    lines = [f"[{prefix}]"] if prefix else []
    lines += [f"{key} = {literal(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += toml_lines(value, f"{prefix}.{key}" if prefix else key)
    return lines


def changed(row, folder):
    """design/lpf.toml with the row's entry changed, written as a targets file."""
    table = tomllib.loads(TARGETS.read_text())
    if "path" in row:
        *parents, last = row["path"].split(".")
        entry = table
        for name in parents:
            entry = entry.setdefault(name, {})
        if "value" in row:
            entry[last] = row["value"]
        else:
            del entry[last]
    path = folder / "lpf.toml"
    path.write_text("\n".join(toml_lines(table)) + "\n")
    return path


def label(row):
    return f"{row.get('point', 'baseline')}:{row.get('path', '')}={literal(row.get('value', ''))}"


def test_real_targets_load_at_each_point():
    table = tomllib.loads(TARGETS.read_text())
    plain = {key: value for section in sizing.SECTIONS for key, value in table[section].items()}
    for name in POINTS:
        targets = sizing.load_targets(TARGETS, name)
        assert targets.point == name
        assert targets.values == plain | table["point"][name]
        assert targets.roles == table["role"] and targets.fixed == table["fixed"]
    assert sizing.load_targets(TARGETS, "low_power").tau_ns == 30.0
    assert sizing.load_targets(TARGETS, "fast").slew_v_per_us == 17.5


def test_unchanged_copy_loads(tmp_path):
    for name in POINTS:
        assert sizing.load_targets(changed({}, tmp_path), name).values == sizing.load_targets(TARGETS, name).values


@pytest.mark.parametrize("row", ENTRIES["refused"], ids=label)
def test_entry_is_refused(tmp_path, row):
    path = changed(row, tmp_path)
    with pytest.raises(sizing.SizingError, match=f"^{re.escape(str(path))}: {re.escape(row['message'])}$"):
        sizing.load_targets(path, row.get("point", "baseline"))


@pytest.mark.parametrize("row", ENTRIES["accepted"], ids=label)
def test_entry_just_inside_loads(tmp_path, row):
    targets = sizing.load_targets(changed(row, tmp_path), row.get("point", "baseline"))
    assert getattr(targets, row["path"].split(".")[-1]) == row["value"]


@pytest.mark.parametrize("row", ENTRIES["garbled"], ids=label)
def test_garbled_structure_is_refused(tmp_path, row):
    path = changed(row, tmp_path)
    with pytest.raises(sizing.SizingError) as refused:
        sizing.load_targets(path)
    assert str(path) in str(refused.value) and row["names"] in str(refused.value)


@pytest.mark.parametrize("name", ["sizing_targets_garbled.toml", "sizing_targets_not_text.toml", "sizing_none.toml"])
def test_garbled_or_missing_file_is_refused(name):
    path = CASES / name
    assert path.exists() == (name != "sizing_none.toml")
    with pytest.raises(sizing.SizingError, match=f"^{re.escape(str(path))}: "):
        sizing.load_targets(path)


# check.compare on made-up figures

SIMULATED = {"gain_mid_db": 78.5, "gbw_mhz": 17.0, "idd_ua": 70.0}


def predicted_at(figure, ratio):
    """The simulated figures with one of them off by a ratio in V/V, which is a shift in dB for a dB figure."""
    value = SIMULATED[figure]
    return SIMULATED | {figure: value + 20 * math.log10(ratio) if figure.endswith("_db") else value * ratio}


@pytest.mark.parametrize("ratio, within", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
@pytest.mark.parametrize("figure", check.COMPARED)
def test_compare_holds_five_percent_in_volts_per_volt(figure, ratio, within):
    rows = check.compare(predicted_at(figure, ratio), SIMULATED)
    assert [row[0] for row in rows] == list(check.COMPARED)
    found = {row[0]: row for row in rows}
    assert found[figure][3] == pytest.approx(ratio - 1, abs=1e-9)
    assert found[figure][4] is within
    assert all(row[4] and row[3] == 0 for name, row in found.items() if name != figure)


@pytest.mark.parametrize("shift, within", [(0.4237, True), (0.4239, False), (-0.4454, True), (-0.4456, False)])
def test_gain_limit_in_db(shift, within):
    # 5 % in V/V is +0.4238 dB above and -0.4455 dB below
    rows = check.compare({"gain_mid_db": 78.5 + shift}, {"gain_mid_db": 78.5}, ("gain_mid_db",))
    assert rows[0][4] is within


@pytest.mark.parametrize("predicted, within", [(125.0, True), (75.0, True), (125.5, False), (74.5, False)])
def test_compare_takes_its_limit(predicted, within):
    # a limit of 25 % is exact in binary, where 5 % is not
    rows = check.compare({"gbw_mhz": predicted}, {"gbw_mhz": 100.0}, ("gbw_mhz",), tolerance=0.25)
    assert rows[0][4] is within


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, True, False, "17.0"],
                         ids=["missing", "nan", "inf", "minus_inf", "true", "false", "text"])
@pytest.mark.parametrize("source", ["predicted", "simulated"])
@pytest.mark.parametrize("figure", check.COMPARED)
def test_compare_refuses_an_unreadable_figure(figure, source, value):
    tables_of = {"predicted": dict(SIMULATED), "simulated": dict(SIMULATED)}
    if value is None:
        del tables_of[source][figure]
    else:
        tables_of[source][figure] = value
    with pytest.raises(check.CheckError, match=f"^no {source} {figure}$"):
        check.compare(tables_of["predicted"], tables_of["simulated"])


@pytest.mark.parametrize("value", [0.0, -17.0])
@pytest.mark.parametrize("figure", ["gbw_mhz", "idd_ua"])
def test_compare_refuses_a_non_positive_simulated_figure(figure, value):
    with pytest.raises(check.CheckError, match=f"^the simulated {figure} is {value:g}, not a positive figure$"):
        check.compare(SIMULATED, SIMULATED | {figure: value})


def test_misses_lists_exactly_the_rows_outside():
    predicted = {"gain_mid_db": 78.5 + 20 * math.log10(0.94), "gbw_mhz": 17.0 * 1.04, "idd_ua": 70.0 * 1.06}
    rows = check.compare(predicted, SIMULATED)
    assert [row[4] for row in rows] == [False, True, False]
    assert check.misses(rows) == [
        f"gain_mid_db: predicted {predicted['gain_mid_db']:.4g}, simulated 78.5, -6.00 %",
        "idd_ua: predicted 74.2, simulated 70, +6.00 %",
    ]
    assert check.misses(check.compare(SIMULATED, SIMULATED)) == []
    marked = [line.endswith("off") for line in check.table(rows).splitlines()[1:]]
    assert marked == [True, False, True]


# sizing rules

@pytest.mark.parametrize("width, widest, multiple, count", [
    (35.0, 10.0, 4, 4), (40.0, 10.0, 4, 4), (40.1, 10.0, 4, 8), (5.0, 10.0, 4, 4), (0.1, 10.0, 1, 1),
    (20.0, 10.0, 2, 2), (21.0, 10.0, 2, 4), (30.0, 10.0, 1, 3), (30.1, 10.0, 1, 4), (17.0, 10.0, 2, 2),
])
def test_fingers(width, widest, multiple, count):
    assert sizing.fingers(width, widest, multiple) == count


@pytest.mark.parametrize("width, count, total", [
    (10.004, 2, 10.0), (10.016, 2, 10.02), (36.0, 4, 36.0), (1.0, 3, 0.99), (0.001, 1, 0.01), (2.345, 1, 2.35),
    (13.333, 4, 13.32),
])
def test_rounded(width, count, total):
    assert sizing.rounded(width, count) == total
    finger = sizing.rounded(width, count) / count
    assert abs(100 * finger - round(100 * finger)) < 1e-6


# predictions on made-up devices

def devices(scale=1.0):
    """Small-signal values of one half, different for each device, with the output conductances scaled."""
    def device(gm, gds, gmb, gdb, cdd, css):
        return {"id": 5e-6, "gm": gm, "gds": gds, "gmb": gmb, "gdb": gdb, "cgg": 1e-13, "cdd": cdd, "css": css}

    # the sizing counts no bulk conductance at the source's drain, which stands a few hundred mV from vdd
    return {"M1": device(60e-6, 2e-7, 9e-6, 4e-9, 30e-15, 90e-15),
            "M3": device(70e-6, 2.4e-6, 0.0, 8e-9, 40e-15, 20e-15),
            "M5": device(80e-6, 2e-6 * scale, 15e-6, 3e-8 * scale, 12e-15, 25e-15),
            "M7": device(50e-6, 3.2e-7, 0.0, 0.0, 35e-15, 15e-15),
            "M9": device(90e-6, 3.3e-7 * scale, 12e-6, 5e-8 * scale, 14e-15, 28e-15)}


def nodal_transimpedance(half, frequency, load):
    """The output of a unit current into the folding node, from a stamp of each device between its nodes."""
    fold, out, p = 0, 1, 2
    # drain, source; gates and bulks are at signal ground
    nodes = {"M1": (fold, None), "M3": (fold, None), "M5": (out, fold), "M7": (p, None), "M9": (out, p)}
    s = 2j * math.pi * frequency
    admittance = [[0j] * 3 for _ in range(3)]

    def add(row, column, value):
        if row is not None and column is not None:
            admittance[row][column] += value

    for name, (drain, source) in nodes.items():
        device = half[name]
        # drain to source: gds (vd - vs) - (gm + gmb) vs
        for row, sign in ((drain, 1), (source, -1)):
            add(row, drain, sign * device["gds"])
            add(row, source, -sign * (device["gm"] + device["gmb"] + device["gds"]))
        add(drain, drain, device["gdb"] + s * device["cdd"])
        add(source, source, s * device["css"])
    admittance[out][out] += s * load
    return complex(np.linalg.solve(np.array(admittance), [1, 0, 0])[out])


@pytest.mark.parametrize("frequency, load", [(0.0, 0.0), (1e5, 2e-12), (3e7, 1e-12)])
def test_transimpedance_meets_a_nodal_solution(frequency, load):
    half = devices()
    assert sizing.transimpedance(half, frequency, load) == pytest.approx(nodal_transimpedance(half, frequency, load),
                                                                          rel=1e-9)


def test_drain_bulk_conductance_lowers_the_transimpedance():
    half = devices()
    dry = {name: device | {"gdb": 0.0} for name, device in half.items()}
    assert abs(sizing.transimpedance(half)) < 0.99 * abs(sizing.transimpedance(dry))


@pytest.mark.parametrize("scales", [(1.0, 1.6), (1.6, 1.0)], ids=["b_lower", "a_lower"])
def test_differential_gain_holds_the_output_common_mode(scales):
    # the common-mode loop adds one current to both folds that holds the output common mode,
    # which leaves (gm_a + gm_b) za zb / (za + zb)
    halves = {side: {"devices": devices(scale)} for side, scale in zip("ab", scales)}
    halves["b"]["devices"]["M1"] = halves["b"]["devices"]["M1"] | {"gm": 66e-6}
    z = {side: sizing.transimpedance(half["devices"]).real for side, half in halves.items()}
    gm = 60e-6 + 66e-6
    expected = gm * z["a"] * z["b"] / (z["a"] + z["b"])
    assert abs(z["a"] / z["b"] - 1) > 0.2
    assert sizing.differential_gain(halves) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gains, least", [
    ((3000, 4000, 5000, 6000, 7000), 3000), ((7000, 6000, 5000, 4000, 3000), 3000), ((6000, 5500, 5000, 4500, 6500), 4500),
], ids=["low_end", "high_end", "inside"])
def test_predict_takes_the_least_gain_over_the_swing(monkeypatch, gains, least):
    by_level = dict(zip(sizing.levels(sizing.load_targets(TARGETS)), gains))

    def operating_point(circuit, vcmi, vcm, ibias, level, bias):
        halves = {side: {"i_source": 10e-6, "level": level} for side in "ab"}
        return {"i_tail_ua": 20.0, "i_bias_ua": 6.0}, halves

    monkeypatch.setattr(sizing, "Circuit", lambda *arguments: None)
    monkeypatch.setattr(sizing, "bias_point", lambda circuit, ibias: {})
    monkeypatch.setattr(sizing, "operating_point", operating_point)
    monkeypatch.setattr(sizing, "differential_gain", lambda halves: by_level[halves["a"]["level"]])
    monkeypatch.setattr(sizing, "loop", lambda halves, network: {"ugf_mhz": 12.0, "gbw_mhz": 17.0, "pm_deg": 70.0})
    targets = sizing.load_targets(TARGETS)
    figures, _ = sizing.predict({}, "tt", 3.3, targets, network={"cload": 0.5e-12})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(least), abs=1e-12)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(5000), abs=1e-12)
    assert figures["idd_ua"] == pytest.approx(20.0 + 2 * 10.0 + 6.0 + targets.ibias_ua)
    assert list(figures) == list(sizing.FIGURES)


def require_tables():
    missing = [path for name in corners.load() for device in (NMOS, PMOS)
               if not (path := TABLES / tables.file_name(device, name)).is_file()]
    if missing:
        pytest.fail(f"no tables {', '.join(map(str, missing))}; make tables builds them")


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """check.point of a sizing point, run once for the module: rows, the sizing's result and the simulated figures."""
    done = {}

    def at(name):
        if name not in done:
            require_tables()
            done[name] = check.point(name, tmp_path_factory.mktemp(name), "tt", TARGETS, TABLES)
        return done[name]

    return at


def on_grid(width):
    return abs(100 * width - round(100 * width)) < 1e-6


@pytest.mark.parametrize("name", POINTS)
def test_sizes_hold_the_layout_rules(checked, name):
    sizes = checked(name)[1]["sizes"]
    assert list(sizes) == [device.name for device in OTA_DEVICES]
    m7a, m7b, m0 = sizes["M7a"], sizes["M7b"], sizes["M0"]
    assert m7a == m7b and m7a["ng"] % 4 == 0, f"M7a {m7a}, M7b {m7b}"
    assert m0["ng"] == 2 * m7a["ng"] and m0["l"] == m7a["l"], f"M0 {m0}, M7a {m7a}"
    assert m0["w"] / m0["ng"] == pytest.approx(m7a["w"] / m7a["ng"], abs=1e-9), f"M0 {m0}, M7a {m7a}"
    for first, second in (("M3a", "M3b"), ("M1a", "M1b")):
        assert sizes[first] == sizes[second] and sizes[first]["ng"] % 2 == 0, f"{sizes[first]}, {sizes[second]}"
    off = {device: size for device, size in sizes.items()
           if not (size["ng"] == int(size["ng"]) >= 1 and on_grid(size["w"] / size["ng"]))}
    assert not off, f"fingers off the 10 nm grid or no whole count: {off}"


@pytest.mark.parametrize("name", POINTS)
def test_prediction_meets_ngspice(checked, name):
    # a sizing that cannot finish gives no prediction, which is a miss of this check too
    try:
        rows = checked(name)[0]
    except (sizing.SizingError, lookup.LookupError, tables.TableError) as error:
        pytest.fail(f"sizing prediction off at point {name}: no prediction, the sizing failed: {error}")
    print(f"point {name} at tt\n{check.table(rows)}")
    assert not check.misses(rows), (f"sizing prediction off at point {name}: {'; '.join(check.misses(rows))}\n"
                                    f"{check.table(rows)}")


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The committed sizes predicted from the tables at tt, and the same from ngspice on the netlist of make netlist."""
    require_tables()
    netlist = ROOT / "build" / "lpf_ota.spice"
    assert netlist.is_file(), f"no {netlist}; make netlist builds it"
    targets = sizing.load_targets(TARGETS)
    design = sizes.load(ROOT / "design" / "lpf_ota.sizes.toml")["device"]
    try:
        predicted = sizing.predict(design, "tt", targets.vdd, targets, TABLES)[0]
    except (sizing.SizingError, lookup.LookupError, tables.TableError) as error:
        pytest.fail(f"sizing prediction off for the committed sizes: no prediction: {error}")
    return predicted, check.simulate(netlist.read_text(), corners.load()["tt"], tmp_path_factory.mktemp("committed"))


# 5 % is the bar of the check; the tables of the narrow devices' own size bring it under 1.5 %
@pytest.mark.parametrize("tolerance", [check.TOLERANCE, 0.015])
def test_committed_prediction_meets_ngspice(committed, tolerance):
    rows = check.compare(*committed, tolerance=tolerance)
    print(f"committed sizes at tt\n{check.table(rows)}")
    assert not check.misses(rows), (f"sizing prediction off for the committed sizes by more than {100 * tolerance:g} %: "
                                    f"{'; '.join(check.misses(rows))}\n{check.table(rows)}")


def sizes_text(sizes):
    lines = ['cell = "lpf_ota"']
    for name, size in sizes.items():
        lines += [f"[device.{name}]", f"w = {size['w']:.2f}", f"l = {size['l']:g}", f"ng = {size['ng']}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def shortest_netlist(checked, tmp_path_factory):
    sizes = sizing.shortest_cascodes(checked("baseline")[1]["sizes"])
    assert {name: sizes[name]["l"] for name in ("M5a", "M5b", "M9a", "M9b")} == {
        "M5a": 0.45, "M5b": 0.45, "M9a": 0.40, "M9b": 0.40}
    folder = tmp_path_factory.mktemp("shortest")
    path = folder / "lpf_ota.sizes.toml"
    path.write_text(sizes_text(sizes))
    return check.netlist(path, folder).read_text()


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_shortest_cascode_gain_meets_ngspice(checked, shortest_netlist, tmp_path, corner):
    predicted = checked("baseline")[1]["shortest"][corner]["gain_db"]
    simulated = run.one("ota_ac", shortest_netlist, corners.load()[corner], tmp_path)["gain_db"]
    print(f"shortest cascodes at {corner}: predicted {predicted:.2f} dB, simulated {simulated:.2f} dB")
    assert abs(predicted - simulated) <= SHORTEST_AGREEMENT_DB, (
        f"shortest-cascode gain off at {corner}: predicted {predicted:.2f} dB, simulated {simulated:.2f} dB")


ROWS = {"tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot", "ss_hot_low_supply", "fs_hot_low_supply"}


def test_predictions_cover_every_corner_and_the_low_supply(checked):
    result = checked("baseline")[1]
    assert set(result["predictions"]) == ROWS and set(result["shortest"]) == ROWS
    committed = tomllib.loads((ROOT / "design" / "lpf_ota.sizes.toml").read_text())
    assert set(committed["prediction"]) == ROWS and set(committed["shortest_cascodes"]) == ROWS


def test_cascodes_are_the_shortest_that_hold_the_target(checked):
    result = checked("baseline")[1]
    targets = sizing.load_targets(TARGETS)
    wanted = targets.least_db + targets.guard_db
    assert min(row["gain_db"] for row in result["predictions"].values()) >= wanted
    candidates = sizing.cascode_candidates()
    chosen = candidates.index(tuple(result["cascode_lengths"]))
    assert chosen > 0, "the shortest candidate holds the target, so the search is not shown to step"
    shorter = sizing.sized(targets, candidates[chosen - 1], TABLES)[0]
    least = min(row["gain_db"] for row in sizing.predictions(shorter, targets, TABLES).values())
    assert least < wanted, f"cascodes of {candidates[chosen - 1]} already give {least:.2f} dB"


def fake_search(monkeypatch, gains, supply=70.0):
    """size() over made-up candidates whose least gains over the swing are the given ones."""
    candidates = [(0.45 + index, 0.4 + index) for index in range(len(gains))]
    monkeypatch.setattr(sizing, "cascode_candidates", lambda: candidates)
    monkeypatch.setattr(sizing, "sized", lambda targets, lengths, folder: ({"M5a": {"l": lengths[0]}}, {}, {}))
    monkeypatch.setattr(sizing, "shortest_cascodes", lambda sizes: sizes)

    def predictions(sizes, targets, folder):
        gain = gains[[nmos for nmos, _ in candidates].index(sizes["M5a"]["l"])]
        return {"tt": {"gain_db": gain + 1, "idd_ua": supply}, "ss_hot": {"gain_db": gain, "idd_ua": supply}}

    monkeypatch.setattr(sizing, "predictions", predictions)
    return candidates


@pytest.mark.parametrize("gains, chosen", [([70.0, 73.9, 74.0, 77.0], 2), ([74.1, 70.0], 0), ([71.0, 73.99, 76.0], 2)])
def test_search_takes_the_first_length_over_the_target_and_guard(monkeypatch, gains, chosen):
    candidates = fake_search(monkeypatch, gains)
    targets = sizing.load_targets(TARGETS)
    assert (targets.least_db, targets.guard_db) == (72, 2)
    assert sizing.size(targets)["cascode_lengths"] == candidates[chosen]


def test_search_that_never_reaches_the_target_names_the_best(monkeypatch):
    fake_search(monkeypatch, [70.0, 73.5, 72.0])
    with pytest.raises(sizing.SizingError, match=r"no cascode length reaches 74 dB .* the best is 73.50 dB at 1.45"):
        sizing.size(sizing.load_targets(TARGETS))


@pytest.mark.parametrize("supply, refused", [(80.0, False), (80.01, True)])
def test_search_refuses_a_supply_over_the_budget(monkeypatch, supply, refused):
    fake_search(monkeypatch, [75.0], supply)
    if refused:
        with pytest.raises(sizing.SizingError, match="passes the budget of 80 uA at tt"):
            sizing.size(sizing.load_targets(TARGETS))
    else:
        sizing.size(sizing.load_targets(TARGETS))


def test_predict_follows_the_swing_of_the_targets(monkeypatch):
    asked = []

    def operating_point(circuit, vcmi, vcm, ibias, level, bias):
        asked.append(level)
        return {"i_tail_ua": 20.0, "i_bias_ua": 6.0}, {side: {"i_source": 10e-6} for side in "ab"}

    monkeypatch.setattr(sizing, "Circuit", lambda *arguments: None)
    monkeypatch.setattr(sizing, "bias_point", lambda circuit, ibias: {})
    monkeypatch.setattr(sizing, "operating_point", operating_point)
    monkeypatch.setattr(sizing, "differential_gain", lambda halves: 5000.0)
    monkeypatch.setattr(sizing, "loop", lambda halves, network: {"ugf_mhz": 12.0, "gbw_mhz": 17.0, "pm_deg": 70.0})
    targets = sizing.load_targets(TARGETS)
    wide = sizing.Targets({**targets.values, "swing": 1.1}, targets.roles, targets.fixed, targets.point)
    sizing.predict({}, "tt", 3.3, wide, network={"cload": 0.5e-12})
    assert asked == [-2.2, -1.1, 0.0, 1.1, 2.2]


# the replica and the bias mirrors

@pytest.mark.parametrize("name", POINTS)
def test_mirrors_share_their_size_and_the_replica_meets_its_sigma(checked, name):
    result = checked(name)[1]
    found, notes = result["sizes"], result["notes"]
    targets = sizing.load_targets(TARGETS, name)
    for group in (("MB1", "MB2", "MB3"), ("MP2", "MP4", "MP5")):
        assert {found[device]["ng"] for device in group} == {int(targets.mirror)}, group
        assert len({(found[device]["w"], found[device]["l"]) for device in group}) == 1, group
    replica = found["MN5"]
    sigma = 1e3 * sizing.pelgrom(NMOS) / math.sqrt(replica["w"] * replica["l"])
    assert notes["MN5"]["sigma_mv"] == pytest.approx(sigma)
    assert sigma <= targets.roles["replica"]["sigma_mv"]


def test_kit_coefficients():
    assert sizing.pelgrom(NMOS) == pytest.approx(0.007)
    assert sizing.pelgrom(PMOS) == pytest.approx(0.0045)


@pytest.mark.parametrize("text, words", [
    (".param sg13g2_hv_pmos_delvto_mm = 0.0045\n", "0 values of sg13g2_hv_nmos_delvto_mm"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_delvto_mm = 0.008\n", "2 values of"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007x\n", "not a number"),
    (".param sg13g2_hv_nmos_delvto_mm = -0.007\n", "must be a positive number"),
    (".param sg13g2_hv_nmos_delvto_mm = 0\n", "must be a positive number"),
    ("* .param sg13g2_hv_nmos_delvto_mm = 0.007\n", "0 values of"),
])
def test_garbled_kit_coefficient_fails(tmp_path, text, words):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=words):
        sizing.pelgrom(NMOS, path)


def test_missing_kit_coefficient_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="mismatch.lib"):
        sizing.pelgrom(NMOS, tmp_path / "mismatch.lib")


def test_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="no kit"):
        sizing.pelgrom(NMOS)


def square_law(lengths):
    """area_at of a replica whose width grows with its length, 0.8 um of width for each um of length"""
    def area_at(length):
        lengths.append(length)
        return 0.8 * length * length
    return area_at


@pytest.mark.parametrize("least, length, area", [
    (3.2, 2.0, 3.2), (12.25, 4.0, 12.8), (12.8, 4.0, 12.8), (12.8 + 1e-9, 4.5, 16.2), (79.9, 10.0, 80.0),
])
def test_replica_takes_the_first_length_that_reaches_the_area(least, length, area):
    asked = []
    assert sizing.replica_lengths(2.0, least, 10.0, square_law(asked)) == pytest.approx((length, area))
    assert asked[-1] == length and len(asked) <= 3


def test_replica_past_the_longest_length_fails():
    asked = []
    with pytest.raises(sizing.SizingError, match="80.00 um2 at 10 um, under the 80.01 um2"):
        sizing.replica_lengths(2.0, 80.01, 10.0, square_law(asked))
    assert asked[-1] == 10.0


def test_replica_sigma_meets_the_kit_mismatch():
    """The replica's gate voltage over 40 fixed seeds of the kit's mismatch models, against sigma_mv."""
    committed = sizes.load(ROOT / "design" / "lpf_ota.sizes.toml")["device"]["MN5"]
    notes = tomllib.loads((ROOT / "design" / "lpf_ota.sizes.toml").read_text())["device"]["MN5"]
    deck = "\n".join(["replica", f"xmn5 g g 0 0 sg13_hv_nmos w={committed['w']:g}u l={committed['l']:g}u ng=1 m=1",
                      f"ib 0 g {notes['id_ua']:g}u", ".control", "op", "let vg = v(g)", "print vg", ".endc", ""])
    corner = corners.load()["tt"]
    samples = []
    with tempfile.TemporaryDirectory() as folder:
        for seed in range(1, 41):
            found = spice.values(spice.bench_text(deck, "", corner, Path(folder) / str(seed), seed=seed))
            samples.append(found["vg"])
    spread = 1e3 * float(np.std(samples, ddof=1))
    assert 0.7 * notes["sigma_mv"] < spread < 1.3 * notes["sigma_mv"]
