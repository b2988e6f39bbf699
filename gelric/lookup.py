"""Lookups in the gm/ID and capacitor tables, in the ratios a designer asks for."""

import functools
import math
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from . import corners, tables
from .topology import NMOS, PMOS

# interpolated as ratios to the current, which vary slowly where the current itself is exponential
RATIO_FIELDS = ("gm", "gds", "gmb")
PLAIN_FIELDS = ("cgg", "cgd", "cdd", "css", "vth", "vdsat", "idb")
DERIVATIVE_STEP = 0.005
SMALLEST_CURRENT = 1e-30


class LookupError(ValueError):
    pass


class MosTable:
    """One device at one corner; voltages are magnitudes (VSG and VSD for the pmos), lengths in um."""

    def __init__(self, path, device=None, corner=None):
        arrays, meta = tables.read(path, "mos")
        self.path = Path(path)
        self.device, self.corner, self.temp = meta["device"], meta["corner"], meta["temp"]
        for what, wanted, found in (("device", device, self.device), ("corner", corner, self.corner)):
            if wanted is not None and found != wanted:
                raise tables.TableError(f"{path}: a table of {what} {found}, not {wanted}")
        try:
            self.lengths, self.vsb, self.vds, self.vgs = (np.asarray(arrays[axis], float) for axis in ("l", "vsb", "vds", "vgs"))
            shape = (self.lengths.size, self.vsb.size, self.vds.size, self.vgs.size)
            data = {quantity: np.asarray(arrays[quantity], float) for quantity in tables.QUANTITIES}
        except KeyError as error:
            raise tables.TableError(f"{path}: no {error.args[0]} array") from error
        # a table of one device has a single length
        for axis, least in ((self.lengths, 1), (self.vsb, 2), (self.vds, 2), (self.vgs, 2)):
            if axis.ndim != 1 or axis.size < least or not np.all(np.diff(axis) > 0):
                raise tables.TableError(f"{path}: an axis that is not rising")
        for quantity, values in data.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise tables.TableError(f"{path}: {quantity} is not a finite array of shape {shape}")
        current = np.maximum(data["id"], SMALLEST_CURRENT)
        fields = {"log_id": np.log(current)}
        fields |= {f"{name}_id": data[name] / current for name in RATIO_FIELDS}
        fields |= {name: data[name] for name in PLAIN_FIELDS}
        self._data = fields
        self._splines = {}

    def _check(self, l, vgs, vds, vsb):
        for name, value, axis in (("L", l, self.lengths), ("VSB", vsb, self.vsb), ("VDS", vds, self.vds),
                                  ("VGS", vgs, self.vgs)):
            value = np.asarray(value, float)
            if not np.all(np.isfinite(value)) or np.any(value < axis[0] - 1e-12) or np.any(value > axis[-1] + 1e-12):
                raise LookupError(f"{self.device} at {self.corner}: {name} {value} is outside the table, "
                                  f"{axis[0]:g} to {axis[-1]:g}")

    def _grid(self, name, length_index, vsb_index, vds, vgs):
        """A field on one L and VSB of the grid, a cubic spline in VDS and VGS."""
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        return self._spline(name, length_index, vsb_index)(np.full_like(vgs, vds), vgs, grid=False)

    def _field(self, name, l, vgs, vds, vsb):
        """A field between grid points, aligned on the threshold across L and VSB.

        The body effect bends the threshold too much for three VSB points, so each L's threshold is fitted
        as vth0 + gamma (sqrt(phi + VSB) - sqrt(phi)), and every grid slice is read at the same overdrive.
        Where that overdrive lies beyond a slice's VGS range, near either end of it, the slices are read at
        the point's own VGS instead, which is plain interpolation and never reads past the grid.
        """
        l, vds, vsb = float(l), float(vds), float(vsb)
        self._check(l, vgs, vds, vsb)
        if np.ndim(vgs) == 0:
            return self._point(name, l, float(vgs), vds, vsb)
        vgs = np.atleast_1d(np.asarray(vgs, float))
        lengths = length_weights(self.lengths, l)
        slices = vsb_weights(self.vsb, vsb)
        thresholds = {index: {k: self._grid("vth", index, k, vds, vgs) for k, _ in slices} for index, _ in lengths}
        if len(slices) == 1:
            at_vsb = {index: values[slices[0][0]] for index, values in thresholds.items()}
        else:
            at_vsb = {index: body_effect(self.vsb, [values[k] for k in range(self.vsb.size)], vsb)
                      for index, values in thresholds.items()}
        target = sum(weight * at_vsb[index] for index, weight in lengths)
        shifts = {(index, k): thresholds[index][k] - target for index, _ in lengths for k, _ in slices}
        inside = np.ones(vgs.shape, bool)
        for shift in shifts.values():
            inside &= (vgs + shift >= self.vgs[0]) & (vgs + shift <= self.vgs[-1])
        value = 0
        for index, length_weight in lengths:
            for k, vsb_weight in slices:
                at = np.where(inside, vgs + shifts[(index, k)], vgs)
                value = value + length_weight * vsb_weight * self._grid(name, index, k, vds, at)
        return value

    def _spline(self, name, length_index, vsb_index):
        key = (name, length_index, vsb_index)
        if key not in self._splines:
            self._splines[key] = interpolate.RectBivariateSpline(self.vds, self.vgs,
                                                                 self._data[name][length_index, vsb_index])
        return self._splines[key]

    def _point(self, name, l, vgs, vds, vsb):
        """The same as _field for one point, in plain floats, which the operating-point solver calls often."""
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        lengths = length_weights(self.lengths, l)
        slices = vsb_weights(self.vsb, vsb)
        thresholds = {index: {k: float(self._spline("vth", index, k).ev(vds, vgs)) for k, _ in slices}
                      for index, _ in lengths}
        if len(slices) == 1:
            target = sum(weight * thresholds[index][slices[0][0]] for index, weight in lengths)
        else:
            target = sum(weight * body_effect_point(self.vsb, [thresholds[index][k] for k in range(self.vsb.size)], vsb)
                         for index, weight in lengths)
        shifts = {(index, k): thresholds[index][k] - target for index, _ in lengths for k, _ in slices}
        inside = all(self.vgs[0] <= vgs + shift <= self.vgs[-1] for shift in shifts.values())
        value = 0.0
        for index, length_weight in lengths:
            for k, vsb_weight in slices:
                at = vgs + shifts[(index, k)] if inside else vgs
                value += length_weight * vsb_weight * float(self._spline(name, index, k).ev(vds, at))
        return value

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """A quantity at a bias point: id, gm, gds, gmb, idb, gdb (per um), cgg, cgd, cdd, css (F per um), vth, vdsat (V)."""
        if quantity == "id":
            return np.exp(self._field("log_id", l, vgs, vds, vsb))
        if quantity in RATIO_FIELDS:
            return self._field(f"{quantity}_id", l, vgs, vds, vsb) * np.exp(self._field("log_id", l, vgs, vds, vsb))
        if quantity in PLAIN_FIELDS:
            return self._field(quantity, l, vgs, vds, vsb)
        if quantity == "gdb":
            low = max(vds - DERIVATIVE_STEP, self.vds[0])
            high = min(vds + DERIVATIVE_STEP, self.vds[-1])
            return abs(self._field("idb", l, vgs, high, vsb) - self._field("idb", l, vgs, low, vsb)) / (high - low)
        raise LookupError(f"no quantity {quantity!r}; there are {', '.join(tables.QUANTITIES)}")

    def ratio(self, name, l, vgs, vds, vsb=0.0):
        """A designer's ratio at a bias point."""
        point = (l, vgs, vds, vsb)
        if name == "vgs":
            return float(vgs)
        if name == "id_w":
            return self.at("id", *point)
        if name == "gm_id":
            return self._field("gm_id", *point)
        if name == "gm_gds":
            return self.at("gm", *point) / self.at("gds", *point)
        if name == "gmb_gm":
            return self.at("gmb", *point) / self.at("gm", *point)
        if name == "ft":
            return self.at("gm", *point) / (2 * math.pi * self.at("cgg", *point))
        if name == "vstar":
            return 2 / self._field("gm_id", *point)
        if name in ("vdsat", "vth"):
            return self.at(name, *point)
        if name in ("cgg_w", "cgd_w", "cdd_w", "css_w", "gm_w", "gds_w"):
            return self.at(name[:-2], *point)
        raise LookupError(f"no ratio {name!r}")

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0):
        """The VGS at which the device runs at gm/ID, on the side above the weak-inversion plateau."""
        self._check(l, self.vgs[0], vds, vsb)
        curve = self._field("gm_id", l, self.vgs, vds, vsb)
        top = int(np.argmax(curve))
        falling = curve[top:]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise LookupError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is outside {falling[-1]:.3g} to "
                              f"{falling[0]:.3g} at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
        index = top + int(np.argmax(falling <= gm_id))
        if index == top:
            return float(self.vgs[top])
        low, high = self.vgs[index - 1], self.vgs[index]
        return optimize.brentq(lambda vgs: self._field("gm_id", l, vgs, vds, vsb) - gm_id,
                               low, high, xtol=1e-9)

    def lookup(self, name, l, vds, vsb=0.0, gm_id=None, vgs=None):
        """A ratio at gm/ID (or at VGS), L, VDS and VSB, as pygmid's lookup answers it."""
        if (gm_id is None) == (vgs is None):
            raise LookupError("give either gm_id or vgs")
        if gm_id is not None:
            vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        return self.ratio(name, l, vgs, vds, vsb)

    def vgs_for_current(self, id_w, l, vds, vsb=0.0, diode=False):
        """The VGS that draws id_w (A per um); with diode, VDS follows VGS."""
        target = math.log(id_w)

        def miss(vgs):
            return self._field("log_id", l, vgs, vgs if diode else vds, vsb) - target

        low = max(self.vgs[0], self.vds[0]) if diode else self.vgs[0]
        high = self.vgs[-1]
        self._check(l, low, low if diode else vds, vsb)
        if not (miss(low) < 0 < miss(high)):
            raise LookupError(f"{self.device} at {self.corner}: {id_w:.3g} A/um is outside the table at L {l:g}")
        return optimize.brentq(miss, low, high, xtol=1e-9)


