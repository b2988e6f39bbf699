"""Sizing of lpf_ota from the gm/ID tables, and its predictions at the corners."""

import cmath
import concurrent.futures
import dataclasses
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

from . import corners, lookup, spice, tables
from .topology import NMOS, OTA_DEVICES, PMOS

TARGETS = Path("design/lpf.toml")
SIZES = Path("design/lpf_ota.sizes.toml")
BENCH = Path("benches/ota_ac.sp")
MODEL = {device.name: device.model for device in OTA_DEVICES}
SHORTEST = {NMOS: 0.45, PMOS: 0.40}
NARROWEST = 0.3
# a device whose fingers are narrower than this is read from a table of one finger of its own size
NARROW = 7.0
FIGURES = ("gain_db", "gain_mid_db", "gbw_mhz", "ugf_mhz", "pm_deg", "idd_ua")

SECTIONS = {
    "levels": ("vdd", "vdd_low", "vcm", "vcmi", "swing", "ibias_ua"),
    "settling": ("load_pf", "feedback", "slew_v_per_us", "tau_ns"),
    "gain": ("least_db", "guard_db"),
    "current": ("budget_ua",),
    "fingers": ("widest_um", "mirror"),
}
ROLES = {
    "input": ("l",), "source": ("gm_id", "l"), "tail_cascode": ("gm_id", "l"), "sink": ("gm_id", "l"),
    "nmos_cascode": ("gm_id",), "pmos_cascode": ("gm_id",), "reference": ("gm_id", "l"),
    "pmos_bias_diode": ("l",), "nmos_bias_diode": ("l",), "replica": ("sigma_mv",),
}
FIXED = ("MI1", "MI2", "MS1", "MS2", "MS3", "MS4", "MS5", "MS6")
MISMATCH = Path("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
# the replica grows in steps of this length, up to the longest table length
REPLICA_STEP = 0.5


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Targets:
    values: dict
    roles: dict
    fixed: dict
    point: str

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None


def positive(value, where, error=None):
    """value as a float, refused with the caller's error (SizingError by default) unless it is a finite number
    above zero; toml's true is not 1."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise (error or SizingError)(f"{where} must be a positive number, not {value!r}")
    return float(value)


def section(path, name, error):
    """[name] of the targets file as a table, for gelric.cmfb and gelric.caps."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text()).get(name)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise error(f"{path}: {failure}") from failure
    if not isinstance(table, dict):
        raise error(f"{path}: no [{name}]")
    return table


def switch_resistances(corner, folder, gates=(), singles=()):
    """Resistance in ohm of each switch fully on, 1 mV across it, from one ngspice operating point.

    gates: (nmos, pmos, level) of transmission gates; singles: (nmos, level) of lone nmos switches; nmos and
    pmos are {w, l} in um. Returns the two lists of resistances."""
    lines = ["switches", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0"]
    names = []
    for index, (nmos, pmos, level) in enumerate(gates):
        lines += [f"va{index} a{index} 0 {level:g}", f"vb{index} b{index} 0 {level - 1e-3:g}",
                  f"xn{index} a{index} vdd b{index} vss sg13_hv_nmos w={nmos['w']:g}u l={nmos['l']:g}u ng=1",
                  f"xp{index} b{index} vss a{index} vdd sg13_hv_pmos w={pmos['w']:g}u l={pmos['l']:g}u ng=1"]
        names.append((f"r_gate{index}", f"va{index}"))
    for index, (nmos, level) in enumerate(singles):
        lines += [f"vc{index} c{index} 0 {level:g}", f"vd{index} d{index} 0 {level - 1e-3:g}",
                  f"xs{index} c{index} vdd d{index} vss sg13_hv_nmos w={nmos['w']:g}u l={nmos['l']:g}u ng=1"]
        names.append((f"r_single{index}", f"vc{index}"))
    lines += [".control", "op"] + [f"let {name} = -1e-3/i({source})" for name, source in names]
    lines += [f"print {name}" for name, _ in names] + [".endc", ".end"]
    found = spice.values(spice.bench_text("\n".join(lines) + "\n", "", corner, Path(folder) / corner.name))
    if missing := [name for name, _ in names if not (math.isfinite(found.get(name, math.nan)) and found[name] > 0)]:
        raise SizingError(f"switch resistance at {corner.name}: no value for {', '.join(missing)}")
    resistances = [found[name] for name, _ in names]
    return resistances[:len(gates)], resistances[len(gates):]


def pelgrom(model, path=None):
    """The kit's threshold mismatch coefficient of a device in V um, sigma(delta vth) times sqrt(w l)."""
    try:
        path = Path(path) if path else spice.kit_root() / MISMATCH
        text = path.read_text()
    except (OSError, UnicodeDecodeError, spice.SimulationError) as error:
        raise SizingError(f"{path or MISMATCH}: {error}") from error
    name = model.replace("sg13_", "sg13g2_") + "_delvto_mm"
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} values of {name}")
    try:
        return positive(spice.number(found[0]), f"{path}: {name}")
    except ValueError as error:
        raise SizingError(f"{path}: {name} {error}") from error


def replica_lengths(start, least_area, longest, area_at):
    """Lengths from start up in steps of REPLICA_STEP until area_at(length), in um2, reaches least_area.

    Each next length is the one whose area would reach it if the area grew as the square of the length.
    Returns the length and its area; none up to the longest is an error."""
    length = start
    while True:
        area = area_at(length)
        if area >= least_area:
            return length, area
        if length >= longest:
            raise SizingError(f"the replica reaches {area:.2f} um2 at {length:g} um, under the {least_area:.2f} um2 "
                              f"that its sigma target needs, and no longer length is tabled")
        wanted = length * math.sqrt(least_area / area)
        length = min(longest, max(length + REPLICA_STEP, math.ceil(wanted / REPLICA_STEP - 1e-9) * REPLICA_STEP))


def _table(value, where):
    if not isinstance(value, dict):
        raise SizingError(f"{where} must be a table, not {value!r}")
    return value


def load_targets(path=TARGETS, point="baseline"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    # [cmfb] is read by gelric.cmfb, [filter] by gelric.caps
    known = set(SECTIONS) | {"role", "fixed", "point", "cmfb", "filter"}
    if unknown := sorted(set(table) - known):
        raise SizingError(f"{path}: unknown section {', '.join(unknown)}")
    values = {}
    for section, keys in SECTIONS.items():
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: no [{section}]")
        if extra := sorted(set(entries) - set(keys)):
            raise SizingError(f"{path}: [{section}] has unknown key {', '.join(extra)}")
        for key in keys:
            if key not in entries:
                raise SizingError(f"{path}: [{section}] has no {key}")
            values[key] = positive(entries[key], f"{path}: {section}.{key}")

    # every point is read, so a bad one is found before it is asked for
    points = _table(table.get("point", {}), f"{path}: point")
    changes = {}
    for name, entries in points.items():
        for key, value in _table(entries, f"{path}: point.{name}").items():
            if key not in values:
                raise SizingError(f"{path}: point {name} changes {key}, which is no target")
            changes.setdefault(name, {})[key] = positive(value, f"{path}: point.{name}.{key}")
    if point not in points:
        raise SizingError(f"{path}: no sizing point {point!r}; there are {', '.join(points) or 'none'}")
    values |= changes.get(point, {})

    roles = _table(table.get("role", {}), f"{path}: role")
    if set(roles) != set(ROLES):
        raise SizingError(f"{path}: roles must be exactly {', '.join(ROLES)}")
    for role, keys in ROLES.items():
        if set(_table(roles[role], f"{path}: role.{role}")) != set(keys):
            raise SizingError(f"{path}: role {role} must give {' and '.join(keys)}")
        for key in keys:
            positive(roles[role][key], f"{path}: role.{role}.{key}")

    fixed = _table(table.get("fixed", {}), f"{path}: fixed")
    if set(fixed) != set(FIXED):
        raise SizingError(f"{path}: fixed devices must be exactly {', '.join(FIXED)}")
    for name, size in fixed.items():
        if set(_table(size, f"{path}: fixed.{name}")) != {"w", "l"}:
            raise SizingError(f"{path}: fixed.{name} must give w and l")
        for key in ("w", "l"):
            positive(size[key], f"{path}: fixed.{name}.{key}")

    if values["mirror"] != int(values["mirror"]):
        raise SizingError(f"{path}: fingers.mirror must be a whole number, not {values['mirror']:g}")
    if values["vdd_low"] > values["vdd"] or values["swing"] >= values["vcm"] or values["feedback"] >= 1:
        raise SizingError(f"{path}: vdd_low above vdd, a swing past vss or a feedback factor of 1 or more")
    return Targets(values, roles, fixed, point)


def levels(targets):
    """The differential outputs that the gain is predicted at, as the ota_ac bench steps them for a swing of 0.8 V."""
    return tuple(round(factor * targets.swing, 9) for factor in (-2, -1, 0, 1, 2))


def bench_network(path=BENCH):
    """The p2 network of the ota_ac bench, from its own .param line."""
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param c1="):
            found = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                return {name: spice.number(found[name]) for name in ("c1", "c2", "c3", "cload")}
            except (KeyError, ValueError) as error:
                raise SizingError(f"{path}: the network line lacks {error}") from error
    raise SizingError(f"{path}: no .param line of the network")


def root(function, low, high, what):
    if not low < high:
        raise SizingError(f"{what}: no room between {low:.3f} and {high:.3f} V")
    try:
        first, last = function(low), function(high)
        if first * last > 0:
            raise SizingError(f"{what}: no operating point between {low:.3f} and {high:.3f} V")
        return optimize.brentq(function, low, high, xtol=1e-6)
    except lookup.LookupError as error:
        raise SizingError(f"{what}: {error}") from error


class Circuit:
    """The OTA at one corner and supply, its devices read from the tables."""

    def __init__(self, sizes, corner, vdd, folder=tables.FOLDER):
        self.sizes, self.corner, self.vdd, self.folder = sizes, corner, vdd, folder
        self.tables = {model: lookup.mos(model, corner, folder) for model in (NMOS, PMOS)}

    def _device(self, name):
        size = self.sizes[name]
        finger = round(size["w"] / size["ng"], 4)
        if finger < NARROW:
            return lookup.device(MODEL[name], finger, size["l"], self.corner, Path(self.folder)), size["w"], size["l"]
        return self.tables[MODEL[name]], size["w"], size["l"]

    def current(self, name, vgs, vds, vsb=0.0):
        table, width, length = self._device(name)
        return width * table.at("id", length, vgs, vds, vsb)

    def small(self, name, vgs, vds, vsb=0.0):
        table, width, length = self._device(name)
        values = {quantity: width * table.at(quantity, length, vgs, vds, vsb)
                  for quantity in ("id", "gm", "gds", "gmb", "gdb", "cgg", "cdd", "css")}
        return values | {"vgs": vgs, "vds": vds, "vsb": vsb}

    def vgs_for(self, name, current, vds, vsb=0.0, diode=False):
        table, width, length = self._device(name)
        try:
            return table.vgs_for_current(current / width, length, vds, vsb, diode)
        except lookup.LookupError as error:
            raise SizingError(f"{name} at {self.corner}: {error}") from error

    def stack(self, top, cascode, gate, drain, cascode_gate):
        """Current and middle node of a pmos source under its cascode, from vdd to drain."""
        vdd = self.vdd

        def excess(middle):
            return (self.current(top, vdd - gate, vdd - middle)
                    - self.current(cascode, middle - cascode_gate, middle - drain, vdd - middle))

        low, high = max(cascode_gate, drain + 0.05, vdd - 1.0), vdd - 0.05
        if low >= high:
            raise SizingError(f"{top} under {cascode} at {self.corner}: no room between {low:.3f} and {high:.3f} V")
        # at the ends of an outer search one device starves the other; the stack then carries what it passes
        try:
            if excess(low) <= 0:
                return self.current(top, vdd - gate, vdd - low), low
            if excess(high) >= 0:
                return self.current(cascode, high - cascode_gate, high - drain, vdd - high), high
        except lookup.LookupError as error:
            raise SizingError(f"{top} under {cascode} at {self.corner}: {error}") from error
        middle = root(excess, low, high, f"{top} under {cascode} at {self.corner}")
        return self.current(top, vdd - gate, vdd - middle), middle


def bias_point(circuit, ibias):
    """The bias generator's nodes, which do not depend on the output."""
    vdd = circuit.vdd
    where = f"at {circuit.corner}, {vdd:g} V"
    v_ibias = circuit.vgs_for("MB1", ibias, 1.0, diode=True)
    vbpc = root(lambda v: circuit.current("MP3", vdd - v, vdd - v) - circuit.current("MB3", v_ibias, v),
                max(0.05, vdd - 3.3), vdd - 0.05, f"vbpc {where}")
    vbp = root(lambda v: circuit.stack("MP2", "MP2c", v, v, vbpc)[0] - circuit.current("MB2", v_ibias, v),
               max(0.05, vdd - 3.3), vdd - 0.15, f"vbp {where}")
    vbnc = root(lambda v: circuit.stack("MP4", "MP4c", vbp, v, vbpc)[0] - circuit.current("MN4", v, v),
                0.05, vdd - 0.15, f"vbnc {where}")
    vbcm = root(lambda v: circuit.stack("MP5", "MP5c", vbp, v, vbpc)[0] - circuit.current("MN5", v, v),
                0.05, vdd - 0.15, f"vbcm {where}")
    bias = {"vbpc": vbpc, "vbp": vbp, "vbnc": vbnc, "vbcm": vbcm,
            "i_bias_ua": 1e6 * (circuit.current("MB2", v_ibias, vbp) + circuit.current("MB3", v_ibias, vbpc)
                                + circuit.stack("MP4", "MP4c", vbp, vbnc, vbpc)[0]
                                + circuit.stack("MP5", "MP5c", vbp, vbcm, vbpc)[0])}
    return bias


def operating_point(circuit, vcmi, vcm, ibias, vod=0.0, bias=None):
    """Node voltages, currents and small-signal values of each half at a DC differential output."""
    vdd = circuit.vdd
    where = f"at {circuit.corner}, {vdd:g} V"
    bias = bias or bias_point(circuit, ibias)
    vbpc, vbp, vbnc = bias["vbpc"], bias["vbp"], bias["vbnc"]

    # outp is driven by the b half, outn by the a half
    halves = {}
    for side, out in (("a", vcm - vod / 2), ("b", vcm + vod / 2)):
        source, pa = circuit.stack(f"M7{side}", f"M9{side}", vbp, out, vbpc)
        fold = root(lambda f: circuit.current(f"M5{side}", vbnc - f, out - f, f) - source,
                    0.05, min(vbnc, out - 0.05, 1.0), f"f{side} {where}")
        halves[side] = {"out": out, "p": pa, "f": fold, "i_source": source}

    def tail_excess(tail):
        pair = sum(circuit.current(f"M1{side}", tail - vcmi, tail - halves[side]["f"]) for side in "ab")
        return pair - circuit.stack("M0", "M0c", vbp, tail, vbpc)[0]

    tail = root(tail_excess, vcmi + 0.05, vdd - 0.1, f"tail {where}")
    i_tail, tailc = circuit.stack("M0", "M0c", vbp, tail, vbpc)
    total = i_tail + sum(half["i_source"] for half in halves.values())
    cmfb = root(lambda g: sum(circuit.current(f"M3{side}", g, halves[side]["f"]) for side in "ab") - total,
                0.0, 3.3, f"cmfb {where}")

    for side, half in halves.items():
        fold, out, pa = half["f"], half["out"], half["p"]
        pair = circuit.current(f"M3{side}", cmfb, fold) - half["i_source"]
        if pair <= 0:
            raise SizingError(f"M1{side} {where}: the sink takes less than the source gives")
        vsg = circuit.vgs_for(f"M1{side}", pair, tail - fold)
        half["devices"] = {
            "M1": circuit.small(f"M1{side}", vsg, tail - fold),
            "M3": circuit.small(f"M3{side}", cmfb, fold),
            "M5": circuit.small(f"M5{side}", vbnc - fold, out - fold, fold),
            "M7": circuit.small(f"M7{side}", vdd - vbp, vdd - pa),
            "M9": circuit.small(f"M9{side}", pa - vbpc, pa - out, vdd - pa),
        }
    nodes = bias | {"tail": tail, "tailc": tailc, "cmfb": cmfb, "i_tail_ua": 1e6 * i_tail}
    return nodes, halves


def transimpedance(devices, frequency=0.0, load=0.0):
    """Output voltage of one half for a unit current into its folding node."""
    m1, m3, m5, m7, m9 = (devices[name] for name in ("M1", "M3", "M5", "M7", "M9"))
    s = 2j * math.pi * frequency
    fold_cap = m3["cdd"] + m1["cdd"] + m5["css"]
    out_cap = m5["cdd"] + m9["cdd"] + load
    p_cap = m7["cdd"] + m9["css"]
    g5 = m5["gm"] + m5["gmb"] + m5["gds"]
    g9 = m9["gm"] + m9["gmb"] + m9["gds"]
    fold_bulk = m3["gdb"] + m1["gdb"]
    out_bulk = m5["gdb"] + m9["gdb"]
    admittance = np.array([[m3["gds"] + m1["gds"] + fold_bulk + g5 + s * fold_cap, -m5["gds"], 0],
                           [-g5, m5["gds"] + m9["gds"] + out_bulk + s * out_cap, -g9],
                           [0, -m9["gds"], g9 + m7["gds"] + s * p_cap]], dtype=complex)
    return complex(np.linalg.solve(admittance, [1, 0, 0])[1])


def differential_gain(halves):
    """DC gain with the common-mode loop holding the output common mode, as the benches do."""
    z = {side: transimpedance(half["devices"]).real for side, half in halves.items()}
    gm = {side: half["devices"]["M1"]["gm"] for side, half in halves.items()}
    current = {"a": gm["a"] / 2, "b": -gm["b"] / 2}
    common = -(z["a"] * current["a"] + z["b"] * current["b"]) / (z["a"] + z["b"])
    return abs(z["a"] * (current["a"] + common) - z["b"] * (current["b"] + common))


def loop(halves, network):
    """Unity frequency, gain-bandwidth and phase margin in the ota_ac network at 0 V output."""
    devices = halves["a"]["devices"]
    gm = devices["M1"]["gm"]
    feedback = network["c1"] + network["c3"]
    shunt = network["c2"] + devices["M1"]["cgg"]
    beta = feedback / (feedback + shunt)
    load = network["cload"] + feedback * shunt / (feedback + shunt)

    def gain(frequency):
        return gm * transimpedance(devices, frequency, load)

    unity = math.exp(root(lambda x: math.log(abs(gain(math.exp(x)) * beta)), math.log(1e3), math.log(1e10),
                          "unity-gain frequency"))
    phase = math.degrees(cmath.phase(gain(unity)) - cmath.phase(gain(0.0)))
    return {"ugf_mhz": unity / 1e6, "gbw_mhz": unity * abs(gain(unity)) / 1e6, "pm_deg": 180 + phase}


def predict(sizes, corner, vdd, targets, folder=tables.FOLDER, network=None):
    """The figures of the ota_ac bench and the vdd current, predicted from the tables."""
    network = network or bench_network()
    circuit = Circuit(sizes, corner, vdd, folder)
    figures = {}
    gains = []
    bias = bias_point(circuit, targets.ibias_ua * 1e-6)
    for level in levels(targets):
        nodes, halves = operating_point(circuit, targets.vcmi, targets.vcm, targets.ibias_ua * 1e-6, level, bias)
        gains.append(20 * math.log10(differential_gain(halves)))
        if level == 0:
            figures |= loop(halves, network)
            supply = nodes["i_tail_ua"] + sum(1e6 * half["i_source"] for half in halves.values())
            figures["idd_ua"] = supply + nodes["i_bias_ua"] + targets.ibias_ua
            figures["gain_mid_db"] = gains[-1]
            point = nodes
    figures["gain_db"] = min(gains)
    return {name: figures[name] for name in FIGURES}, point


def shortest_cascodes(sizes):
    out = {name: dict(size) for name, size in sizes.items()}
    for name in ("M5a", "M5b", "M9a", "M9b"):
        out[name]["l"] = SHORTEST[MODEL[name]]
    return out


def rows(targets):
    """The corners of the predictions: every corner at vdd, and the hot corners at vdd_low."""
    names = list(corners.load())
    return [(name, targets.vdd) for name in names] + [(name, targets.vdd_low) for name in ("ss_hot", "fs_hot")]


def row_name(corner, vdd, targets):
    return corner if vdd == targets.vdd else f"{corner}_low_supply"


def fingers(width, widest, multiple=1):
    count = max(1, math.ceil(width / widest - 1e-9))
    return int(math.ceil(count / multiple) * multiple)


def rounded(width, count):
    """A total width of count fingers whose finger width is on the 10 nm grid."""
    finger = max(round(width / count, 2), 0.01)
    return round(finger * count, 4)


def sized(targets, cascode_lengths, folder=tables.FOLDER, corner="tt"):
    """Sizes of every device for the targets, with the cascodes at the given lengths."""
    nmos, pmos = lookup.mos(NMOS, corner, folder), lookup.mos(PMOS, corner, folder)
    roles = targets.roles
    widest = targets.widest_um
    tail_current = targets.slew_v_per_us * 1e6 * targets.load_pf * 1e-12
    branch = tail_current / 2
    gm_input = targets.load_pf * 1e-12 / (targets.feedback * targets.tau_ns * 1e-9)
    gm_id_input = gm_input / (tail_current / 2)
    ibias = targets.ibias_ua * 1e-6
    out_max, out_min = targets.vcm + targets.swing, targets.vcm - targets.swing
    length_n, length_p = cascode_lengths
    sizes = {}
    notes = {}

    def place(name, width, length, count, gm_id, current):
        sizes[name] = {"w": rounded(width, count), "l": length, "ng": count}
        notes[name] = {"gm_id": gm_id, "id_ua": current * 1e6}

    def ask(table, what, *arguments, **keywords):
        try:
            return getattr(table, what)(*arguments, **keywords)
        except lookup.LookupError as error:
            raise SizingError(f"sizing at {corner}: {error}") from error

    # headroom of the stacks, split evenly between the two devices of each
    source, cascode_p = roles["source"], roles["pmos_cascode"]
    sink, cascode_n = roles["sink"], roles["nmos_cascode"]
    vdsat_source = ask(pmos, "lookup", "vdsat", source["l"], 0.5, 0.0, gm_id=source["gm_id"])
    vdsat_cascode_p = ask(pmos, "lookup", "vdsat", length_p, 0.5, 0.3, gm_id=cascode_p["gm_id"])
    vdsat_sink = ask(nmos, "lookup", "vdsat", sink["l"], 0.5, 0.0, gm_id=sink["gm_id"])
    vdsat_cascode_n = ask(nmos, "lookup", "vdsat", length_n, 0.5, 0.3, gm_id=cascode_n["gm_id"])
    top = (targets.vdd_low - out_max - vdsat_source - vdsat_cascode_p) / 2
    bottom = (out_min - vdsat_sink - vdsat_cascode_n) / 2
    if top <= 0 or bottom <= 0:
        raise SizingError(f"the swing of {targets.swing:g} V leaves no headroom "
                          f"({top:.3f} V at the top, {bottom:.3f} V at the bottom)")
    vsd_source = vdsat_source + top
    vds_sink = vdsat_sink + bottom

    # signal path
    density = ask(pmos, "lookup", "id_w", source["l"], vsd_source, 0.0, gm_id=source["gm_id"])
    count = fingers(branch / density, widest, 4)
    place("M7a", branch / density, source["l"], count, source["gm_id"], branch)
    place("M7b", branch / density, source["l"], count, source["gm_id"], branch)
    sizes["M0"] = {"w": round(2 * sizes["M7a"]["w"], 4), "l": source["l"], "ng": 2 * count}
    notes["M0"] = {"gm_id": source["gm_id"], "id_ua": tail_current * 1e6}

    pa = targets.vdd - vsd_source
    vsg_cascode_p = ask(pmos, "vgs_for_gm_id", cascode_p["gm_id"], length_p, pa - targets.vcm, vsd_source)
    density = ask(pmos, "lookup", "id_w", length_p, pa - targets.vcm, vsd_source, vgs=vsg_cascode_p)
    for name in ("M9a", "M9b"):
        place(name, branch / density, length_p, fingers(branch / density, widest), cascode_p["gm_id"], branch)

    vgs_cascode_n = ask(nmos, "vgs_for_gm_id", cascode_n["gm_id"], length_n, targets.vcm - vds_sink, vds_sink)
    density = ask(nmos, "lookup", "id_w", length_n, targets.vcm - vds_sink, vds_sink, vgs=vgs_cascode_n)
    for name in ("M5a", "M5b"):
        place(name, branch / density, length_n, fingers(branch / density, widest), cascode_n["gm_id"], branch)

    sink_current = branch + tail_current / 2
    density = ask(nmos, "lookup", "id_w", sink["l"], vds_sink, 0.0, gm_id=sink["gm_id"])
    for name in ("M3a", "M3b"):
        place(name, sink_current / density, sink["l"], fingers(sink_current / density, widest, 2), sink["gm_id"],
              sink_current)

    length_input = roles["input"]["l"]
    vsd_input = 1.5
    for _ in range(3):
        vsg_input = ask(pmos, "vgs_for_gm_id", gm_id_input, length_input, vsd_input, 0.0)
        vsd_input = targets.vcmi + vsg_input - vds_sink
    density = ask(pmos, "lookup", "id_w", length_input, vsd_input, 0.0, vgs=vsg_input)
    for name in ("M1a", "M1b"):
        place(name, tail_current / 2 / density, length_input,
              fingers(tail_current / 2 / density, widest, 2), gm_id_input, tail_current / 2)

    tail_cascode = roles["tail_cascode"]
    tail = targets.vcmi + vsg_input
    vsg_tail_cascode = ask(pmos, "vgs_for_gm_id", tail_cascode["gm_id"], tail_cascode["l"], 0.5, vsd_source)
    vbpc = pa - vsg_cascode_p
    vsd_tail_cascode = min(max(vbpc + vsg_tail_cascode - tail, 0.1), 3.0)
    density = ask(pmos, "lookup", "id_w", tail_cascode["l"], vsd_tail_cascode, vsd_source, vgs=vsg_tail_cascode)
    place("M0c", tail_current / density, tail_cascode["l"], fingers(tail_current / density, widest),
          tail_cascode["gm_id"], tail_current)

    # bias generator: scaled copies of the devices they bias, and two diodes that set the cascode gates
    ratio = ibias / branch
    mirror = int(targets.mirror)
    for name in ("MP2", "MP4", "MP5"):
        place(name, sizes["M7a"]["w"] * ratio, source["l"], mirror, source["gm_id"], ibias)
    for name in ("MP2c", "MP4c", "MP5c"):
        place(name, sizes["M9a"]["w"] * ratio, length_p, 1, cascode_p["gm_id"], ibias)
    def diode(name, model, length, vgs, current):
        """A one-finger diode that draws current at vgs; a narrow one is read from its own table."""
        table = nmos if model == NMOS else pmos
        width = rounded(current / ask(table, "at", "id", length, vgs, vgs, 0.0), 1)
        for _ in range(4):
            if width >= NARROW:
                break
            own = lookup.device(model, width, length, corner, Path(folder))
            better = rounded(current / ask(own, "at", "id", length, vgs, vgs, 0.0), 1)
            if better == width:
                break
            width = better
        sizes[name] = {"w": width, "l": length, "ng": 1}
        notes[name] = {"gm_id": ask(table, "ratio", "gm_id", length, vgs, vgs), "id_ua": current * 1e6}

    # the replica of the sinks first at their length and table gate voltage; it is sized again below
    vgs_sink = ask(nmos, "vgs_for_gm_id", sink["gm_id"], sink["l"], vds_sink, 0.0)
    diode("MN5", NMOS, sink["l"], vgs_sink, ibias)

    reference = roles["reference"]
    vgs_reference = ask(nmos, "vgs_for_gm_id", reference["gm_id"], reference["l"], 0.8, 0.0)
    density = ask(nmos, "lookup", "id_w", reference["l"], vgs_reference, 0.0, vgs=vgs_reference)
    for name in ("MB1", "MB2", "MB3"):
        place(name, ibias / density, reference["l"], mirror, reference["gm_id"], ibias)

    vsg_diode = vsg_cascode_p + vsd_source
    diode("MP3", PMOS, roles["pmos_bias_diode"]["l"], vsg_diode, ibias)
    diode("MN4", NMOS, roles["nmos_bias_diode"]["l"], vgs_cascode_n + vds_sink, ibias)

    for name, size in targets.fixed.items():
        sizes[name] = {"w": float(size["w"]), "l": float(size["l"]), "ng": 1}

    # The replica draws what MP5 gives it at the gate voltage that the sinks take in the operating point, so
    # that vbcm equals cmfb there, and is long enough that its own threshold mismatch stays within the target.
    circuit = Circuit(sizes, corner, targets.vdd, folder)
    nodes, _ = operating_point(circuit, targets.vcmi, targets.vcm, ibias)
    replica_current = circuit.stack("MP5", "MP5c", nodes["vbp"], nodes["cmfb"], nodes["vbpc"])[0]
    coefficient = pelgrom(NMOS) * 1e3
    least_area = (coefficient / roles["replica"]["sigma_mv"]) ** 2

    def replica_area(length):
        diode("MN5", NMOS, length, nodes["cmfb"], replica_current)
        return sizes["MN5"]["w"] * length

    _, area = replica_lengths(sink["l"], least_area, max(tables.LENGTHS[NMOS]), replica_area)
    notes["MN5"]["sigma_mv"] = coefficient / math.sqrt(area)

    for name, size in sizes.items():
        if size["w"] / size["ng"] < NARROWEST:
            raise SizingError(f"{name}: fingers of {size['w'] / size['ng']:.2f} um, under {NARROWEST} um; "
                              "give its role a longer length")
    ordered = {device.name: sizes[device.name] for device in OTA_DEVICES}
    return ordered, notes, {"vsd_source": vsd_source, "vds_sink": vds_sink, "gm_id_input": gm_id_input}


def cascode_candidates():
    nmos = [length for length in tables.LENGTHS[NMOS] if length >= SHORTEST[NMOS]]
    pmos = [length for length in tables.LENGTHS[PMOS] if length >= SHORTEST[PMOS]]
    return list(zip(nmos, pmos))


def _predict_row(arguments):
    sizes, corner, vdd, targets, folder, network = arguments
    return predict(sizes, corner, vdd, targets, folder, network)[0]


def predictions(sizes, targets, folder=tables.FOLDER, workers=None):
    """predict at every row, a worker a row."""
    network = bench_network()
    chosen = rows(targets)
    jobs = [(sizes, corner, vdd, targets, Path(folder), network) for corner, vdd in chosen]
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_predict_row, jobs))
    return {row_name(corner, vdd, targets): figures for (corner, vdd), figures in zip(chosen, found)}


