import tomllib
from pathlib import Path

import numpy as np
import pytest

from gelric import corners, fbgain, run
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PERIOD = 1e-6
FIRST = PERIOD - 10e-9
STEP = 0.2
TIME = np.arange(2001) * 1e-9
# the gain after one and two periods of a first-order filter whose first period moves it by 0.1 of Vi1
GAINS = (0.1, 0.19)
LOG = f"fbgain_first = {FIRST}\nfbgain_period = {PERIOD}\nfbgain_count = 2\nfbgain_step = {STEP}\n"


def response(moves, base=0.0):
    """vod that holds base until the first reading and then moves by each of moves at a reading each."""
    vod = np.full(TIME.shape, base)
    for index, moved in enumerate(moves):
        vod[TIME >= FIRST - 5e-9 + index * PERIOD] = base + moved
    return vod


def wrdata(vod):
    return "".join(f" {t:.10e} {v:.15e} \n" for t, v in zip(TIME, vod))


def runs(vi1=GAINS, high=GAINS, low=GAINS):
    """Records of a filter whose Vi1 gain, and Vi2 gains at fb high and fb low, are the given ones; vod moves
    by -G Vi1 and by +G Vr at fb high, -G Vr at fb low."""
    base = 1e-3
    return {"base": (TIME, response([0, 0], base)),
            "vi1": (TIME, response([-gain * STEP for gain in vi1], base)),
            "high": (TIME, response([gain * STEP for gain in high], base)),
            "low": (TIME, response([-gain * STEP for gain in low], base))}


def at():
    return fbgain.instants(FIRST, PERIOD, 2)


def folder_with(folder, found=None, log=LOG, texts=None):
    found, texts = found or runs(), texts or {}
    for name, path in fbgain.RECORDS.items():
        if texts.get(name) is False:
            continue
        (folder / path).write_text(texts.get(name) or wrdata(found[name][1]))
    if log is not False:
        (folder / "run.log").write_text(log)
    return folder


def limit():
    table = tomllib.loads((ROOT / "signoff/lpf.toml").read_text())
    return next(row["max"] for row in table["spec"] if row["name"] == "fbgain")


def test_a_sound_filter_reads_equal_gains():
    found = fbgain.gains(runs(), at(), STEP)
    for name in ("vi1", "high", "low"):
        assert found[name] == pytest.approx(GAINS, rel=1e-9)
    assert fbgain.largest_error(found)[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, high, low, error", [
    ("crossed", [-gain for gain in GAINS], [-gain for gain in GAINS], 200),
    ("dead at fb high", [0, 0], GAINS, 100),
    ("stuck at fb high", GAINS, [-gain for gain in GAINS], 200),
    ("half the reference", [gain / 2 for gain in GAINS], GAINS, 50),
])
def test_a_wrong_reference_path_reads_far_past_the_row(case, high, low, error):
    worst = fbgain.largest_error(fbgain.gains(runs(high=high, low=low), at(), STEP))
    assert worst[0] == pytest.approx(error, rel=1e-6)
    assert worst[0] > 10 * limit()


@pytest.mark.parametrize("past", [False, True], ids=["just inside", "just past"])
def test_a_vi2_gain_just_inside_and_just_past_the_row(past):
    share = 1 + (limit() + (0.01 if past else -0.01)) / 100
    worst = fbgain.largest_error(fbgain.gains(runs(low=[GAINS[0], GAINS[1] * share]), at(), STEP))
    assert (worst[0] > limit()) == past
    assert worst[1:] == ("low", 1)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_the_largest_error_is_picked_whatever_its_level(order):
    larger, smaller = [GAINS[0] * 1.03, GAINS[1]], [GAINS[0], GAINS[1] * 0.98]
    high, low = (larger, smaller) if order == "high first" else (smaller, larger)
    worst = fbgain.largest_error(fbgain.gains(runs(high=high, low=low), at(), STEP))
    assert worst == (pytest.approx(3.0), "high" if order == "high first" else "low", 0)


def test_a_dead_vi1_path_fails():
    with pytest.raises(fbgain.FbgainError, match="the Vi1 step never moved the output"):
        fbgain.gains(runs(vi1=[fbgain.LEAST_GAIN * 0.9, 0.19]), at(), STEP)
    fbgain.gains(runs(vi1=[fbgain.LEAST_GAIN * 1.1, 0.19]), at(), STEP)


def test_a_hundredth_of_the_step_is_the_least_vi1_gain():
    with pytest.raises(fbgain.FbgainError, match="the Vi1 step never moved the output"):
        fbgain.gains(runs(vi1=[0.0099, 0.19]), at(), STEP)
    assert fbgain.gains(runs(vi1=[0.0101, 0.19]), at(), STEP)["vi1"][0] == pytest.approx(0.0101)


def test_equal_errors_give_the_first_level_and_period():
    found = {"vi1": np.array([0.1, 0.2]), "high": np.array([0.1, 0.25]), "low": np.array([0.125, 0.2])}
    assert fbgain.largest_error(found) == (25.0, "high", 1)


