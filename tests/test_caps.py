import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gelric import caps, corners, lookup, sizes, spice, tables
from gelric.topology import LPF_CAPACITORS, LPF_DEVICES, NMOS, lpf_group
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
TARGETS = ROOT / "design" / "lpf.toml"
OTA_SIZES = ROOT / "design" / "lpf_ota.sizes.toml"
ENTRIES = tomllib.loads((CASES / "caps_filter_entries.toml").read_text())
WRITTEN_TABLES = tomllib.loads((CASES / "caps_tables.toml").read_text())
# an OTA so good that 1/A is lost beside 1 in a double
IDEAL_DB = 400.0


def require_tables():
    missing = [path for name in corners.load() if not (path := TABLES / tables.file_name("cap_cmim", name)).is_file()]
    if missing:
        pytest.fail(f"no tables {', '.join(map(str, missing))}; make tables builds them")


@pytest.fixture(scope="module")
def values():
    return caps.load_targets(TARGETS)


@pytest.fixture(scope="module")
def at_tt(values):
    require_tables()
    return caps.units(values, "tt", TABLES)


def charge_balance(c1, c2, c3, off, ota_gain, step=0.1, periods=3000):
    """Both halves of the filter period by period, with the charge on every plate that meets a summing node, for a
    differential input step. The OTA holds its outputs about vcm and drives outp - outn = A (xp - xn). Returns the
    signed gain and the pole read from the record."""
    vcm, vcmi = 1.65, 1.2
    inputs = {"p": vcm + step / 2, "n": vcm - step / 2}
    reference = vcm
    node = {"p": vcmi, "n": vcmi}
    out = {"p": vcm, "n": vcm}
    # the vinp half's summing node xp is fed back from outn
    feedback = {"p": "n", "n": "p"}
    held = {side: c1 * (node[side] - out[feedback[side]]) for side in "pn"}
    record = []
    for _ in range(periods):
        # p1: C2 between vcmi and the input, the off units and C3 between vcmi and vcm, C1 alone on the summing node
        moved = {side: held[side] + c2 * (vcmi - inputs[side]) + off * (vcmi - vcm) + c3 * (vcmi - vcm)
                 for side in "pn"}

        # p2: every top plate on the summing node, C2's bottom plate at the reference, the off units' at vcm,
        # C1 and C3 to the output
        total = c1 + c2 + off + c3
        swing = (c1 + c3) * ota_gain / 2
        matrix = np.array([[total + swing, -swing], [-swing, total + swing]])
        right = np.array([moved[side] + (c1 + c3) * vcm + c2 * reference + off * vcm for side in "pn"])
        node["p"], node["n"] = np.linalg.solve(matrix, right)
        difference = ota_gain * (node["p"] - node["n"])
        out = {"p": vcm + difference / 2, "n": vcm - difference / 2}
        held = {side: c1 * (node[side] - out[feedback[side]]) for side in "pn"}
        record.append(-(out["p"] - out["n"]) / (inputs["p"] - inputs["n"]))

    final = record[-1]
    assert abs(record[-1] - record[-2]) < 1e-12 * abs(final), "the record has not settled"
    pole = (record[201] - final) / (record[200] - final)
    return final, pole / (1 - pole)


@pytest.mark.parametrize("code", [3, 12])
def test_prediction_meets_charge_balance_period_by_period(values, at_tt, code):
    gain_db = caps.ota_gains(OTA_SIZES)["tt"]
    counts = caps.counts_at_tt(values, at_tt, gain_db)
    predicted = caps.predict(values["gain"], counts, at_tt, gain_db, "tt")
    gain, alpha = by_hand(code, counts, at_tt, gain_db)
    assert predicted["gains"][code] == pytest.approx(gain, rel=5e-4)
    assert predicted["alphas"][code] == pytest.approx(alpha, rel=5e-4)


