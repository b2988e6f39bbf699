import json
import os
import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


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
