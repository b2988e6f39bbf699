from pathlib import Path

import numpy as np
import pytest

from gelric import caps, corners, spice, step
from shared import run_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PERIOD = 1e-6
FIRST, LAST = 10, 39
SIZE = 0.1


def first_order(gain, alpha, before=2e-6, first=FIRST, last=LAST):
    """vod at the end of every p2 of periods 0 to last of y[k] = (alpha y[k-1] + G x[k]) / (1 + alpha) after a step
    of SIZE in period first, with y = -vod."""
    values, y = [], 0.0
    for period in range(last + 1):
        x = SIZE if period >= first else 0.0
        y = (alpha * y + gain * x) / (1 + alpha)
        values.append(before - y)
    return np.array(values)


def record(values, vocm=1.65):
    """A record that holds each value from the middle of its period to its end."""
    time = np.arange(len(values) * 100 + 1) * PERIOD / 100
    index = np.clip(np.floor(time / PERIOD - 0.5).astype(int), 0, len(values) - 1)
    return time, np.asarray(values)[index], np.full(time.shape, vocm)


def test_a_first_order_step_gives_back_its_gain_and_alpha():
    values = first_order(4.0, 40.0)
    time, vod, _ = record(values)
    found = step.fit(step.samples(time, vod, FIRST, PERIOD, LAST), SIZE)
    assert found["gain"] == pytest.approx(4.0, rel=1e-6)
    assert found["alpha"] == pytest.approx(40.0, rel=1e-6)
    assert found["before_uv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("gain", [4.0, -4.0])
def test_the_sign_of_the_gain_is_kept(gain):
    found = step.fit(first_order(gain, 40.0)[FIRST - step.BEFORE:], SIZE)
    assert found["gain"] == pytest.approx(gain, rel=1e-6)


def test_a_step_of_the_other_sense_reads_the_same_gain():
    found = step.fit(first_order(4.0, 20.0)[FIRST - step.BEFORE:] * -1, -SIZE)
    assert found["gain"] == pytest.approx(4.0, rel=1e-6)
    assert found["alpha"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("values, message", [(np.linspace(0, -1, 30), "the pole reads"),
                                            (np.full(30, 0.5), "it does not move after the step"),
                                            (-np.exp(0.1 * np.arange(30)), "the pole reads")])
def test_an_output_that_does_not_settle_fails(values, message):
    with pytest.raises(step.StepError, match=f"does not settle as a first-order filter: {message}"):
        step.fit(values, SIZE)


def test_five_samples_before_the_step_are_enough():
    """The level before the step is the mean of five samples, so a step in period 5 is read and one in 4 is not."""
    time, vod, _ = record(first_order(4.0, 40.0, first=5))
    assert len(step.samples(time, vod, 5, PERIOD, LAST)) == LAST + 1
    with pytest.raises(step.StepError, match="leave fewer than"):
        step.samples(time, vod, 4, PERIOD, LAST)


def test_a_record_that_starts_at_the_first_sample_is_read():
    time, vod, _ = record(first_order(4.0, 40.0))
    first = (FIRST - step.BEFORE + 1) * PERIOD - 12e-9
    kept = time >= first
    time, vod = np.concatenate([[first], time[kept]]), np.concatenate([[np.interp(first, time, vod)], vod[kept]])
    assert step.samples(time, vod, FIRST, PERIOD, LAST)[0] == pytest.approx(2e-6)
    with pytest.raises(step.StepError, match="does not hold the samples"):
        step.samples(time[1:], vod[1:], FIRST, PERIOD, LAST)


@pytest.mark.parametrize("past", [False, True], ids=["just inside", "just past"])
def test_alpha_just_inside_and_just_past_the_most(past):
    alpha = step.MOST_ALPHA * (1.01 if past else 0.99)
    values = first_order(4.0, alpha, first=step.BEFORE, last=step.BEFORE + 40)[:]
    if past:
        with pytest.raises(step.StepError, match="does not settle"):
            step.fit(values, SIZE)
    else:
        assert step.fit(values, SIZE)["alpha"] == pytest.approx(alpha, rel=1e-6)


@pytest.mark.parametrize("size", [0.0, float("nan")])
def test_a_step_of_nothing_fails(size):
    with pytest.raises(step.StepError, match="must be finite and not zero"):
        step.fit(first_order(4.0, 40.0), size)


@pytest.mark.parametrize("first, last, enough", [
    (step.BEFORE - 1, LAST, False), (step.BEFORE, LAST, True),
    (FIRST, FIRST + step.LEAST_AFTER - 2, False), (FIRST, FIRST + step.LEAST_AFTER - 1, True),
])
def test_too_few_samples_before_or_after_the_step_fail(first, last, enough):
    time, vod, _ = record(first_order(4.0, 40.0, first=first, last=LAST))
    if enough:
        assert len(step.samples(time, vod, first, PERIOD, last)) == last - first + 1 + step.BEFORE
    else:
        with pytest.raises(step.StepError, match="leave fewer than"):
            step.samples(time, vod, first, PERIOD, last)


def test_a_record_that_ends_before_the_last_sample_fails():
    time, vod, _ = record(first_order(4.0, 40.0))
    with pytest.raises(step.StepError, match="does not hold the samples"):
        step.samples(time, vod, FIRST, PERIOD, LAST + 1)


@pytest.mark.parametrize("first, period", [(10.5, PERIOD), (FIRST, 0.0), (FIRST, float("nan"))])
def test_bad_periods_fail(first, period):
    time, vod, _ = record(first_order(4.0, 40.0))
    with pytest.raises(step.StepError):
        step.samples(time, vod, first, period, LAST)


LOG = f"step_first_period = {FIRST}\nstep_period_s = {PERIOD}\nstep_size_v = {SIZE}\nstep_last_period = {LAST}\n"


def folder_with(folder, log=LOG, text=None):
    if text is not False:
        time, vod, _ = record(first_order(4.0, 40.0))
        # the common mode drifts, so that the instant it is read at shows
        vocm = 1.6 + 1e4 * time
        (folder / step.RECORD).write_text(text or "".join(f" {t:.10e} {v:.15e} {t:.10e} {c:.15e} \n"
                                                          for t, v, c in zip(time, vod, vocm)))
    if log is not False:
        (folder / "run.log").write_text(log)
    return folder


def test_the_folder_gives_the_figures(tmp_path):
    result = run_module("gelric.step", folder_with(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == set(step.FIGURES)
    assert float(printed["gain"]) == pytest.approx(4.0, rel=1e-5)
    # read at the end of the last p2, 12 ns before the end of period LAST
    assert float(printed["vocm_v"]) == pytest.approx(1.6 + 1e4 * ((LAST + 1) * PERIOD - 12e-9), abs=2e-5)


@pytest.mark.parametrize("case, message", [
    ({"log": False}, "no run log"),
    ({"log": LOG.replace(f"step_size_v = {SIZE}\n", "")}, "does not print step_size_v"),
    ({"text": False}, "no record"),
    ({"text": " 0.0 1.0 0.0 1.6 \n 1e-9 x 1e-9 1.6 \n"}, "is not numbers"),
    ({"text": " 0.0 1.0 \n"}, "columns"),
])
def test_a_missing_or_garbled_folder_fails(tmp_path, case, message):
    result = run_module("gelric.step", folder_with(tmp_path, **case))
    assert result.returncode != 0 and message in result.stderr, result.stderr
    assert "gain =" not in result.stdout


def test_the_bench_on_the_ideal_stand_in_meets_charge_balance(tmp_path):
    """The step bench, shortened to 30 periods, on the ideal stand-in, against G and alpha from charge balance."""
    deck = (ROOT / "benches/step.sp").read_text().replace("first=30 vstep=0.1 periods=90", "first=8 vstep=0.1 periods=30")
    assert "periods=30" in deck
    folder = tmp_path / "tt"
    spice.bench_text(deck, (CASES / "lpf_ideal.spice").read_text(), corners.load()["tt"], folder)
    found = step.measure_folder(folder)
    c2, off, c3, c1 = (1330.56 + 50.56) * 1e-15, 7 * 6.32e-15, 344.96e-15, 13.8e-12
    gain, alpha = caps.gain(c2, off, c3, 1e4), caps.alpha(c1, c2, off, c3, 1e4)
    print(f"stand-in: G {found['gain']:.5f} against {gain:.5f}, alpha {found['alpha']:.4f} against {alpha:.4f}")
    assert found["gain"] == pytest.approx(gain, rel=1e-3)
    assert found["alpha"] == pytest.approx(alpha, rel=2e-3)