def lagrange(nodes, values, x):
    """The parabola through three points, or the line through two."""
    total = 0
    for index, (node, value) in enumerate(zip(nodes, values)):
        basis = 1.0
        for other_index, other in enumerate(nodes):
            if other_index != index:
                basis *= (x - other) / (node - other)
        total = total + basis * value
    return total


def vsb_weights(nodes, vsb):
    """(index, weight) of the VSB slices that vsb is read from: one node, or the parabola through all."""
    for index, node in enumerate(nodes):
        if abs(node - vsb) < 1e-12:
            return [(index, 1.0)]
    return [(index, lagrange(nodes, [1.0 if other == index else 0.0 for other in range(len(nodes))], vsb))
            for index in range(len(nodes))]


def length_weights(lengths, l):
    """(index, weight) of the grid lengths that l is read from: one node, or a parabola in log L through three."""
    logs = np.log(lengths)
    x = math.log(l)
    nearest = int(np.argmin(np.abs(logs - x)))
    if abs(logs[nearest] - x) < 1e-9:
        return [(nearest, 1.0)]
    if logs.size < 3:
        raise LookupError(f"L {l:g} is between the table's {logs.size} lengths")
    first = int(np.searchsorted(logs, x)) - 1
    if first == 0 or (first + 2 < logs.size and x - logs[first] > logs[first + 1] - x):
        nodes = [first, first + 1, first + 2]
    else:
        nodes = [first - 1, first, first + 1]
    if nodes[-1] >= logs.size:
        nodes = [index - 1 for index in nodes]
    weights = [lagrange(logs[nodes], [1.0 if other == index else 0.0 for other in nodes], x) for index in nodes]
    return list(zip(nodes, weights))


