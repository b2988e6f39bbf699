"""The filter's capacitors, its trim code and predicted gain at each corner, and the sizes of its switches."""

import math
import tomllib
from pathlib import Path

from . import corners, lookup, sizing, tables
from .topology import LPF_CAPACITORS, LPF_DEVICES, NMOS, TRIM_BITS, lpf_group

CAPS = Path("design/lpf.caps.toml")
SIZES = Path("design/lpf.sizes.toml")
OTA_SIZES = sizing.SIZES
KEYS = ("gain", "alpha", "unit_um", "trim_um", "c3_units", "c1_unit_um", "switch_tau_ns")
CODES = 2**TRIM_BITS
# C2 stays under 100 units, so that LVS sees one missing unit (review R9)
MOST_FIXED = 99

# the levels that a signal gate sees: inputs and references, and the outputs
INPUT_LEVELS = tuple(round(1.25 + 0.1 * step, 2) for step in range(9))
OUTPUT_LEVELS = tuple(round(0.85 + 0.1 * step, 2) for step in range(17))


class CapsError(ValueError):
    pass


def load_targets(path=sizing.TARGETS):
    """[filter] of the targets, with the switch sizes of every group that the devices of lpf name."""
    table = sizing.section(path, "filter", CapsError)
    if extra := sorted(set(table) - set(KEYS) - {"switch"}):
        raise CapsError(f"{path}: [filter] has unknown key {', '.join(extra)}")
    values = {}
    for key in KEYS:
        if key not in table:
            raise CapsError(f"{path}: [filter] has no {key}")
        values[key] = sizing.positive(table[key], f"{path}: filter.{key}", CapsError)
    if values["c3_units"] != int(values["c3_units"]):
        raise CapsError(f"{path}: filter.c3_units must be a whole number")
    values["c3_units"] = int(values["c3_units"])

    switches = table.get("switch")
    if not isinstance(switches, dict):
        raise CapsError(f"{path}: no [filter.switch]")
    wanted = sorted({lpf_group(device) for device in LPF_DEVICES})
    if missing := [group for group in wanted if group not in switches]:
        raise CapsError(f"{path}: no [filter.switch.{missing[0]}]")
    if extra := sorted(set(switches) - set(wanted)):
        raise CapsError(f"{path}: [filter.switch] has unknown group {', '.join(extra)}")
    values["switch"] = {}
    for group in wanted:
        entry = switches[group]
        if not isinstance(entry, dict) or set(entry) != {"nmos", "pmos"}:
            raise CapsError(f"{path}: [filter.switch.{group}] must give nmos and pmos")
        values["switch"][group] = {}
        for kind in ("nmos", "pmos"):
            size = entry[kind]
            if not isinstance(size, dict) or set(size) != {"w", "l"}:
                raise CapsError(f"{path}: filter.switch.{group}.{kind} must give w and l")
            values["switch"][group][kind] = {key: sizing.positive(size[key], f"{path}: filter.switch.{group}.{kind}.{key}", CapsError)
                                             for key in ("w", "l")}
    return values


def ota_gains(path=OTA_SIZES, names=None):
    """The OTA's predicted DC gain in dB at each corner, [prediction.CORNER].gain_mid_db of its sizes file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CapsError(f"{path}: {error}") from error
    predictions = table.get("prediction")
    if not isinstance(predictions, dict):
        raise CapsError(f"{path}: no [prediction]; write it with python3 -m gelric size")
    found = {}
    for name in names or corners.load():
        row = predictions.get(name)
        value = row.get("gain_mid_db") if isinstance(row, dict) else None
        found[name] = sizing.positive(value, f"{path}: prediction.{name}.gain_mid_db", CapsError)
    return found


def units(values, corner, folder=tables.FOLDER):
    """Cu, Ct and the large unit of C1 at one corner, in F."""
    table = lookup.cap(corner, Path(folder))
    found = {}
    for name, key in (("unit", "unit_um"), ("trim", "trim_um"), ("large", "c1_unit_um")):
        side = values[key]
        found[name] = table.capacitance(side, side)
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise CapsError(f"cap_cmim at {corner}: {side:g} x {side:g} um reads {found[name]:g} F, "
                            "not a positive capacitance")
    return found


def gain(c2, off, c3, ota_gain):
    return (c2 / c3) / (1 + (1 + (c2 + off) / c3) / ota_gain)


def alpha(c1, c2, off, c3, ota_gain):
    return c1 * (1 + 1 / ota_gain) / (c3 + (c2 + off + c3) / ota_gain)


def at_code(code, counts, capacitances, ota_gain):
    """G and alpha at one trim code, from charge balance with the OTA's finite gain."""
    c2 = counts["c2"] * capacitances["unit"] + code * capacitances["trim"]
    off = (CODES - 1 - code) * capacitances["trim"]
    c3 = counts["c3"] * capacitances["unit"]
    c1 = counts["c1"] * capacitances["large"]
    return gain(c2, off, c3, ota_gain), alpha(c1, c2, off, c3, ota_gain)


