"""Settling time of the filter's differential output after a full-scale step, from the settle bench's record."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

RECORD = "settle.dat"
LOG = "run.log"
LOG_NAMES = ("settle_start", "settle_end", "settle_ideal")
LEAST_SAMPLES = 50


class RecordError(ValueError):
    pass


class SettleError(RecordError):
    pass


def record(path, sets):
    """The columns of an ngspice wrdata file of `sets` vectors: the time, then each vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"no record {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * sets:
            raise RecordError(f"line {number} of {path} holds {len(words)} columns, not {sets} pairs of time and value")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise RecordError(f"line {number} of {path} is not numbers: {line.strip()!r}") from error
    if not rows:
        raise RecordError(f"the record {path} is empty")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"the record {path} holds values that are not finite")
    time = data[:, 0]
    for column in range(2, 2 * sets, 2):
        if not np.array_equal(data[:, column], time):
            raise RecordError(f"the time columns of {path} differ")
    return [time] + [data[:, column] for column in range(1, 2 * sets, 2)]


def log_values(path, names):
    """{name: value} of the lines 'name = number' of a run log, each printed exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"no run log {path}: {error.strerror}") from error

    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.M | re.I)
        matches = pattern.findall(text)
        if not matches:
            raise RecordError(f"{path} does not print {name}")
        if len(matches) > 1:
            raise RecordError(f"{path} prints {name} {len(matches)} times, not once")
        try:
            value = float(matches[0])
        except ValueError as error:
            raise RecordError(f"{path} prints {name} as {matches[0]!r}, not a number") from error
        if not math.isfinite(value):
            raise RecordError(f"{path} prints {name} as {matches[0]!r}, not a finite number")
        found[name] = value
    return found


def series(error, time, **values):
    """time and the named values as float arrays, refused unless they form one record of finite numbers in
    strictly increasing time."""
    time = np.asarray(time, float)
    arrays = {name: np.asarray(value, float) for name, value in values.items()}
    if time.ndim != 1 or time.size < 2 or any(array.shape != time.shape for array in arrays.values()):
        sizes = ", ".join(f"{array.size} {name}" for name, array in arrays.items())
        raise error(f"the record is empty, short or uneven ({time.size} times, {sizes})")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays.values())):
        raise error("the record holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise error("the record's time does not strictly increase")
    return (time, *arrays.values())


def span(error, time, start, end, name):
    """Refuses a span that does not end after its start or does not lie in the record."""
    if end <= start:
        raise error(f"{name} ends at {end:g} s, not after its start at {start:g} s")
    if start < time[0] or end > time[-1]:
        raise error(f"{name} {start:g} s to {end:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")


def measure(time, vod, vocm, start, end, ideal, band=160e-6, tolerance=0.01):
    """Step, final common mode and settling time of vod between start and end, the stepping phase.

    The settling time is the last exit of vod from the band around its final value, from start. A step
    off the ideal by more than the tolerance reads as the whole phase, never as settled.
    """
    time, vod, vocm = series(SettleError, time, vod=vod, vocm=vocm)
    if not all(math.isfinite(value) for value in (start, end, ideal, band, tolerance)):
        raise SettleError("the start, end, ideal step, band and tolerance must be finite")
    if ideal == 0 or band <= 0 or tolerance <= 0:
        raise SettleError(f"the ideal step ({ideal:g}) must not be zero, the band ({band:g}) and tolerance ({tolerance:g}) "
                          "must be positive")
    span(SettleError, time, start, end, "the phase")
    inside = (time >= start) & (time <= end)
    if inside.sum() < LEAST_SAMPLES:
        raise SettleError(f"{inside.sum()} samples lie in the phase, fewer than {LEAST_SAMPLES}")

    first, final = (float(np.interp(edge, time, vod)) for edge in (start, end))
    step = final - first
    figures = {"step_v": step, "vocm_v": float(np.interp(end, time, vocm))}
    if abs(step - ideal) > tolerance * abs(ideal):
        figures["settle_ns"] = (end - start) * 1e9
        return figures

    # the phase's own edges join the samples so that the crossing may fall before the first one
    middle = (time > start) & (time < end)
    times = np.concatenate([[start], time[middle], [end]])
    error = np.concatenate([[first], vod[middle], [final]]) - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        figures["settle_ns"] = 0.0
        return figures

    last = outside[-1]
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    figures["settle_ns"] = float((crossing - start) * 1e9)
    return figures


def measure_folder(folder):
    folder = Path(folder)
    time, vod, vocm = record(folder / RECORD, 2)
    found = log_values(folder / LOG, LOG_NAMES)
    return measure(time, vod, vocm, found["settle_start"], found["settle_end"], found["settle_ideal"])


def run_folder(program, measure, arguments=None):
    """The figures of the run folder named on the command line, or of $SIGNOFF_DIR; exits on any error."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        sys.exit(f"{program}: one run folder, not {len(arguments)}")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{program}: no run folder given and SIGNOFF_DIR is not set")
    try:
        return measure(folder)
    except RecordError as error:
        sys.exit(f"{program}: {error}")


def main(arguments=None):
    figures = run_folder("gelric.settle", measure_folder, arguments)
    for name in ("settle_ns", "step_v", "vocm_v"):
        print(f"{name} = {figures[name]:.6g}")

if __name__ == "__main__":
    main()
