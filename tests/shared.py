import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def literal(value):
    """A value as toml writes it."""
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def put_standin_first(case, folder, monkeypatch):
    """Puts a stand-in ngspice from the cases first on PATH."""
    folder.mkdir()
    script = folder / "ngspice"
    shutil.copy(CASES / case, script)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(script)


def run_module(module, *arguments, environment=None):
    """python3 -m MODULE with the arguments, from the project's root."""
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=120)
