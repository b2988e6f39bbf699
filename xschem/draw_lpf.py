"""Draws xschem/lpf.sch and xschem/lpf.sym: places the devices of lpf, wires each half and mirrors it.

The sheet it writes holds placeholder sizes; python3 -m gelric write then puts in the sizes of
design/lpf.sizes.toml and design/lpf.caps.toml (make schematic runs both). The vinp half is drawn on the
left and mirrored to the right for the vinn half; phases, supplies, references and the nets between the
halves and the OTA are joined by labels, every net inside a half by wires.

    python3 xschem/draw_lpf.py [FOLDER]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelric.topology import (CELLS, HALVES, LPF_CAPACITORS, LPF_DEVICES, LPF_INSTANCES, LPF_PORTS, NMOS,  # noqa: E402
                             TRIM_BITS)

NMOS_SYMBOL = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS_SYMBOL = "sg13g2_pr/sg13_hv_pmos.sym"
CAP_SYMBOL = "sg13g2_pr/cap_cmim.sym"
# the ports that leave the cell; the rest go in
OUTPUTS = ("voutp", "voutn")
SUPPLIES = ("vdd", "vss")


class Sheet:
    """Instances, wires and labels in the drawing coordinates of the vinp half; mirror() draws them at -x."""

    def __init__(self):
        self.lines = []
        self.labels = 0
        self.mirror = False

    def x(self, x):
        return -x if self.mirror else x

    def flip(self, flip):
        return 1 - flip if self.mirror else flip

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {self.x(x1)} {y1} {self.x(x2)} {y2} {{lab={net}}}")

    def label(self, x, y, net, left=True):
        self.labels += 1
        flip = self.flip(0 if left else 1)
        self.lines.append(f"C {{lab_pin.sym}} {self.x(x)} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic "
                          f"lab={net}}}")

    def name(self, x, y, net):
        """A wire label at a point where wires end, which names a net inside the cell."""
        self.labels += 1
        self.lines.append(f"C {{lab_wire.sym}} {self.x(x)} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def transistor(self, device, x, y, rotation, flip):
        symbol = NMOS_SYMBOL if device.model == NMOS else PMOS_SYMBOL
        self.lines.append(f"C {{{symbol}}} {self.x(x)} {y} {rotation} {self.flip(flip)} {{name={device.name}\n"
                          f"w=1u\nl=1u\nng=1\nm=1\nmodel={device.model}\nspiceprefix=X\n}}")

    def capacitor(self, capacitor, x, y, upside):
        self.lines.append(f"C {{{CAP_SYMBOL}}} {self.x(x)} {y} {2 if upside else 0} {self.flip(0)} {{name={capacitor.name}[0:0]\n"
                          f"model=cap_cmim\nw=1u\nl=1u\nm=1\nspiceprefix=X\n}}")

    def text(self, words, x, y, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def devices_of(side):
    named = {device.name: device for device in LPF_DEVICES}
    return lambda name: named[f"{name}{side}"]


def gate(sheet, pmos, nmos, x, y, first_at_top=True):
    """A transmission gate, its first node (nmos drain, pmos source) 60 above y or 60 below it.

    The pmos sits left with its drain and source at x - 100, the nmos right at x + 100; returns the points of the
    first and second node, on the axis x."""
    top, bottom = (y - 60, y + 60)
    if first_at_top:
        sheet.transistor(pmos, x - 120, y, 0, 0)
        sheet.transistor(nmos, x + 120, y, 0, 1)
    else:
        sheet.transistor(pmos, x - 120, y, 2, 1)
        sheet.transistor(nmos, x + 120, y, 2, 0)
    for level, end in ((y - 30, top), (y + 30, bottom)):
        sheet.wire(x - 100, level, x, level, "")
        sheet.wire(x, level, x + 100, level, "")
        sheet.wire(x, level, x, end, "")
    # bodies inward, gates outward
    sheet.wire(x - 100, y, x - 60, y, "vdd")
    sheet.label(x - 60, y, "vdd", left=False)
    sheet.wire(x + 100, y, x + 60, y, "vss")
    sheet.label(x + 60, y, "vss")
    sheet.wire(x - 140, y, x - 180, y, pmos.gate)
    sheet.label(x - 180, y, pmos.gate)
    sheet.wire(x + 140, y, x + 180, y, nmos.gate)
    sheet.label(x + 180, y, nmos.gate, left=False)
    first, second = (top, bottom) if first_at_top else (bottom, top)
    return (x, first), (x, second)


def half(sheet, side):
    """One half of the filter in the coordinates of the vinp half (x < 0)."""
    net = HALVES[side]
    device = devices_of(side)
    capacitors = {capacitor.name: capacitor for capacitor in LPF_CAPACITORS}

    # bottom plate of C2 on the rail b2 at y = -1200, its three gates below it
    b2 = f"b2{side}"
    rail_b2 = [-5600]
    for x, (n, p), bottom in ((-5600, ("MSN", "MSP"), net["vin"]), (-5200, ("MHN", "MHP"), net["high"]),
                              (-4800, ("MLN", "MLP"), net["low"])):
        first, second = gate(sheet, device(p), device(n), x, -1100)
        sheet.wire(*first, x, -1200, b2)
        sheet.label(*second, bottom)
    # C2 and each trim bit, between the top-plate rail t2 at y = -1600 and the bottom-plate rail
    t2 = f"t2{side}"
    sheet.capacitor(capacitors[f"C2{side}"], -4400, -1470, False)
    sheet.wire(-4400, -1500, -4400, -1600, t2)
    sheet.wire(-4400, -1440, -4400, -1200, b2)
    sheet.name(-4400, -1600, t2)
    sheet.name(-4400, -1200, b2)
    rail_b2.append(-4400)
    rail_t2 = [-4800, -4400]
    for bit in range(TRIM_BITS):
        x = -4000 + 900 * bit
        bt = f"bt{bit}{side}"
        first, second = gate(sheet, device(f"MB{bit}P"), device(f"MB{bit}N"), x, -1300)
        sheet.wire(*first, x, -1400, bt)
        sheet.wire(*second, x, -1200, b2)
        rail_b2.append(x)
        first, second = gate(sheet, device(f"MZ{bit}P"), device(f"MZ{bit}N"), x + 450, -1300)
        sheet.wire(*first, x + 450, -1400, bt)
        sheet.label(*second, "vcm")
        sheet.capacitor(capacitors[f"CT{bit}{side}"], x + 225, -1470, False)
        sheet.wire(x, -1400, x + 225, -1400, bt)
        sheet.wire(x + 225, -1400, x + 450, -1400, bt)
        sheet.wire(x + 225, -1440, x + 225, -1400, bt)
        sheet.name(x + 225, -1400, bt)
        sheet.wire(x + 225, -1500, x + 225, -1600, t2)
        rail_t2.append(x + 225)
    # the top plate to vcmi in p1 and to the summing node in p2
    first, second = gate(sheet, device("MTVP"), device("MTVN"), -4800, -1700, first_at_top=False)
    sheet.wire(*first, -4800, -1600, t2)
    sheet.label(*second, "vcmi")
    first, second = gate(sheet, device("MTXP"), device("MTXN"), -4000, -1900, first_at_top=False)
    sheet.wire(*first, -4000, -1600, t2)
    rail_t2.append(-4000)
    sum_net = net["sum"]
    sheet.wire(*second, -4000, -2200, sum_net)
    rail_sum = [-4000]

    # C3: its plate a3 between vcmi (p1) and the summing node (p2), its plate o3 between vcm (p1d) and the
    # output (p2d); C1 from the summing node to the output
    a3, o3, out = f"a3{side}", f"o3{side}", net["out"]
    first, second = gate(sheet, device("MCVP"), device("MCVN"), -2800, -2300)
    sheet.wire(*first, -2800, -2400, a3)
    sheet.label(*second, "vcmi")
    first, second = gate(sheet, device("MCXP"), device("MCXN"), -2000, -2300)
    sheet.wire(*first, -2000, -2400, a3)
    sheet.wire(*second, -2000, -2200, sum_net)
    rail_sum.append(-2000)
    sheet.capacitor(capacitors[f"C3{side}"], -2400, -2500, True)
    sheet.wire(-2800, -2400, -2400, -2400, a3)
    sheet.wire(-2400, -2400, -2000, -2400, a3)
    sheet.wire(-2400, -2470, -2400, -2400, a3)
    sheet.wire(-2400, -2530, -2400, -2600, o3)
    sheet.name(-2400, -2400, a3)
    sheet.name(-2400, -2600, o3)
    first, second = gate(sheet, device("MRP"), device("MRN"), -2800, -2700, first_at_top=False)
    sheet.wire(*first, -2800, -2600, o3)
    sheet.label(*second, "vcm")
    first, second = gate(sheet, device("MOP"), device("MON"), -2000, -2700, first_at_top=False)
    sheet.wire(*first, -2000, -2600, o3)
    sheet.wire(-2800, -2600, -2400, -2600, o3)
    sheet.wire(-2400, -2600, -2000, -2600, o3)
    sheet.wire(*second, -2000, -2800, out)
    rail_out = [-2000]
    sheet.capacitor(capacitors[f"C1{side}"], -1200, -2500, True)
    sheet.wire(-1200, -2470, -1200, -2200, sum_net)
    sheet.wire(-1200, -2530, -1200, -2800, out)
    rail_sum.append(-1200)
    rail_out.append(-1200)
    # the summing node and the output end at the OTA's labels
    rail_sum.append(-600)
    rail_out.append(-600)
    sheet.label(-600, -2200, sum_net, left=False)
    sheet.label(-600, -2800, out, left=False)

    for rail, y, name in ((rail_b2, -1200, b2), (rail_t2, -1600, t2), (rail_sum, -2200, sum_net),
                          (rail_out, -2800, out)):
        points = sorted(set(rail))
        for start, end in zip(points, points[1:]):
            sheet.wire(start, y, end, y, name)


def inverter(sheet, pmos, nmos, x, y):
    """pmos above, nmos below, their drains joined at y; the input at x - 80, the output at x + 80."""
    sheet.transistor(pmos, x - 20, y - 60, 0, 0)
    sheet.transistor(nmos, x - 20, y + 60, 0, 0)
    sheet.wire(x, y - 30, x, y, pmos.drain)
    sheet.wire(x, y, x, y + 30, pmos.drain)
    sheet.wire(x, y, x + 80, y, pmos.drain)
    sheet.label(x + 80, y, pmos.drain, left=False)
    sheet.wire(x - 40, y - 60, x - 40, y, pmos.gate)
    sheet.wire(x - 40, y, x - 40, y + 60, pmos.gate)
    sheet.wire(x - 40, y, x - 80, y, pmos.gate)
    sheet.label(x - 80, y, pmos.gate)
    supplies(sheet, x, y - 60, "vdd", y - 90)
    supplies(sheet, x, y + 60, "vss", y + 90)


def supplies(sheet, x, y, net, source):
    """The body wire of a gate's device and the label of its source."""
    sheet.wire(x, y, x + 40, y, net)
    sheet.label(x + 40, y, net, left=False)
    if source is not None:
        sheet.label(x, source, net, left=False)


