import concurrent.futures
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gelric import corners, hold, spice
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
END_P2, END_P1 = 1.99e-6, 2.49e-6
TIME = np.arange(2601) * 1e-9
LOG = "hold_p2 = 1.99e-06\nhold_p1 = 2.49e-06\n"


def held(level, step=0.0, at=2.2e-6):
    """A differential output at the level that moves by step at one instant of p1."""
    return level + step * (TIME >= at)


def wrdata(time, vod, vocm=None):
    vocm = np.full_like(vod, 1.65) if vocm is None else vocm
    return "".join(f" {t:.10e} {v:.15e} {t:.10e} {c:.15e} \n" for t, v, c in zip(time, vod, vocm))


def folder_with(folder, steps=None, texts=None, log=LOG):
    steps, texts = steps or {}, texts or {}
    for name, level in hold.LEVELS.items():
        path = folder / hold.RECORD.format(level=level)
        if texts.get(name) is False:
            continue
        path.write_text(texts.get(name) or wrdata(TIME, held(level, steps.get(name, 0.0))))
    if log is not False:
        (folder / "run.log").write_text(log)
    return folder


def limit():
    table = tomllib.loads((ROOT / "signoff/lpf.toml").read_text())
    return next(row["max"] for row in table["spec"] if row["name"] == "hold")


def test_move_of_a_held_output():
    assert hold.move(TIME, held(1.6, 5e-6), END_P2, END_P1, 1.6) == pytest.approx(5e-6, abs=1e-12)
    assert hold.move(TIME, held(-0.8, -3e-6), END_P2, END_P1, -0.8) == pytest.approx(-3e-6, abs=1e-12)


def test_move_outside_the_phase_is_not_counted():
    assert hold.move(TIME, held(0.8, 40e-6, at=2.5e-6), END_P2, END_P1, 0.8) == pytest.approx(0, abs=1e-12)
    assert hold.move(TIME, held(0.8, 40e-6, at=1.9e-6), END_P2, END_P1, 0.8) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("past", [False, True], ids=["just inside", "just past"])
