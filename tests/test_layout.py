import os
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
