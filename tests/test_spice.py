import math
import time
from pathlib import Path

import pytest

from gelric import corners, spice
from shared import put_standin_first

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = "Note: Simulation executed from .control section\ngain_db = 80.0"


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """Puts the stand-in ngspice first on PATH. Returns a setter of its output, exit code and run time."""
    put_standin_first("spice_standin_ngspice", tmp_path / "bin", monkeypatch)

    def set_up(stdout="", stderr="", code=0, sleep=None):
        monkeypatch.setenv("STANDIN_STDOUT", stdout)
        monkeypatch.setenv("STANDIN_STDERR", stderr)
        monkeypatch.setenv("STANDIN_EXIT", str(code))
        if sleep is not None:
            monkeypatch.setenv("STANDIN_SLEEP", str(sleep))

    return set_up


# real ngspice

def test_plain_deck_runs(tmp_path):
    text = spice.run((CASES / "spice_plain.sp").read_text(), tmp_path / "run")
    assert spice.values(text)["va"] == pytest.approx(1.0)


def test_operating_point_without_solution_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="Timestep too small|simulation\\(s\\) aborted"):
        spice.run((CASES / "spice_op_no_convergence.sp").read_text(), tmp_path / "run")
    assert "DC solution failed" in (tmp_path / "run" / "run.log").read_text()


def test_missing_include_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="Could not find include file spice_no_such_file.sp"):
        spice.run((CASES / "spice_missing_include.sp").read_text(), tmp_path / "run")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run((CASES / "spice_plain.sp").read_text(), tmp_path / "run")


# stand-in ngspice

def test_standin_clean_run_passes(standin, tmp_path):
    standin(stdout=CLEAN)
    assert spice.values(spice.run("deck\n.end\n", tmp_path / "run"))["gain_db"] == 80.0


def test_bench_keeps_its_title_first_and_its_options(standin, tmp_path):
    standin(stdout=CLEAN)
    corner = corners.load()["tt"]
    spice.bench_text("bench title\n.param x=1\n.end\n", "", corner, tmp_path / "run", options="reltol=1e-5")
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[0] == "bench title" and lines.count(".param x=1") == 1
    assert ".option seed=1 reltol=1e-5" in lines


def test_exit_code_alone_raises(standin, tmp_path):
    standin(stdout=CLEAN, code=1)
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.run("deck\n.end\n", tmp_path / "run")


def test_run_past_its_limit_raises(standin, tmp_path):
    standin(stdout=CLEAN, sleep=30)
    start = time.monotonic()
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run("deck\n.end\n", tmp_path / "run", minutes=0.5 / 60)
    assert time.monotonic() - start < 10


@pytest.mark.parametrize("stream, line", [
    ("stderr", "tran simulation(s) aborted"),
    ("stderr", "doAnalyses: TRAN:  Timestep too small; trouble with node \"a\""),
    ("stderr", "frobnicate: no such command available in ngspice"),
    ("stdout", "Error: the output stands 0.02 V from the wanted 0 V"),
    ("stderr", "ERROR: fatal error in ngspice, exit(1)"),
    ("stderr", "Fatal: out of memory"),
    ("stderr", "Unable to open input file deck.sp"),
    ("stderr", "Too few parameters for subcircuit type \"s\" (instance: xx1)"),
    ("stderr", "Too many parameters for subcircuit type \"s\" (instance: xx1)"),
])
def test_each_error_line_alone_raises(standin, tmp_path, stream, line):
    standin(**{stream: f"{CLEAN}\n{line}"})
    with pytest.raises(spice.SimulationError) as raised:
        spice.run("deck\n.end\n", tmp_path / "run")
    assert line in str(raised.value)


# values

@pytest.mark.parametrize("lines", [("gain_db = abc", "gain_db = 80.0"), ("gain_db = 80.0", "gain_db = abc")])
def test_unparsed_value_stays_nan_in_either_order(lines):
    found = spice.values("\n".join(lines) + "\npm_deg = 60.0\n")
    assert math.isnan(found["gain_db"])
    assert found["pm_deg"] == 60.0


def test_last_good_value_wins():
    assert spice.values("gain_db = 79.0\nGAIN_DB = 80.0\n") == {"gain_db": 80.0}


@pytest.mark.parametrize("text, value", [("1.381p", 1.381e-12), ("1e9", 1e9), ("2.5MEG", 2.5e6), ("3k", 3e3),
                                         ("0.5m", 0.5e-3), ("-4u", -4e-6), (".5f", 0.5e-15), ("3n", 3e-9),
                                         ("7a", 7e-18), ("2g", 2e9)])
def test_spice_numbers(text, value):
    # relative only: pytest's default absolute margin would pass any femto or atto scale
    assert spice.number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_kit_missing_under_the_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no kit ihp-sg13g2 under"):
        spice.kit_root()


def test_process_outside_the_kit_raises():
    corner = corners.Corner("odd", "xx", 3.3, 27)
    with pytest.raises(spice.SimulationError, match="no process corner 'xx'"):
        spice.models(corner)


@pytest.mark.parametrize("text", ["1.5x", "abc", "nan", "inf", "", "1p5"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError, match="is not a number"):
        spice.number(text)
