import argparse
import sys
from pathlib import Path

from . import corners, oppoint, run, schematic, sizes, spice


def write(arguments):
    table = sizes.load(arguments.sizes)
    for path in schematic.write(table, arguments.folder, source=arguments.sizes):
        print(path)


def run_bench(arguments):
    table = run.across_corners(arguments.bench, arguments.netlist, Path(arguments.out) / arguments.bench, arguments.corner)
    columns = [name for name in FIGURES.get(arguments.bench, ()) if name in table] or list(table)
    print(table[columns].to_string(float_format=lambda value: f"{value:.4g}"))
    table.to_csv(Path(arguments.out) / f"{arguments.bench}.csv")


def operating_point(arguments):
    corner = (corners.load() | corners.CROSSINGS)[arguments.corner]
    table = oppoint.table(Path(arguments.netlist).read_text(), corner, Path(arguments.out) / "op" / corner.name)
    print(table.to_string(float_format=lambda value: f"{value:.3g}"))


FIGURES = {"ota_ac": ("gain_db", "gain_mid_db", "pm_deg", "ugf_mhz", "gbw_mhz")}


def main():
    parser = argparse.ArgumentParser(prog="python -m gelric")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("write", help="write the xschem schematic and symbol of lpf_ota")
    command.add_argument("--sizes", default="design/lpf_ota.sizes.toml")
    command.add_argument("--folder", default="xschem")
    command.set_defaults(run=write)

    command = commands.add_parser("run", help="run a bench on the schematic netlist across the corners")
    command.add_argument("bench", choices=run.BENCHES)
    command.add_argument("--netlist", default="build/lpf_ota.spice")
    command.add_argument("--corner", action="append", help="one corner or crossing; repeat for more (default: the five corners)")
    command.add_argument("--out", default="build/run")
    command.set_defaults(run=run_bench)

    command = commands.add_parser("op", help="operating point of every OTA device at the nominal output")
    command.add_argument("--netlist", default="build/lpf_ota.spice")
    command.add_argument("--corner", default="tt", choices=list(corners.load() | corners.CROSSINGS))
    command.add_argument("--out", default="build/run")
    command.set_defaults(run=operating_point)

    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except (sizes.SizesError, spice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"gelric: {error}")


if __name__ == "__main__":
    main()