def nand(sheet, pull_ups, series, x, y):
    """Two pmos in parallel above (the second to the right), two nmos in series below; the output at y."""
    first, second = pull_ups
    upper, lower = series
    sheet.transistor(first, x - 20, y - 60, 0, 0)
    sheet.transistor(second, x + 120, y - 60, 0, 1)
    sheet.transistor(upper, x - 20, y + 60, 0, 0)
    sheet.transistor(lower, x - 20, y + 180, 0, 0)
    output = first.drain
    sheet.wire(x, y - 30, x, y, output)
    sheet.wire(x, y, x, y + 30, output)
    sheet.wire(x, y - 30, x + 100, y - 30, output)
    sheet.wire(x, y, x + 200, y, output)
    sheet.label(x + 200, y, output, left=False)
    sheet.wire(x, y + 90, x, y + 120, upper.source)
    sheet.wire(x, y + 120, x, y + 150, upper.source)
    sheet.name(x, y + 120, upper.source)
    # gates: each pmos shares its input with one nmos through a label
    sheet.wire(x - 40, y - 60, x - 80, y - 60, first.gate)
    sheet.label(x - 80, y - 60, first.gate)
    sheet.wire(x - 40, y + 60, x - 80, y + 60, upper.gate)
    sheet.label(x - 80, y + 60, upper.gate)
    sheet.wire(x - 40, y + 180, x - 80, y + 180, lower.gate)
    sheet.label(x - 80, y + 180, lower.gate)
    sheet.wire(x + 140, y - 60, x + 180, y - 60, second.gate)
    sheet.label(x + 180, y - 60, second.gate, left=False)
    sheet.label(x, y - 90, "vdd", left=False)
    sheet.label(x + 100, y - 90, "vdd", left=False)
    sheet.wire(x, y - 60, x + 40, y - 60, "vdd")
    sheet.wire(x + 100, y - 60, x + 60, y - 60, "vdd")
    sheet.label(x + 40, y - 60, "vdd", left=False)
    sheet.label(x + 60, y - 60, "vdd")
    # the upper nmos's source is the series node, not vss
    supplies(sheet, x, y + 60, "vss", None)
    supplies(sheet, x, y + 180, "vss", y + 210)


