# gelric

gelric sizes and verifies the active differential switched-capacitor low-pass filter of the enhanced sigma-delta loop of a wearable ECG/EEG converter on IHP SG13G2. It sizes the filter's OTA and its common-mode feedback from gm/ID and capacitor tables, writes the xschem schematics and ngspice testbenches, runs them in batch across corners, and (in later releases) identifies the filter's gain and pole, picks the trim code per corner and emits the coefficients of the digital model. The cells `lpf_ota`, `lpf_cmfb` and `lpf` are drawn in xschem and laid out by Magic Tcl generators.

## Commands

The main job on the built-in design (build the gm/ID tables, size the OTA, the common-mode feedback and the filter's switches and capacitors from `design/lpf.toml` with the predictions at every corner, netlist the schematics, then run every bench across the five corners and the filter's step at tt):

    make design

The tests:

    make test

Sign-off of the cells, with layouts built from source:

    make signoff

`python3 -m gelric tables` sweeps the kit's devices into gm/ID and capacitor tables in `build/tables`, `python3 -m gelric size` writes `design/lpf_ota.sizes.toml`, `design/lpf_cmfb.sizes.toml` and `design/lpf.sizes.toml` from the targets in `design/lpf.toml` and the tables, `python3 -m gelric caps` writes the filter's capacitors, trim codes and predicted gain and alpha at every corner into `design/lpf.caps.toml`, and `python3 -m gelric check baseline low_power fast` compares the predictions of three sizing points with ngspice (`doc/gelric.rst`). `make views` builds the netlists, the layouts, and the sizes and schematics that gelric regenerates, into `build/`. The schematics `xschem/lpf_ota.sch` and `xschem/lpf_cmfb.sch` are drawn in xschem, `xschem/lpf.sch` is placed and wired by `xschem/draw_lpf.py` (`make draw`), and `python3 -m gelric write --sizes FILE [FILE]` (or `make schematic`) writes only the device and capacitor sizes of the sizes files into the sheet of their cell. `python3 -m gelric run BENCH` runs `ota_ac`, `settle`, `startup`, `hold`, `supply`, `fbgain`, `powerdown` or `step` across the corners. `python3 -m gelric op --corner CORNER --param NAME=VALUE` prints the operating point of every OTA device, `python3 -m gelric nets NETLIST NET ...` the wiring capacitance of nets of an extracted netlist, and `python3 -m gelric couplings NETLIST NET:OTHER ...` the capacitance between pairs of its nets. `python3 layout/sweep.py` builds the layout at other sizes and runs DRC and LVS on each.

## Tools

The project needs Python 3.11 with numpy, scipy, pandas, klayout and pytest (`requirements.txt`), ngspice, xschem, Magic, KLayout and the IHP SG13G2 kit in `$PDK_ROOT`, and the sign-off command `signoff`. Only a run of `signoff run signoff/lpf.toml` whose last line is `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| gelric/ | the Python package |
| design/ | targets, and the sizes that gelric writes and the schematic, the layout and the benches read |
| xschem/ | schematics and symbols |
| layout/ | Magic Tcl generators |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | reference manual |
| tests/ | tests, cases/ (own inputs), fixtures/ (from elsewhere), faults/ (patches) |
