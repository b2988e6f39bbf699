"""Start-up of the output common mode from either rail, in clock periods, from the startup bench's records."""

import math
from pathlib import Path

import numpy as np

from .settle import RecordError, log_values, record, run_folder, series

RECORDS = {"vss": "startup_0", "vdd": "startup_1"}
LOG = "run.log"
LOG_NAMES = ("startup_first", "startup_first_p1", "startup_period", "startup_band")
LEAST_SAMPLES = 5


class StartupError(RecordError):
    pass


def samples(time, deviation, first, period):
    """The deviation at first + k * period for every k whose time lies in the record."""
    time, deviation = series(StartupError, time, deviations=deviation)
    if not (math.isfinite(first) and math.isfinite(period) and period > 0):
        raise StartupError(f"the first sample at {first:g} s and the period {period:g} s must be finite, the period positive")
    if first < time[0] or first > time[-1]:
        raise StartupError(f"the first sample at {first:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")

    # a sample that rounding puts a hair past the record's end still counts
    count = math.floor((time[-1] - first) / period * (1 + 1e-9)) + 1
    if count < LEAST_SAMPLES:
        raise StartupError(f"the record holds {count} samples, fewer than {LEAST_SAMPLES}")
    return np.interp(first + period * np.arange(count), time, deviation)


def periods(time, deviation, first, period, band):
    """The samples up to and including the last one outside the band; all of them when the last is outside."""
    if not (math.isfinite(band) and band > 0):
        raise StartupError(f"the band {band:g} V must be positive")
    outside = np.nonzero(np.abs(samples(time, deviation, first, period)) > band)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def measure_folder(folder):
    folder = Path(folder)
    found = log_values(folder / LOG, LOG_NAMES)
    first, first_p1, period, band = (found[name] for name in LOG_NAMES)

    figures = {}
    for side, name in RECORDS.items():
        time, deviation = record(folder / name, 1)
        figures[f"periods_{side}"] = periods(time, deviation, first, period, band)
        figures[f"deviation_{side}_mv"] = samples(time, deviation, first, period)[-1] * 1e3
        figures[f"deviation_p1_{side}_mv"] = samples(time, deviation, first_p1, period)[-1] * 1e3
    figures["periods"] = max(figures["periods_vss"], figures["periods_vdd"])
    return figures


def main(arguments=None):
    figures = run_folder("gelric.startup", measure_folder, arguments)
    for name in ("periods_vss", "periods_vdd", "periods"):
        print(f"{name} = {figures[name]}")
    for name in ("deviation_vss_mv", "deviation_vdd_mv", "deviation_p1_vss_mv", "deviation_p1_vdd_mv"):
        print(f"{name} = {figures[name]:.6g}")

if __name__ == "__main__":
    main()