def fractional_code(target, counts, capacitances, ota_gain):
    # C2 and the off units together are fixed, so G is linear in the code
    low = at_code(0, counts, capacitances, ota_gain)[0]
    high = at_code(CODES - 1, counts, capacitances, ota_gain)[0]
    return (CODES - 1) * (target - low) / (high - low)


def fixed_count(target, c3_units, capacitances, ota_gain):
    """The fixed count of C2 whose code for the target lies nearest the middle of the range; a tie takes the fewer."""
    middle = (CODES - 1) / 2

    def distance(count):
        code = fractional_code(target, {"c2": count, "c3": c3_units, "c1": 1}, capacitances, ota_gain)
        return round(abs(code - middle), 9)

    count = min(range(1, MOST_FIXED + 1), key=lambda count: (distance(count), count))
    if distance(count) > middle:
        raise CapsError(f"no fixed count of C2 up to {MOST_FIXED} units puts G = {target:g} within codes 0 to "
                        f"{CODES - 1}")
    return count


def large_count(target_alpha, c3_units, capacitances):
    """The whole number of large units nearest alpha C3; a tie takes the fewer."""
    wanted = round(target_alpha * c3_units * capacitances["unit"] / capacitances["large"], 9)
    count = max(1, math.floor(wanted))
    return count + 1 if wanted - count > count + 1 - wanted else count


def pick(gains, target):
    """The code whose G is nearest the target, from (code, G) pairs in any order; a tie takes the lower code."""
    pairs = list(gains.items()) if isinstance(gains, dict) else list(gains)
    if not pairs:
        raise CapsError("no codes to pick from")
    # rounded, so that a tie is a tie
    return min(pairs, key=lambda pair: (round(abs(pair[1] - target), 12), pair[0]))[0]


def predict(target, counts, capacitances, gain_db, name):
    """The code, its signed G, error and alpha, and G and alpha at every code, at one corner."""
    ota_gain = 10 ** (gain_db / 20)
    rows = [at_code(code, counts, capacitances, ota_gain) for code in range(CODES)]
    gains = [row[0] for row in rows]
    if not gains[0] <= target <= gains[-1]:
        raise CapsError(f"at {name} the trim reaches G = {gains[0]:.5f} (code 0) to {gains[-1]:.5f} "
                        f"(code {CODES - 1}), which leaves out the target {target:g}")
    code = pick(dict(enumerate(gains)), target)
    return {"ota_gain_db": gain_db, "code": code, "gain": gains[code],
            "error_pct": (gains[code] - target) / target * 100, "alpha": rows[code][1],
            "gains": gains, "alphas": [row[1] for row in rows]}


def predictions(target, counts, capacitances, gains_db):
    """predict at each corner of capacitances, in its order."""
    if missing := [name for name in capacitances if name not in gains_db]:
        raise CapsError(f"no OTA gain at {', '.join(missing)}")
    return {name: predict(target, counts, capacitances[name], gains_db[name], name) for name in capacitances}


def counts_at_tt(values, capacitances, gain_db):
    ota_gain = 10 ** (gain_db / 20)
    fixed = fixed_count(values["gain"], values["c3_units"], capacitances, ota_gain)
    large = large_count(values["alpha"], values["c3_units"], capacitances)
    return {"c2": fixed, "c3": values["c3_units"], "c1": large}


