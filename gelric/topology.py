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

    @property
    def parts(self):
        return self.devices + self.capacitors


CELLS = {
    "lpf_ota": Cell("lpf_ota", OTA_PORTS, OTA_DEVICES),
    "lpf_cmfb": Cell("lpf_cmfb", CMFB_PORTS, CMFB_DEVICES, CMFB_CAPACITORS),
}