def gates(sheet):
    """fb and the trim bits decoded on the axis, below the two halves."""
    named = {device.name: device for device in LPF_DEVICES}
    inverter(sheet, named["MFI1"], named["MFI2"], -1000, -400)
    for index, select in enumerate("HL"):
        x = -400 + 800 * index
        nand(sheet, (named[f"M{select}A1"], named[f"M{select}A2"]), (named[f"M{select}A3"], named[f"M{select}A4"]),
             x, -400)
        inverter(sheet, named[f"M{select}I1"], named[f"M{select}I2"], x + 450, -400)
    for bit in range(TRIM_BITS):
        x = -1400 + 800 * (TRIM_BITS - 1 - bit)
        inverter(sheet, named[f"MK{bit}1"], named[f"MK{bit}2"], x, 100)
        inverter(sheet, named[f"MK{bit}3"], named[f"MK{bit}4"], x + 350, 100)


def held_cells(sheet):
    """lpf_ota above the axis of the halves and lpf_cmfb above it, every pin on a label."""
    places = {"x1": (0, -2500), "x2": (0, -3300)}
    for name, (cell, nets) in LPF_INSTANCES.items():
        x, y = places[name]
        pins = symbol_pins(ROOT / "xschem" / f"{cell}.sym")
        assert set(pins) == set(CELLS[cell].ports), f"{cell}.sym: pins {sorted(pins)}"
        sheet.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for port, (pin_x, pin_y) in pins.items():
            end = pin_x + (40 if pin_x > 0 else -40) if abs(pin_x) > 100 else pin_x
            end_y = pin_y + (40 if pin_y > 0 else -40) if abs(pin_x) <= 100 else pin_y
            sheet.wire(x + pin_x, y + pin_y, x + end, y + end_y, nets[port])
            sheet.label(x + end, y + end_y, nets[port], left=pin_x <= 0)