def test_off_units_count_at_a_low_ota_gain(values, at_tt):
    counts = caps.counts_at_tt(values, at_tt, caps.ota_gains(OTA_SIZES)["tt"])
    gain_db, code = 46.0, 3
    gain, alpha = by_hand(code, counts, at_tt, gain_db)
    predicted = caps.at_code(code, counts, at_tt, 10 ** (gain_db / 20))
    assert predicted[0] == pytest.approx(gain, rel=5e-4) and predicted[1] == pytest.approx(alpha, rel=5e-4)

    # left out, the off units move G by more than the check allows
    c2 = counts["c2"] * at_tt["unit"] + code * at_tt["trim"]
    assert abs(caps.gain(c2, 0.0, counts["c3"] * at_tt["unit"], 10 ** (gain_db / 20)) / gain - 1) > 5e-4


def by_hand(code, counts, at_tt, gain_db):
    ota_gain = 10 ** (gain_db / 20)
    c2 = counts["c2"] * at_tt["unit"] + code * at_tt["trim"]
    off = (15 - code) * at_tt["trim"]
    c3 = counts["c3"] * at_tt["unit"]
    c1 = counts["c1"] * at_tt["large"]
    gain, alpha = charge_balance(c1, c2, c3, off, ota_gain)
    predicted = caps.at_code(code, counts, at_tt, ota_gain)
    print(f"code {code} at {gain_db:.2f} dB: G {predicted[0]:.6f} against {gain:.6f} by charge balance, "
          f"alpha {predicted[1]:.4f} against {alpha:.4f}")
    return gain, alpha


def test_charge_balance_gives_the_sign_of_the_wiring():
    gain, alpha = charge_balance(40.0, 4.0, 1.0, 0.0, 1e4)
    assert gain == pytest.approx(4 / (1 + 5e-4), rel=1e-9) and gain > 0
    assert alpha == pytest.approx(40 * (1 + 1e-4) / (1 + 5e-4), rel=1e-6)


def test_gain_is_linear_in_the_code_and_alpha_holds(values, at_tt):
    counts = caps.counts_at_tt(values, at_tt, 80.0)
    found = caps.predict(values["gain"], counts, at_tt, 80.0, "tt")
    steps = np.diff(found["gains"])
    assert np.all(steps > 0) and np.ptp(steps) < 1e-12 * steps.mean()
    assert np.ptp(found["alphas"]) < 1e-12 * found["alphas"][0]


# fixed count and C1 count

def test_fixed_count_puts_the_code_nearest_the_middle(values, at_tt):
    ota_gain = 10 ** (caps.ota_gains(OTA_SIZES)["tt"] / 20)
    chosen = caps.fixed_count(values["gain"], values["c3_units"], at_tt, ota_gain)

    def distance(count):
        code = caps.fractional_code(values["gain"], {"c2": count, "c3": values["c3_units"], "c1": 1}, at_tt, ota_gain)
        return abs(code - 7.5)

    assert distance(chosen) < distance(chosen - 1) and distance(chosen) < distance(chosen + 1)
    assert 0 <= caps.fractional_code(values["gain"], {"c2": chosen, "c3": values["c3_units"], "c1": 1}, at_tt,
                                     ota_gain) <= 15


# unit 1, trim 0.25, C3 one unit, an ideal OTA: the code is 4 (target - count), so counts 9 and 10 sit 4 codes apart
@pytest.mark.parametrize("target, chosen", [(11.375, 9), (11.3, 9), (11.45, 10)], ids=["tie", "nearer_fewer", "nearer_more"])
def test_fixed_count_takes_the_nearer_and_the_fewer_on_a_tie(target, chosen):
    units = {"unit": 1.0, "trim": 0.25, "large": 1.0}
    assert caps.fixed_count(target, 1, units, 10 ** (IDEAL_DB / 20)) == chosen


def test_fixed_count_that_cannot_reach_the_target_fails():
    units = {"unit": 1.0, "trim": 0.25, "large": 1.0}
    with pytest.raises(caps.CapsError, match="no fixed count of C2 up to 99 units puts G = 105"):
        caps.fixed_count(105.0, 1, units, 10 ** (IDEAL_DB / 20))


@pytest.mark.parametrize("alpha, count", [(5.0, 2), (5.2, 3), (4.8, 2), (0.2, 1)], ids=["tie", "up", "down", "least"])
def test_large_count_is_the_nearest_and_the_fewer_on_a_tie(alpha, count):
    assert caps.large_count(alpha, 1, {"unit": 1.0, "trim": 0.25, "large": 2.0}) == count


# the pick of a code

