"""How far a held differential output moves from the end of p2 to the end of the next p1, from the hold bench's records."""

import math
from pathlib import Path

import numpy as np

from .settle import RecordError, log_values, record, run_folder, series, span

# the held levels of the differential output, as the bench names its records
LEVELS = {"n1v6": -1.6, "n0v8": -0.8, "p0v8": 0.8, "p1v6": 1.6}
RECORD = "hold_{level:g}"
LOG = "run.log"
LOG_NAMES = ("hold_p2", "hold_p1")
# a level missed by more than this share is an output that does not hold, never a small move; the offset
# of a mismatch sample moved a level of 0.8 V by 1.5 %
LEVEL_TOLERANCE = 0.1


class HoldError(RecordError):
    pass


def move(time, vod, end_p2, end_p1, level, tolerance=LEVEL_TOLERANCE):
    """vod at the end of p1 less vod at the end of the p2 before it, in volts."""
    time, vod = series(HoldError, time, vod=vod)
    if not all(math.isfinite(value) for value in (end_p2, end_p1, level)) or level == 0:
        raise HoldError(f"the instants ({end_p2:g} s, {end_p1:g} s) must be finite and the level ({level:g} V) finite "
                        "and not zero")
    span(HoldError, time, end_p2, end_p1, "the hold from the end of p2 to the end of p1")

    held, later = (float(np.interp(instant, time, vod)) for instant in (end_p2, end_p1))
    if abs(held - level) > tolerance * abs(level):
        raise HoldError(f"the output does not hold its level: {held:.6g} V at the end of p2, more than {tolerance:.0%} "
                        f"from {level:g} V")
    return later - held


def largest(moves):
    """The name of the largest move in size; of two equal in size, the first."""
    if not moves:
        raise HoldError("no moves to compare")
    return max(moves, key=lambda name: abs(moves[name]))


def measure_folder(folder):
    folder = Path(folder)
    found = log_values(folder / LOG, LOG_NAMES)
    figures = {}
    for name, level in LEVELS.items():
        time, vod, _ = record(folder / RECORD.format(level=level), 2)
        figures[f"move_{name}_uv"] = move(time, vod, found["hold_p2"], found["hold_p1"], level) * 1e6
    figures["hold_uv"] = abs(figures[largest(figures)])
    return figures


def main(arguments=None):
    figures = run_folder("gelric.hold", measure_folder, arguments)
    for name in [f"move_{name}_uv" for name in LEVELS] + ["hold_uv"]:
        print(f"{name} = {figures[name]:.6g}")

if __name__ == "__main__":
    main()