def test_a_record_that_starts_at_the_first_reading_is_read():
    found = runs()
    start = at()[0]
    kept = TIME > start
    time = np.concatenate([[start], TIME[kept]])
    for name in found:
        found[name] = (time, np.concatenate([[np.interp(start, TIME, found[name][1])], found[name][1][kept]]))
    assert fbgain.gains(found, at(), STEP)["vi1"] == pytest.approx(GAINS)
    late = {name: (time[1:], vod[1:]) for name, (time, vod) in found.items()}
    with pytest.raises(fbgain.FbgainError, match="does not hold the readings"):
        fbgain.gains(late, at(), STEP)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_a_step_of_nothing_fails(step):
    with pytest.raises(fbgain.FbgainError, match="must be finite and not zero"):
        fbgain.gains(runs(), at(), step)


@pytest.mark.parametrize("first, period, count", [(FIRST, 0.0, 2), (float("inf"), PERIOD, 2), (FIRST, PERIOD, 0),
                                                  (FIRST, PERIOD, 1.5)])
def test_bad_instants_fail(first, period, count):
    with pytest.raises(fbgain.FbgainError):
        fbgain.instants(first, period, count)


def test_a_record_that_ends_before_the_readings_fails():
    found = runs()
    found["high"] = (TIME[:1500], found["high"][1][:1500])
    with pytest.raises(fbgain.FbgainError, match="does not hold the readings"):
        fbgain.gains(found, at(), STEP)


def test_a_record_that_ends_just_after_the_last_reading_is_read():
    last = at()[-1]
    kept = TIME < last
    time = np.concatenate([TIME[kept], [last + 0.5e-9]])
    found = {name: (time, np.concatenate([vod[kept], [vod[kept][-1]]])) for name, (_, vod) in runs().items()}
    assert fbgain.gains(found, at(), STEP)["vi1"] == pytest.approx(GAINS)


def test_a_missing_run_fails():
    found = runs()
    del found["low"]
    with pytest.raises(fbgain.FbgainError, match="no run low"):
        fbgain.gains(found, at(), STEP)


def test_the_folder_gives_the_figures(tmp_path):
    figures = fbgain.measure_folder(folder_with(tmp_path))
    assert figures["gain_vi1"] == pytest.approx(GAINS[1]) and figures["fb_error_pct"] == pytest.approx(0, abs=1e-9)
    assert set(figures) == set(fbgain.FIGURES)


@pytest.mark.parametrize("case, message", [
    ({"log": False}, "no run log"),
    ({"log": LOG.replace("fbgain_step = 0.2\n", "")}, "does not print fbgain_step"),
    ({"log": LOG.replace("fbgain_count = 2", "fbgain_count = two")}, "not a number"),
    ({"texts": {"vi1": False}}, "no record"),
    ({"texts": {"low": " 0.0 1.0 \n 1e-9 garbled \n"}}, "is not numbers"),
    ({"texts": {"high": " 0.0 1.0 2.0 \n"}}, "columns"),
])
def test_a_missing_or_garbled_folder_fails(tmp_path, case, message):
    folder_with(tmp_path, **case)
    result = run_module("gelric.fbgain", tmp_path)
    assert result.returncode != 0 and message in result.stderr, result.stderr
    assert "fb_error_pct" not in result.stdout


def ideal_netlist(crossed=False):
    text = (CASES / "lpf_ideal.spice").read_text()
    if crossed:
        text = text.replace("shigh ref high fb 0", "shigh ref low fb 0").replace("slow ref low vdd fb", "slow ref high vdd fb")
    return text


def hand_gain(periods=2):
    """-(delta vod)/(delta Vi1) of the stand-in after each p2: C2 gives its charge to C1 and the reset C3, and C1
    keeps C1/(C1 + C3) of its output a period (the OTA's gain of 1e4 moves it by under 1e-3)."""
    c2 = 1330.56 + 50.56
    c1, c3 = 13800.0, 344.96
    kept = c1 / (c1 + c3)
    return [c2 / (c1 + c3) * sum(kept**index for index in range(count)) for count in range(1, periods + 1)]


def test_the_bench_on_the_ideal_stand_in_meets_charge_balance(tmp_path):
    row = run.one("fbgain", ideal_netlist(), corners.load()["tt"], tmp_path)
    print(f"stand-in: gain_vi1 {row['gain_vi1']:.6f} against {hand_gain()[-1]:.6f} by hand, "
          f"error {row['fb_error_pct']:.4f} %")
    assert row["gain_vi1"] == pytest.approx(hand_gain()[-1], rel=1e-3)
    assert row["gain_vi2_high"] == pytest.approx(hand_gain()[-1], rel=1e-3)
    assert row["gain_vi2_low"] == pytest.approx(hand_gain()[-1], rel=1e-3)
    assert row["fb_error_pct"] < limit() / 10


def test_the_bench_on_a_crossed_stand_in_fails_the_row(tmp_path):
    row = run.one("fbgain", ideal_netlist(crossed=True), corners.load()["tt"], tmp_path)
    assert row["gain_vi2_high"] == pytest.approx(-hand_gain()[-1], rel=1e-3)
    assert row["fb_error_pct"] == pytest.approx(200, rel=1e-3)