@pytest.mark.parametrize("gains, target, code", [
    ({3: 3.99, 4: 4.015}, 4.0, 3),
    ({3: 3.985, 4: 4.01}, 4.0, 4),
    ({3: 3.75, 4: 4.25}, 4.0, 3),
    ({5: 3.9, 6: 4.1}, 4.0, 5),
    ({0: 3.9, 1: 3.95, 2: 4.05, 3: 4.1}, 4.0, 1),
], ids=["lower_nearer", "upper_nearer", "exact_tie", "decimal_tie", "four_codes_tie"])
def test_pick_is_the_nearest_and_the_lower_on_a_tie_in_either_order(gains, target, code):
    assert caps.pick(gains, target) == code
    assert caps.pick(dict(reversed(gains.items())), target) == code
    assert caps.pick(list(reversed(gains.items())), target) == code


def test_pick_from_nothing_fails():
    with pytest.raises(caps.CapsError, match="no codes"):
        caps.pick({}, 4.0)


def two_corners():
    """Two corners whose trims put code 8 at G = 4.005 and code 7 at G = 3.995, with an ideal OTA."""
    counts = {"c2": 54, "c3": 14, "c1": 23}
    units = {"high": {"unit": 1.0, "trim": 2.07 / 8, "large": 25.0}, "low": {"unit": 1.0, "trim": 1.93 / 7, "large": 25.0}}
    return counts, units


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_codes_at_two_corners_with_equal_and_opposite_errors_keep_their_signs(order):
    counts, units = two_corners()
    found = caps.predictions(4.0, counts, {name: units[name] for name in order}, {"high": IDEAL_DB, "low": IDEAL_DB})
    assert list(found) == list(order)
    assert found["high"]["code"] == 8 and found["low"]["code"] == 7
    assert found["high"]["gain"] == pytest.approx(4.005, rel=1e-12)
    assert found["low"]["gain"] == pytest.approx(3.995, rel=1e-12)
    assert found["high"]["error_pct"] == pytest.approx(0.125, rel=1e-9)
    assert found["low"]["error_pct"] == pytest.approx(-0.125, rel=1e-9)


def test_a_corner_without_an_ota_gain_fails():
    counts, units = two_corners()
    with pytest.raises(caps.CapsError, match="no OTA gain at low"):
        caps.predictions(4.0, counts, units, {"high": IDEAL_DB})


# the reach of the trim

@pytest.mark.parametrize("end", [0, 15])
def test_a_target_just_past_either_end_of_the_trim_fails_and_just_inside_passes(values, at_tt, end):
    gain_db = caps.ota_gains(OTA_SIZES)["tt"]
    counts = caps.counts_at_tt(values, at_tt, gain_db)
    edge = caps.at_code(end, counts, at_tt, 10 ** (gain_db / 20))[0]
    outward = -1 if end == 0 else 1
    with pytest.raises(caps.CapsError, match=rf"at tt the trim reaches G = .* \(code 0\) to .* \(code 15\)"):
        caps.predict(edge * (1 + outward * 1e-9), counts, at_tt, gain_db, "tt")
    assert caps.predict(edge * (1 - outward * 1e-9), counts, at_tt, gain_db, "tt")["code"] == end


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_a_target_out_of_reach_at_one_corner_fails_whatever_its_place(order):
    counts, units = two_corners()
    # code 15 reaches (54 + 15 x 2.07/8)/14 = 4.1344 at the high corner and 4.1526 at the low one
    with pytest.raises(caps.CapsError, match="at high the trim reaches"):
        caps.predictions(4.14, counts, {name: units[name] for name in order}, {"high": IDEAL_DB, "low": IDEAL_DB})


def test_a_gain_past_every_fixed_count_fails(values):
    require_tables()
    with pytest.raises(caps.CapsError, match="no fixed count of C2"):
        caps.design(values | {"gain": 10.0}, caps.ota_gains(OTA_SIZES), TABLES)


# the tables

def table_folder(tmp_path, corner, write):
    """The built cap tables with the table of one corner replaced."""
    require_tables()
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in corners.load():
        if name != corner:
            shutil.copy(TABLES / tables.file_name("cap_cmim", name), folder)
    if write is not None:
        write(folder / tables.file_name("cap_cmim", corner))
    return folder


