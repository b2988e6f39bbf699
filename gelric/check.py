"""The sizing's predictions against ngspice on the schematic netlist."""

import math
import shutil
import subprocess
from pathlib import Path

from . import corners, oppoint, run, schematic, sizes, sizing, spice

TOLERANCE = 0.05
# gain is compared in V/V, so 5 % is 0.42 dB
COMPARED = ("gain_mid_db", "gbw_mhz", "idd_ua")
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota_ac.sp"


class CheckError(ValueError):
    pass


def linear(figure, value):
    return 10 ** (value / 20) if figure.endswith("_db") else value


def compare(predicted, simulated, figures=COMPARED, tolerance=TOLERANCE):
    """Rows of (figure, predicted, simulated, relative error, within); a missing or non-finite figure raises."""
    rows = []
    for figure in figures:
        values = []
        for source, table in (("predicted", predicted), ("simulated", simulated)):
            value = table.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"no {source} {figure}")
            values.append(float(value))
        guess, found = (linear(figure, value) for value in values)
        if found <= 0:
            raise CheckError(f"the simulated {figure} is {values[1]:g}, not a positive figure")
        error = guess / found - 1
        rows.append((figure, values[0], values[1], error, abs(error) <= tolerance))
    return rows


def misses(rows):
    return [f"{figure}: predicted {guess:.4g}, simulated {found:.4g}, {100 * error:+.2f} %"
            for figure, guess, found, error, within in rows if not within]


def simulate(netlist_text, corner, folder):
    """ota_ac's figures and the vdd current with the reference, on one netlist at one corner."""
    folder = Path(folder)
    figures = run.one("ota_ac", netlist_text, corner, folder / "ota_ac")
    # the ota_ac circuit at 0 V output, whose vdd source also feeds the reference
    deck = oppoint.circuit(BENCH) + ".control\nop\nlet idd_ua = -1e6*i(vdd)\nprint idd_ua\n.endc\n.end\n"
    text = spice.bench_text(deck, netlist_text, corner, folder / "supply")
    figures |= spice.values(text)
    return figures


def netlist(sizes_path, folder):
    """The schematic written from a sizes file and netlisted by xschem, as make netlist does."""
    folder = Path(folder)
    sheets = folder / "xschem"
    sheets.mkdir(parents=True, exist_ok=True)
    schematic.write(sizes.load(sizes_path), sheets, source=str(sizes_path))
    shutil.copy(ROOT / "xschem" / "lpf_ota.sym", sheets / "lpf_ota.sym")
    path = folder / "build" / "lpf_ota.spice"
    done = subprocess.run(["make", "-s", "-C", str(ROOT), f"XSCHEM_DIR={sheets}", f"BUILD_DIR={folder / 'build'}",
                           str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise CheckError(f"no netlist of {sizes_path}: {done.stdout}{done.stderr}")
    return path


def point(name, folder, corner_name="tt", targets_path=sizing.TARGETS, tables_folder=None):
    """Sizes one point of the targets, simulates it and compares. Returns the rows and the sizes file."""
    folder = Path(folder)
    targets = sizing.load_targets(targets_path, name)
    result = sizing.size(targets, tables_folder or sizing.tables.FOLDER)
    path = folder / "lpf_ota.sizes.toml"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.text(result, targets, targets_path))
    corner = corners.load()[corner_name]
    simulated = simulate(netlist(path, folder).read_text(), corner, folder / "run")
    predicted = result["predictions"][corner_name]
    return compare(predicted, simulated), result, simulated


def table(rows):
    lines = [f"{'figure':12s} {'predicted':>10s} {'simulated':>10s} {'error':>8s}"]
    for figure, guess, found, error, within in rows:
        lines.append(f"{figure:12s} {guess:10.4g} {found:10.4g} {100 * error:+7.2f} %{'' if within else '  off'}")
    return "\n".join(lines)