def design(values, gains_db, folder=tables.FOLDER):
    """Unit counts of every capacitor of lpf, chosen at tt, and the prediction at every corner."""
    capacitances = {name: units(values, name, folder) for name in corners.load()}
    tt = capacitances["tt"]
    counts = counts_at_tt(values, tt, gains_db["tt"])
    found = predictions(values["gain"], counts, capacitances, gains_db)

    sizes = {}
    for capacitor in LPF_CAPACITORS:
        if capacitor.role == "C2 fixed":
            sizes[capacitor.name] = (values["unit_um"], counts["c2"])
        elif capacitor.role.startswith("trim bit "):
            sizes[capacitor.name] = (values["trim_um"], 2 ** int(capacitor.role.removeprefix("trim bit ")))
        elif capacitor.role == "C3":
            sizes[capacitor.name] = (values["unit_um"], counts["c3"])
        elif capacitor.role == "C1":
            sizes[capacitor.name] = (values["c1_unit_um"], counts["c1"])
        else:
            raise CapsError(f"{capacitor.name}: no unit for the role {capacitor.role!r}")
    sizes = {name: {"w": side, "l": side, "units": count} for name, (side, count) in sizes.items()}

    ota_gain = 10 ** (gains_db["tt"] / 20)
    first, last = (at_code(code, counts, tt, ota_gain)[0] for code in (0, CODES - 1))
    notes = {"unit_ff": tt["unit"] * 1e15, "trim_ff": tt["trim"] * 1e15, "c1_unit_ff": tt["large"] * 1e15,
             "c2_fixed_units": counts["c2"], "c3_units": counts["c3"], "c1_units": counts["c1"],
             "c3_ff": counts["c3"] * tt["unit"] * 1e15, "c1_ff": counts["c1"] * tt["large"] * 1e15,
             "c1_over_c3": counts["c1"] * tt["large"] / (counts["c3"] * tt["unit"]),
             "code_for_gain_tt": fractional_code(values["gain"], counts, tt, ota_gain),
             "step_pct": (last - first) / (CODES - 1) / values["gain"] * 100}
    return {"sizes": sizes, "notes": notes, "prediction": found}


def _listed(numbers, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in numbers) + "]"


def text(result, sources):
    sources = [str(source) for source in sources]
    named = ", ".join(sources[:-1]) + " and " + sources[-1] if len(sources) > 1 else sources[0]
    lines = [f"# written by python3 -m gelric caps from {named}; do not edit by hand",
             "# w and l of one cap_cmim unit in um and the number of units, each unit its own instance",
             'cell = "lpf"', ""]
    for name, size in result["sizes"].items():
        lines += [f"[device.{name}]", f"w = {size['w']:g}", f"l = {size['l']:g}", f"units = {size['units']}"]
    lines += ["", "# at tt: unit capacitances (fF), unit counts of one half, the fractional code at which G meets the",
              "# target and one code step in percent of the target",
              "[notes]"]
    for key, value in result["notes"].items():
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    lines += ["", "# G = -(voutp - voutn)/(vinp - vinn) and alpha from charge balance with the OTA's gain_mid_db, the",
              "# off trim units on the OTA input in p2; the OTA input capacitance, under 1e-5 of alpha, is left out.",
              "# code is the one nearest the target, error_pct = (G - target)/target x 100 with its sign"]
    for name, row in result["prediction"].items():
        lines += [f"[prediction.{name}]", f"ota_gain_db = {row['ota_gain_db']:.2f}", f"code = {row['code']}",
                  f"gain = {row['gain']:.6f}", f"error_pct = {row['error_pct']:.4f}", f"alpha = {row['alpha']:.4f}",
                  f"gains = {_listed(row['gains'], 6)}", f"alphas = {_listed(row['alphas'], 4)}"]
    return "\n".join(lines) + "\n"


def gate_resistances(switch, corner, levels, folder):
    """Resistance of a transmission gate, both devices on, at each level, from one ngspice op."""
    gates, _ = sizing.switch_resistances(corner, Path(folder) / "gates",
                                         [(switch["nmos"], switch["pmos"], level) for level in levels])
    return gates