def body_effect(vsb_nodes, thresholds, vsb):
    """The threshold at vsb from its values at three VSB nodes, by the square-root law where it fits."""
    result = np.asarray(lagrange(vsb_nodes, thresholds, vsb), float)
    if len(vsb_nodes) != 3:
        return result
    low, middle, high = (np.asarray(value, float) for value in thresholds)
    step, span = vsb_nodes[1] - vsb_nodes[0], vsb_nodes[2] - vsb_nodes[0]
    rise = middle - low
    with np.errstate(divide="ignore", invalid="ignore"):
        wanted = (high - low) / rise

    def shape(phi):
        return (np.sqrt(phi + span) - np.sqrt(phi)) / (np.sqrt(phi + step) - np.sqrt(phi))

    # the shape rises from sqrt(span/step) at phi = 0 toward span/step, so it is bisected in log phi
    low_end, high_end = np.full(rise.shape, math.log(1e-6)), np.full(rise.shape, math.log(1e3))
    fits = (rise > 0) & (wanted > shape(1e-6)) & (wanted < shape(1e3))
    for _ in range(60):
        middle_end = (low_end + high_end) / 2
        above = shape(np.exp(middle_end)) > wanted
        high_end = np.where(above, middle_end, high_end)
        low_end = np.where(above, low_end, middle_end)
    phi = np.exp((low_end + high_end) / 2)
    gamma = rise / (np.sqrt(phi + step) - np.sqrt(phi))
    fitted = low + gamma * (np.sqrt(phi + vsb - vsb_nodes[0]) - np.sqrt(phi))
    return np.where(fits, fitted, result)


