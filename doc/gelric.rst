gelric
======

gelric is the Python package that sizes ``lpf_ota`` and ``lpf_cmfb`` from gm/ID and capacitor tables of the kit, writes their schematics, and runs the benches in batch ngspice. Every simulation runs in its own folder with a copy of the kit's ``.spiceinit``, one ngspice thread and reltol = 1e-4, and any error line or non-zero exit of ngspice is an error of the command.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
   * - ``python3 -m gelric tables``
     - the kit's models, the corners of ``signoff/lpf.limits.toml``
     - ``build/tables``, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and the cap_cmim tables at every corner
   * - ``python3 -m gelric size``
     - ``design/lpf.toml``, ``build/tables``
     - ``design/lpf_ota.sizes.toml`` (``--out`` elsewhere, ``--point`` another sizing point), ``design/lpf_cmfb.sizes.toml`` (``--cmfb-out``) and the switch and gate sizes of lpf, ``design/lpf.sizes.toml`` (``--lpf-out``), with the time constant of the signal gate charging C2 at code 15 at every corner (``doc/lpf.rst``)
   * - ``python3 -m gelric caps``
     - ``design/lpf.toml`` ([filter]), the OTA's predicted gain in ``design/lpf_ota.sizes.toml``, the cap_cmim tables
     - ``design/lpf.caps.toml`` (``--out`` elsewhere): the unit counts of every capacitor of lpf, and G, alpha and the trim code at every corner, with the OTA's finite gain; fails when a corner's target lies outside the trim's reach
   * - ``python3 -m gelric check POINT ...``
     - ``design/lpf.toml``, ``build/tables``
     - the sized point's schematic, netlist and runs under ``build/check/POINT``; exits non-zero when a prediction is more than 5 % off
   * - ``python3 -m gelric write --sizes FILE [FILE]``
     - a sizes file, or lpf's two (``design/lpf.sizes.toml design/lpf.caps.toml``), and the drawn ``xschem/CELL.sch`` of the cell they name
     - the w, l and ng of every transistor and the w, l and m of every capacitor in the sheet, nothing else; a capacitor of lpf is a vector ``NAME[UNITS-1:0]`` of single units with m = 1, and its width is written from the count
   * - ``python3 -m gelric run BENCH``
     - ``build/lpf_ota.spice`` and ``build/lpf_cmfb.spice``, and ``build/lpf.spice`` for the benches of lpf (``--netlist`` for others, such as the extracted ones)
     - the figures of ``ota_ac``, ``settle``, ``startup``, ``hold``, ``supply``, ``fbgain``, ``powerdown`` or ``step`` at the five corners (``--corner`` for one corner or a crossing), with the records measured as the sign-off's post step does
   * - ``python3 -m gelric op``
     - ``build/lpf_ota.spice``
     - the operating point of every OTA device
   * - ``python3 -m gelric nets NETLIST NET ...``
     - an extracted netlist
     - the wiring capacitance of the nets
   * - ``python3 -m gelric couplings NETLIST NET:OTHER ...``
     - an extracted netlist
     - the capacitance between each pair of nets, the pieces of each net joined

``make tables``, ``make sizes`` and ``make schematic`` run the tables, size, caps and write commands. ``make draw`` places and wires ``xschem/lpf.sch`` and ``xschem/lpf.sym`` with ``xschem/draw_lpf.py`` and sizes the sheet. In CI, ``make views`` sizes the cells again into ``build/design`` and writes their sheets into ``build/xschem``, and the sign-off's rebuilt check holds all seven files to the committed ones.

Tables
------

Each device is swept in one ngspice run per length and corner, at a width of 10 um with one finger. The run steps VGS from 0 to 3.3 V in 20 mV steps and VDS from 0.05 to 3.3 V in 50 mV steps at VSB of 0, 0.5 and 1.0 V. The lengths are 0.45 um (0.40 um for the pmos), 0.6, 0.8, 1, 1.5, 2, 3, 5 and 10 um. The models are the kit's ``cornerMOShv.lib`` at the corner's process and temperature. Voltages and currents of the pmos are stored as magnitudes (VSG, VSD, VBS).

The cap_cmim table holds the capacitance of every w and l from 1 to 40 um in 1 um steps, from an AC run at 1 MHz with ``cornerCAP.lib`` at the corner's capacitor section (typ, bcs or wcs) and temperature.

