"""A first look at the filter's step response: G and alpha read roughly from the output at the end of each p2.

Each sample after the step is taken as d[k+1] = r d[k] + c, the first-order filter of the plan, with d the
differential output less its level before the step; a straight-line fit of d[k+1] on d[k] gives the pole r and
the final value c/(1 - r). G = -(final)/(step), from G = -(voutp - voutn)/(vinp - vinn), and alpha = r/(1 - r).
Identification proper, with its own checks, is a later bench.
"""

import math
from pathlib import Path

import numpy as np

from .settle import RecordError, log_values, record, run_folder, series

RECORD = "step"
LOG = "run.log"
LOG_NAMES = ("step_first_period", "step_period_s", "step_size_v", "step_last_period")
# the samples before the step that set its level, and the fewest after it that a fit takes
BEFORE = 5
LEAST_AFTER = 10
FIGURES = ("gain", "alpha", "before_uv", "vocm_v")
# a pole nearer 1 than alpha = 1e4 is a ramp, an output that does not settle within any record of the bench
MOST_ALPHA = 1e4


class StepError(RecordError):
    pass


def samples(time, vod, first, period, last):
    """vod at the end of p2 (12 ns before each period's end) of periods first - BEFORE to last."""
    time, vod = series(StepError, time, vod=vod)
    if not (math.isfinite(period) and period > 0):
        raise StepError(f"the period ({period:g} s) must be finite and positive")
    if not all(math.isfinite(value) and value == int(value) for value in (first, last)):
        raise StepError(f"the periods of the step ({first:g}) and of the last sample ({last:g}) must be whole numbers")
    if first < BEFORE or last - first + 1 < LEAST_AFTER:
        raise StepError(f"the step in period {first:g} and the last sample in period {last:g} leave fewer than "
                        f"{BEFORE} samples before it or {LEAST_AFTER} after it")
    at = (np.arange(int(first) - BEFORE, int(last) + 1) + 1) * period - 12e-9
    if at[0] < time[0] or at[-1] > time[-1]:
        raise StepError(f"the record runs from {time[0]:g} s to {time[-1]:g} s and does not hold the samples from "
                        f"{at[0]:g} s to {at[-1]:g} s")
    return np.interp(at, time, vod)


def fit(values, step):
    """G, alpha and the level before the step, from the samples of samples()."""
    if not (math.isfinite(step) and step != 0):
        raise StepError(f"the step ({step:g} V) must be finite and not zero")
    values = np.asarray(values, float)
    before = float(np.mean(values[:BEFORE]))
    moved = values[BEFORE:] - before
    now, after = moved[:-1], moved[1:]
    spread = float(np.sum((now - now.mean()) ** 2))
    if not spread > 0:
        raise StepError("the output does not settle as a first-order filter: it does not move after the step")
    slope = float(np.sum((now - now.mean()) * (after - after.mean())) / spread)
    intercept = float(after.mean() - slope * now.mean())
    if not (0 < slope < MOST_ALPHA / (1 + MOST_ALPHA)):
        raise StepError(f"the output does not settle as a first-order filter: the pole reads {slope:.6g}")
    final = intercept / (1 - slope)
    return {"gain": float(-final / step), "alpha": float(slope / (1 - slope)), "before_uv": before * 1e6}


def measure_folder(folder):
    folder = Path(folder)
    found = log_values(folder / LOG, LOG_NAMES)
    time, vod, vocm = record(folder / RECORD, 2)
    values = samples(time, vod, found["step_first_period"], found["step_period_s"], found["step_last_period"])
    figures = fit(values, found["step_size_v"])
    figures["vocm_v"] = float(np.interp((found["step_last_period"] + 1) * found["step_period_s"] - 12e-9, time, vocm))
    return figures


def main(arguments=None):
    figures = run_folder("gelric.step", measure_folder, arguments)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