def written_table(case, corner):
    def write(path):
        entry = WRITTEN_TABLES[case]
        arrays = {key: np.array(entry[key], float) for key in ("w", "l", "c")}
        tables.save(path, arrays, tables.cap_meta(corners.load()[corner]))
    return write


@pytest.mark.parametrize("case", [name for name in WRITTEN_TABLES if name != "good"])
@pytest.mark.parametrize("corner", ["tt", "fs_hot"])
def test_a_garbled_table_fails(values, tmp_path, case, corner):
    folder = table_folder(tmp_path, corner, written_table(case, corner))
    with pytest.raises((caps.CapsError, tables.TableError), match=re.escape(WRITTEN_TABLES[case]["message"])):
        caps.design(values, caps.ota_gains(OTA_SIZES), folder)


def test_a_written_table_that_is_whole_is_read(values, tmp_path):
    folder = table_folder(tmp_path, "fs_hot", written_table("good", "fs_hot"))
    # 4 um is a third of the way from 1 to 10 um on both axes
    assert caps.units(values, "fs_hot", folder)["unit"] == pytest.approx((4 * 1.6 + 4 * 15.0 + 150.0) / 9 * 1e-15,
                                                                         rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "sf_cold"])
def test_a_missing_table_fails(values, tmp_path, corner):
    folder = table_folder(tmp_path, corner, None)
    with pytest.raises(tables.TableError, match="no table .*cap_cmim"):
        caps.design(values, caps.ota_gains(OTA_SIZES), folder)


def test_a_file_that_is_not_a_table_fails(values, tmp_path):
    folder = table_folder(tmp_path, "ss_hot", lambda path: shutil.copy(CASES / "caps_not_a_table.npz", path))
    with pytest.raises(tables.TableError, match="not a readable table"):
        caps.design(values, caps.ota_gains(OTA_SIZES), folder)


def test_a_table_of_another_corner_fails(values, tmp_path):
    folder = table_folder(tmp_path, "ff_cold", lambda path: shutil.copy(TABLES / "cap_cmim.tt.npz", path))
    with pytest.raises(tables.TableError, match="a table of corner tt, not ff_cold"):
        caps.design(values, caps.ota_gains(OTA_SIZES), folder)


def test_a_unit_outside_the_table_fails(values):
    require_tables()
    with pytest.raises(lookup.LookupError, match="w 41 um is outside 1 to 40"):
        caps.design(values | {"c1_unit_um": 41.0}, caps.ota_gains(OTA_SIZES), TABLES)


# the OTA's gains

@pytest.mark.parametrize("old, new, message", [
    ("[prediction.ff_cold]\n", "[prediction.ff_colder]\n", "prediction.ff_cold.gain_mid_db must be"),
    ("gain_mid_db = TT", "gain_mid_db = \"TT\"", "prediction.tt.gain_mid_db must be"),
    ("gain_mid_db = TT", "gain_mid_db = nan", "prediction.tt.gain_mid_db must be"),
    ("gain_mid_db = TT", "gain_mid_db = -TT", "prediction.tt.gain_mid_db must be"),
    ("gain_mid_db = TT", "gain_mid = TT", "prediction.tt.gain_mid_db must be"),
    ("[prediction.", "[predictions.", "no \\[prediction\\]"),
    ('cell = "lpf_ota"', 'cell = "lpf_ota', "lpf_ota.sizes.toml: "),
])
def test_garbled_ota_gains_fail(tmp_path, old, new, message):
    text = OTA_SIZES.read_text()
    # TT stands for the committed gain at tt, whatever the sizing gave
    tt = tomllib.loads(text)["prediction"]["tt"]["gain_mid_db"]
    old, new = old.replace("TT", f"{tt:.2f}"), new.replace("TT", f"{tt:.2f}")
    assert old in text
    path = tmp_path / "lpf_ota.sizes.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(caps.CapsError, match=message):
        caps.ota_gains(path)


def test_missing_ota_sizes_fail(tmp_path):
    with pytest.raises(caps.CapsError, match="lpf_ota.sizes.toml"):
        caps.ota_gains(tmp_path / "lpf_ota.sizes.toml")


# the targets

