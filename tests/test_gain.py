import math
import os
import subprocess
from pathlib import Path

import pytest

from gelric import corners, openloop, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "lpf_ota.spice"


def schematic_netlist(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["make", "-s", "netlist", f"BUILD_DIR={tmp_path / 'build'}"], cwd=ROOT,
                   env={**os.environ, "HOME": str(home)}, check=True)
    return (tmp_path / "build" / "lpf_ota.spice").read_text()


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return schematic_netlist(tmp_path_factory.mktemp("netlist"))


def test_probe_gain_equals_open_loop_slope(cells, tmp_path):
    corner = corners.load()["tt"]
    text = spice.bench(ROOT / "benches" / "ota_ac.sp", cells, corner, tmp_path / "ota_ac")
    probe = spice.values(text)["gain_mid_db"]
    slope = openloop.gain_db(cells, corner, tmp_path / "openloop")
    assert openloop.agree_db(probe, slope), f"probe {probe:.3f} dB, open-loop slope {slope:.3f} dB"


def test_stuck_operating_point_voids_the_run(cells, tmp_path):
    # a common-mode loop gain of 20 leaves sf_cold's operating point stuck with the inputs near 1.66 V
    deck = (ROOT / "benches" / "ota_ac.sp").read_text().replace("kcm=2\n", "kcm=20\n")
    assert "kcm=20" in deck
    with pytest.raises(spice.SimulationError, match="input common mode stands"):
        spice.bench_text(deck, cells, corners.load()["sf_cold"], tmp_path / "stuck")


def shifted(find, replace):
    deck = (ROOT / "benches" / "ota_ac.sp").read_text()
    assert find in deck
    return deck.replace(find, replace)


# the bench's own guards, each planted just inside and just past its limit at tt
GUARDS = [
    ("vfp rxp inn dc {vcm + vod/2 - vcmi}", "vfp rxp inn dc {vcm + vod/2 - vcmi + %g}", None, 0.010, "output stands"),
    ("- vcmi}", "- vcmi - %g}", "cm_in_mv", 0.025, "input common mode stands"),
    ("- v(vcm))", "- v(vcm) - %g)", "cm_out_mv", 0.025, "output common mode stands"),
]


@pytest.fixture(scope="module")
def plain_tt(cells, tmp_path_factory):
    text = spice.bench(ROOT / "benches" / "ota_ac.sp", cells, corners.load()["tt"], tmp_path_factory.mktemp("plain"))
    return spice.values(text)


@pytest.mark.parametrize("find, replace, figure, limit, words", GUARDS)
def test_bench_guards(cells, plain_tt, tmp_path, find, replace, figure, limit, words):
    corner = corners.load()["tt"]
    already = plain_tt[figure] / 1000 if figure else 0.0
    for name, shift in (("inside", limit - already - 0.0015), ("past", limit - already + 0.0015)):
        deck = shifted(find, replace % shift)
        if name == "inside":
            text = spice.bench_text(deck, cells, corner, tmp_path / name)
            assert math.isfinite(spice.values(text)["gain_db"])
        else:
            with pytest.raises(spice.SimulationError, match=words):
                spice.bench_text(deck, cells, corner, tmp_path / name)
