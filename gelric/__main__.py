import argparse
import sys
from pathlib import Path

from . import corners, extracted, oppoint, run, schematic, sizes, spice


def write(arguments):
    table = sizes.load(arguments.sizes)
    print(schematic.write(table, arguments.folder, source=arguments.sizes, template=arguments.template))


def run_bench(arguments):
    table = run.across_corners(arguments.bench, arguments.netlist, Path(arguments.out) / arguments.bench, arguments.corner)
    columns = [name for name in run.FIGURES.get(arguments.bench, ()) if name in table] or list(table)
    print(table[columns].to_string(float_format=lambda value: f"{value:.4g}"))
    table.to_csv(Path(arguments.out) / f"{arguments.bench}.csv")
    run.check_figures(table, arguments.bench)


def parameter(text):
    name, _, value = text.partition("=")
    if not name.isidentifier() or not value.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return f"{name}={value}"


def operating_point(arguments):
    corner = (corners.load() | corners.CROSSINGS)[arguments.corner]
    parameters = dict(setting.split("=", 1) for setting in arguments.param)
    table = oppoint.table(Path(arguments.netlist).read_text(), corner, Path(arguments.out) / "op" / corner.name,
                          parameters=parameters)
    print(table.to_string(float_format=lambda value: f"{value:.3g}"))


def nets(arguments):
    found = extracted.totals(Path(arguments.netlist).read_text(), arguments.cell, arguments.nets)
    for net, value in found.items():
        print(f"{net:12s} {value:9.3f} fF")


def main():
    parser = argparse.ArgumentParser(prog="python -m gelric")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("write", help="write the device sizes into the drawn xschem schematic of lpf_ota")
    command.add_argument("--sizes", default="design/lpf_ota.sizes.toml")
    command.add_argument("--template", default=schematic.TEMPLATE, help="the drawn schematic to take everything else from")
    command.add_argument("--folder", default="xschem", help="where lpf_ota.sch is written")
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
    command.add_argument("--param", action="append", default=[], type=parameter,
                         help="NAME=VALUE overriding a .param of the bench, such as vcmi=1.8; repeat for more")
    command.add_argument("--out", default="build/run")
    command.set_defaults(run=operating_point)

    command = commands.add_parser("nets", help="wiring capacitance of nets of an extracted netlist")
    command.add_argument("netlist")
    command.add_argument("nets", nargs="+")
    command.add_argument("--cell", default="lpf_ota")
    command.set_defaults(run=nets)

    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except (sizes.SizesError, spice.SimulationError, extracted.ExtractedError, ValueError, OSError) as error:
        sys.exit(f"gelric: {error}")


if __name__ == "__main__":
    main()