def changed_targets(tmp_path, replace):
    text = TARGETS.read_text()
    start = text.index("\n[filter]\n")
    head, section = text[:start], text[start:]
    old, new = replace
    assert section.count(old) == 1, f"{old!r} is not once in [filter]"
    path = tmp_path / "lpf.toml"
    path.write_text(head + section.replace(old, new))
    return path


@pytest.mark.parametrize("row", ENTRIES["refused"], ids=lambda row: row["message"])
def test_garbled_filter_entry_fails(tmp_path, row):
    # the message ends there, or with the value refused where a number is asked for
    end = ", not [^,]+$" if row["message"].endswith("positive number") else "$"
    with pytest.raises(caps.CapsError, match=re.escape(row["message"]) + end):
        caps.load_targets(changed_targets(tmp_path, row["replace"]))


@pytest.mark.parametrize("row", ENTRIES["accepted"], ids=lambda row: f"{row['key']}={row['value']}")
def test_filter_entry_just_inside_loads(tmp_path, row):
    assert caps.load_targets(changed_targets(tmp_path, row["replace"]))[row["key"]] == row["value"]


def test_targets_without_the_section_fail(tmp_path):
    text = TARGETS.read_text()
    path = tmp_path / "lpf.toml"
    path.write_text(text[:text.index("\n[filter]\n")] + "\n")
    with pytest.raises(caps.CapsError, match=r"no \[filter\]$"):
        caps.load_targets(path)


def test_targets_that_are_not_toml_fail(tmp_path):
    path = tmp_path / "lpf.toml"
    path.write_bytes(b"\xff\xfe[filter]\n")
    with pytest.raises(caps.CapsError, match="lpf.toml"):
        caps.load_targets(path)


# the file

def test_written_file_holds_every_capacitor_and_every_corner(values, tmp_path):
    require_tables()
    result = caps.design(values, caps.ota_gains(OTA_SIZES), TABLES)
    written = tomllib.loads(caps.text(result, [TARGETS, OTA_SIZES, TABLES]))
    assert written["cell"] == "lpf"
    assert list(written["device"]) == [capacitor.name for capacitor in LPF_CAPACITORS]
    for capacitor in LPF_CAPACITORS:
        size = written["device"][capacitor.name]
        assert set(size) == {"w", "l", "units"} and isinstance(size["units"], int)
        twin = written["device"][capacitor.name[:-1] + ("n" if capacitor.name.endswith("p") else "p")]
        assert size == twin
    trims = [written["device"][f"CT{bit}p"]["units"] for bit in range(4)]
    assert trims == [1, 2, 4, 8]
    assert written["device"]["C3p"]["units"] == values["c3_units"]
    assert written["device"]["C2p"]["units"] == written["notes"]["c2_fixed_units"] < 100
    assert list(written["prediction"]) == list(corners.load())
    for row in written["prediction"].values():
        assert len(row["gains"]) == len(row["alphas"]) == 16
        assert row["gains"][row["code"]] == pytest.approx(row["gain"], abs=1e-6)
        assert row["error_pct"] == pytest.approx((row["gain"] - 4) / 4 * 100, abs=1e-3)


def test_committed_file_is_what_the_command_writes(tmp_path):
    require_tables()
    out = tmp_path / "lpf.caps.toml"
    done = run_module("gelric", "caps", "--out", out)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "design/lpf.caps.toml").read_text()


def test_the_command_fails_without_a_table(tmp_path):
    folder = table_folder(tmp_path, "ss_hot", None)
    done = run_module("gelric", "caps", "--tables", folder, "--out", tmp_path / "lpf.caps.toml")
    assert done.returncode != 0 and "no table" in done.stderr
    assert not (tmp_path / "lpf.caps.toml").exists()


# the switches

def stand_in_taus(slow_corner, limit=1.0):
    names = list(corners.load())
    return {name: {"tau_ns": 0.5 * limit + 0.4 * limit * (name == names[slow_corner]), "level_v": 1.65}
            for name in names}


