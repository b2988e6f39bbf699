"""Builds lpf_ota at other sizes and runs DRC and LVS on each, to show that the generator holds across sizes.

python3 layout/sweep.py --random 20 --seed 7 --workers 4
"""

import argparse
import concurrent.futures
import random
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "lpf_ota.sizes.toml"
sys.path.insert(0, str(ROOT))

from gelric.topology import NMOS, OTA_DEVICES  # noqa: E402

MODEL = {device.name: device.model for device in OTA_DEVICES}
SHORTEST = {NMOS: 0.45}
# devices that the layout draws in one row, or as mirror images, keep one finger size
GROUPS = (("M1a", "M1b"), ("M7a", "M7b", "M0"), ("M3a", "M3b"), ("M5a", "M5b"), ("M9a", "M9b"),
          ("MB1", "MB2", "MB3"), ("MP2", "MP4", "MP5"))


def text_of(sizes):
    lines = ['cell = "lpf_ota"', ""]
    for name, size in sizes.items():
        lines += [f"[device.{name}]", f"w = {size['w']:.3f}", f"l = {size['l']:.3f}", f"ng = {size['ng']}"]
    return "\n".join(lines) + "\n"


def scaled(sizes, factor):
    return {name: dict(size, w=size["w"] * factor) for name, size in sizes.items()}


def drawn(sizes, generator):
    """Random finger widths and lengths, the same within each group."""
    out = {name: dict(size) for name, size in sizes.items()}
    groups = list(GROUPS) + [(name,) for name in sizes if not any(name in group for group in GROUPS)]
    for group in groups:
        first = sizes[group[0]]
        finger = round(first["w"] / first["ng"] * generator.uniform(0.5, 2.0) / 0.005) * 0.005
        length = max(SHORTEST.get(MODEL[group[0]], 0.4), first["l"] * generator.uniform(0.5, 2.0))
        for name in group:
            out[name]["w"] = finger * sizes[name]["ng"]
            out[name]["l"] = round(length / 0.005) * 0.005
    return out


def check(name, sizes, folder, patch=None):
    copy = folder / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True)
    else:
        (copy / "design" / "lpf_ota.sizes.toml").write_text(text_of(sizes))
    home = copy / "home"
    home.mkdir()
    environment = {"HOME": str(home), "PATH": subprocess.os.environ["PATH"],
                   "PDK_ROOT": subprocess.os.environ.get("PDK_ROOT", "/opt/pdk")}
    # not views: its rebuilt step needs the tables and a [prediction] that these sets lack
    built = subprocess.run(["make", "-s", "schematic", "netlist", "layout"], cwd=copy, env=environment,
                           capture_output=True, text=True)
    if built.returncode:
        reason = (built.stderr.strip().splitlines() or ["no message"])[-1]
        return name, "build failed", reason
    judged = subprocess.run(["signoff", "run", "signoff/lpf.toml", "--only", "drc,lvs"], cwd=copy, env=environment,
                            capture_output=True, text=True)
    return (name, *verdict(judged.stdout))


def verdict(output):
    """pass only when drc and lvs each have one line and both say PASS."""
    found = re.findall(r"^(\w+)\s+(drc|lvs)\s+(.*)$", output, re.M)
    if sorted(check for _, check, _ in found) != ["drc", "lvs"]:
        lines = output.strip().splitlines()
        return "no verdict", lines[-1] if lines else "no output"
    failed = [f"{check} {status} {text}" for status, check, text in found if status != "PASS"]
    return ("fail" if failed else "pass"), "; ".join(failed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--random", type=int, default=20)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default="build/sweep")
    arguments = parser.parse_args()

    sizes = tomllib.loads(DESIGN.read_text())["device"]
    variants = {"design": sizes, "widths halved": scaled(sizes, 0.5), "widths doubled": scaled(sizes, 2.0),
                "cascodes at minimum length": None}
    generator = random.Random(arguments.seed)
    for index in range(arguments.random):
        variants[f"random {index + 1}"] = drawn(sizes, generator)

    folder = (ROOT / arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        # the fault's own patch, rather than a copy of its lengths
        jobs = [pool.submit(check, re.sub(r"\W+", "_", name), variant, folder,
                            None if variant is not None else "tests/faults/cascode_min_length.patch")
                for name, variant in variants.items()]
        results = [job.result() for job in jobs]
    for name, verdict, reason in results:
        print(f"{name:32s} {verdict:12s} {reason}")
    sys.exit(0 if all(verdict == "pass" for _, verdict, _ in results) else 1)


if __name__ == "__main__":
    main()
