"""The filter's gain from Vi2 at both fb levels against its gain from Vi1, from the fbgain bench's records.

Each step's response is its run less the baseline at the end of every p2 after the step, so that the offset
and the start-up, common to all runs, cancel. With Vo = F(Vi1 - Vi2), G1 = -(delta vod)/(delta Vi1), and the
Vi2 gains take Vi2 = +Vr at fb high and -Vr at fb low, so that all three are equal in a sound filter.
"""

import math
from pathlib import Path

import numpy as np

from .settle import RecordError, log_values, record, run_folder, series

RECORDS = {"base": "fbgain_base", "vi1": "fbgain_vi1", "high": "fbgain_high", "low": "fbgain_low"}
LOG = "run.log"
LOG_NAMES = ("fbgain_first", "fbgain_period", "fbgain_count", "fbgain_step")
# the filter's first period moves vod by G/(1 + alpha), near 0.1 of the step; a hundredth of the step is a
# Vi1 step that never reached the output
LEAST_GAIN = 0.01
FIGURES = ("gain_vi1", "gain_vi2_high", "gain_vi2_low", "fb_error_pct")


class FbgainError(RecordError):
    pass


def instants(first, period, count):
    """The ends of p2 that the gains are read at."""
    if not (math.isfinite(first) and math.isfinite(period) and period > 0):
        raise FbgainError(f"the first reading at {first:g} s and the period {period:g} s must be finite, the period "
                          "positive")
    if not (math.isfinite(count) and count >= 1 and count == int(count)):
        raise FbgainError(f"the count of periods ({count:g}) must be a whole number of at least 1")
    return first + period * np.arange(int(count))


def readings(name, time, vod, at):
    """vod at the instants, refused unless the record covers them all."""
    time, vod = series(FbgainError, time, vod=vod)
    if at[0] < time[0] or at[-1] > time[-1]:
        raise FbgainError(f"the record {name} runs from {time[0]:g} s to {time[-1]:g} s and does not hold the readings "
                          f"from {at[0]:g} s to {at[-1]:g} s")
    return np.interp(at, time, vod)


def gains(runs, at, step):
    """{vi1, high, low: the gain in each period}; runs maps each of RECORDS to its (time, vod)."""
    if not (math.isfinite(step) and step != 0):
        raise FbgainError(f"the step ({step:g} V) must be finite and not zero")
    if missing := [name for name in RECORDS if name not in runs]:
        raise FbgainError(f"no run {', '.join(missing)}")
    values = {name: readings(name, *runs[name], at) for name in RECORDS}
    moved = {name: values[name] - values["base"] for name in ("vi1", "high", "low")}

    vi1 = -moved["vi1"] / step
    if (small := np.abs(vi1) < LEAST_GAIN).any():
        period = int(np.argmax(small))
        raise FbgainError(f"the Vi1 step never moved the output: {moved['vi1'][period]:.3g} V in period {period} after "
                          f"the step, a gain under {LEAST_GAIN:g}")
    return {"vi1": vi1, "high": moved["high"] / step, "low": moved["low"] / -step}


def largest_error(found):
    """(error in percent, fb level, period) of the Vi2 gain farthest from the Vi1 gain; of equal ones, the first."""
    worst = (-1.0, "", -1)
    for level in ("high", "low"):
        for period, ratio in enumerate(found[level] / found["vi1"]):
            error = abs(ratio - 1) * 100
            if error > worst[0]:
                worst = (float(error), level, period)
    return worst


def measure_folder(folder):
    """The three gains at the last period read, and the largest error of a Vi2 gain over both levels and every
    period."""
    folder = Path(folder)
    found = log_values(folder / LOG, LOG_NAMES)
    at = instants(found["fbgain_first"], found["fbgain_period"], found["fbgain_count"])
    runs = {}
    for name, path in RECORDS.items():
        time, vod = record(folder / path, 1)
        runs[name] = (time, vod)

    found = gains(runs, at, found["fbgain_step"])
    error, _, _ = largest_error(found)
    return {"gain_vi1": float(found["vi1"][-1]), "gain_vi2_high": float(found["high"][-1]),
            "gain_vi2_low": float(found["low"][-1]), "fb_error_pct": error}


def main(arguments=None):
    figures = run_folder("gelric.fbgain", measure_folder, arguments)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")

if __name__ == "__main__":
    main()