A table is a numpy ``.npz`` file named ``DEVICE.CORNER.npz`` with a JSON header in the array ``meta`` (format, kind, kit, device, corner, process or capacitor section, temperature, width, axes). A transistor table holds the axes ``l``, ``vsb``, ``vds`` and ``vgs`` and one array of shape (l, vsb, vds, vgs) for each quantity below. Reading refuses a missing, truncated or garbled file, a header of another kind, format or kit, an axis that does not rise and an array of the wrong shape or with values that are not finite.

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - from the PSP operating point
   * - id
     - A/um
     - ids
   * - gm, gds, gmb
     - S/um
     - gm, gds, gmb
   * - cgg
     - F/um
     - cgg + cgsol + cgdol, the whole gate
   * - cgd
     - F/um
     - cgdol + cgd
   * - cdd
     - F/um
     - cdd + cjd + cgdol, what the drain node sees
   * - css
     - F/um
     - css + cjs + cgsol
   * - vth, vdsat
     - V
     - vth, vdss
   * - idb
     - A/um
     - idb, the drain's current to the bulk (impact ionisation and junction)

The PSP model reports cgg and cgd without overlap and cdd without junction, so the sums are stored. At the nominal bias of the design's NMOS cascodes the drain-to-bulk current is negligible, but with the output at 2.45 V the cascode below it draws about 1.3 nA from its drain, and the slope of that current (8.4 nS for a single M5b of the earlier sizes at VDS 2.02 V, in a one-device run) is a conductance from the output to vss that the cascode does not multiply. It took 1.2 dB off the predicted gain at +/-1.6 V at tt with the earlier sizes (77.71 against 76.50 dB, against 76.37 dB from ngspice) and 0.52 dB off the least gain of gelric's 0.8 um design at ss_hot (design review, commit c078f55), so the lookups give its slope as ``gdb``.

A device whose fingers are narrower than 7 um is read from a table of one finger of its own width and length, per micron like the others, built by the same sweep on first use and kept in ``build/tables/devices``, which a new build of the tables clears. At 1.6 um and 2 um length the kit's nmos runs 2 % above the 10 um table at the same bias, and at 0.6 um and 6 um length 11 % below it (one-device runs at tt), which put the cascode bias vbnc 33 mV low in the first predictions. Fingers of 5.4 to 5.9 um in the folding sinks and NMOS cascodes still gave gm/gds 1.4 to 2 % above ngspice, and the gain 3 % high, until the limit was raised from 4 um to 7 um.

Lookups
-------

``gelric.lookup.mos(device, corner)`` returns a table, and ``table.at(quantity, l, vgs, vds, vsb)`` a quantity at a bias point. Between the grid points a cubic spline in VDS and VGS is read on each grid length and VSB. Across VSB the threshold follows the square-root law, which three points do not hold well enough for a parabola, so each length's threshold is fitted as vth0 + gamma (sqrt(phi + VSB) - sqrt(phi)) and every VSB slice is read at the same overdrive before a parabola in VSB. Across lengths the same alignment is used with a parabola in log L through the three nearest lengths. ``lookup(name, l, vds, vsb, gm_id=...)`` answers as pygmid does: it finds the VGS at which the device runs at that gm/ID, on the side above the weak-inversion plateau, and returns the ratio there. The ratios are id_w, gm_id, gm_gds, gmb_gm, ft, vstar (2 / gm/ID), vdsat, vth, vgs and the per-width gm, gds and capacitances. ``vgs_for_current`` gives the VGS for a current per width, with VDS equal to VGS for a diode. A point outside the grid is an error and is never extrapolated.

Against a direct ngspice operating point of the same 10 um device at tt (VGS 0.913 V, VDS 0.777 V and VSB 0.31 V, all off the grid, at L = 1 and 2 um), id, gm and gds agree within 0.33 %, and ID/W at gm/ID = 12.3 within 0.1 % (``tests/test_tables.py``). Between grid lengths the error grows. At 0.7 and 1.25 um the pmos gds is 1.7 to 2.0 % off, which the test keeps as a listed miss, and a comparison run once at 0.5 um gave up to 12 % in id in weak inversion (not kept as a test). The sizing therefore keeps every length on the grid. Near either end of the VGS range at a VSB between the grid points, the threshold-aligned reading would need VGS beyond the grid, so the slices are then read at the point's own VGS. At VGS 3.29 V and VSB 0.77 V that agrees with ngspice within 1 %, and in weak inversion below about 0.6 V at such a VSB the lookups are 1 to 4 % off (measured once, not kept as a test).

Sizing
------