def body_effect_point(vsb_nodes, thresholds, vsb):
    """body_effect for one point, in plain floats."""
    result = float(lagrange(vsb_nodes, thresholds, vsb))
    if len(vsb_nodes) != 3:
        return result
    low, middle, high = thresholds
    step, span = vsb_nodes[1] - vsb_nodes[0], vsb_nodes[2] - vsb_nodes[0]
    rise = middle - low
    if rise <= 0:
        return result
    wanted = (high - low) / rise

    def shape(phi):
        return (math.sqrt(phi + span) - math.sqrt(phi)) / (math.sqrt(phi + step) - math.sqrt(phi))

    low_end, high_end = math.log(1e-6), math.log(1e3)
    if not shape(1e-6) < wanted < shape(1e3):
        return result
    for _ in range(60):
        middle_end = (low_end + high_end) / 2
        if shape(math.exp(middle_end)) > wanted:
            high_end = middle_end
        else:
            low_end = middle_end
    phi = math.exp((low_end + high_end) / 2)
    gamma = rise / (math.sqrt(phi + step) - math.sqrt(phi))
    return low + gamma * (math.sqrt(phi + vsb - vsb_nodes[0]) - math.sqrt(phi))


class CapTable:
    """cap_cmim at one corner, capacitance in F against w and l in um."""

    def __init__(self, path, corner=None):
        arrays, meta = tables.read(path, "cap")
        self.path, self.corner = Path(path), meta["corner"]
        if corner is not None and self.corner != corner:
            raise tables.TableError(f"{path}: a table of corner {self.corner}, not {corner}")
        try:
            self.widths, self.lengths, values = (np.asarray(arrays[name], float) for name in ("w", "l", "c"))
        except KeyError as error:
            raise tables.TableError(f"{path}: no {error.args[0]} array") from error
        for axis in (self.widths, self.lengths):
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise tables.TableError(f"{path}: an axis that is not rising")
        if values.shape != (self.widths.size, self.lengths.size) or not np.all(np.isfinite(values)):
            raise tables.TableError(f"{path}: c is not a finite array of w by l")
        self._c = interpolate.RegularGridInterpolator((self.widths, self.lengths), values, bounds_error=True)

    def capacitance(self, w, l):
        for name, value, axis in (("w", w, self.widths), ("l", l, self.lengths)):
            if not (math.isfinite(value) and axis[0] <= value <= axis[-1]):
                raise LookupError(f"cap_cmim at {self.corner}: {name} {value:g} um is outside {axis[0]:g} to {axis[-1]:g}")
        return float(self._c((w, l)))


@functools.lru_cache(maxsize=32)
def mos(device, corner, folder=tables.FOLDER):
    if device not in (NMOS, PMOS):
        raise LookupError(f"no table for device {device!r}; there are {NMOS} and {PMOS}")
    known = corners.load()
    if corner not in known:
        raise LookupError(f"no corner {corner!r}; there are {', '.join(known)}")
    return MosTable(Path(folder) / tables.file_name(device, corner), device, corner)


@functools.lru_cache(maxsize=256)
def device(model, width, length, corner, folder=tables.FOLDER):
    """The table of one narrow device at its own size, swept on first use."""
    return MosTable(tables.device_table(model, width, length, corner, folder), model, corner)


@functools.lru_cache(maxsize=8)
def cap(corner, folder=tables.FOLDER):
    known = corners.load()
    if corner not in known:
        raise LookupError(f"no corner {corner!r}; there are {', '.join(known)}")
    return CapTable(Path(folder) / tables.file_name("cap_cmim", corner), corner)
