import math
from pathlib import Path

import pytest

from gelric import cmfb, corners, oppoint, sizes, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
UNIT = 24.64e-15
GATE = 300e-15


def ota_with_cmfb_driven(tie):
    """The ota_ac circuit whose common-mode loop reaches cmfb only through the element tie (from cmfbh to cmfb),
    with an AC current into cmfb."""
    deck = oppoint.circuit(ROOT / "benches/ota_ac.sp").replace("bcm cmfb 0 v = ", "bcm cmfbh 0 v = ")
    assert "bcm cmfbh 0 v = " in deck, "the ota_ac bench no longer drives cmfb from bcm"
    return deck + f"{tie}\nicm 0 cmfb dc 0 ac 1\n"


def share(sense, gate=GATE):
    return 2 * sense * UNIT / (2 * sense * UNIT + gate)


@pytest.mark.parametrize("sense", [2, 6, 8, 12])
def test_fewest_sense_units_that_reach_the_division(sense):
    # just under the share of this count, then just over it
    assert cmfb.counts(UNIT, GATE, share(sense) - 1e-6, 0.75)[0] == sense
    assert cmfb.counts(UNIT, GATE, share(sense) + 1e-6, 0.75)[0] == sense + 2


def test_refresh_units_nearest_the_target_in_either_direction():
    # eight sense units: four refresh units leave 2/3, two leave 0.8
    assert cmfb.counts(UNIT, GATE, share(8), 0.70)[1] == 4
    assert cmfb.counts(UNIT, GATE, share(8), 0.76)[1] == 2
    assert cmfb.counts(UNIT, GATE, share(8), 0.55)[1] == 6


def test_a_tie_takes_the_fewer_refresh_units():
    # wanted 3 units with eight sense units: 2 and 4 are equally near
    assert cmfb.counts(UNIT, GATE, share(8), 8 / 11)[1] == 2


@pytest.mark.parametrize("sense", [2, 8])
def test_refresh_units_reach_twice_the_sense_units_and_stop_there(sense):
    # a share of 1/3 wants 2 Cs, a share of 1/4 wants 3 Cs
    assert cmfb.counts(UNIT, GATE, share(sense), 1 / 3) == (sense, 2 * sense)
    assert cmfb.counts(UNIT, GATE, share(sense), 1 / 4) == (sense, 2 * sense)


def test_targets_without_the_section_are_refused(tmp_path):
    text = (ROOT / "design/lpf.toml").read_text()
    path = tmp_path / "lpf.toml"
    path.write_text(text[:text.index("[cmfb]")])
    with pytest.raises(cmfb.CmfbError, match=r"no \[cmfb\]$"):
        cmfb.load_targets(path)


def test_an_unreachable_division_fails():
    with pytest.raises(cmfb.CmfbError, match="no count of Cs up to 100 units"):
        cmfb.counts(UNIT, GATE, 0.9999, 0.75)


def write_targets(tmp_path, replace=None, drop=None):
    text = (ROOT / "design/lpf.toml").read_text()
    if replace:
        text = text.replace(*replace)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    path = tmp_path / "lpf.toml"
    path.write_text(text)
    return path


def test_committed_targets_load():
    values = cmfb.load_targets(ROOT / "design/lpf.toml")
    assert 0 < values["division"] < 1 and 0 < values["refresh"] < 1


@pytest.mark.parametrize("replace, drop, message", [
    (("division = 0.55", "division = 1.0"), None, "cmfb.division is 1, a share must be under 1"),
    (("refresh = 0.65", "refresh = 1.0"), None, "cmfb.refresh is 1, a share must be under 1"),
    (("refresh = 0.65", "refresh = 1.5"), None, "cmfb.refresh is 1.5, a share must be under 1"),
    (("refresh = 0.65", "refresh = 0"), None, "cmfb.refresh must be a positive number"),
    (("refresh = 0.65", "refresh = true"), None, "cmfb.refresh must be a positive number"),
    (("refresh = 0.65", "refresh = nan"), None, "cmfb.refresh must be a positive number"),
    (None, "unit_um", "[cmfb] has no unit_um"),
    (("unit_um = 4.0", "unit_um = 4.0\nspare = 1"), None, "[cmfb] has unknown key spare"),
    (("[cmfb.pmos]\nw = 0.6", "[cmfb.pmos]\nwidth = 0.6"), None, "[cmfb.pmos] must give w and l"),
])
def test_bad_targets_are_refused(tmp_path, replace, drop, message):
    with pytest.raises(cmfb.CmfbError, match=message.replace("[", r"\[").replace("]", r"\]")):
        cmfb.load_targets(write_targets(tmp_path, replace, drop))


