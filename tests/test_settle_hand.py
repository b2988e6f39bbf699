import math
from pathlib import Path

import numpy as np
import pytest

from gelric import corners, settle, spice

ROOT = Path(__file__).resolve().parent.parent
BAND = 160e-6


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The settle bench and the same network frozen in p2, on the schematic netlists at tt."""
    folder = tmp_path_factory.mktemp("settle_hand")
    cells = (ROOT / "build/lpf_ota.spice").read_text() + (ROOT / "build/lpf_cmfb.spice").read_text()
    corner = corners.load()["tt"]
    spice.bench(ROOT / "benches/settle.sp", cells, corner, folder / "settle")
    found = spice.values(spice.bench(ROOT / "tests/cases/settle_ac.sp", cells, corner, folder / "ac"))
    return folder / "settle", found


def crossing(time, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0][0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def test_settling_agrees_with_slew_and_loop_bandwidth(runs):
    folder, ac = runs
    time, vod, vocm = settle.record(folder / settle.RECORD, 2)
    window = settle.log_values(folder / settle.LOG, settle.LOG_NAMES)
    start, end, ideal = window["settle_start"], window["settle_end"], window["settle_ideal"]
    measured = settle.measure(time, vod, vocm, start, end, ideal)["settle_ns"]

    # the slew rate in the middle of the step and the crossover of the loop, from the network's closed-loop edge
    inside = (time >= start) & (time <= end)
    time, vod = time[inside] - start, vod[inside]
    slew = (ideal / 2) / (crossing(time, vod, ideal / 4) - crossing(time, vod, -ideal / 4))
    tau = 1 / (2 * math.pi * ac["f3db_hz"])

    # the output first kicks away through the capacitors, slews to within slew * tau of the end, then settles
    kick = int(np.argmin(vod))
    linear = slew * tau
    estimate = time[kick] + (ideal / 2 - linear - vod[kick]) / slew + tau * math.log(linear / BAND)
    ratio = measured / (estimate * 1e9)
    print(f"settle {measured:.1f} ns, estimate {estimate * 1e9:.1f} ns from {slew / 1e6:.2f} V/us, "
          f"tau {tau * 1e9:.2f} ns and a kick to {vod[kick]:.3f} V")
    assert 0.75 < ratio < 1.33


def test_the_step_leaves_time_for_the_common_mode_loop():
    """A crossed common-mode loop needs a few periods to pull the outputs down; with the step in the second
    period its step still ends within 1 %, so the fault would pass the settling row."""
    values = {}
    for line in (ROOT / "benches/settle.sp").read_text().splitlines():
        if line.startswith(".param"):
            values |= dict(pair.split("=") for pair in line.split()[1:])
    assert spice.number(values["tstep"]) / spice.number(values["period"]) >= 4.5
