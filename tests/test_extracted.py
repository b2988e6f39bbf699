import subprocess
import sys
from pathlib import Path

import pytest

from gelric import extracted

ROOT = Path(__file__).resolve().parent.parent
CASE_PATH = ROOT / "tests" / "cases" / "extracted_pair.spice"
CASE = CASE_PATH.read_text()


def test_totals_join_the_pieces_of_a_net():
    # inp: 0.25 to inn, 1.0 and 0.5 to vss; the 0.7 between its own pieces is not wiring to another net
    assert extracted.totals(CASE, "pair", ["inp", "inn"]) == pytest.approx({"inp": 1.75, "inn": 1.5})


def test_couplings_count_both_ends():
    found = extracted.couplings(CASE, "pair")
    assert found["inp", "inn"] == found["inn", "inp"] == pytest.approx(0.25)
    assert found["vss", "inp"] == pytest.approx(1.5)
    assert ("inp", "inp") not in found


def test_only_the_named_subcircuit_is_read():
    assert extracted.totals(CASE, "other") == pytest.approx({"a": 1000.0, "b": 1000.0})
    assert "a" not in extracted.totals(CASE, "pair")


@pytest.mark.parametrize("text, words", [
    ("1.5e-15", None), ("1.5f", None), ("0.0015p", None), ("1.5e-15x", "not a number"), ("abc", "not a number"),
    ("nan", "not a number"), ("inf", "not a number"), ("-1.5e-15", "positive"),
])
def test_capacitance_values(text, words):
    if words is None:
        assert extracted.farads(text) == pytest.approx(1.5e-15)
    else:
        with pytest.raises(extracted.ExtractedError, match=words):
            extracted.farads(text)


@pytest.mark.parametrize("find, replace, words", [
    ("Cw3 inn__label3xt1 vss 1.25f", "Cw3 inn__label3xt1 vss 1.25q", "not a number"),
    ("Cw3 inn__label3xt1 vss 1.25f", "Cw3 inn__label3xt1 vss", "unread capacitor line"),
    ("Cw3 inn__label3xt1 vss 1.25f", "Cw3 inn__label3xt1 vss 1.25f m=2", "unread capacitor line"),
    (".ends pair", "", "no .ends"),
    (".subckt pair", ".subckt pear", "0 subcircuits named pair"),
    (".subckt other a b", ".subckt pair a b", "2 subcircuits named pair"),
])
def test_garbled_netlists_fail(find, replace, words):
    assert find in CASE
    with pytest.raises(extracted.ExtractedError, match=words):
        extracted.totals(CASE.replace(find, replace), "pair")


def test_a_netlist_without_parasitics_fails():
    plain = "\n".join(line for line in CASE.splitlines() if not line.startswith("Cw"))
    with pytest.raises(extracted.ExtractedError, match="holds no capacitor"):
        extracted.totals(plain, "pair")


def test_a_missing_net_fails():
    with pytest.raises(extracted.ExtractedError, match="no net fa"):
        extracted.totals(CASE, "pair", ["inp", "fa"])


def run_nets(*arguments):
    return subprocess.run([sys.executable, "-m", "gelric", "nets", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_nets_command_prints_each_net():
    done = run_nets(str(CASE_PATH), "inn", "inp", "--cell", "pair")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["inn", "1.500", "fF", "inp", "1.750", "fF"]


@pytest.mark.parametrize("arguments, words", [
    (["inp", "fa", "--cell", "pair"], "no net fa"),
    (["inp"], "0 subcircuits named lpf_ota"),
])
def test_nets_command_fails_on_a_missing_net_or_cell(arguments, words):
    done = run_nets(str(CASE_PATH), *arguments)
    assert done.returncode != 0
    assert words in done.stderr
