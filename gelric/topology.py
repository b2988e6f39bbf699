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
