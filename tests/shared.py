import json
import re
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


KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"


def netlist_parts(netlist):
    """Ports of the one .subckt line and the set of (name, model, terminals, sizes) of its parts and cells."""
    ports = None
    parts = []
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            assert ports is None, "more than one subcircuit"
            ports = tuple(line.split()[2:])
        elif line.startswith(("X", "x")):
            fields = line.split()
            values = tuple(sorted(field.split("=") for field in fields if "=" in field))
            name, *terminals, model = [field for field in fields if "=" not in field]
            parts.append((name, model, tuple(terminals), tuple(tuple(pair) for pair in values)))
        else:
            assert not line.strip() or line.startswith(("*", ".ends")), f"unexpected line: {line}"
    assert len(parts) == len(set(parts))
    return ports, set(parts)


def kit_pins(symbol):
    """Name and centre of each pin box of a kit symbol."""
    text = (KIT_SYMBOLS / symbol).read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.MULTILINE):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def placed(x, y, rotation, flip, pin_x, pin_y):
    """Where a symbol's pin lands, as xschem rotates and flips it."""
    pin_x = -pin_x if flip else pin_x
    pin_x, pin_y = [(pin_x, pin_y), (-pin_y, pin_x), (-pin_x, -pin_y), (pin_y, -pin_x)][rotation]
    return round(x + pin_x, 3), round(y + pin_y, 3)


def wire_groups(text):
    """Wire endpoints joined into groups, as xschem joins wires that end on each other."""
    wires = [tuple(map(float, match.groups())) for match in
             re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) \{", text, re.MULTILINE)]
    assert wires, "no wires on the sheet"
    group = list(range(len(wires)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    def touches(point, wire):
        x, y = point
        x1, y1, x2, y2 = wire
        return ((x2 - x1) * (y - y1) == (y2 - y1) * (x - x1)
                and min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2))

    for one, first in enumerate(wires):
        for other, second in enumerate(wires):
            if any(touches(point, second) for point in (first[:2], first[2:])):
                group[root(one)] = root(other)
    points = {}
    for index, wire in enumerate(wires):
        for point in (wire[:2], wire[2:]):
            points.setdefault((round(point[0], 3), round(point[1], 3)), set()).add(root(index))
    return {point: {root(index) for index in found} for point, found in points.items()}


def cell_netlist(cell, xschem_dir, build_dir, home):
    """The netlist that the Makefile's rule writes for one cell from the sheets in xschem_dir."""
    home.mkdir(exist_ok=True)
    subprocess.run(["make", "-s", f"XSCHEM_DIR={xschem_dir}", f"BUILD_DIR={build_dir}", f"{build_dir}/{cell}.spice"],
                   cwd=ROOT, env={**os.environ, "HOME": str(home)}, check=True)
    return (build_dir / f"{cell}.spice").read_text()


def changed_parts(table, parts):
    """The sizes with every part's w, l and its count (units or ng) moved, each by its place in parts."""
    for index, part in enumerate(parts):
        size = table["device"][part.name]
        size["w"] = round(size["w"] + 0.05 * (index + 1), 3)
        size["l"] = round(size["l"] + 0.01 * (index + 1), 3)
        key = "units" if "units" in size else "ng"
        size[key] = int(size[key]) + 1 + index % 3
    return table
