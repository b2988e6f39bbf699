import math
import os
from pathlib import Path

import numpy as np
import pytest

from gelric import settle
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
START, END, IDEAL, BAND = 1.5e-6, 1.99e-6, 1.6, 160e-6
PHASE_NS = (END - START) * 1e9
TIME = np.linspace(0, END, 1991)
FIRST = 1500
LOG = "settle_start = 1.5e-06\nsettle_end = 1.99e-06\nsettle_ideal = 1.6\n"


def exponential(tau_ns, amplitude=IDEAL, low=-0.8):
    """vod rising by amplitude from low with time constant tau_ns from START, on a 1 ns grid."""
    elapsed = np.clip(TIME - START, 0, None) * 1e9
    return low + amplitude * (1 - np.exp(-elapsed / tau_ns))


def closed_form(tau_ns, amplitude=IDEAL, band=BAND):
    """The last time at which the exponential lies band away from its value at END."""
    return -tau_ns * math.log(band / amplitude + math.exp(-PHASE_NS / tau_ns))


def bump(vod, at_ns, peak, width=10):
    """A triangle of the given peak at at_ns into the phase, width ns on either side."""
    vod = np.array(vod)
    shape = peak * (1 - np.abs(np.arange(-width, width + 1)) / width)
    vod[FIRST + at_ns - width:FIRST + at_ns + width + 1] += shape
    return vod


def measured(vod, **options):
    return settle.measure(TIME, vod, np.full(TIME.size, 1.65), START, END, IDEAL, **options)


def wrdata(time, vod, vocm):
    return "".join(f" {t:.8e} {v:.8e} {t:.8e} {c:.8e} \n" for t, v, c in zip(time, vod, vocm))


def folder_with(tmp_path, record=None, log=LOG):
    if record is None:
        record = wrdata(TIME, exponential(30), np.full(TIME.size, 1.65))
    if record is not False:
        (tmp_path / "settle.dat").write_text(record)
    if log is not False:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def replaced(text, index, line):
    lines = text.splitlines(keepends=True)
    lines[index] = line
    return "".join(lines)


def test_grid_holds_the_phase_edges():
    assert TIME[FIRST] == START and TIME[-1] == END


@pytest.mark.parametrize("tau_ns", [10, 30, 50])
def test_exponential_settles_at_its_closed_form(tau_ns):
    figures = measured(exponential(tau_ns))
    assert figures["settle_ns"] == pytest.approx(closed_form(tau_ns), abs=0.5)
    assert figures["step_v"] == pytest.approx(IDEAL, rel=1e-3)
    assert figures["vocm_v"] == pytest.approx(1.65)


def test_falling_step_against_a_falling_ideal():
    figures = settle.measure(TIME, -exponential(30), np.full(TIME.size, 1.65), START, END, -IDEAL)
    assert figures["settle_ns"] == pytest.approx(closed_form(30), abs=0.5)


def test_output_that_never_leaves_the_band_settles_at_zero():
    assert measured(exponential(30), band=2.0)["settle_ns"] == 0


@pytest.mark.parametrize("vod", [np.full(TIME.size, -0.8), np.full(TIME.size, -1.6), np.full(TIME.size, 1.6)],
                         ids=["flat", "railed low", "railed high"])
def test_flat_or_railed_output_takes_the_whole_phase(vod):
    figures = measured(vod)
    assert figures["settle_ns"] == PHASE_NS == pytest.approx(490, abs=1e-9)
    assert figures["step_v"] == 0


@pytest.mark.parametrize("short, whole_phase", [(0.011, True), (0.009, False), (-0.011, True), (-0.009, False),
                                                (0.01 * (1 + 1e-4), True), (0.01 * (1 - 1e-4), False)])
def test_step_off_the_ideal_by_more_than_one_percent_takes_the_whole_phase(short, whole_phase):
    amplitude = IDEAL * (1 - short)
    settle_ns = measured(exponential(30, amplitude))["settle_ns"]
    if whole_phase:
        assert settle_ns == PHASE_NS
    else:
        assert settle_ns == pytest.approx(closed_form(30, amplitude), abs=0.5)


