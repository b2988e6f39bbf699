import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sweep", ROOT / "layout" / "sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

PASSED = """signoff 1.6c: lpf (analog, ihp-sg13g2); logs in build/signoff/lpf
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 5 s
SIGNOFF PARTIAL lpf (not signed off): 2 passed
"""


def test_both_passed():
    assert sweep.verdict(PASSED) == ("pass", "")


@pytest.mark.parametrize("check", ["lvs", "drc"])
def test_either_failed(check):
    text = PASSED.replace(f"PASS  {check}", f"FAIL  {check}")
    status, reason = sweep.verdict(text)
    assert status == "fail" and reason.startswith(f"{check} FAIL")


@pytest.mark.parametrize("check", ["lvs", "drc"])
def test_open_is_no_pass(check):
    assert sweep.verdict(PASSED.replace(f"PASS  {check}", f"OPEN  {check}"))[0] == "fail"


@pytest.mark.parametrize("text", ["", PASSED.replace("PASS  drc", "      drc"), PASSED + "PASS  drc  again\n",
                                  "Traceback (most recent call last):\n"])
def test_missing_or_doubled_lines_are_no_verdict(text):
    assert sweep.verdict(text)[0] == "no verdict"
