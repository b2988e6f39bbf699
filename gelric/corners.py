"""The corners of the specification, read from the locked limits."""

import dataclasses
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lpf.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]}


def crossing(name, process, vdd, temp, res="typ", cap="typ"):
    """A point of the operating ranges outside the specification's corners."""
    return Corner(name, process, vdd, temp, res, cap)


CROSSINGS = {
    "ss_cold": crossing("ss_cold", "ss", 3.3, -40),
    "ss_cold_low": crossing("ss_cold_low", "ss", 3.135, -40),
    "ff_cold_high": crossing("ff_cold_high", "ff", 3.465, -40, "bcs", "bcs"),
    "ss_hot_high": crossing("ss_hot_high", "ss", 3.465, 85, "wcs", "wcs"),
    "ff_hot_low": crossing("ff_hot_low", "ff", 3.135, 85),
    "ss_hot_low": crossing("ss_hot_low", "ss", 3.135, 85, "wcs", "wcs"),
    "fs_hot_low": crossing("fs_hot_low", "fs", 3.135, 85),
    "ss_bcs": crossing("ss_bcs", "ss", 3.3, 85, "wcs", "bcs"),
    "ff_wcs": crossing("ff_wcs", "ff", 3.3, -40, "bcs", "wcs"),
}