def test_step_exactly_at_the_tolerance_is_measured():
    # values a power of two apart, so that the step sits on the limit with no rounding
    tolerance, ideal = 2 ** -7, 1.0
    vod = exponential(30, ideal * (1 - tolerance), low=-0.5)
    vod[-1] = -0.5 + ideal * (1 - tolerance)
    figures = settle.measure(TIME, vod, np.full(TIME.size, 1.65), START, END, ideal, tolerance=tolerance)
    assert abs(figures["step_v"] - ideal) == tolerance * ideal
    assert figures["settle_ns"] == pytest.approx(closed_form(30, ideal * (1 - tolerance)), abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_just_inside_and_just_past_the_band(sign):
    base = exponential(10)
    inside = measured(bump(base, 300, sign * (BAND - 5e-6)))["settle_ns"]
    past = measured(bump(base, 300, sign * (BAND + 5e-6)))["settle_ns"]
    assert inside == pytest.approx(closed_form(10), abs=0.5)
    assert past == pytest.approx(300 + 10 * (1 - BAND / (BAND + 5e-6)), abs=1e-6)
    assert past - inside == pytest.approx(300 + 10 * (1 - BAND / (BAND + 5e-6)) - closed_form(10), abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_to_the_band_itself_is_within(sign):
    # a final value of zero keeps the error exact
    vod = exponential(10, low=-IDEAL)
    vod[-1] = 0.0
    vod[FIRST + 300] = sign * BAND
    figures = measured(vod)
    assert figures["step_v"] == IDEAL
    assert figures["settle_ns"] == pytest.approx(closed_form(10), abs=0.5)


@pytest.mark.parametrize("first, second", [(200e-6, -200e-6), (-200e-6, 200e-6)])
def test_last_exit_counts(first, second):
    vod = bump(bump(exponential(10), 200, first), 350, second)
    assert measured(vod)["settle_ns"] == pytest.approx(352, abs=1e-6)
    vod = bump(bump(exponential(10), 200, second), 350, first * 0.5)
    assert measured(vod)["settle_ns"] == pytest.approx(200 + 10 * (1 - BAND / 200e-6), abs=1e-3)


def test_exit_between_start_and_the_first_sample_inside():
    time = START + np.arange(-1, 60) * 1e-9 + 0.5e-9
    vod = np.where(time < START, -0.8, 0.8)
    figures = settle.measure(time, vod, np.full(time.size, 1.65), START, time[-1], 0.8)
    assert figures["step_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["settle_ns"] == pytest.approx(0.5 * (1 - BAND / 0.8), abs=1e-6)


@pytest.mark.parametrize("samples, passes", [(49, False), (50, True)])
def test_samples_in_the_phase(samples, passes):
    time = np.arange(100) * 1e-9
    vod = np.where(np.arange(100) <= 10, -0.8, 0.8)
    arguments = (time, vod, np.full(100, 1.65), time[10], time[10 + samples - 1], IDEAL)
    if passes:
        assert settle.measure(*arguments)["step_v"] == pytest.approx(IDEAL)
    else:
        with pytest.raises(settle.SettleError, match="49 samples lie in the phase"):
            settle.measure(*arguments)


@pytest.mark.parametrize("start, end, words", [(START, START, "not after its start"), (END, START, "not after its start"),
                                               (-1e-9, END, "outside the record"), (START, END + 1e-12, "outside the record")])
def test_phase_outside_the_record_is_refused(start, end, words):
    with pytest.raises(settle.SettleError, match=words):
        settle.measure(TIME, exponential(30), np.full(TIME.size, 1.65), start, end, IDEAL)


@pytest.mark.parametrize("which, index", [("time", 0), ("vod", FIRST + 100), ("vocm", -1)])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_value_that_is_not_finite_is_refused(which, index, value):
    record = {"time": np.array(TIME), "vod": exponential(30), "vocm": np.full(TIME.size, 1.65)}
    record[which][index] = value
    with pytest.raises(settle.SettleError, match="not finite"):
        settle.measure(record["time"], record["vod"], record["vocm"], START, END, IDEAL)


@pytest.mark.parametrize("index", [1, FIRST + 100, TIME.size - 1])
@pytest.mark.parametrize("shift", [0, -1e-9])
def test_time_that_does_not_increase_is_refused(index, shift):
    time = np.array(TIME)
    time[index] = time[index - 1] + shift
    with pytest.raises(settle.SettleError, match="does not strictly increase"):
        settle.measure(time, exponential(30), np.full(TIME.size, 1.65), START, END, IDEAL)


@pytest.mark.parametrize("ideal, band, tolerance", [(0.0, BAND, 0.01), (IDEAL, 0.0, 0.01), (IDEAL, BAND, 0.0),
                                                    (math.nan, BAND, 0.01)])
def test_meaningless_ideal_band_or_tolerance_is_refused(ideal, band, tolerance):
    with pytest.raises(settle.SettleError):
        settle.measure(TIME, exponential(30), np.full(TIME.size, 1.65), START, END, ideal, band, tolerance)


def test_uneven_record_is_refused():
    with pytest.raises(settle.SettleError, match="short or uneven"):
        settle.measure(TIME, exponential(30)[:-1], np.full(TIME.size, 1.65), START, END, IDEAL)


def test_span_from_the_first_to_the_last_sample_lies_in_the_record():
    assert settle.span(settle.SettleError, TIME, TIME[0], TIME[-1], "the phase") is None
    with pytest.raises(settle.SettleError, match="the phase .* lies outside the record"):
        settle.span(settle.SettleError, TIME, TIME[0] - 1e-12, TIME[-1], "the phase")


def test_record_of_one_or_two_samples_is_refused():
    with pytest.raises(settle.SettleError, match=r"short or uneven \(1 times, 1 vod, 1 vocm\)"):
        settle.measure(TIME[:1], exponential(30)[:1], [1.65], START, END, IDEAL)
    # two samples make a record, which holds too few samples in the phase
    with pytest.raises(settle.SettleError, match="0 samples lie in the phase"):
        settle.measure([0.0, 2e-6], [-0.8, 0.8], [1.65, 1.65], START, END, IDEAL)


def test_folder_measures_its_record(tmp_path):
    figures = settle.measure_folder(folder_with(tmp_path))
    assert figures["settle_ns"] == pytest.approx(closed_form(30), abs=0.5)


def test_log_among_other_lines(tmp_path):
    log = f"Circuit: settle\n\nsettle_starting = 3\n {LOG}Note: simulation done\nsettle_ns_guess = 1\n"
    assert settle.measure_folder(folder_with(tmp_path, log=log))["settle_ns"] == pytest.approx(closed_form(30), abs=0.5)


@pytest.mark.parametrize("record, words", [(False, "no record"), ("", "empty"), ("\n\n", "empty")])
def test_missing_or_empty_record_is_refused(tmp_path, record, words):
    with pytest.raises(settle.RecordError, match=words):
        settle.measure_folder(folder_with(tmp_path, record=record))


@pytest.mark.parametrize("index", [0, 1600, -1])
@pytest.mark.parametrize("line, words", [(" 1.0e-6 -8.0e-01 1.0e-6 1.65e+00 garbage\n", "5 columns"),
                                         (" 1.0e-6 -8.0e-01 1.0e-6 abc\n", "not numbers"),
                                         (" 1.0e-6 -8.0e-01\n", "2 columns"),
                                         ("vod vocm\n", "2 columns"),
                                         (" 1.0e-6 nan 1.0e-6 1.65e+00\n", "not finite"),
                                         (" 1.0e-6 -8.0e-01 1.0e-6 inf\n", "not finite")])
def test_garbled_line_is_refused(tmp_path, index, line, words):
    good = wrdata(TIME, exponential(30), np.full(TIME.size, 1.65))
    # a value that is not finite is found in the whole record, without its line
    where = "" if words == "not finite" else f"line {index % TIME.size + 1} of .*"
    with pytest.raises(settle.RecordError, match=f"{where}settle.dat.* {words}"):
        settle.measure_folder(folder_with(tmp_path, record=replaced(good, index, line)))


def test_record_of_one_vector_is_refused(tmp_path):
    record = "".join(f" {t:.8e} {v:.8e} \n" for t, v in zip(TIME, exponential(30)))
    with pytest.raises(settle.RecordError, match="2 columns, not 2 pairs"):
        settle.measure_folder(folder_with(tmp_path, record=record))


def test_time_columns_that_differ_are_refused(tmp_path):
    good = wrdata(TIME, exponential(30), np.full(TIME.size, 1.65))
    line = f" {TIME[1600]:.8e} 0.0 {TIME[1600] + 1e-12:.8e} 1.65\n"
    with pytest.raises(settle.RecordError, match="time columns"):
        settle.measure_folder(folder_with(tmp_path, record=replaced(good, 1600, line)))


def test_file_whose_time_does_not_increase_is_refused(tmp_path):
    time = np.array(TIME)
    time[1600] = time[1599]
    record = wrdata(time, exponential(30), np.full(TIME.size, 1.65))
    with pytest.raises(settle.SettleError, match="does not strictly increase"):
        settle.measure_folder(folder_with(tmp_path, record=record))


@pytest.mark.parametrize("name", ["settle_start", "settle_end", "settle_ideal"])
def test_missing_log_line_is_refused(tmp_path, name):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(settle.RecordError, match=f"does not print {name}"):
        settle.measure_folder(folder_with(tmp_path, log=log))


@pytest.mark.parametrize("name", ["settle_start", "settle_end", "settle_ideal"])
def test_repeated_log_line_is_refused(tmp_path, name):
    line = next(line for line in LOG.splitlines() if line.startswith(name))
    with pytest.raises(settle.RecordError, match=f"prints {name} 2 times"):
        settle.measure_folder(folder_with(tmp_path, log=LOG + line + "\n"))


@pytest.mark.parametrize("value, words", [("abc", "not a number"), ("1.5u", "not a number"), ("", "not a number"),
                                          ("nan", "not a finite number"), ("1.5e-06 1.6e-06", "not a number")])
def test_unparsed_log_value_is_refused(tmp_path, value, words):
    log = LOG.replace("settle_start = 1.5e-06", f"settle_start = {value}")
    with pytest.raises(settle.RecordError, match=words):
        settle.measure_folder(folder_with(tmp_path, log=log))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(settle.RecordError, match="no run log"):
        settle.measure_folder(folder_with(tmp_path, log=False))


def test_real_record_settles_near_its_quick_measure():
    figures = settle.measure_folder(CASES / "settle_tt")
    assert 250 <= figures["settle_ns"] <= 275
    assert figures["step_v"] == pytest.approx(IDEAL, rel=0.01)
    assert figures["vocm_v"] == pytest.approx(1.645, abs=0.01)


def run_main(*arguments, environment=None):
    return run_module("gelric.settle", *arguments, environment=environment)


def printed(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), stdout
    return {name: float(value) for name, value in pairs}


def test_main_prints_the_three_figures():
    done = run_main(CASES / "settle_tt")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == ["settle_ns", "step_v", "vocm_v"]
    assert 250 <= figures["settle_ns"] <= 275


def test_main_reads_the_signoff_folder_by_default():
    done = run_main(environment=dict(os.environ, SIGNOFF_DIR=str(CASES / "settle_tt")))
    assert done.returncode == 0, done.stderr
    assert 250 <= printed(done.stdout)["settle_ns"] <= 275


@pytest.mark.parametrize("record, log, words", [(False, LOG, "no record"), (None, LOG.replace("1.6", "x"), "not a number"),
                                                (None, LOG.replace("settle_end", "settle_stop"), "does not print")])
def test_main_fails_on_a_bad_folder(tmp_path, record, log, words):
    done = run_main(folder_with(tmp_path, record=record, log=log))
    assert done.returncode != 0
    assert words in done.stderr and done.stdout == ""


def test_main_fails_with_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = run_main(environment=environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_main_fails_with_two_folders(tmp_path):
    done = run_main(CASES / "settle_tt", tmp_path)
    assert done.returncode != 0 and "one run folder" in done.stderr