def test_move_just_inside_and_just_past_the_row(tmp_path, past):
    step = (limit() + (0.01 if past else -0.01)) * 1e-6
    figures = hold.measure_folder(folder_with(tmp_path, {"p0v8": step}))
    assert figures["hold_uv"] == pytest.approx(limit() + (0.01 if past else -0.01), abs=1e-4)
    assert (figures["hold_uv"] > limit()) == past


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0), (-3.0, 5.0)])
def test_largest_move_in_size_whatever_the_order_and_sign(tmp_path, first, second):
    figures = hold.measure_folder(folder_with(tmp_path, {"n1v6": first * 1e-6, "p1v6": second * 1e-6}))
    assert figures["hold_uv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["move_n1v6_uv"] == pytest.approx(first, abs=1e-4)
    assert figures["move_p1v6_uv"] == pytest.approx(second, abs=1e-4)


@pytest.mark.parametrize("name", list(hold.LEVELS))
def test_every_level_is_read(tmp_path, name):
    figures = hold.measure_folder(folder_with(tmp_path, {name: -7e-6}))
    assert figures["hold_uv"] == pytest.approx(7.0, abs=1e-4)


def test_largest_of_equal_sizes_is_the_first():
    assert hold.largest({"a": -2.0, "b": 2.0}) == "a"
    assert hold.largest({"b": 2.0, "a": -2.0}) == "b"
    with pytest.raises(hold.HoldError, match="no moves"):
        hold.largest({})


@pytest.mark.parametrize("share, refused", [(0.099, False), (-0.099, False), (0.101, True), (-0.101, True)])
def test_level_missed_by_more_than_ten_percent_is_refused(share, refused):
    vod = held(1.6) * (1 + share)
    if refused:
        with pytest.raises(hold.HoldError, match="does not hold its level.* more than 10% from 1.6 V"):
            hold.move(TIME, vod, END_P2, END_P1, 1.6)
    else:
        assert hold.move(TIME, vod, END_P2, END_P1, 1.6) == pytest.approx(0, abs=1e-12)


def test_level_missed_by_exactly_the_tolerance_is_held():
    vod = np.full_like(TIME, 1.5)
    assert hold.move(TIME, vod, END_P2, END_P1, 1.0, tolerance=0.5) == 0


def test_level_of_zero_is_refused():
    with pytest.raises(hold.HoldError, match="not zero"):
        hold.move(TIME, np.zeros_like(TIME), END_P2, END_P1, 0.0)


def test_end_of_p1_at_the_end_of_the_record_is_read():
    assert hold.move(TIME, held(0.8, 1e-6), END_P2, TIME[-1], 0.8) == pytest.approx(1e-6, abs=1e-12)
    assert hold.move(TIME, held(0.8, 1e-6, at=0.5e-6), TIME[0], END_P1, 0.8) == pytest.approx(1e-6, abs=1e-12)


def test_dead_output_is_refused():
    with pytest.raises(hold.HoldError, match="more than 10%"):
        hold.move(TIME, np.zeros_like(TIME), END_P2, END_P1, -0.8)


@pytest.mark.parametrize("end_p2, end_p1, words", [(2.49e-6, 1.99e-6, "not after its start"),
                                                  (1.99e-6, 2.7e-6, "outside the record"),
                                                  (-1e-9, 2.49e-6, "outside the record"),
                                                  (float("nan"), 2.49e-6, "must be finite")])
def test_instants_outside_or_out_of_order_are_refused(end_p2, end_p1, words):
    with pytest.raises(hold.HoldError, match=words):
        hold.move(TIME, held(0.8), end_p2, end_p1, 0.8)


def test_record_of_two_points_is_read_between_them():
    time = np.array([0.0, 2.6e-6])
    vod = np.array([0.8, 0.8 + 2.6e-6])
    assert hold.move(time, vod, END_P2, END_P1, 0.8) == pytest.approx(0.5e-6, rel=1e-6)


def test_equal_instants_are_refused():
    with pytest.raises(hold.HoldError, match="not after its start"):
        hold.move(TIME, held(0.8), END_P2, END_P2, 0.8)


def test_time_that_is_not_finite_is_refused():
    time = TIME.copy()
    time[100] = np.inf
    with pytest.raises(hold.HoldError, match="not finite"):
        hold.move(time, held(0.8), END_P2, END_P1, 0.8)


def test_record_that_is_short_uneven_or_not_increasing_is_refused():
    with pytest.raises(hold.HoldError, match="short or uneven"):
        hold.move(TIME[:1], held(0.8)[:1], END_P2, END_P1, 0.8)
    with pytest.raises(hold.HoldError, match="short or uneven"):
        hold.move(TIME, held(0.8)[:-1], END_P2, END_P1, 0.8)
    time = TIME.copy()
    time[2000] = time[1999]
    with pytest.raises(hold.HoldError, match="does not strictly increase"):
        hold.move(time, held(0.8), END_P2, END_P1, 0.8)
    vod = held(0.8)
    vod[100] = np.nan
    with pytest.raises(hold.HoldError, match="not finite"):
        hold.move(TIME, vod, END_P2, END_P1, 0.8)


@pytest.mark.parametrize("name", list(hold.LEVELS))
def test_missing_record_is_refused(tmp_path, name):
    with pytest.raises(hold.RecordError, match="no record"):
        hold.measure_folder(folder_with(tmp_path, texts={name: False}))


@pytest.mark.parametrize("line, words", [(" 2.0e-6 abc 2.0e-6 1.65\n", "not numbers"), (" 2.0e-6 0.8\n", "2 columns"),
                                         ("vod vocm\n", "2 columns")])
def test_garbled_line_is_refused(tmp_path, line, words):
    lines = wrdata(TIME, held(0.8)).splitlines(keepends=True)
    lines[1500] = line
    with pytest.raises(hold.RecordError, match=words):
        hold.measure_folder(folder_with(tmp_path, texts={"p0v8": "".join(lines)}))


@pytest.mark.parametrize("name", ["hold_p2", "hold_p1"])
def test_missing_or_repeated_log_line_is_refused(tmp_path, name):
    line = next(line for line in LOG.splitlines() if line.startswith(name))
    with pytest.raises(hold.RecordError, match=f"does not print {name}"):
        hold.measure_folder(folder_with(tmp_path, log=LOG.replace(line + "\n", "")))
    with pytest.raises(hold.RecordError, match=f"prints {name} 2 times"):
        hold.measure_folder(folder_with(tmp_path, log=LOG + line + "\n"))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(hold.RecordError, match="no run log"):
        hold.measure_folder(folder_with(tmp_path, log=False))


def run_main(*arguments, environment=None):
    return run_module("gelric.hold", *arguments, environment=environment)


def test_main_prints_the_figures(tmp_path):
    done = run_main(folder_with(tmp_path, {"n0v8": 2e-6, "p1v6": -4e-6}))
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["move_n1v6_uv", "move_n0v8_uv", "move_p0v8_uv", "move_p1v6_uv", "hold_uv"]
    assert float(dict(pairs)["hold_uv"]) == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("texts, log, words", [({"p1v6": False}, LOG, "no record"),
                                              ({}, LOG.replace("2.49e-06", "x"), "not a number"),
                                              ({"n1v6": wrdata(TIME, np.zeros_like(TIME))}, LOG, "does not hold")])
def test_main_fails_on_a_bad_folder(tmp_path, texts, log, words):
    done = run_main(folder_with(tmp_path, texts=texts, log=log))
    assert done.returncode != 0
    assert words in done.stderr and done.stdout == ""


def test_main_reads_the_signoff_folder_by_default(tmp_path):
    done = run_main(environment=dict(os.environ, SIGNOFF_DIR=str(folder_with(tmp_path))))
    assert done.returncode == 0, done.stderr
    assert "hold_uv = 0\n" in done.stdout


def test_bench_writes_a_record_for_each_level_and_prints_the_instants():
    deck = (ROOT / "benches/hold.sp").read_text()
    levels = re.search(r"^foreach level (.+)$", deck, re.M)[1].split()
    assert [float(level) for level in levels] == list(hold.LEVELS.values())
    assert "wrdata hold_$level vod vocm" in deck
    assert all(f"print {name}" in deck for name in hold.LOG_NAMES)


def undelayed_bench(folder):
    """The hold bench with the fault cmfb_p2_undelayed applied to a copy."""
    copy = Path(folder) / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches/hold.sp", copy / "benches/hold.sp")
    patch = (ROOT / "tests/faults/cmfb_p2_undelayed.patch").read_text()
    assert patch.startswith("deliberate test bug")
    subprocess.run(["patch", "-s", "-p1"], input=patch, text=True, cwd=copy, check=True)
    return copy / "benches/hold.sp"


def bench_move(bench, cells, folder):
    spice.bench(bench, cells, corners.load()["tt"], folder)
    return hold.measure_folder(folder)["move_p1v6_uv"]


def second_move(cells, folder, undelayed):
    deck = (ROOT / "tests/cases/hold_second.sp").read_text()
    if undelayed:
        deck = deck.replace("p2d p2db lpf_cmfb", "p2 p2b lpf_cmfb")
        assert "p2 p2b lpf_cmfb" in deck
    text = spice.bench_text(deck, cells, corners.load()["tt"], folder, options="reltol=1e-5")
    return spice.values(text)["second_uv"]


@pytest.mark.parametrize("undelayed, tolerance", [(True, 0.05), (False, 0.25)], ids=["undelayed", "as drawn"])
def test_bench_meets_a_second_simulation(tmp_path, undelayed, tolerance):
    """The bench's move at +1.6 V against a deck written apart: the level set by initial conditions, reltol 1e-5,
    0.5 ns steps, the fifth period, and ngspice's own measure, on the schematic netlists at tt."""
    cells = "".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in ("lpf_ota", "lpf_cmfb"))
    bench = undelayed_bench(tmp_path) if undelayed else ROOT / "benches/hold.sp"
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        first = pool.submit(bench_move, bench, cells, tmp_path / "bench")
        second = pool.submit(second_move, cells, tmp_path / "second", undelayed)
        first, second = first.result(), second.result()
    print(f"move at +1.6 V: bench {first:.4g} uV, second simulation {second:.4g} uV")
    assert first > 0 and second > 0
    assert first == pytest.approx(second, rel=tolerance)
