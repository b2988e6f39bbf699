import math
import os
from pathlib import Path

import numpy as np
import pytest

from gelric import startup
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
FIRST, PERIOD, BAND = 0.99e-6, 1e-6, 0.01
TIME = np.arange(4001) * 10e-9
LAST = 99 + 39 * 100
LOG = "startup_first = 9.9e-07\nstartup_first_p1 = 4.9e-07\nstartup_period = 1e-06\nstartup_band = 0.01\n"


def geometric(ratio, sign=1, start=1.6):
    """A deviation of start * ratio**k at the k-th sample, on a 10 ns grid of 40 us."""
    return sign * start * ratio ** ((TIME - FIRST) / PERIOD)


def crossing(ratio, start=1.6):
    """The samples up to the last one outside the band, in closed form."""
    return math.floor(math.log(BAND / start) / math.log(ratio)) + 1


def counted(deviation, time=TIME):
    return startup.periods(time, deviation, FIRST, PERIOD, BAND)


def wrdata(time, deviation):
    return "".join(f" {t:.8e} {d:.8e} \n" for t, d in zip(time, deviation))


def folder_with(folder, vss=None, vdd=None, log=LOG):
    for name, deviation in (("startup_0", vss), ("startup_1", vdd)):
        if deviation is None:
            deviation = geometric(0.75)
        if deviation is not False:
            (folder / name).write_text(deviation if isinstance(deviation, str) else wrdata(TIME, deviation))
    if log is not False:
        (folder / "run.log").write_text(log)
    return folder


def replaced(text, index, line):
    lines = text.splitlines(keepends=True)
    lines[index] = line
    return "".join(lines)


def test_samples_fall_on_the_grid():
    values = startup.samples(TIME, TIME, FIRST, PERIOD)
    assert values.size == 40
    assert values == pytest.approx(FIRST + PERIOD * np.arange(40), abs=1e-18)


@pytest.mark.parametrize("sign", [-1, 1], ids=["from vss", "from vdd"])
@pytest.mark.parametrize("ratio", [0.75, 0.6, 0.85])
def test_geometric_decay_from_either_rail(sign, ratio):
    assert counted(geometric(ratio, sign)) == crossing(ratio)


def test_geometric_decay_at_three_quarters_takes_18_periods():
    assert crossing(0.75) == 18
    assert counted(geometric(0.75, -1)) == 18


def test_common_mode_within_the_band_throughout_takes_none():
    assert counted(np.full(TIME.size, BAND - 5e-6)) == 0
    assert counted(geometric(0.75, start=BAND - 5e-6)) == 0


@pytest.mark.parametrize("deviation", [np.full(TIME.size, 0.5), np.full(TIME.size, -1.65), geometric(0.99)],
                         ids=["stuck high", "stuck at vss", "too slow"])
def test_common_mode_never_within_the_band_takes_the_whole_run(deviation):
    assert counted(deviation) == 40


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("where, past_count", [(LAST, 40), (99 + 25 * 100, 26)])
def test_sample_just_inside_and_just_past_the_band(sign, where, past_count):
    inside, past = geometric(0.75, sign), geometric(0.75, sign)
    inside[where] = sign * (BAND - 5e-6)
    past[where] = sign * (BAND + 5e-6)
    assert counted(inside) == 18
    assert counted(past) == past_count


@pytest.mark.parametrize("sign", [-1, 1])
def test_sample_on_the_band_is_within(sign):
    deviation = geometric(0.75, sign)
    deviation[LAST - 1:LAST + 2] = sign * BAND
    assert counted(deviation) == 18


def test_excursion_between_samples_is_not_seen():
    deviation = geometric(0.75)
    deviation[LAST - 50] = 0.5
    assert counted(deviation) == 18


@pytest.mark.parametrize("end, passes", [(99 + 300, False), (99 + 400, True)])
def test_samples_in_the_record(end, passes):
    time, deviation = TIME[:end + 1], geometric(0.75)[:end + 1]
    if passes:
        assert counted(deviation, time) == 5
    else:
        with pytest.raises(startup.StartupError, match="4 samples, fewer than 5"):
            counted(deviation, time)


