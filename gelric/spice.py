"""Batch ngspice: one process and one run folder a deck, the kit's start-up file beside it."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
OPTIONS = "reltol=1e-4"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, KIT)
    if not path.is_dir():
        raise SimulationError(f"no kit {KIT} under {root}")
    return path


def models(corner, mismatch=False):
    if corner.process not in KIT_PROCESSES:
        raise SimulationError(f"no process corner {corner.process!r} in {KIT}")
    folder = kit_root() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    sections = {"MOShv": f"mos_{corner.process}{end}", "CAP": f"cap_{corner.cap}{end}", "RES": f"res_{corner.res}{end}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def header(corner, seed=None, options=OPTIONS):
    lines = models(corner, seed is not None)
    lines += [f".option seed={seed or 1} {options}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """A run folder with the kit's start-up file, whose paths ngspice expands from PDK_ROOT and PDK."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "set num_threads=1\nset ng_nomodcheck\n")
    return folder


SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(a|f|p|n|u|meg|m|k|g)?$")


def number(text):
    """A SPICE number with its scale suffix, such as 1.381p or 1e9; anything else is a ValueError."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open input file|Too (few|many) parameters for subcircuit", re.M)


def values(text):
    """{name: last value} of the lines 'name = number'; a name that ever failed to parse is nan."""
    found, unparsed = {}, set()
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            unparsed.add(match[1].lower())
    return found | dict.fromkeys(unparsed, math.nan)


def run(deck_text, folder, minutes=20):
    """Runs one deck in its folder. Returns the log's text; any ngspice error raises."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = prepare(folder)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent), SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from error
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or f'exit code {done.returncode}'}")
    return text


def bench(bench_path, cells_text, corner, folder, seed=None, minutes=20):
    """A bench deck as signoff runs it: title, header, the cells, then the deck's body."""
    return bench_text(Path(bench_path).read_text(), cells_text, corner, folder, seed, minutes)


def bench_text(deck, cells_text, corner, folder, seed=None, minutes=20, options=OPTIONS):
    lines = deck.splitlines()
    title = lines[0]
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    # the deck may hold its own defaults, and the last .param wins
    text = f"{title}\n{header(corner, seed, options)}{cells_text}\n{body}\n.param vdd={corner.vdd:g}\n.end\n"
    return run(text, folder, minutes)
