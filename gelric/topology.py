"""Device lists of the cells, in the order the schematic and the layout use."""

import dataclasses

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    role: str

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


OTA_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "vbcm", "ibias", "pd")

OTA_DEVICES = (
    # signal path
    Device("M1a", PMOS, "fa", "inp", "tail", "tail", "input pair"),
    Device("M1b", PMOS, "fb", "inn", "tail", "tail", "input pair"),
    Device("M0", PMOS, "tailc", "vbp", "vdd", "vdd", "tail source"),
    Device("M0c", PMOS, "tail", "vbpc", "tailc", "vdd", "tail cascode"),
    Device("M3a", NMOS, "fa", "cmfb", "vss", "vss", "folding sink"),
    Device("M3b", NMOS, "fb", "cmfb", "vss", "vss", "folding sink"),
    Device("M5a", NMOS, "outn", "vbnc", "fa", "vss", "nmos cascode"),
    Device("M5b", NMOS, "outp", "vbnc", "fb", "vss", "nmos cascode"),
    Device("M7a", PMOS, "pa", "vbp", "vdd", "vdd", "pmos source"),
    Device("M7b", PMOS, "pb", "vbp", "vdd", "vdd", "pmos source"),
    Device("M9a", PMOS, "outn", "vbpc", "pa", "vdd", "pmos cascode"),
    Device("M9b", PMOS, "outp", "vbpc", "pb", "vdd", "pmos cascode"),
    # bias generator
    Device("MB1", NMOS, "ibias", "ibias", "vss", "vss", "reference diode"),
    Device("MB2", NMOS, "vbp", "ibias", "vss", "vss", "bias sink"),
    Device("MB3", NMOS, "vbpc", "ibias", "vss", "vss", "bias sink"),
    Device("MP2", PMOS, "np2", "vbp", "vdd", "vdd", "pmos reference"),
    Device("MP2c", PMOS, "vbp", "vbpc", "np2", "vdd", "pmos reference cascode"),
    Device("MP3", PMOS, "vbpc", "vbpc", "vdd", "vdd", "pmos cascode bias diode"),
    Device("MP4", PMOS, "np4", "vbp", "vdd", "vdd", "bias source"),
    Device("MP4c", PMOS, "vbnc", "vbpc", "np4", "vdd", "bias source cascode"),
    Device("MN4", NMOS, "vbnc", "vbnc", "vss", "vss", "nmos cascode bias diode"),
    Device("MP5", PMOS, "np5", "vbp", "vdd", "vdd", "bias source"),
    Device("MP5c", PMOS, "vbcm", "vbpc", "np5", "vdd", "bias source cascode"),
    Device("MN5", NMOS, "vbcm", "vbcm", "vss", "vss", "sink replica diode"),
    # power-down
    Device("MI1", PMOS, "pdb", "pd", "vdd", "vdd", "power-down inverter"),
    Device("MI2", NMOS, "pdb", "pd", "vss", "vss", "power-down inverter"),
    Device("MS1", NMOS, "ibias", "pd", "vss", "vss", "power-down switch"),
    Device("MS2", NMOS, "vbcm", "pd", "vss", "vss", "power-down switch"),
    Device("MS3", NMOS, "vbnc", "pd", "vss", "vss", "power-down switch"),
    Device("MS4", NMOS, "cmfb", "pd", "vss", "vss", "power-down switch"),
    Device("MS5", PMOS, "vbp", "pdb", "vdd", "vdd", "power-down switch"),
    Device("MS6", PMOS, "vbpc", "pdb", "vdd", "vdd", "power-down switch"),
)


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    role: str
    # drawn as a vector of single units (NAME[units-1:0]), so that the kit draws the mismatch of every unit
    each: bool = False

    @property
    def terminals(self):
        return (self.top, self.bottom)


CAP = "cap_cmim"

CMFB_PORTS = ("vdd", "vss", "outp", "outn", "cmfb", "vcm", "vbcm", "p1", "p1b", "p1d", "p1db", "p2d", "p2db")

CMFB_CAPACITORS = (
    Capacitor("CSp", "cmfb", "outp", "sense"),
    Capacitor("CSn", "cmfb", "outn", "sense"),
    Capacitor("CRp", "rgp", "rop", "refresh"),
    Capacitor("CRn", "rgn", "ron", "refresh"),
)

