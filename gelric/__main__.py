import argparse
import os
import sys
from pathlib import Path

import pandas as pd

from . import caps, check, cmfb, corners, extracted, lookup, oppoint, run, schematic, settle, sizes, sizing, spice, tables


def write(arguments):
    table = sizes.load(*arguments.sizes)
    print(schematic.write(table, arguments.folder, source=" and ".join(arguments.sizes), template=arguments.template))


def run_bench(arguments):
    table = run.across_corners(arguments.bench, arguments.netlist, Path(arguments.out) / arguments.bench, arguments.corner)
    columns = [name for name in run.FIGURES.get(arguments.bench, ()) if name in table] or list(table)
    print(table[columns].to_string(float_format=lambda value: f"{value:.4g}"))
    table.to_csv(Path(arguments.out) / f"{arguments.bench}.csv")
    run.check_figures(table, arguments.bench)


def build_tables(arguments):
    written, seconds = tables.build(arguments.folder, arguments.corner, workers=arguments.workers)
    print(f"{len(written)} tables in {arguments.folder} in {seconds:.1f} s on {arguments.workers or os.cpu_count()} workers")


def size(arguments):
    targets = sizing.load_targets(arguments.targets, arguments.point)
    result = sizing.size(targets, arguments.tables)
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.text(result, targets, arguments.targets))
    lengths = result["cascode_lengths"]
    print(f"{path}: point {targets.point}, cascodes at {lengths[0]:g} um (nmos) and {lengths[1]:g} um (pmos)")
    table = pd.DataFrame(result["predictions"]).T
    table["shortest_gain_db"] = pd.Series({row: figures["gain_db"] for row, figures in result["shortest"].items()})
    print(table.to_string(float_format=lambda value: f"{value:.2f}"))

    feedback = cmfb.size(result["sizes"], targets, cmfb.load_targets(arguments.targets), arguments.tables)
    path = Path(arguments.cmfb_out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cmfb.text(feedback, arguments.targets))
    units = {name: size["units"] for name, size in feedback["sizes"].items() if "units" in size}
    notes = feedback["notes"]
    print(f"{path}: Cs {units['CSp']} and Cr {units['CRp']} units against {notes['gate_ff']:.1f} fF on cmfb, "
          f"division {notes['division']:.3f}, {notes['refresh']:.3f} of the error left a period")

    values = caps.load_targets(arguments.targets)
    c2 = caps.largest_c2(values, result["predictions"]["tt"]["gain_mid_db"], arguments.tables)
    filter_switches = caps.switch_sizes(values, caps.switch_time_constants(values, c2))
    path = Path(arguments.lpf_out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(caps.sizes_text(filter_switches, arguments.targets))
    notes = filter_switches["notes"]
    print(f"{path}: the signal gate charges C2 at code {caps.CODES - 1} in at most {notes['tau_worst_ns']:.2f} ns "
          f"({notes['tau_worst_corner']}, {notes['tau_worst_level_v']:g} V) against {notes['tau_limit_ns']:g} ns")


def capacitors(arguments):
    values = caps.load_targets(arguments.targets)
    result = caps.design(values, caps.ota_gains(arguments.ota_sizes), arguments.tables)
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    sources = [arguments.targets, arguments.ota_sizes, f"the capacitor tables in {arguments.tables}"]
    path.write_text(caps.text(result, sources))
    notes = result["notes"]
    print(f"{path}: C2 {notes['c2_fixed_units']} Cu and the trim, C3 {notes['c3_units']} Cu, "
          f"C1 {notes['c1_units']} large units (C1/C3 {notes['c1_over_c3']:.3f} at tt)")
    table = pd.DataFrame(result["prediction"]).T[["ota_gain_db", "code", "gain", "error_pct", "alpha"]]
    print(table.to_string(formatters={"ota_gain_db": "{:.2f}".format, "code": "{:d}".format,
                                      "gain": "{:.5f}".format, "error_pct": "{:+.3f}".format,
                                      "alpha": "{:.3f}".format}))


def check_point(arguments):
    failed = []
    for name in arguments.point:
        rows, _, _ = check.point(name, Path(arguments.out) / "check" / name, arguments.corner, arguments.targets)
        print(f"point {name} at {arguments.corner}")
        print(check.table(rows))
        failed += [f"{name} {miss}" for miss in check.misses(rows)]
    if failed:
        sys.exit("gelric: predictions off by more than 5 %: " + "; ".join(failed))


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


def pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
        raise argparse.ArgumentTypeError(f"{text!r} is not two nets as NET:OTHER")
    return tuple(nets)


def couplings(arguments):
    found = extracted.between(Path(arguments.netlist).read_text(), arguments.cell, arguments.pairs)
    for (net, other), value in found.items():
        print(f"{net:12s} {other:12s} {value:9.3f} fF")


def main():
    parser = argparse.ArgumentParser(prog="python -m gelric")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="sweep the kit's devices and cap_cmim into gm/ID and capacitor tables")
    command.add_argument("--folder", default=str(tables.FOLDER))
    command.add_argument("--corner", action="append", help="one corner; repeat for more (default: the five corners)")
    command.add_argument("--workers", type=int, help="ngspice runs at once (default: every core)")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("size", help="size lpf_ota, lpf_cmfb and the switches of lpf from the targets and the tables, "
                                  "with the OTA's predictions at every corner")
    command.add_argument("--targets", default=str(sizing.TARGETS))
    command.add_argument("--point", default="baseline", help="a sizing point of the targets file")
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--out", default=str(sizing.SIZES))
    command.add_argument("--cmfb-out", default=str(cmfb.SIZES), help="where the sizes of lpf_cmfb are written")
    command.add_argument("--lpf-out", default=str(caps.SIZES), help="where the transistor sizes of lpf are written")
    command.set_defaults(run=size)

    command = commands.add_parser("caps", help="unit counts of the capacitors of lpf, and the trim code with its "
                                  "predicted gain and alpha at every corner")
    command.add_argument("--targets", default=str(sizing.TARGETS))
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--ota-sizes", default=str(caps.OTA_SIZES), help="the OTA's sizes with its predictions")
    command.add_argument("--out", default=str(caps.CAPS))
    command.set_defaults(run=capacitors)

    command = commands.add_parser("check", help="size sizing points and compare their predictions with ngspice")
    command.add_argument("point", nargs="+")
    command.add_argument("--targets", default=str(sizing.TARGETS))
    command.add_argument("--corner", default="tt", choices=list(corners.load()))
    command.add_argument("--out", default="build")
    command.set_defaults(run=check_point)

    command = commands.add_parser("write", help="write the device sizes into a drawn xschem schematic (the cell "
                                  "that the sizes file names)")
    command.add_argument("--sizes", nargs="+", default=["design/lpf_ota.sizes.toml"],
                         help="one sizes file, or several that share a cell's devices out (lpf: its sizes and caps)")
    command.add_argument("--template", help="the drawn schematic to take everything else from (default xschem/CELL.sch)")
    command.add_argument("--folder", default="xschem", help="where CELL.sch is written")
    command.set_defaults(run=write)

    command = commands.add_parser("run", help="run a bench on the schematic netlist across the corners")
    command.add_argument("bench", choices=run.BENCHES)
    command.add_argument("--netlist", nargs="+",
                         help="the netlists of the cells the bench holds (default: those of run.NETLISTS)")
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

    command = commands.add_parser("couplings", help="wiring capacitance between pairs of nets of an extracted netlist")
    command.add_argument("netlist")
    command.add_argument("pairs", nargs="+", type=pair, metavar="NET:OTHER")
    command.add_argument("--cell", default="lpf_ota")
    command.set_defaults(run=couplings)

    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except (sizes.SizesError, spice.SimulationError, settle.RecordError, extracted.ExtractedError, tables.TableError,
            sizing.SizingError, lookup.LookupError, check.CheckError, cmfb.CmfbError, caps.CapsError, ValueError,
            OSError) as error:
        sys.exit(f"gelric: {error}")


if __name__ == "__main__":
    main()