def test_sample_at_the_very_end_of_the_record_counts():
    # (9.99e-6 - 0.99e-6) / 1e-6 rounds to just under 9
    time = np.linspace(0, 9.99e-6, 1000)
    assert (time[-1] - FIRST) / PERIOD < 9
    deviation = np.where(time > 9.9e-6, BAND + 5e-6, 0.0)
    assert startup.samples(time, deviation, FIRST, PERIOD).size == 10
    assert counted(deviation, time) == 10


@pytest.mark.parametrize("first", [-1e-9, TIME[-1] + 1e-9])
def test_first_sample_outside_the_record_is_refused(first):
    with pytest.raises(startup.StartupError, match="outside the record"):
        startup.periods(TIME, geometric(0.75), first, PERIOD, BAND)


@pytest.mark.parametrize("period, band", [(0.0, BAND), (-PERIOD, BAND), (math.nan, BAND), (PERIOD, 0.0), (PERIOD, -BAND),
                                          (PERIOD, math.nan)])
def test_meaningless_period_or_band_is_refused(period, band):
    with pytest.raises(startup.StartupError):
        startup.periods(TIME, geometric(0.75), FIRST, period, band)


@pytest.mark.parametrize("which, index", [("time", 0), ("deviation", LAST), ("deviation", -1)])
@pytest.mark.parametrize("value", [math.nan, -math.inf])
def test_value_that_is_not_finite_is_refused(which, index, value):
    record = {"time": np.array(TIME), "deviation": geometric(0.75)}
    record[which][index] = value
    with pytest.raises(startup.StartupError, match="not finite"):
        startup.periods(record["time"], record["deviation"], FIRST, PERIOD, BAND)


@pytest.mark.parametrize("index", [1, LAST, TIME.size - 1])
@pytest.mark.parametrize("shift", [0, -1e-9])
def test_time_that_does_not_increase_is_refused(index, shift):
    time = np.array(TIME)
    time[index] = time[index - 1] + shift
    with pytest.raises(startup.StartupError, match="does not strictly increase"):
        counted(geometric(0.75), time)


def test_record_of_two_points_is_read_between_them():
    time = np.array([0.0, 40e-6])
    values = startup.samples(time, time, FIRST, PERIOD)
    assert values.size == 40 and values[-1] == pytest.approx(FIRST + 39 * PERIOD, rel=1e-12)
    with pytest.raises(startup.StartupError, match="short or uneven"):
        startup.samples(time[:1], time[:1], FIRST, PERIOD)


def test_first_sample_at_either_end_of_the_record():
    assert startup.samples(TIME, TIME, TIME[0], PERIOD)[0] == TIME[0]
    with pytest.raises(startup.StartupError, match="fewer than 5"):
        startup.samples(TIME, TIME, TIME[-1], PERIOD)


def test_uneven_record_is_refused():
    with pytest.raises(startup.StartupError, match="short or uneven"):
        counted(geometric(0.75)[:-1])


@pytest.mark.parametrize("vss_ratio, vdd_ratio", [(0.75, 0.6), (0.6, 0.75)], ids=["vss slower", "vdd slower"])
def test_folder_takes_the_slower_start(tmp_path, vss_ratio, vdd_ratio):
    figures = startup.measure_folder(folder_with(tmp_path, geometric(vss_ratio, -1), geometric(vdd_ratio, 1)))
    assert figures["periods_vss"] == crossing(vss_ratio)
    assert figures["periods_vdd"] == crossing(vdd_ratio)
    assert figures["periods"] == 18
    assert figures["deviation_vss_mv"] == pytest.approx(-1.6e3 * vss_ratio ** 39, rel=1e-6)
    assert figures["deviation_vdd_mv"] == pytest.approx(1.6e3 * vdd_ratio ** 39, rel=1e-6)
    # the last end of p1 comes half a period before the last end of p2
    assert figures["deviation_p1_vss_mv"] == pytest.approx(-1.6e3 * vss_ratio ** 38.5, rel=1e-6)
    assert figures["deviation_p1_vdd_mv"] == pytest.approx(1.6e3 * vdd_ratio ** 38.5, rel=1e-6)