@pytest.mark.parametrize("slow_corner", [0, -1, 2])
def test_time_constant_just_past_the_limit_fails_and_just_inside_passes(values, slow_corner):
    taus = stand_in_taus(slow_corner)
    worst = max(row["tau_ns"] for row in taus.values())
    with pytest.raises(caps.CapsError, match=rf"time constant of 0.900 ns at {list(taus)[slow_corner]}"):
        caps.switch_sizes(values | {"switch_tau_ns": worst * 0.999}, taus)
    result = caps.switch_sizes(values | {"switch_tau_ns": worst * 1.001}, taus)
    assert result["notes"]["tau_worst_ns"] == worst
    assert result["notes"]["tau_worst_corner"] == list(taus)[slow_corner]


def test_a_time_constant_that_is_not_a_number_fails(values):
    taus = stand_in_taus(0) | {"tt": {"tau_ns": math.nan, "level_v": 1.65}}
    with pytest.raises(caps.CapsError):
        caps.switch_sizes(values, taus)
    with pytest.raises(caps.CapsError, match="no switch time constants"):
        caps.switch_sizes(values, {})


@pytest.mark.parametrize("slow_level, slow_corner", [(0, -1), (-1, 0), (5, 2)],
                         ids=["low_level_last_corner", "high_level_first_corner", "inside"])
def test_time_constant_is_the_slowest_level_at_each_corner(monkeypatch, values, slow_level, slow_corner):
    names = list(corners.load())

    def gate_resistances(switch, corner, levels, folder):
        found = [2e3 + 1e3 * (corner.name == names[slow_corner])] * len(levels)
        found[slow_level] += 500.0
        return found

    monkeypatch.setattr(caps, "gate_resistances", gate_resistances)
    c2 = {name: 1e-12 for name in names}
    found = caps.switch_time_constants(values, c2)
    levels = sorted(set(caps.INPUT_LEVELS) | set(caps.OUTPUT_LEVELS))
    assert [row["level_v"] for row in found.values()] == [levels[slow_level]] * len(names)
    assert found[names[slow_corner]]["tau_ns"] == pytest.approx(3.5, rel=1e-12)
    assert all(found[name]["tau_ns"] == pytest.approx(2.5, rel=1e-12) for name in names if name != names[slow_corner])


def test_every_device_takes_the_size_of_its_group(values):
    result = caps.switch_sizes(values, stand_in_taus(0))
    written = tomllib.loads(caps.sizes_text(result, TARGETS))
    assert written["cell"] == "lpf"
    assert list(written["device"]) == [device.name for device in LPF_DEVICES]
    for device in LPF_DEVICES:
        size = values["switch"][lpf_group(device)]["nmos" if device.model == NMOS else "pmos"]
        assert written["device"][device.name] == {"w": size["w"], "l": size["l"], "ng": 1}


def test_switches_need_the_c2_of_every_corner(values):
    with pytest.raises(caps.CapsError, match="no C2 at"):
        caps.switch_time_constants(values, {"tt": 1e-12})


def test_gate_resistance_meets_a_charging_run(values, tmp_path):
    """R C of the signal gate at 1.65 V against the time C2 takes to charge through it, 10 mV away, at tt."""
    corner = corners.load()["tt"]
    switch = values["switch"]["signal"]
    resistance = caps.gate_resistances(switch, corner, [1.65], tmp_path)[0]
    nmos, pmos = switch["nmos"], switch["pmos"]
    units = 58
    deck = "\n".join([
        "charging", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", "vin vin 0 1.65",
        f"xn plate vdd vin vss sg13_hv_nmos w={nmos['w']:g}u l={nmos['l']:g}u ng=1",
        f"xp vin vss plate vdd sg13_hv_pmos w={pmos['w']:g}u l={pmos['l']:g}u ng=1",
        f"xc plate vss cap_cmim w=4u l=4u m={units}", ".ic v(plate)=1.64",
        ".control", "tran 5p 40n", "let rest = v(plate) - v(vin)",
        "meas tran tau_s when rest=-3.679e-3 rise=1", "print tau_s", ".endc", ".end", ""])
    found = spice.values(spice.bench_text(deck, "", corner, tmp_path / "charge"))
    capacitance = units * 24.64e-15
    print(f"signal gate: R C {resistance * capacitance * 1e9:.3f} ns, charging {found['tau_s'] * 1e9:.3f} ns")
    assert resistance * capacitance == pytest.approx(found["tau_s"], rel=0.2)