@pytest.mark.parametrize("key, committed", [("division", "0.55"), ("refresh", "0.65")])
def test_a_share_just_under_one_is_accepted(tmp_path, key, committed):
    path = write_targets(tmp_path, (f"{key} = {committed}", f"{key} = 0.999"))
    assert cmfb.load_targets(path)[key] == 0.999


@pytest.fixture(scope="module")
def design():
    targets = sizing.load_targets(ROOT / "design/lpf.toml")
    values = cmfb.load_targets(ROOT / "design/lpf.toml")
    ota = sizes.load(ROOT / "design/lpf_ota.sizes.toml")["device"]
    return ota, targets, values


def test_time_constant_limit_just_past_and_just_inside(design, tmp_path):
    ota, targets, values = design
    found = cmfb.refresh_time_constants(values, 4 * UNIT, ota, targets, runs=tmp_path)
    worst = max(found.values())
    assert all(value > 0 for value in found.values())

    # each is the worst over the corners, so no corner alone gives more
    for corner in corners.load().values():
        gates, _ = cmfb.on_resistances(values, corner, {"gate": [targets.vcm], "vbcm": 0.82}, tmp_path / corner.name)
        assert found["vcm"] >= gates[0] * 4 * UNIT * 1e9 * (1 - 1e-9)
    assert found["vcm"] <= max(found.values())
    with pytest.raises(cmfb.CmfbError, match="charges Cr with a time constant"):
        cmfb.size(ota, targets, values | {"refresh_tau_ns": worst * 0.999}, runs=tmp_path)
    assert cmfb.size(ota, targets, values | {"refresh_tau_ns": worst * 1.001}, runs=tmp_path)["sizes"]["CRp"]["units"] == 4


def test_time_constants_are_the_greatest_over_the_levels_and_the_corners(design, tmp_path):
    ota, targets, values = design
    found = cmfb.refresh_time_constants(values, 4 * UNIT, ota, targets, runs=tmp_path / "found")
    outputs = [targets.vcm + factor * targets.swing for factor in cmfb.SWING]
    to_vcm, to_output = [], []
    for corner in corners.load().values():
        gates, _ = cmfb.on_resistances(values, corner, {"gate": [targets.vcm] + outputs, "vbcm": 0.82},
                                       tmp_path / corner.name)
        to_vcm.append(gates[0])
        to_output += gates[1:]
    print(f"gate to the output: {', '.join(f'{resistance:.0f}' for resistance in to_output)} ohm")
    # within ngspice's reltol
    assert found["vcm"] == pytest.approx(max(to_vcm) * 4 * UNIT * 1e9, rel=1e-4)
    assert found["output"] == pytest.approx(max(to_output) * 4 * UNIT * 1e9, rel=1e-4)


@pytest.mark.parametrize("slow_level, slow_corner", [(0, -1), (-1, 0), (1, 2)],
                         ids=["low_level_last_corner", "high_level_first_corner", "inside"])
def test_output_time_constant_is_the_slowest_level_at_the_slowest_corner(monkeypatch, slow_level, slow_corner):
    targets = sizing.load_targets(ROOT / "design/lpf.toml")
    values = cmfb.load_targets(ROOT / "design/lpf.toml")
    names = list(corners.load())

    def on_resistances(switches, corner, levels, folder):
        outputs = [6e3 + 2e3 * (corner.name == names[slow_corner])] * len(cmfb.SWING)
        outputs[slow_level] += 1e3
        return [4e3] + outputs, 3e3

    monkeypatch.setattr(sizing, "Circuit", lambda *arguments: None)
    monkeypatch.setattr(sizing, "bias_point", lambda circuit, ibias: {"vbcm": 0.82})
    monkeypatch.setattr(cmfb, "on_resistances", on_resistances)
    found = cmfb.refresh_time_constants(values, 4 * UNIT, {}, targets)
    assert found["output"] == pytest.approx(9e3 * 4 * UNIT * 1e9, rel=1e-12)