def symbol_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = map(float, line.split()[2:6])
            name = line.split("{name=")[1].split()[0].rstrip("}")
            pins[name] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


def ports(sheet):
    for index, port in enumerate(LPF_PORTS):
        symbol = "opin.sym" if port in OUTPUTS else "iopin.sym" if port in SUPPLIES else "ipin.sym"
        sheet.lines.append(f"C {{{symbol}}} -6400 {-2800 + 80 * index} 0 0 {{name=p{index + 1} lab={port}}}")


def sheet_text():
    sheet = Sheet()
    sheet.text("lpf: the differential switched-capacitor low-pass filter. Placed and wired by xschem/draw_lpf.py; "
               "the device and capacitor sizes (w, l, ng, m and the width of each capacitor vector) are written by "
               "python -m gelric write from design/lpf.sizes.toml and design/lpf.caps.toml.", -6400, -3800, 0.5)
    sheet.text("The vinp half (left) samples vinp on the bottom plate of C2 in p1d with its top plate at vcmi in p1; "
               "in p2 the top plate goes to the OTA input xp and in p2d the bottom plate to vrefp (fb high) or vrefn "
               "(fb low). A trim unit that is on follows the bottom plate of C2, one that is off sits at vcm. "
               "The vinn half (right) is its mirror, with vrefn at fb high.", -6400, -3700, 0.3)
    sheet.text("Each capacitor is a vector of single cap_cmim units, one instance a unit, so that the kit draws the "
               "mismatch of every unit.", -6400, -3640, 0.3)
    for side, mirror in (("p", False), ("n", True)):
        sheet.mirror = mirror
        half(sheet, side)
    sheet.mirror = False
    gates(sheet)
    held_cells(sheet)
    ports(sheet)
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def symbol_text():
    """A box with the inputs on the left and the phases and trim below, the outputs on the right; sim_pinnumber keeps
    the order of LPF_PORTS."""
    lines = ["v {xschem version=3.4.7 file_version=1.2", "* sim_pinnumber keeps the pins in the port order of "
             "LPF_PORTS in gelric/topology.py; drawn by xschem/draw_lpf.py", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    left = [port for port in LPF_PORTS if port not in OUTPUTS + SUPPLIES and not port.startswith(("p1", "p2", "trim"))]
    below = [port for port in LPF_PORTS if port.startswith(("p1", "p2", "trim"))]
    width = 40 * (len(below) + 1)
    height = 40 * (len(left) + 1)
    x0, y0 = -width // 2, -height // 2
    lines += [f"L 4 {x0} {y0} {-x0} {y0} {{}}", f"L 4 {x0} {-y0} {-x0} {-y0} {{}}",
              f"L 4 {x0} {y0} {x0} {-y0} {{}}", f"L 4 {-x0} {y0} {-x0} {-y0} {{}}"]
    places = {"vdd": (0, y0 - 20, 0, y0), "vss": (0, -y0 + 20, 0, -y0)}
    places |= {port: (x0 - 20, y0 + 40 * (index + 1), x0, y0 + 40 * (index + 1)) for index, port in enumerate(left)}
    places |= {port: (x0 + 40 * (index + 1), -y0 + 20, x0 + 40 * (index + 1), -y0) for index, port in enumerate(below)}
    places |= {port: (-x0 + 20, -40 + 80 * index, -x0, -40 + 80 * index) for index, port in enumerate(OUTPUTS)}
    places["vss"] = (-x0 - 40, -y0 + 20, -x0 - 40, -y0)
    for number, port in enumerate(LPF_PORTS, start=1):
        x, y, inner_x, inner_y = places[port]
        direction = "out" if port in OUTPUTS else "inout" if port in SUPPLIES else "in"
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction} "
                     f"sim_pinnumber={number}}}")
        if port in below:
            lines.append(f"T {{{port}}} {x + 4} {inner_y - 5} 3 0 0.15 0.15 {{}}")
        elif x < 0:
            lines.append(f"T {{{port}}} {inner_x + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif port in OUTPUTS:
            lines.append(f"T {{{port}}} {inner_x - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {x + 5} {inner_y + (5 if y < 0 else -20)} 0 0 0.2 0.2 {{}}")
    lines += ["T {@symname} -40 -10 0 0 0.3 0.3 {}", f"T {{@name}} {-x0 + 5} {y0 - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lpf.sch").write_text(sheet_text())
    (folder / "lpf.sym").write_text(symbol_text())
    print(f"{folder / 'lpf.sch'} and {folder / 'lpf.sym'}")


if __name__ == "__main__":
    main()
