import cmath
import math
from pathlib import Path

import pytest
from scipy import optimize

from gelric import corners, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota_ac.sp"
STANDIN = ROOT / "tests" / "cases" / "ota_standin.sp"
HEADER = ".subckt lpf_ota vdd vss inp inn outp outn cmfb vbcm ibias pd"
LEVELS = (-1.6, -0.8, 0.0, 0.8, 1.6)



def bench_values():
    """The values of the bench's p2 network, from its own .param line."""
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith(".param c1="))
    return {name: spice.number(value) for name, value in (pair.split("=") for pair in line.split()[1:])}


# p2 network of the bench, one side
NETWORK = bench_values()
FEEDBACK = NETWORK["c1"] + NETWORK["c3"]
INPUT = NETWORK["c2"]
LOAD = NETWORK["cload"]
DC_PATH = NETWORK["rdc"]


def standin_values():
    values = {}
    for line in STANDIN.read_text().splitlines():
        if line.startswith(".param "):
            for pair in line.split()[1:]:
                name, value = pair.split("=")
                values[name] = float(value)
    return values


def output_level(values, level):
    """The differential output where the stand-in's current balances the dc path, which holds vid at level - vod."""
    gm = values["gm_ota"] + values["gm_hold"]

    def balance(vod):
        return gm * (level - vod) - values["gout_ota"] * (vod + values["gout_tilt"] * math.log(math.cosh(vod)))

    return optimize.brentq(balance, level - 1, level + 1, xtol=1e-15)


def loop(values, level, frequency):
    """Loop gain and OTA gain va/vi at a frequency, from the stand-in's equations in the bench's network."""
    vod = output_level(values, level)
    s = 2j * math.pi * frequency
    feedback = 1 / DC_PATH + s * FEEDBACK
    divider = feedback / (feedback + s * INPUT)
    load = s * LOAD + feedback * s * INPUT / (feedback + s * INPUT)
    pole = values["pole_ota"] * (1 + values["pole_tilt"] * math.tanh(vod))
    gm = values["gm_ota"] / (1 + 1j * frequency / pole) + values["gm_hold"] / (1 + 1j * frequency / values["pole_hold"])
    slope = values["gout_ota"] * (1 + values["gout_tilt"] * math.tanh(vod))
    return gm * divider / (slope + load), (gm + load / divider) / slope


def gain_db(values, level):
    return 20 * math.log10(abs(loop(values, level, 1.0)[1]))


def loop_db(values, level=0.0):
    return 20 * math.log10(abs(loop(values, level, 1.0)[0]))


def margin(values, level):
    unity = math.exp(optimize.brentq(lambda x: abs(loop(values, level, math.exp(x))[0]) - 1, 0, math.log(1e9),
                                     xtol=1e-12))
    return 180 + math.degrees(cmath.phase(loop(values, level, unity)[0])), unity


def run(tmp_path, name, text=None, deck=None, **changes):
    cells = STANDIN.read_text() if text is None else text
    cells += "".join(f"\n.param {key}={value!r}" for key, value in changes.items())
    folder = tmp_path / name
    if deck is None:
        return spice.values(spice.bench(BENCH, cells, corners.load()["tt"], folder))
    return spice.values(spice.bench_text(deck, cells, corners.load()["tt"], folder))


def swapped(first, second):
    text = STANDIN.read_text()
    assert HEADER in text
    return text.replace(HEADER, HEADER.replace(f"{first} {second}", f"{second} {first}"))


def test_standin_holds_the_bench_operating_point(tmp_path):
    figures = run(tmp_path, "plain")
    assert abs(figures["cm_out_mv"]) < 0.01 and abs(figures["cm_in_mv"]) < 0.01


# the weak end of the gain and of the margin, each at either end
@pytest.mark.parametrize("gout_tilt, pole_tilt, gain_weak, margin_weak",
                         [(0.5, 0.5, 1.6, -1.6), (-0.5, -0.5, -1.6, 1.6),
                          (0.5, -0.5, 1.6, 1.6), (-0.5, 0.5, -1.6, -1.6)],
                         ids=["gain_high_margin_low", "gain_low_margin_high", "both_high", "both_low"])
