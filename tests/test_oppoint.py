import subprocess
import sys
from pathlib import Path

import pytest

from gelric import oppoint

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota_ac.sp"


def test_parameters_follow_the_bench_and_precede_the_control_block():
    text = oppoint.deck(BENCH, parameters={"vcmi": "1.8", "vcm": "1.6"})
    circuit, control = text.split(".control", 1)
    assert circuit.rstrip().splitlines()[-2:] == [".param vcmi=1.8", ".param vcm=1.6"]
    assert circuit.index(".param vdd=3.3 vcm=1.65 vcmi=1.2") < circuit.index(".param vcmi=1.8")
    assert control.lstrip().startswith("op")


def test_no_parameters_leave_the_bench_as_it_is():
    assert ".param vcmi=" not in oppoint.deck(BENCH).split(".param vdd=3.3 vcm=1.65 vcmi=1.2")[1]


@pytest.mark.parametrize("setting", ["vcmi", "vcmi=", "=1.8", "1x=2"])
def test_a_setting_that_is_not_name_equals_value_is_refused(setting):
    done = subprocess.run([sys.executable, "-m", "gelric", "op", "--param", setting], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "is not NAME=VALUE" in done.stderr