The targets are in ``design/lpf.toml``. The settling load, feedback factor, differential slew rate and closed-loop time constant give the tail current (slew rate times load) and the input pair's gm (load over feedback factor and time constant), so the pair's gm/ID follows. Each branch of PMOS sources and cascodes carries half the tail current. The gm/ID and length of the other roles are held in the file, except the lengths of the two cascodes, which are searched.

The headroom at each end of the output swing is split evenly between the two devices of the stack, on top of their Vdsat at the chosen gm/ID. The top is taken at the low end of the supply range (3.135 V), because the bias diode fixes VSD of the PMOS sources and the output stack loses the whole supply step. The widths come from ID/W at each device's gm/ID, length and expected VDS and VSB. Fingers are at most 10 um wide, and their counts follow the layout generator: the PMOS sources a multiple of four, the tail twice the sources with the same finger, the sinks and the input pair even. The bias generator holds scaled copies of the sources, cascodes and sinks at 2 uA and two diodes, MP3 and MN4, whose widths put vbpc and vbnc where the headroom split wants them. A narrow diode is sized from its own table. The mirror devices of the bias generator (MB1 to MB3 and MP2, MP4, MP5) have the finger count ``mirror`` of ``[fingers]``, two, so that each group shares one diffusion in the layout with its sources between the devices.

The sinks' replica MN5 sets vbcm, the level that ``lpf_cmfb`` refreshes its capacitors to, so its threshold mismatch against the sinks moves the output common mode one to one. It is sized last. gelric solves the operating point at tt with every other device sized, takes the sinks' gate voltage there and the current that MP5 gives at that voltage, and sizes MN5 as a diode that draws that current at that voltage, which puts vbcm on cmfb. Its length starts at the sinks' length and steps up by 0.5 um until the width times the length reaches (A_VT / sigma)^2, where sigma is ``sigma_mv`` of ``[role.replica]`` and A_VT is the kit's coefficient ``sg13g2_hv_nmos_delvto_mm`` (7 mV um) from its mismatch library. The target of 2.0 mV gives MN5 3.20/4 um, 1.96 mV, where the sinks' length of 2 um gave 1.6/2 um and 3.9 mV. The sizes file notes ``sigma_mv`` beside MN5. Over 40 fixed seeds of the kit's mismatch models at tt (seeds 1 to 40) the replica's gate voltage alone spreads by 1.76 mV, 10 % under the hand figure, and ``test_replica_sigma_meets_the_kit_mismatch`` in ``tests/test_sizing.py`` holds the two within 30 %.

The cascode lengths are stepped along the grid, both together, and the shortest pair whose predicted least gain over the swing is at least the target plus a guard (72 + 2 dB) at every corner and at 3.135 V at the hot corners is kept. The sizing fails when no length reaches it or when the predicted vdd current passes the 80 uA budget at any row.

The sizes file gives w, l and ng of every device, and for the sized ones the gm/ID and current the sizing chose. ``[prediction.ROW]`` holds the predicted figures of each corner and supply, and ``[shortest_cascodes.ROW]`` the gain with both cascodes at the shortest length, the design of the fault ``cascode_min_length``.

Predictions
-----------

gelric solves the OTA's DC operating point from the tables: the reference diode, the PMOS cascode diode, the wide-swing PMOS reference, the two bias branches, then for each half the source and cascode stack, the folding node, the tail and the common-mode gate that balances the sinks. Each solve is a bracketed root of a monotonic current balance.

The DC gain comes from the small-signal half circuit (folding node, output, cascode source) with each device's gm, gmb, gds and drain-to-bulk conductance. The common-mode loop of the benches holds the output common mode, so with halves of transimpedance Za and Zb the differential gain is 2 gm1 Za Zb / (Za + Zb), which the weaker half sets at the ends of the swing. The gain is predicted at the five outputs of ``ota_ac`` (-1.6 to +1.6 V differential), and the least is ``gain_db``.

The unity-gain frequency and phase margin are those of the same half circuit, with its node capacitances, in the ``ota_ac`` network read from the bench's own values: C1 + C3 back to an input node that holds C2 and the pair's gate capacitance, and the 0.5 pF load. The gain-bandwidth product is the unity frequency times the OTA's gain there, as the bench reads it. The vdd current is the sum of the tail, the two source branches, the four PMOS bias branches and the 2 uA reference.

Common-mode feedback
--------------------