@pytest.mark.parametrize("missing", ["startup_0", "startup_1"])
def test_missing_record_is_refused(tmp_path, missing):
    records = {"vss": False} if missing == "startup_0" else {"vdd": False}
    with pytest.raises(startup.RecordError, match=f"no record .*{missing}"):
        startup.measure_folder(folder_with(tmp_path, **records))


@pytest.mark.parametrize("side", ["vss", "vdd"])
@pytest.mark.parametrize("index", [0, LAST, -1])
@pytest.mark.parametrize("line, words", [(" 1.0e-6 abc\n", "not numbers"), (" 1.0e-6\n", "1 columns"),
                                         (" 1.0e-6 0.5 1.0e-6 0.5\n", "4 columns"), ("deviation\n", "1 columns"),
                                         (" 1.0e-6 nan\n", "not finite")])
def test_garbled_line_is_refused(tmp_path, side, index, line, words):
    text = replaced(wrdata(TIME, geometric(0.75)), index, line)
    record = "startup_0" if side == "vss" else "startup_1"
    with pytest.raises(startup.RecordError, match=f"{record}.* {words}"):
        startup.measure_folder(folder_with(tmp_path, **{side: text}))


@pytest.mark.parametrize("text", ["", "\n"])
def test_empty_record_is_refused(tmp_path, text):
    with pytest.raises(startup.RecordError, match="empty"):
        startup.measure_folder(folder_with(tmp_path, vdd=text))


def test_file_whose_time_does_not_increase_is_refused(tmp_path):
    time = np.array(TIME)
    time[LAST] = time[LAST - 1]
    with pytest.raises(startup.StartupError, match="does not strictly increase"):
        startup.measure_folder(folder_with(tmp_path, vss=wrdata(time, geometric(0.75))))


@pytest.mark.parametrize("name", ["startup_first", "startup_first_p1", "startup_period", "startup_band"])
def test_missing_or_repeated_log_line_is_refused(tmp_path, name):
    line = next(line for line in LOG.splitlines() if line.startswith(name))
    with pytest.raises(startup.RecordError, match=f"does not print {name}"):
        startup.measure_folder(folder_with(tmp_path, log=LOG.replace(line + "\n", "")))
    with pytest.raises(startup.RecordError, match=f"prints {name} 2 times"):
        startup.measure_folder(folder_with(tmp_path, log=LOG + line + "\n"))


@pytest.mark.parametrize("value", ["abc", "1u", "inf", ""])
def test_unparsed_log_value_is_refused(tmp_path, value):
    with pytest.raises(startup.RecordError, match="startup_period"):
        startup.measure_folder(folder_with(tmp_path, log=LOG.replace("= 1e-06", f"= {value}")))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(startup.RecordError, match="no run log"):
        startup.measure_folder(folder_with(tmp_path, log=False))


def run_main(*arguments, environment=None):
    return run_module("gelric.startup", *arguments, environment=environment)


def test_main_prints_the_figures(tmp_path):
    done = run_main(folder_with(tmp_path, geometric(0.6, -1), geometric(0.75, 1)))
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["periods_vss", "periods_vdd", "periods", "deviation_vss_mv", "deviation_vdd_mv",
                                           "deviation_p1_vss_mv", "deviation_p1_vdd_mv"]
    figures = {name: float(value) for name, value in pairs}
    assert (figures["periods_vss"], figures["periods_vdd"], figures["periods"]) == (10, 18, 18)


def test_main_reads_the_signoff_folder_by_default(tmp_path):
    done = run_main(environment=dict(os.environ, SIGNOFF_DIR=str(folder_with(tmp_path))))
    assert done.returncode == 0, done.stderr
    assert "periods = 18\n" in done.stdout


@pytest.mark.parametrize("records, log, words", [({"vdd": False}, LOG, "no record"),
                                                 ({}, LOG.replace("0.01", "x"), "not a number"),
                                                 ({"vss": " 0.0 abc\n"}, LOG, "not numbers")])
def test_main_fails_on_a_bad_folder(tmp_path, records, log, words):
    done = run_main(folder_with(tmp_path, log=log, **records))
    assert done.returncode != 0
    assert words in done.stderr and done.stdout == ""


def test_main_fails_with_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = run_main(environment=environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