@pytest.mark.parametrize("refresh", [0.8, 0.4])
def test_refresh_note_is_cs_over_cs_and_cr(design, tmp_path, refresh):
    ota, targets, values = design
    # the time constant limit is not under test here
    result = cmfb.size(ota, targets, values | {"refresh": refresh, "refresh_tau_ns": 100.0}, runs=tmp_path)
    sense, refresh_units = result["sizes"]["CSp"]["units"], result["sizes"]["CRp"]["units"]
    assert sense != refresh_units, "equal counts cannot tell Cs/(Cs + Cr) from Cr/(Cs + Cr)"
    assert result["notes"]["refresh"] == pytest.approx(sense / (sense + refresh_units), rel=1e-12)


def test_gate_capacitance_meets_ngspice(design, tmp_path):
    """The capacitance gelric puts on cmfb against an AC run of the OTA with its common mode held."""
    ota, targets, values = design
    predicted, _, _ = cmfb.gate_capacitance(ota, targets)
    deck = ota_with_cmfb_driven("rcm cmfbh cmfb 1e9")
    deck += (".control\nop\nac lin 3 1meg 3meg\n"
             "let farads = imag(1/v(cmfb))/(2*pi*frequency)\nlet gate_ff = 1e15*real(farads[1])\nprint gate_ff\n.endc\n.end\n")
    text = spice.bench_text(deck, (ROOT / "build/lpf_ota.spice").read_text(), corners.load()["tt"], tmp_path / "ac")
    simulated = spice.values(text)["gate_ff"] * 1e-15
    print(f"capacitance on cmfb: gelric {predicted * 1e15:.1f} fF, ngspice {simulated * 1e15:.1f} fF")
    assert predicted == pytest.approx(simulated, rel=0.1)


def test_switch_resistance_meets_a_charging_run(design, tmp_path):
    """R C of the gate to vcm against the time Cr takes to charge through it, 10 mV away, at tt."""
    ota, targets, values = design
    corner = corners.load()["tt"]
    gates, _ = cmfb.on_resistances(values, corner, {"gate": [targets.vcm], "vbcm": 0.82}, tmp_path)
    nmos, pmos = values["nmos"], values["pmos"]
    deck = "\n".join([
        "charging", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", f"vcm vcm 0 {targets.vcm:g}",
        f"xn plate vdd vcm vss sg13_hv_nmos w={nmos['w']:g}u l={nmos['l']:g}u ng=1",
        f"xp vcm vss plate vdd sg13_hv_pmos w={pmos['w']:g}u l={pmos['l']:g}u ng=1",
        "xc plate vss cap_cmim w=4u l=4u m=4", f".ic v(plate)={targets.vcm - 0.01:g}",
        ".control", "tran 1p 20n", "let rest = v(plate) - v(vcm)",
        "meas tran tau_s when rest=-3.679e-3 rise=1", "print tau_s", ".endc", ".end", ""])
    found = spice.values(spice.bench_text(deck, "", corner, tmp_path / "charge"))
    capacitance = 4 * 24.64e-15
    print(f"gate to vcm: R C {gates[0] * capacitance * 1e9:.3f} ns, charging {found['tau_s'] * 1e9:.3f} ns")
    assert gates[0] * capacitance == pytest.approx(found["tau_s"], rel=0.2)


def test_common_mode_gain_meets_ngspice(design, tmp_path):
    """gm3 z of the common-mode loop, without the division, against the OTA's gain from cmfb to the output common mode."""
    ota, targets, values = design
    result = cmfb.size(ota, targets, values, runs=tmp_path / "size")
    predicted = result["notes"]["loop_gain_db"] - 20 * math.log10(result["notes"]["division"])
    # the inductor closes the loop at dc and opens it at 1 Hz
    deck = ota_with_cmfb_driven("lcm cmfbh cmfb 1e9")
    deck += (".control\nop\nac dec 1 1 10\n"
             "let common_db = db(((v(obp) + v(obn))/2)/v(cmfb))\nlet gain_db = real(common_db[0])\nprint gain_db\n"
             ".endc\n.end\n")
    text = spice.bench_text(deck, (ROOT / "build/lpf_ota.spice").read_text(), corners.load()["tt"], tmp_path / "ac")
    simulated = spice.values(text)["gain_db"]
    print(f"gain from cmfb to the output common mode: gelric {predicted:.2f} dB, ngspice {simulated:.2f} dB")
    assert predicted == pytest.approx(simulated, abs=1.0)