def size(targets, folder=tables.FOLDER):
    """The shortest cascodes that hold the least gain over the swing at every row, with the guard."""
    wanted = targets.least_db + targets.guard_db
    best = None
    for lengths in cascode_candidates():
        sizes, notes, headroom = sized(targets, lengths, folder)
        table = predictions(sizes, targets, folder)
        least = min(row["gain_db"] for row in table.values())
        if best is None or least > best[0]:
            best = (least, lengths)
        if least >= wanted:
            break
    else:
        raise SizingError(f"no cascode length reaches {wanted:g} dB over the swing; the best is "
                          f"{best[0]:.2f} dB at {best[1][0]:g} and {best[1][1]:g} um")
    over = {name: row["idd_ua"] for name, row in table.items() if row["idd_ua"] > targets.budget_ua}
    if over:
        raise SizingError("the vdd current passes the budget of "
                          f"{targets.budget_ua:g} uA at {', '.join(f'{name} ({value:.1f} uA)' for name, value in over.items())}")
    shortest = predictions(shortest_cascodes(sizes), targets, folder)
    return {"sizes": sizes, "notes": notes, "headroom": headroom, "cascode_lengths": lengths,
            "predictions": table, "shortest": shortest}


def text(result, targets, source=TARGETS):
    lines = [f"# written by python3 -m gelric size from {source} (point {targets.point}) and the gm/ID tables; "
             "do not edit by hand",
             "# w is the total width in um, l in um, ng the number of fingers; gm_id and id_ua are the sizing's, at tt",
             'cell = "lpf_ota"', ""]
    for name, size in result["sizes"].items():
        lines += [f"[device.{name}]", f"w = {size['w']:.2f}", f"l = {size['l']:g}", f"ng = {size['ng']}"]
        if name in result["notes"]:
            note = result["notes"][name]
            lines += [f"gm_id = {note['gm_id']:.2f}", f"id_ua = {note['id_ua']:.2f}"]
            if "sigma_mv" in note:
                lines.append(f"sigma_mv = {note['sigma_mv']:.2f}")
    lines += ["", "# predicted ota_ac figures and vdd current (with the reference), a row per corner and supply"]
    for row, figures in result["predictions"].items():
        lines.append(f"[prediction.{row}]")
        lines += [f"{name} = {value:.2f}" for name, value in figures.items()]
    lines += ["", "# the same with both cascodes at the shortest length, the fault cascode_min_length"]
    for row, figures in result["shortest"].items():
        lines.append(f"[shortest_cascodes.{row}]")
        lines += [f"{name} = {figures[name]:.2f}" for name in ("gain_db", "gain_mid_db")]
    return "\n".join(lines) + "\n"