def test_least_gain_and_margin(tmp_path, gout_tilt, pole_tilt, gain_weak, margin_weak):
    values = standin_values() | {"gout_tilt": gout_tilt, "pole_tilt": pole_tilt}
    gains = [gain_db(values, level) for level in LEVELS]
    margins = [margin(values, level)[0] for level in LEVELS]
    assert LEVELS[gains.index(min(gains))] == gain_weak and max(gains) - min(gains) > 5
    assert LEVELS[margins.index(min(margins))] == margin_weak and max(margins) - min(margins) > 10

    figures = run(tmp_path, "tilted", gout_tilt=gout_tilt, pole_tilt=pole_tilt)
    assert figures["gain_db"] == pytest.approx(min(gains), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)
    assert figures["gain_mid_db"] == pytest.approx(gains[2], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(margin(values, 0.0)[1] / 1e6, rel=0.01)


def test_two_pole_margin(tmp_path):
    values = standin_values()
    expected, unity = margin(values, 0.0)
    assert 50 < expected < 70
    figures = run(tmp_path, "two_pole")
    assert abs(figures["pm_deg"] - expected) < 1, f"bench {figures['pm_deg']:.2f} deg, loop {expected:.2f} deg"
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


@pytest.mark.parametrize("first, second", [("outp", "outn"), ("inp", "inn")])
def test_reversed_polarity_voids_the_run(tmp_path, first, second):
    with pytest.raises(spice.SimulationError, match=r"real part -[0-9.e+]+ at -1.6 V, no negative feedback"):
        run(tmp_path, "reversed", swapped(first, second))


def test_loop_gain_near_one_voids_the_run(tmp_path):
    # the dc hold keeps the operating point, so only the loop gain guard speaks
    changes = {"gout_ota": standin_values()["gm_ota"] / 1.2, "gm_hold": 0.15}
    assert 0 < loop_db(standin_values() | changes) < 3
    with pytest.raises(spice.SimulationError, match=r"loop gain at 1 Hz is [0-9.]+ dB at -1.6 V, under 20 dB"):
        run(tmp_path, "near_one", **changes)


def gout_for(values, aim):
    return optimize.brentq(lambda gout: aim(values | {"gout_ota": gout}), 1e-16, 1e-3, xtol=1e-22)


@pytest.mark.parametrize("target", [20.1, 19.9])
def test_loop_gain_threshold(tmp_path, target):
    changes = {"gm_hold": 0.15}
    values = standin_values() | changes
    changes["gout_ota"] = gout_for(values, lambda trial: loop_db(trial) - target)
    assert loop_db(values | changes) == pytest.approx(target, abs=1e-6)
    if target > 20:
        figures = run(tmp_path, "inside", **changes)
        assert figures["lg_dc"] == pytest.approx(target, abs=0.01)
        assert math.isfinite(figures["gain_db"])
    else:
        with pytest.raises(spice.SimulationError, match="under 20 dB"):
            run(tmp_path, "past", **changes)


# a slow output pole and a low second pole put the loop's phase at 1 Hz either side of -90 degrees
@pytest.mark.parametrize("phase", [-89.5, -90.5])
def test_real_part_threshold(tmp_path, phase):
    changes = {"gm_ota": 3.7e-10, "pole_ota": 100.0}
    values = standin_values() | changes
    changes["gout_ota"] = gout_for(values, lambda trial: math.degrees(cmath.phase(loop(trial, 0.0, 1.0)[0])) - phase)
    expected = loop(values | changes, 0.0, 1.0)[0]
    assert 25 < loop_db(values | changes) < 35 and 0.1 < abs(expected.real) < 1
    if expected.real > 0:
        figures = run(tmp_path, "inside", **changes)
        assert figures["lg_real"] == pytest.approx(expected.real, rel=0.01)
    else:
        with pytest.raises(spice.SimulationError, match="no negative feedback"):
            run(tmp_path, "past", **changes)


@pytest.mark.parametrize("find, words", [("find tdb at=1\n", "is 0 dB at -1.6 V"),
                                         ("find treal at=1\n", "real part 0 at -1.6 V")],
                         ids=["loop_gain", "real_part"])
def test_failed_find_voids_the_run(tmp_path, find, words):
    deck = BENCH.read_text()
    assert deck.count(find) == 1
    with pytest.raises(spice.SimulationError, match=words):
        run(tmp_path, "failed_find", deck=deck.replace(find, find.replace("at=1", "at=1e12")))


@pytest.mark.parametrize("text, words", [
    ("", "unknown subckt"),
    (STANDIN.read_text().replace(HEADER, HEADER.removesuffix(" pd")), "Too many parameters"),
    ("\n".join(line for line in STANDIN.read_text().splitlines() if not line.startswith(".param")), "fatal error"),
], ids=["missing", "port_dropped", "values_dropped"])
def test_missing_or_garbled_standin_fails(tmp_path, text, words):
    with pytest.raises(spice.SimulationError, match=words):
        run(tmp_path, "garbled", text)
