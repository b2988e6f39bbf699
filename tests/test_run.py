import math
import runpy
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from gelric import run

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def complete():
    rows = [{"corner": name, "gain_db": 80.0 + i, "gain_mid_db": 79.0 + i, "pm_deg": 60.0 + i, "ugf_mhz": 30.0 + i,
             "gbw_mhz": 40.0 + i, "cm_in_mv": 1.0} for i, name in enumerate(CORNERS)]
    return pd.DataFrame(rows).set_index("corner")


def test_complete_table_passes():
    run.check_figures(complete(), "ota_ac")


def test_figure_missing_everywhere_fails():
    with pytest.raises(ValueError, match=f"no value for pm_deg at {', '.join(CORNERS)}$"):
        run.check_figures(complete().drop(columns="pm_deg"), "ota_ac")


@pytest.mark.parametrize("corner", [CORNERS[0], CORNERS[-1]])
@pytest.mark.parametrize("value", [math.nan, math.inf, "abc"])
def test_figure_missing_at_one_corner_fails(corner, value):
    table = complete().astype(object) if isinstance(value, str) else complete()
    table.loc[corner, "ugf_mhz"] = value
    with pytest.raises(ValueError, match=f"no value for ugf_mhz at {corner}$"):
        run.check_figures(table, "ota_ac")


def test_each_gap_is_named():
    table = complete().drop(columns="gbw_mhz")
    table.loc["ss", "gain_db"] = math.nan
    with pytest.raises(ValueError, match=f"gain_db at ss and gbw_mhz at {', '.join(CORNERS)}$"):
        run.check_figures(table, "ota_ac")


def test_empty_table_fails():
    with pytest.raises(ValueError, match="no corner"):
        run.check_figures(complete().iloc[0:0], "ota_ac")


def test_unknown_bench_fails():
    with pytest.raises(ValueError, match="no figures listed"):
        run.check_figures(complete(), "nobench")


def command_line(table, tmp_path, monkeypatch):
    """Runs `python3 -m gelric run ota_ac` in this process, the corner runs replaced by the table."""
    calls = []

    def across_corners(bench, netlist, folder, chosen=None, workers=None):
        calls.append(bench)
        return table

    monkeypatch.setattr(run, "across_corners", across_corners)
    monkeypatch.setattr(sys, "argv", ["python3 -m gelric", "run", "ota_ac", "--out", str(tmp_path)])
    try:
        runpy.run_module("gelric", run_name="__main__", alter_sys=True)
    finally:
        assert calls == ["ota_ac"]


def test_command_line_passes_a_complete_table(tmp_path, monkeypatch, capsys):
    command_line(complete(), tmp_path, monkeypatch)
    printed = capsys.readouterr().out
    assert all(figure in printed for figure in run.FIGURES["ota_ac"])
    assert pd.read_csv(tmp_path / "ota_ac.csv", index_col="corner").equals(complete())


@pytest.mark.parametrize("change", ["drop", "nan"])
def test_command_line_prints_then_fails(tmp_path, monkeypatch, capsys, change):
    table = complete()
    if change == "drop":
        table = table.drop(columns="pm_deg")
        words = f"pm_deg at {', '.join(CORNERS)}"
    else:
        table.loc["sf", "pm_deg"] = math.nan
        words = "pm_deg at sf"
    with pytest.raises(SystemExit) as exited:
        command_line(table, tmp_path, monkeypatch)
    assert exited.value.code != 0 and words in str(exited.value.code)
    assert "gain_db" in capsys.readouterr().out
    assert (tmp_path / "ota_ac.csv").exists()


def test_command_line_without_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gelric", "run", "ota_ac", "--netlist", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr


def test_settle_run_carries_the_measured_figures(tmp_path):
    netlists = [ROOT / "build/lpf_ota.spice", ROOT / "build/lpf_cmfb.spice"]
    table = run.across_corners("settle", netlists, tmp_path, ["tt"], workers=1)
    run.check_figures(table, "settle")
    assert 100 < table.loc["tt", "settle_ns"] < 400
    assert abs(table.loc["tt", "step_v"] - 1.6) < 0.016
    assert table.loc["tt", "settle_start"] == pytest.approx(6.5e-6)

