import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    build = tmp_path_factory.mktemp("layout")
    subprocess.run(["make", "-s", "-f", "layout/Makefile", f"BUILD={build}"], cwd=ROOT, check=True,
                   env={**os.environ, "HOME": str(build)})
    gds = db.Layout()
    gds.read(str(build / "lpf_ota.gds"))
    return gds


def labels(gds):
    found = {}
    top = gds.top_cell()
    for index in gds.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append((gds.get_info(index).layer, shape.text.x, shape.text.y))
    return found


@pytest.mark.parametrize("left, right", [("inp", "inn"), ("outn", "outp")])
def test_pins_of_a_pair_are_mirrored_in_one_channel(layout, left, right):
    found = labels(layout)
    assert len(found[left]) == len(found[right]) == 1
    (left_layer, left_x, left_y), = found[left]
    (right_layer, right_x, right_y), = found[right]
    assert left_layer == right_layer
    assert left_y == right_y
    assert left_x == -right_x < 0


def test_outline_is_centred_on_the_mirror_axis(layout):
    box = layout.top_cell().bbox()
    assert box.left == -box.right


def pair_order(units):
    """The generator's order of the input pair's units, from its own procs."""
    text = (ROOT / "layout" / "lpf_ota.tcl").read_text()
    procs = re.search(r"(?ms)^proc pair_order .*?^}\n", text)[0]
    done = subprocess.run(["tclsh"], input=procs + f"puts [join [pair_order {units}] {{}}]\n", capture_output=True,
                          text=True, check=True)
    return done.stdout.strip()


@pytest.mark.parametrize("units", [2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 28, 32])
def test_pair_order_mirrors_inp_into_inn(units):
    order = pair_order(units)
    assert len(order) == units and order.count("a") == order.count("b")
    assert order[::-1].translate(str.maketrans("ab", "ba")) == order


@pytest.mark.parametrize("units, apart", [(2, 1), (4, 2), (6, 1), (8, 0), (10, 1), (12, 0), (14, 1), (16, 0), (20, 0),
                                          (24, 0), (28, 0), (32, 0)])
def test_pair_order_puts_the_centroids_together(units, apart):
    order = pair_order(units)
    sums = [sum(index for index, unit in enumerate(order) if unit == side) for side in "ab"]
    # an odd number of units a side cannot share a centroid in a mirrored order, nor can two a side
    assert abs(sums[0] - sums[1]) == apart