``gelric.cmfb`` sizes ``lpf_cmfb`` from the ``[cmfb]`` targets in ``design/lpf.toml`` and the OTA it serves. The capacitance on ``cmfb`` is the gate capacitance of both folding sinks at the OTA's nominal operating point plus the drain of the power-down switch, read from the tables at tt. The sense capacitors Cs get the fewest units (an even count, so that each half splits about the array's centre) for which 2 Cs / (2 Cs + Cgate) reaches the target share, and the refresh capacitors Cr the even count that puts Cs / (Cs + Cr), the common-mode error left after one period, nearest its target. The units are cap_cmim of the given side at the typical capacitor corner. The switches are of the sizes given, and one ngspice operating point per corner gives the resistance of each transmission gate at vcm and over the output swing and of the NMOS switches at vbcm, near zero drain-source voltage. The gate to vbcm is counted as its NMOS alone, because its PMOS is barely on there. The sizing fails when any of them charges Cr with a time constant over the target. The sizes file notes what the sizing found at tt (``[notes]``).

Check against ngspice
---------------------

``python3 -m gelric check baseline low_power fast`` sizes each point of ``design/lpf.toml``, writes its schematic, netlists it with xschem, runs ``ota_ac`` and an operating point at tt, and compares. Gain is compared in V/V, so 5 % is 0.42 dB. The run at commit dfa33a8 gave:

.. list-table::
   :header-rows: 1

   * - point
     - targets
     - gain at 0 V, predicted / simulated (dB)
     - GBW (MHz)
     - vdd current (uA)
   * - low_power
     - 8 V/us, 30 ns
     - 80.10 / 80.10 (-0.04 %)
     - 10.75 / 10.70 (+0.4 %)
     - 41.20 / 41.23 (-0.06 %)
   * - baseline
     - 15.6 V/us, 18.6 ns
     - 80.83 / 80.78 (+0.6 %)
     - 16.93 / 16.94 (-0.06 %)
     - 69.90 / 69.96 (-0.08 %)
   * - fast
     - 17.5 V/us, 14 ns
     - 79.99 / 79.99 (-0.03 %)
     - 20.46 / 20.33 (+0.6 %)
     - 77.56 / 77.61 (-0.06 %)

With every device read from the 10 um tables (commit 98d309d, the same targets) the gain came out 2.5 to 3.2 % high at the three points, and the GBW and current within 0.7 %. The predicted phase margin is 1.7 degrees above the bench's (87.7 against 86.0 degrees at tt), so it is printed but not compared. At the ends of the swing the least gain of the baseline is predicted 0.03 dB high at tt (77.20 against 77.17 dB) and 0.11 dB high at ss_hot (76.07 against 75.96 dB), from ``python3 -m gelric run ota_ac`` on the netlist of the same sizes. The baseline's shortest-cascode prediction (71.11 dB at ss_hot, 72.37 dB at ff_cold) agrees with the extracted fault run of ``signoff run signoff/lpf.toml`` at commit dfa33a8 (71.12 and 72.44 dB).

``tests/test_sizing.py`` holds the three points within 5 % (``test_prediction_meets_ngspice``), the committed sizes' prediction against the netlist that ``make netlist`` builds within 5 % and within 1.5 %, the second holding the tables of the narrow devices' own size (``test_committed_prediction_meets_ngspice``), and the shortest-cascode gain against ``ota_ac`` at tt and ss_hot within 0.5 dB (71.89 against 71.93 dB and 71.11 against 71.13 dB on the schematic netlist at commit dfa33a8).

The fault ``tables_swapped`` (``tests/faults/tables_swapped.patch``) makes ``lookup.mos`` return the pmos table for the nmos and the other way round, and its command runs those prediction tests. With the tables swapped the three points cannot be sized, because the shortest pmos cascode of 0.40 um is not in the nmos table, and the tests report no prediction. The committed sizes predicted from the swapped tables come out far off at tt (51.04 dB, 13.02 MHz and 287 uA against 80.78 dB, 16.94 MHz and 69.96 uA), which the comparison reports.

Table build time
----------------

``python3 -m gelric tables`` builds the 15 tables (90 transistor runs and 5 capacitor runs) in 20.3 s on this machine's 8 cores, with 96.5 s of user and 10.1 s of system time (``/usr/bin/time -v python3 -m gelric tables --folder /tmp/bench_tables`` at commit 569d190, the machine otherwise idle). With ``--workers 2``, as on a two-core machine, the same build took 55.3 s. The narrow devices' own tables add about 0.35 s each on first use.
