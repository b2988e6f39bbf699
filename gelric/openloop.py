"""A second measure of the OTA's DC gain: the slope of its open-loop DC transfer."""

import math

import numpy as np

from . import spice

DECK = """openloop: differential DC transfer of lpf_ota
vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 1.65
vpd pd 0 0
ib vdd ibias 2u
vic ic 0 1.2
vid id 0 0
eip inp ic id 0 0.5
ein inn ic id 0 -0.5
xdut vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
bcm cmfb 0 v = v(vbcm) + 2*((v(outp) + v(outn))/2 - v(vcm))
.control
dc vid -{span} {span} {step}
let vod = v(outp) - v(outn)
wrdata transfer.txt vod
.endc
.end
"""


class MeasureError(ValueError):
    pass


def slope_at_zero(vid, vod, window=0.2):
    """Least-squares slope of vod against vid where |vod| < window, around the zero crossing."""
    vid, vod = np.asarray(vid, float), np.asarray(vod, float)
    if vid.ndim != 1 or vid.size < 5 or vid.shape != vod.shape:
        raise MeasureError(f"the transfer record is empty, short or uneven ({vid.size} inputs, {vod.size} outputs)")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vod))):
        raise MeasureError("the transfer record holds values that are not finite")
    near = np.abs(vod) < window
    if near.sum() < 5:
        raise MeasureError(f"fewer than 5 points of the transfer lie within {window} V of zero output")
    if not (vod.min() < -window and vod.max() > window):
        raise MeasureError("the sweep does not carry the output through zero")
    slope = np.polyfit(vid[near], vod[near], 1)[0]
    if slope <= 0:
        raise MeasureError(f"the transfer falls (slope {slope:g}), so outp and outn are exchanged")
    return slope


def gain_db(cells_text, corner, folder, span=1e-3, step=1e-6):
    deck = DECK.format(span=span, step=step)
    spice.bench_text(deck, cells_text, corner, folder)
    data = np.loadtxt(f"{folder}/transfer.txt", ndmin=2)
    if data.shape[1] < 2:
        raise MeasureError(f"{folder}/transfer.txt holds {data.shape[1]} column, not vid and vod")
    return 20 * math.log10(slope_at_zero(data[:, 0], data[:, 1]))


def agree_db(first, second, tolerance=0.5):
    """Two gains in dB agree within the tolerance; a missing or non-finite figure never agrees."""
    if first is None or second is None or not (math.isfinite(first) and math.isfinite(second)):
        return False
    return abs(first - second) <= tolerance