# the gate to vbcm opens on the delayed phase, after the gate to vcm, so that its charge lands on a floating Cr;
# its pmos, barely on at vbcm, takes back the overlap charge of the nmos. The gates to the output and to cmfb
# work on p2d, so that they open after the filter's virtual-ground switches; opened with them, their charge
# moved a held output in proportion to its level.
CMFB_DEVICES = (
    Device("MVNp", NMOS, "rop", "p1", "vcm", "vss", "refresh to vcm"),
    Device("MVPp", PMOS, "vcm", "p1b", "rop", "vdd", "refresh to vcm"),
    Device("MONp", NMOS, "outp", "p2d", "rop", "vss", "refresh to output"),
    Device("MOPp", PMOS, "rop", "p2db", "outp", "vdd", "refresh to output"),
    Device("MBNp", NMOS, "rgp", "p1d", "vbcm", "vss", "refresh to vbcm"),
    Device("MBPp", PMOS, "vbcm", "p1db", "rgp", "vdd", "refresh to vbcm"),
    Device("MFp", NMOS, "cmfb", "p2d", "rgp", "vss", "refresh to cmfb"),
    Device("MVNn", NMOS, "ron", "p1", "vcm", "vss", "refresh to vcm"),
    Device("MVPn", PMOS, "vcm", "p1b", "ron", "vdd", "refresh to vcm"),
    Device("MONn", NMOS, "outn", "p2d", "ron", "vss", "refresh to output"),
    Device("MOPn", PMOS, "ron", "p2db", "outn", "vdd", "refresh to output"),
    Device("MBNn", NMOS, "rgn", "p1d", "vbcm", "vss", "refresh to vbcm"),
    Device("MBPn", PMOS, "vbcm", "p1db", "rgn", "vdd", "refresh to vbcm"),
    Device("MFn", NMOS, "cmfb", "p2d", "rgn", "vss", "refresh to cmfb"),
)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple = ()
    # the cells it holds: instance name -> (cell, {port of that cell: net})
    instances: dict = dataclasses.field(default_factory=dict)

    @property
    def parts(self):
        return self.devices + self.capacitors


