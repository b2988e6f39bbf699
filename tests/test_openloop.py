import math

import numpy as np
import pytest

from gelric import openloop


def straight(gain, offset=20e-6, points=401, span=1e-3):
    vid = np.linspace(-span, span, points)
    return vid, np.clip(gain * (vid - offset), -1.6, 1.6)


def with_nan(array, index):
    array = np.array(array)
    array[index] = np.nan
    return array


def steps(near):
    """A rising transfer with the given outputs inside the window, clipped rails outside."""
    vod = np.concatenate([np.full(10, -1.6), near, np.full(10, 1.6)])
    return np.arange(vod.size) * 1e-6, vod


def test_slope_of_a_clipped_line():
    vid, vod = straight(9000)
    assert openloop.slope_at_zero(vid, vod) == pytest.approx(9000, rel=1e-6)


def test_falling_transfer_is_refused():
    vid, vod = straight(9000)
    with pytest.raises(openloop.MeasureError, match="exchanged"):
        openloop.slope_at_zero(vid, -vod)


@pytest.mark.parametrize("record", [([], []), ([0.0] * 4, [0.0] * 4), (np.linspace(-1, 1, 9), np.zeros(8)),
                                    (np.zeros((2, 9)), np.zeros((2, 9)))])
def test_empty_short_or_uneven_record_is_refused(record):
    with pytest.raises(openloop.MeasureError, match="empty, short or uneven"):
        openloop.slope_at_zero(*record)


@pytest.mark.parametrize("where", ["vid", "vod"])
@pytest.mark.parametrize("index", [0, -1])
def test_nan_far_from_zero_is_refused(where, index):
    vid, vod = straight(9000)
    record = {"vid": vid, "vod": vod}
    record[where] = with_nan(record[where], index)
    with pytest.raises(openloop.MeasureError, match="not finite"):
        openloop.slope_at_zero(**record)


def test_all_nan_record_is_refused():
    with pytest.raises(openloop.MeasureError, match="not finite"):
        openloop.slope_at_zero(np.linspace(-1, 1, 9), [np.nan] * 9)


@pytest.mark.parametrize("count, passes", [(4, False), (5, True)])
def test_points_near_zero(count, passes):
    vid, vod = steps(np.linspace(-0.15, 0.15, count))
    if passes:
        assert openloop.slope_at_zero(vid, vod) > 0
    else:
        with pytest.raises(openloop.MeasureError, match="fewer than 5 points"):
            openloop.slope_at_zero(vid, vod)


def test_dead_output_is_refused():
    with pytest.raises(openloop.MeasureError, match="fewer than 5 points"):
        openloop.slope_at_zero(np.linspace(-1e-3, 1e-3, 50), np.full(50, 1.6))


@pytest.mark.parametrize("low, high", [(-0.15, 0.15), (-1.6, 0.15), (-0.15, 1.6)])
def test_transfer_that_does_not_cross_the_window_is_refused(low, high):
    vid = np.linspace(-1e-3, 1e-3, 401)
    vod = np.clip(9000 * vid, low, high)
    with pytest.raises(openloop.MeasureError, match="does not carry the output through zero"):
        openloop.slope_at_zero(vid, vod)


@pytest.mark.parametrize("first, second, agreed", [(80.0, 80.49, True), (80.0, 80.51, False), (80.51, 80.0, False),
                                                   (80.0, 79.49, False), (79.49, 80.0, False), (80.0, None, False),
                                                   (None, 80.0, False), (math.nan, 80.0, False), (80.0, math.nan, False),
                                                   (math.inf, math.inf, False)])
def test_agreement_within_half_a_decibel(first, second, agreed):
    assert openloop.agree_db(first, second) is agreed


@pytest.mark.parametrize("rows, words", [("0.0 1.0\n", "empty, short"),
                                         ("0.0\n0.1\n", "column, not vid and vod")])
def test_a_short_transfer_file_is_a_measure_error(tmp_path, monkeypatch, rows, words):
    def written(deck, cells, corner, folder):
        (tmp_path / "transfer.txt").write_text(rows)
    monkeypatch.setattr(openloop.spice, "bench_text", written)
    with pytest.raises(openloop.MeasureError, match=words):
        openloop.gain_db("", None, tmp_path)