def largest_c2(values, gain_db_tt, folder=tables.FOLDER):
    """C2 at the top code at each corner, in F, with the fixed count chosen at tt."""
    capacitances = {name: units(values, name, folder) for name in corners.load()}
    counts = counts_at_tt(values, capacitances["tt"], gain_db_tt)
    return {name: counts["c2"] * found["unit"] + (CODES - 1) * found["trim"] for name, found in capacitances.items()}


def switch_time_constants(values, c2, runs="build/run"):
    """The signal gate with C2 at the top code: its worst time constant (ns) at each corner and the level of it."""
    levels = sorted(set(INPUT_LEVELS) | set(OUTPUT_LEVELS))
    found = {}
    for name, corner in corners.load().items():
        if name not in c2:
            raise CapsError(f"no C2 at {name}")
        resistances = gate_resistances(values["switch"]["signal"], corner, levels, runs)
        slowest = max(range(len(levels)), key=lambda index: (resistances[index], -index))
        inputs = max(resistance for level, resistance in zip(levels, resistances) if level in INPUT_LEVELS)
        found[name] = {"tau_ns": resistances[slowest] * c2[name] * 1e9, "level_v": levels[slowest],
                       "inputs_tau_ns": inputs * c2[name] * 1e9, "c2_ff": c2[name] * 1e15}
    return found


def switch_sizes(values, taus):
    """Sizes of every transistor of lpf from its group; the slowest C2 bottom-plate time constant within the limit."""
    if not taus:
        raise CapsError("no switch time constants")
    slowest = max(taus, key=lambda name: taus[name]["tau_ns"])
    worst = taus[slowest]
    if not (math.isfinite(worst["tau_ns"]) and worst["tau_ns"] > 0):
        raise CapsError(f"the C2 bottom-plate time constant at {slowest} is {worst['tau_ns']}, not a positive number")
    if worst["tau_ns"] > values["switch_tau_ns"]:
        raise CapsError(f"the signal gate charges C2 at code {CODES - 1} with a time constant of "
                        f"{worst['tau_ns']:.3f} ns at {slowest} and {worst['level_v']:g} V, over "
                        f"{values['switch_tau_ns']:g} ns; widen it")
    sizes = {}
    for device in LPF_DEVICES:
        size = values["switch"][lpf_group(device)]["nmos" if device.model == NMOS else "pmos"]
        sizes[device.name] = {"w": size["w"], "l": size["l"], "ng": 1}
    notes = {f"tau_{name}_ns": row["tau_ns"] for name, row in taus.items()}
    notes |= {f"tau_{name}_inputs_ns": row["inputs_tau_ns"] for name, row in taus.items() if "inputs_tau_ns" in row}
    notes |= {"tau_worst_ns": worst["tau_ns"], "tau_worst_corner": slowest, "tau_worst_level_v": worst["level_v"],
              "tau_limit_ns": values["switch_tau_ns"]}
    if "c2_ff" in worst:
        notes["tau_worst_c2_ff"] = worst["c2_ff"]
    return {"sizes": sizes, "notes": notes}


def sizes_text(result, source=sizing.TARGETS):
    lines = [f"# written by python3 -m gelric size from {source}, the capacitor tables and ngspice operating points "
             "of the signal gate; do not edit by hand",
             "# w and l in um, ng fingers", 'cell = "lpf"', ""]
    for name, size in result["sizes"].items():
        lines += [f"[device.{name}]", f"w = {size['w']:g}", f"l = {size['l']:g}", f"ng = {size['ng']}"]
    levels = OUTPUT_LEVELS + INPUT_LEVELS
    lines += ["", f"# the signal gate with C2 at code {CODES - 1}: its worst time constant (ns) at each corner over every "
              f"level it sees, {min(levels):g} to {max(levels):g} V,",
              f"# and over the inputs and references alone, {min(INPUT_LEVELS):g} to {max(INPUT_LEVELS):g} V; "
              "then the worst of all with its corner, level and C2 (fF)", "[notes]"]
    for key, value in result["notes"].items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.4g}")
    return "\n".join(lines) + "\n"
