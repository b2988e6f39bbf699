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


def test_a_single_underscore_stays_in_the_name():
    # a_1 and a_2 are two nets; only __ starts a piece
    text = "\n".join([".subckt under a_1 a_2 vss", "Cw0 a_1__label0xt0 a_2__label1xt0 0.4f",
                      "Cw1 a_1__label0xt0 a_1__label0xt3 0.9f", "Cw2 a_2 vss 0.3f", ".ends under"])
    assert extracted.couplings(text, "under")["a_1", "a_2"] == pytest.approx(0.4)
    assert extracted.totals(text, "under") == pytest.approx({"a_1": 0.4, "a_2": 0.7, "vss": 0.3})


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


def test_between_reads_each_pair_in_either_order():
    found = extracted.between(CASE, "pair", [("inp", "inn"), ("inn", "inp"), ("vss", "inp"), ("outp", "inn")])
    assert found == pytest.approx({("inp", "inn"): 0.25, ("inn", "inp"): 0.25, ("vss", "inp"): 1.5, ("outp", "inn"): 0.0})


def test_between_fails_on_a_missing_net():
    with pytest.raises(extracted.ExtractedError, match="no net fa, fb in the extracted pair"):
        extracted.between(CASE, "pair", [("fb", "inp"), ("inn", "fa")])


def run_couplings(*arguments):
    return subprocess.run([sys.executable, "-m", "gelric", "couplings", *arguments], cwd=ROOT, capture_output=True,
                          text=True)


def test_couplings_command_prints_each_pair():
    done = run_couplings(str(CASE_PATH), "inp:inn", "inp:vss", "--cell", "pair")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["inp", "inn", "0.250", "fF", "inp", "vss", "1.500", "fF"]


@pytest.mark.parametrize("arguments, words", [
    (["inp:fa", "--cell", "pair"], "no net fa"),
    (["inp:inn"], "0 subcircuits named lpf_ota"),
    (["inp", "--cell", "pair"], "not two nets"),
    (["inp:inn:vss", "--cell", "pair"], "not two nets"),
    (["inp:inp", "--cell", "pair"], "not two nets"),
    (["inp:", "--cell", "pair"], "not two nets"),
])
def test_couplings_command_fails_on_a_missing_net_cell_or_garbled_pair(arguments, words):
    done = run_couplings(str(CASE_PATH), *arguments)
    assert done.returncode != 0
    assert words in done.stderr


def test_an_empty_subcircuit_reads_as_not_extracted():
    with pytest.raises(extracted.ExtractedError, match="holds no capacitor"):
        extracted.totals(".subckt bare a b\n.ends bare\n" + CASE, "bare")


def test_a_capacitor_after_the_ends_line_is_not_read():
    text = CASE.replace(".ends pair\n", ".ends pair\nCx inp inn 5f\n")
    assert extracted.couplings(text, "pair")["inp", "inn"] == pytest.approx(0.25)


def test_a_zero_capacitance_is_read():
    assert extracted.farads("0") == 0.0