def test_real_time_constants_are_the_greatest_over_the_levels(values, tmp_path):
    require_tables()
    c2 = caps.largest_c2(values, caps.ota_gains(OTA_SIZES)["tt"], TABLES)
    found = caps.switch_time_constants(values, c2, tmp_path / "found")
    corner = corners.load()["ss_hot"]
    levels = sorted(set(caps.INPUT_LEVELS) | set(caps.OUTPUT_LEVELS))
    each = caps.gate_resistances(values["switch"]["signal"], corner, levels, tmp_path / "each")
    assert found["ss_hot"]["tau_ns"] == pytest.approx(max(each) * c2["ss_hot"] * 1e9, rel=1e-4)
    assert found["ss_hot"]["inputs_tau_ns"] <= found["ss_hot"]["tau_ns"]
    assert c2["ss_hot"] > c2["tt"] > c2["ff_cold"]


def test_committed_switch_sizes_load_with_the_caps(tmp_path):
    """The two files of lpf together are one sizes file of the cell."""
    devices = tomllib.loads((ROOT / "design/lpf.sizes.toml").read_text())["device"]
    capacitors = tomllib.loads((ROOT / "design/lpf.caps.toml").read_text())["device"]
    lines = ['cell = "lpf"']
    for name, size in (devices | capacitors).items():
        lines += [f"[device.{name}]"] + [f"{key} = {value}" for key, value in size.items()]
    path = tmp_path / "lpf.toml"
    path.write_text("\n".join(lines) + "\n")
    assert set(sizes.load(path)["device"]) == {part.name for part in LPF_DEVICES + LPF_CAPACITORS}


# cases added against planted bugs: the ends of the search and of the trim, taken exactly

def test_a_single_unit_of_c2_can_be_the_fixed_count():
    # unit 1, trim 0.1, C3 one unit: count 1 puts G = 1.75 at code 7.5, the middle
    units = {"unit": 1.0, "trim": 0.1, "large": 1.0}
    assert caps.fixed_count(1.75, 1, units, 10 ** (IDEAL_DB / 20)) == 1


@pytest.mark.parametrize("target, reached", [(1.15, True), (1.1501, False)], ids=["at code 15", "just past"])
def test_a_fixed_count_whose_best_code_is_an_end_is_kept(target, reached):
    # unit 1, trim 0.01: count 1 spans G = 1 to 1.15, and every other count is farther
    units = {"unit": 1.0, "trim": 0.01, "large": 1.0}
    if reached:
        assert caps.fixed_count(target, 1, units, 10 ** (IDEAL_DB / 20)) == 1
    else:
        with pytest.raises(caps.CapsError, match="no fixed count of C2"):
            caps.fixed_count(target, 1, units, 10 ** (IDEAL_DB / 20))


@pytest.mark.parametrize("end", [0, 15])
def test_a_target_exactly_at_an_end_of_the_trim_is_reached(end):
    counts, units = two_corners()
    edge = caps.at_code(end, counts, units["high"], 10 ** (IDEAL_DB / 20))[0]
    assert caps.predict(edge, counts, units["high"], IDEAL_DB, "high")["code"] == end


def test_the_fixed_count_is_chosen_at_the_ota_gain_in_db(values, at_tt):
    # at 30 dB the OTA's error moves the code by several steps, so the dB are read as 20 log10
    counts = caps.counts_at_tt(values, at_tt, 30.0)
    assert counts["c2"] == caps.fixed_count(values["gain"], values["c3_units"], at_tt, 10 ** 1.5)
    assert counts["c2"] != caps.fixed_count(values["gain"], values["c3_units"], at_tt, 10 ** (30.0 / 21))


def test_the_input_levels_span_the_inputs_and_references():
    # vcm = 1.65 V with the inputs and the references within 0.4 V of it
    assert caps.INPUT_LEVELS == (1.25, 1.35, 1.45, 1.55, 1.65, 1.75, 1.85, 1.95, 2.05)


def test_a_small_positive_ota_gain_is_read(tmp_path):
    path = tmp_path / "lpf_ota.sizes.toml"
    path.write_text("".join(f"[prediction.{name}]\ngain_mid_db = 0.5\n" for name in corners.load()))
    assert caps.ota_gains(path) == dict.fromkeys(corners.load(), 0.5)