LPF_PORTS = ("vdd", "vss", "vinp", "vinn", "vrefp", "vrefn", "fb", "voutp", "voutn", "vcm", "vcmi", "ibias", "pd",
             "trim3", "trim2", "trim1", "trim0", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")

TRIM_BITS = 4

# one half of the filter; suffix p is the vinp half, whose C2 drives the OTA input inp and whose C1 and C3 come
# from outn, so that G = -(voutp - voutn)/(vinp - vinn) is positive. fb high puts vrefp on the C2 of the vinp half.
HALVES = {
    "p": {"vin": "vinp", "high": "vrefp", "low": "vrefn", "sum": "xp", "out": "voutn"},
    "n": {"vin": "vinn", "high": "vrefn", "low": "vrefp", "sum": "xn", "out": "voutp"},
}


def _half_capacitors(side):
    net = HALVES[side]
    capacitors = [Capacitor(f"C2{side}", f"t2{side}", f"b2{side}", "C2 fixed", True)]
    capacitors += [Capacitor(f"CT{bit}{side}", f"t2{side}", f"bt{bit}{side}", f"trim bit {bit}", True)
                   for bit in range(TRIM_BITS)]
    capacitors += [Capacitor(f"C3{side}", f"a3{side}", f"o3{side}", "C3", True),
                   Capacitor(f"C1{side}", net["sum"], net["out"], "C1", True)]
    return tuple(capacitors)


def _half_devices(side):
    net = HALVES[side]
    s = side
    devices = [
        # bottom plate of C2: the input in p1d, a reference in p2d
        Device(f"MSN{s}", NMOS, f"b2{s}", "p1d", net["vin"], "vss", "input sampling"),
        Device(f"MSP{s}", PMOS, net["vin"], "p1db", f"b2{s}", "vdd", "input sampling"),
        Device(f"MHN{s}", NMOS, f"b2{s}", "fbh", net["high"], "vss", "reference at fb high"),
        Device(f"MHP{s}", PMOS, net["high"], "fbhb", f"b2{s}", "vdd", "reference at fb high"),
        Device(f"MLN{s}", NMOS, f"b2{s}", "fbl", net["low"], "vss", "reference at fb low"),
        Device(f"MLP{s}", PMOS, net["low"], "fblb", f"b2{s}", "vdd", "reference at fb low"),
        # top plate of C2: vcmi in p1, the OTA input in p2
        Device(f"MTVN{s}", NMOS, f"t2{s}", "p1", "vcmi", "vss", "top plate to vcmi"),
        Device(f"MTVP{s}", PMOS, "vcmi", "p1b", f"t2{s}", "vdd", "top plate to vcmi"),
        Device(f"MTXN{s}", NMOS, f"t2{s}", "p2", net["sum"], "vss", "top plate to the OTA input"),
        Device(f"MTXP{s}", PMOS, net["sum"], "p2b", f"t2{s}", "vdd", "top plate to the OTA input"),
        # C3: reset between vcmi and vcm in p1, across the OTA in p2
        Device(f"MCVN{s}", NMOS, f"a3{s}", "p1", "vcmi", "vss", "C3 to vcmi"),
        Device(f"MCVP{s}", PMOS, "vcmi", "p1b", f"a3{s}", "vdd", "C3 to vcmi"),
        Device(f"MCXN{s}", NMOS, f"a3{s}", "p2", net["sum"], "vss", "C3 to the OTA input"),
        Device(f"MCXP{s}", PMOS, net["sum"], "p2b", f"a3{s}", "vdd", "C3 to the OTA input"),
        Device(f"MRN{s}", NMOS, f"o3{s}", "p1d", "vcm", "vss", "C3 to vcm"),
        Device(f"MRP{s}", PMOS, "vcm", "p1db", f"o3{s}", "vdd", "C3 to vcm"),
        Device(f"MON{s}", NMOS, f"o3{s}", "p2d", net["out"], "vss", "C3 to the output"),
        Device(f"MOP{s}", PMOS, net["out"], "p2db", f"o3{s}", "vdd", "C3 to the output"),
    ]
    # trim: a unit that is on follows the bottom plate of C2, one that is off sits at vcm
    for bit in range(TRIM_BITS):
        devices += [
            Device(f"MB{bit}N{s}", NMOS, f"bt{bit}{s}", f"tr{bit}", f"b2{s}", "vss", f"trim bit {bit} on"),
            Device(f"MB{bit}P{s}", PMOS, f"b2{s}", f"tr{bit}b", f"bt{bit}{s}", "vdd", f"trim bit {bit} on"),
            Device(f"MZ{bit}N{s}", NMOS, f"bt{bit}{s}", f"tr{bit}b", "vcm", "vss", f"trim bit {bit} off"),
            Device(f"MZ{bit}P{s}", PMOS, "vcm", f"tr{bit}", f"bt{bit}{s}", "vdd", f"trim bit {bit} off"),
        ]
    return tuple(devices)


def _gates():
    devices = [
        Device("MFI1", PMOS, "fbb", "fb", "vdd", "vdd", "fb inverter"),
        Device("MFI2", NMOS, "fbb", "fb", "vss", "vss", "fb inverter"),
    ]
    # fbh = p2d and fb, fbl = p2d and not fb, each a nand and an inverter
    for select, bit in (("h", "fb"), ("l", "fbb")):
        upper = select.upper()
        devices += [
            Device(f"M{upper}A1", PMOS, f"fb{select}b", "p2d", "vdd", "vdd", f"fb{select} nand"),
            Device(f"M{upper}A2", PMOS, f"fb{select}b", bit, "vdd", "vdd", f"fb{select} nand"),
            Device(f"M{upper}A3", NMOS, f"fb{select}b", "p2d", f"fb{select}s", "vss", f"fb{select} nand"),
            Device(f"M{upper}A4", NMOS, f"fb{select}s", bit, "vss", "vss", f"fb{select} nand"),
            Device(f"M{upper}I1", PMOS, f"fb{select}", f"fb{select}b", "vdd", "vdd", f"fb{select} inverter"),
            Device(f"M{upper}I2", NMOS, f"fb{select}", f"fb{select}b", "vss", "vss", f"fb{select} inverter"),
        ]
    # each trim bit through two inverters, its complement between them
    for bit in range(TRIM_BITS):
        devices += [
            Device(f"MK{bit}1", PMOS, f"tr{bit}b", f"trim{bit}", "vdd", "vdd", f"trim bit {bit} inverter"),
            Device(f"MK{bit}2", NMOS, f"tr{bit}b", f"trim{bit}", "vss", "vss", f"trim bit {bit} inverter"),
            Device(f"MK{bit}3", PMOS, f"tr{bit}", f"tr{bit}b", "vdd", "vdd", f"trim bit {bit} buffer"),
            Device(f"MK{bit}4", NMOS, f"tr{bit}", f"tr{bit}b", "vss", "vss", f"trim bit {bit} buffer"),
        ]
    return tuple(devices)


LPF_DEVICES = _half_devices("p") + _half_devices("n") + _gates()
LPF_CAPACITORS = _half_capacitors("p") + _half_capacitors("n")

# the size group of each switch and gate of lpf, by role ([filter.switch.GROUP] in the targets)
def lpf_group(device):
    if device.role in ("input sampling", "reference at fb high", "reference at fb low", "C3 to vcm",
                       "C3 to the output"):
        return "signal"
    if device.role in ("top plate to vcmi", "top plate to the OTA input", "C3 to vcmi", "C3 to the OTA input"):
        return "top"
    if device.role.startswith("trim bit") and device.role.endswith((" on", " off")):
        return "trim"
    return "gate"


# the cells that lpf holds as instances, with the nets on their ports
LPF_INSTANCES = {
    "x1": ("lpf_ota", {"vdd": "vdd", "vss": "vss", "inp": "xp", "inn": "xn", "outp": "voutp", "outn": "voutn",
                       "cmfb": "cmfb", "vbcm": "vbcm", "ibias": "ibias", "pd": "pd"}),
    "x2": ("lpf_cmfb", {"vdd": "vdd", "vss": "vss", "outp": "voutp", "outn": "voutn", "cmfb": "cmfb", "vcm": "vcm",
                        "vbcm": "vbcm", "p1": "p1", "p1b": "p1b", "p1d": "p1d", "p1db": "p1db", "p2d": "p2d",
                        "p2db": "p2db"}),
}

CELLS = {
    "lpf_ota": Cell("lpf_ota", OTA_PORTS, OTA_DEVICES),
    "lpf_cmfb": Cell("lpf_cmfb", CMFB_PORTS, CMFB_DEVICES, CMFB_CAPACITORS),
    "lpf": Cell("lpf", LPF_PORTS, LPF_DEVICES, LPF_CAPACITORS, LPF_INSTANCES),
}
