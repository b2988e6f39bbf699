lpf_cmfb
========

``lpf_cmfb`` is the switched-capacitor common-mode feedback of ``lpf_ota``. Sense capacitors Cs from each output to ``cmfb`` pass the output common mode to the gates of the folding sinks. In p1 a refresh capacitor Cr on each side is charged between vcm and vbcm, the gate voltage of the OTA's sink replica at its nominal current. In p2 (on the delayed p2d) it is placed across the Cs of its side, so that the voltage across Cs moves towards vcm - vbcm by the share Cr / (Cs + Cr) every period. A higher ``cmfb`` raises the sink current and lowers the output common mode, so the loop is negative, and at rest the outputs sit at vcm + (cmfb - vbcm), where cmfb is the gate voltage that balances the OTA's currents. The cell holds only capacitors and switches, and every device is a cap_cmim, an sg13_hv_nmos or an sg13_hv_pmos.

The sizes are in ``design/lpf_cmfb.sizes.toml``, which ``python3 -m gelric size`` writes together with the OTA's (see the gelric page). The schematic ``xschem/lpf_cmfb.sch`` is drawn in xschem as two mirrored halves, and ``python3 -m gelric write --sizes design/lpf_cmfb.sizes.toml`` writes only the sizes of its devices and capacitors into it. ``layout/lpf_cmfb.tcl`` draws the layout from the same sizes file.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - nominal
     - purpose
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     - wells of the PMOS switches, substrate and dummy capacitors
   * - outp, outn
     - input
     - common mode 1.65 V, +/-0.8 V each
     - the OTA's outputs
   * - cmfb
     - output
     - about 0.82 V
     - to the gates of the OTA's folding sinks
   * - vcm
     - input
     - 1.65 V
     - output common-mode reference
   * - vbcm
     - input
     - about 0.82 V
     - from ``lpf_ota``, the refresh level of the gate-side plates
   * - p1, p1b, p1d, p1db, p2d, p2db
     - input
     - 3.3 V, 1 MHz
     - the filter's phases and complements; p1d and p1db lag p1 by 5 ns, p2d and p2db lag p2 by 5 ns

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - size
   * - CSp, CSn
     - sense capacitors, top plate on ``cmfb``
     - 8 units of 4 x 4 um, 197 fF
   * - CRp, CRn
     - refresh capacitors, top plate on the gate side (rgp, rgn), bottom plate on the output side (rop, ron)
     - 4 units of 4 x 4 um, 98.6 fF
   * - MVNp, MVPp (and n)
     - transmission gate from rop to vcm, p1 and p1b
     - 0.3/0.45 and 0.6/0.4 um
   * - MONp, MOPp (and n)
     - transmission gate from rop to outp, p2d and p2db
     - 0.3/0.45 and 0.6/0.4 um
   * - MBNp, MBPp (and n)
     - transmission gate from rgp to vbcm, p1d and p1db
     - 0.3/0.45 and 0.6/0.4 um
   * - MFp, MFn
     - NMOS switch from rgp to ``cmfb``, p2d
     - 0.3/0.45 um

The capacitance on ``cmfb`` is mostly the gates of the two folding sinks, 300.6 fF at tt in gelric's tables (312.2 fF from an AC run of the OTA, ``tests/test_cmfb.py``). It divides the sensed common mode by 2 Cs / (2 Cs + Cgate), so gelric gives Cs the fewest even number of units that reach the share of 0.55 in ``design/lpf.toml``: eight units pass 0.567 of the output common mode to the gates, where the plan's 100 fF would pass 0.40. The OTA's gain from ``cmfb`` to the output common mode is 81.3 dB in gelric's half circuit and 81.8 dB in ngspice, so the common-mode loop gain at DC is 76.4 dB. Four Cr units leave 0.667 of a common-mode error after one period, against 0.8 in the plan, which shortens start-up and reduces the offset that the switches leave (below).

The switches are of the smallest size, because the time constants with Cr are under 1.5 ns at every corner (the resistance of each gate from an operating point per corner, ``[notes]`` of the sizes file). The output-side plates see the output swing and vcm, at mid-supply, so their switches are transmission gates. The gate-side plates stay near 0.82 V, where an NMOS conducts well.

Timing
------

The gate to vcm opens on p1 and the gate to vbcm 5 ns later on p1d, so that the last switch to open on Cr finds the plate's other side floating. The gates to the output (MON, MOP) and to ``cmfb`` (MF) work on p2d and p2db, 5 ns behind the filter's virtual-ground switches. When they opened on p2, on the same edge as those switches, a held differential output moved in every p1 by an amount that followed its level, 127 to 180 uV at +0.8 V and 221 to 321 uV at +1.6 V on the extracted cells (the ``cmfb_p2_undelayed`` fault run of ``signoff run signoff/lpf.toml`` at commit 3961cea, design review C1). In the filter such a move acts like a change of C3 that depends on the output level. On p2d the largest move from -1.6 V to +1.6 V is 0.43 to 0.89 uV at the five corners (``hold`` in the figures below).

Offset
------

At rest the output common mode sits a few millivolts from vcm at the end of p2 and higher in p1 (``startup`` in the figures below). Its causes were measured with the ``startup`` network run for 60 periods from the vss start at reltol = 1e-6, on the extracted cell with the schematic OTA, and with groups of switches replaced by ideal switches of 1 kohm on their own phases. The runs were made outside the repository on the design of commit 3961cea. At the sign-off's reltol = 1e-4 the settled common mode wanders by up to 0.4 mV from period to period and sits up to 0.4 mV from the value at reltol = 1e-6, as much as some of the differences below. Offsets in mV, at the end of p2 / at the end of p1:

.. list-table::
   :header-rows: 1

   * - variant
     - tt
     - ss_hot
     - ff_cold
   * - as drawn
     - +0.91 / +5.24
     - -2.89 / +0.52
     - +5.50 / +11.07
   * - MBN, MBP on p1 and p1b (no delay)
     - +1.54 / +5.89
     - -2.53 / +0.89
     - +6.51 / +12.11
   * - MVN, MVP on p1d and MBN, MBP on p1 (order reversed)
     - +1.81 / +6.18
     - -2.44 / +0.98
     - +7.07 / +12.69
   * - MV ideal
     - +2.05 / +6.42
     - -1.89 / +1.56
     - +6.79 / +12.41
   * - MB ideal
     - -3.69 / +0.48
     - -6.84 / -3.56
     - +0.12 / +5.48
   * - MON, MOP ideal
     - -0.88 / +2.47
     - -4.35 / -1.73
     - +3.41 / +7.81
   * - MF ideal
     - +4.15 / +4.94
     - +0.24 / +0.82
     - +8.82 / +9.90
   * - every switch ideal
     - +0.23 / +0.60
     - -3.13 / -2.93
     - +4.24 / +4.86
   * - every switch ideal, schematic cell
     - -0.45 / -0.45
     - -3.61 / -3.61
     - +3.26 / +3.26

With every switch ideal on the schematic cell the offset is the replica's error alone, ``cmfb`` - vbcm, in both phases. In the extracted cell the charge of MB, the last gate to open on Cr, adds 4.0 to 5.4 mV at the end of p2, MV takes off 1.0 to 1.3 mV, the output and ``cmfb`` gates together take off 2.6 to 2.8 mV, and the wiring adds 0.5 to 1.0 mV. The step from the end of p2 to the end of p1 is the charge that MF leaves on ``cmfb`` when p2d falls. With MF ideal it falls from 4.3, 3.4 and 5.6 mV to 0.8, 0.6 and 1.1 mV, and on the schematic cell to 0.3 mV or less.

The delay of the vbcm gate helps a little. Without it the offset at the end of p2 is 0.4 to 1.0 mV higher, and with the order reversed 0.5 to 1.6 mV higher, so the worst of the three corners goes from 5.50 mV as drawn to 6.51 mV and 7.07 mV. At ss_hot, where the replica's error makes the offset negative, the switches' charge partly cancels it, and the delay leaves it 0.36 mV larger in size. A review made while the output gates still opened on p2 had found the offset no larger without the delay (design review C4). With the gates on p2d that no longer holds.

Before the PMOS on p1db was added beside the NMOS of the vbcm gate, the extracted cell settled 7.3 mV above vcm at ff_cold (10.3 mV with Cs of 6 and Cr of 2 units). That PMOS, barely on at 0.82 V, takes back the overlap charge of the NMOS.

Mismatch
~~~~~~~~

The common mode also moves with the mismatch of the bias devices, because the refresh sets the outputs to vcm + (cmfb - vbcm). vbcm comes from the replica MN5 at MP5's current, and cmfb is whatever the sinks M3a and M3b need for the current of the PMOS sources. By the kit's coefficients (7 mV um for the NMOS threshold, 4.5 mV um for the PMOS) the terms at tt are MN5 itself, 7/sqrt(3.20 x 4) = 1.96 mV, MP5's current error through MN5's gm/ID, 4.5/sqrt(5.56 x 2) x 8/7.4 = 1.45 mV, the mean of the two sinks, 0.72 mV, and the PMOS sources and tail, about 0.3 mV, 2.6 mV in all. With MN5 at 1.6/2 um, as before commit 3c0774d, its own term was 3.9 mV and the sum 4.2 mV.

Ten fixed-seed mismatch samples at tt (``signoff sim signoff/lpf.toml startup --corner tt --samples 10``, seeds 1 to 10), offsets of the output common mode from vcm after the start from vss, in mV:

.. list-table::
   :header-rows: 1

   * - design and netlists
     - end of p2, mean
     - sigma
     - range
     - end of p1, mean
     - sigma
     - range
   * - commit 823ce5a, schematic
     - -3.83
     - 4.87
     - -11.09 to +4.47
     - +2.01
     - 4.86
     - -5.16 to +10.37
   * - commit 3c0774d, schematic
     - -4.23
     - 3.26
     - -8.45 to +1.18
     - +1.60
     - 3.27
     - -2.55 to +7.08
   * - commit 823ce5a, extracted
     - +0.42
     - 5.47
     - -7.73 to +6.56
     - +4.77
     - 5.74
     - -3.79 to +11.23
   * - commit 3c0774d, extracted
     - +1.78
     - 4.03
     - -6.40 to +5.50
     - +5.92
     - 4.29
     - -2.73 to +9.88

The start from vdd gives the same figures within 0.2 mV. The schematic netlists of the two designs hold their devices in the same order, so a seed draws the same mismatch for each device and the rows compare sample by sample. The extracted netlists are ordered by Magic, so their samples differ from the schematic's and from each other's. Without mismatch the schematic gives -2.85 mV (823ce5a) and -3.03 mV (3c0774d) at the end of p2 (``python3 -m gelric run startup --corner tt``), which is where the schematic means sit. Over 40 seeds on the schematic (``--samples 40``) the sigma at the end of p2 falls from 4.03 to 2.80 mV, near the 2.6 mV of the terms above, with means of -4.04 and -3.76 mV and ranges of -11.09 to +4.47 and -9.89 to +1.26 mV. In p1 the largest offset falls from +10.37 to +7.11 mV.

With mismatch the ``startup`` band of 10 mV is tight. At commit 823ce5a one of the ten schematic samples settled 11.1 mV below vcm and read the whole run of 30 periods, and three of the 40 read more than the row's 24. At commit 3c0774d the worst of ten reads 21 periods (schematic) and 17 (extracted), and one of the 40 reads 26 periods, settling 9.9 mV below vcm at the edge of the band. The loop starts in every sample, and the ``startup`` row is judged without mismatch, where it reads 14 to 16 periods.

Operating point
---------------

At tt, 27 C, with the OTA at its nominal output (gelric's DC solve, ``[notes]`` of the sizes file at commit 3c0774d), ``cmfb`` sits at 0.8234 V and vbcm at 0.8235 V, because gelric sizes the replica MN5 to draw MP5's current at the sinks' gate voltage of that solve. Across each Cs the refresh holds vcm - vbcm, 0.827 V. The extracted offsets of the output common mode are in the figures below.

Layout
------

``make layout`` runs ``layout/lpf_cmfb.tcl`` in Magic and writes ``build/lpf_cmfb.gds``. The cell is 41.98 um by 65.80 um, 2762 um2, drawn about a vertical axis at x = 0 with the p half on the right and the n half mirrored to the left. The vss rows between the join rows added 1.65 um of height (2693 um2 at commit 823ce5a).

The 24 capacitor units share one common-centroid array of four columns and six rows, with a ring of 24 dummy units whose plates are both tied to vss. Each group fills quads that are point-symmetric about the array's centre, and the mirror about the axis exchanges the p and n groups, so each group's centroid is at the centre. The array is generated from the counts, and the generator refuses counts that do not fit this arrangement. The sense top plates are joined on TopMetal1. The bottom plates reach metal3 tracks in two channels between the columns through short metal4 stubs, with Via4 0.85 um from the MIM. In each channel the tracks of the n half lie on one side of the ``cmfb`` track and those of the p half on the other (outn, ron, rgn, cmfb, rgp, rop, outp from left to right in the left channel, mirrored in the right one), so that ``cmfb`` runs between the two nets of every pair. Each half has its own buses, and the two nets of a mirrored pair join across the axis on two metal2 rows that cross over at the axis, so that mirrored nets see the same neighbours. A vss row on metal2 runs between the two rows of each pair, parted at the axis where the pair crosses over and tied to the outer ring at both ends.

The PMOS switches sit in one row on the axis, in an n-well with an n-tap ring on vdd, with MBP outermost. The NMOS switches of each half sit in their own p-tap ring beyond the channel tracks, and an outer p-tap ring on vss surrounds the cell. The outputs and ``cmfb`` leave at the top edge on metal3, the references and the six phases at the bottom edge. The net that each p1 switch returns to is set in two lines at the top of the generator (``level_out`` and ``level_gate``), which the fault ``cmfb_sense_crossed`` exchanges.

The cell is clean in the kit's DRC deck and matches its schematic in LVS (18 devices, 13 ports) in ``signoff run signoff/lpf.toml``.

Until commit 823ce5a the tracks in each channel ran in the order outn, outp, cmfb, ron, rop, rgn, rgp, so that the two nets of every pair lay side by side 0.55 um apart, and the two join rows of each pair were neighbours (design review C2). The couplings and wiring of the extracted cell, from ``signoff extract signoff/lpf.toml lpf_cmfb`` and ``python3 -m gelric couplings build/extracted/lpf_cmfb.spice outp:outn ... --cell lpf_cmfb`` and ``python3 -m gelric nets``, before (commit 823ce5a) and after (commit 3c0774d), in fF:

.. list-table::
   :header-rows: 1

   * - nets
     - 823ce5a
     - 3c0774d
   * - outp to outn
     - 24.61
     - 7.35
   * - rop to ron
     - 17.60
     - 4.85
   * - rgp to rgn
     - 14.52
     - 3.15
   * - outp, outn to vss
     - 11.04, 11.01
     - 15.12, 15.18
   * - outp, outn to cmfb
     - 14.16, 14.15
     - 7.39, 7.38
   * - rop, ron to cmfb
     - 8.24, 8.14
     - 2.28, 2.20
   * - rgp, rgn to cmfb
     - 1.94, 1.94
     - 13.13, 13.13
   * - outp to rop, outn to ron
     - 1.10, 1.10
     - 11.98, 11.98
   * - rop to rgp, ron to rgn
     - 4.70, 4.74
     - 15.24, 15.27
   * - outp, outn in all
     - 55.50, 55.46
     - 47.79, 47.84
   * - rop, ron in all
     - 45.12, 45.06
     - 45.89, 45.74
   * - rgp, rgn in all
     - 34.45, 34.50
     - 41.63, 41.60
   * - cmfb in all
     - 61.26
     - 57.99

The order with ``cmfb`` between the halves takes out about two thirds of each pair's coupling with no extra width. The vss rows between the join rows took 1.9 to 2.3 fF more off each pair. A trial with a vss track between the nets of each pair in both channels instead gave 7.05, 4.86 and 3.23 fF, but widened each channel by 1.65 um (2979 um2) and settled 3.4 ns slower, because the shields load both outputs to vss. Most of the outp to outn coupling left is between the metal5 bottom plates of neighbouring sense units, 0.6 um apart in the array. A trial with 1.6 um between the plates gave 4.06 fF for 3275 um2, and was not taken. The new order puts each refresh net beside the other nets of its own half: rop to rgp now adds 15 % to Cr, and rgp and rgn each couple 13.1 fF to ``cmfb``, which sits near vbcm when they do. As a second figure, the four coupling lines between pieces of outp and outn in the extracted netlist add up to 7.3532 fF, summed with awk apart from gelric.

The schematic OTA with the extracted cell (``python3 -m gelric run settle --netlist build/lpf_ota.spice build/extracted/lpf_cmfb.spice``, the OTA of commit 823ce5a) settles in 284.7 ns at tt with the cell of commit 823ce5a and in 278.1 ns with the new order and rows (ss_hot 339.6 and 332.2 ns, ff_cold 234.0 and 228.2 ns, sf_cold 258.6 and 252.8 ns, fs_hot 310.0 and 302.7 ns). With both cells on the schematic it is 268.2 ns at tt.

Benches
-------

``settle`` holds ``lpf_ota`` and ``lpf_cmfb`` in a unity-gain charge-transfer loop. Each input capacitor is C2 at trim code 8 (54 units of 4 x 4 um and 8 of 2 x 2 um, 1.381 pF) with its top plate on vcmi in p1 and on the OTA's input in p2, the feedback capacitors are the same, and each output carries C3 (14 units) and 0.5 pF, all cap_cmim instances so that the capacitor corner reaches them. The operating point puts the outputs at -0.8 V differential and the inputs at vcmi through ideal switches, and holds the output common mode with an ideal loop, all of which open at 2 ns. The gate current of the input pair moved the input common mode 0.58 V through a 1 Tohm dc path, so the bench keeps no resistive path. The inputs step at the start of the seventh p2 (6.5 us), when the common-mode feedback has settled to its own level from the ideal start. The bench writes the differential output and its common mode, and ``python3 -m gelric.settle`` measures ``settle_ns``, the last time in the 490 ns phase at which the output is outside 160 uV of its value at the end of the phase, or the whole phase when the step ends more than 1 % from 1.6 V. It also prints ``step_v`` and ``vocm_v``.

``startup`` runs the same network with its inputs held, twice for 30 periods: with both outputs at vss and ``cmfb`` at vdd, and with both outputs at vdd and ``cmfb`` at vss, the two states that a common-mode loop of the wrong sense would hold. ``python3 -m gelric.startup`` samples the output common mode at the end of every p2 and reports the number of periods after which it stays within 10 mV of vcm, for each start and the worse of the two, and the last deviation at the end of p2 and at the end of p1. The project's own row ``startup`` allows 24 periods.

``hold`` runs the same network with its inputs held at vcm, so that no charge crosses it, with the outputs set by the ideal start to -1.6, -0.8, +0.8 and +1.6 V differential, one run of three periods for each level. Its operating point is solved with both outputs at vcm, the OTA slews them to the level in the first 100 ns, and the ideal start opens at 300 ns, in the first p1. With the extracted cells of commit 3c0774d the operating point at +1.6 V did not converge at sf_cold in one sign-off run, and with 50 gmin steps at tt and ff_cold in the next (Magic numbers the pieces of a net differently from one extraction to the next). Where the operating point converged, the slewed start gave the same moves within 0.3 uV. ``python3 -m gelric.hold`` reads the differential output at the end of the second p2 (1.99 us) and at the end of the next p1 (2.49 us), and prints the move at each level and ``hold_uv``, the largest in size. An output that misses its level by more than 10 % at the end of p2 is an error, never a small move. The bound was 1 % at first, but the offset of two of ten mismatch samples at tt moved the level of -0.8 V by 1.1 % and 1.5 %. With the kit's mismatch models, ten fixed-seed samples at tt on the extracted cells gave ``hold_uv`` of 0.56 to 0.72 uV (``signoff sim signoff/lpf.toml hold --corner tt --samples 10`` at commit 8e9e6a0). The project's own row ``hold`` allows 16 uV, 1e-5 of 1.6 V, at every corner. The move is the same in every period from the first. A six-period run at tt on the schematic netlists (commit 3961cea) gave moves within 0.03 uV of each other as drawn, and within 6 uV with the fault.

The bench was compared with a deck written apart (``tests/cases/hold_second.sp``), which holds the level by initial conditions instead of the ideal start, runs at reltol = 1e-5 with steps of at most 0.5 ns, reads the fifth period and measures with ngspice's own ``meas``. At +1.6 V, tt, on the schematic netlists it gave 398.0 uV against the bench's 393.9 uV with the fault, and 0.789 uV against 0.802 uV as drawn. ``tests/test_hold.py`` runs both and requires 5 % and 25 %.

Figures
-------

On the extracted netlists of both cells, in ``signoff run signoff/lpf.toml`` at commit 3c0774d (``build/signoff/lpf/spec`` of ``.ci/run`` on a fresh clone):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns
     - step_v (V)
     - vocm_v (V)
     - start-up periods, from vss / vdd
     - common-mode deviation at the end of p2, from vss / vdd (mV)
     - at the end of p1 (mV)
   * - tt
     - 274.83
     - 1.59973
     - 1.65021
     - 15 / 13
     - +0.72 / +0.74
     - +4.79 / +4.82
   * - ss_hot
     - 328.16
     - 1.59974
     - 1.65140
     - 14 / 13
     - +1.83 / +1.85
     - +5.21 / +5.24
   * - ff_cold
     - 225.43
     - 1.59972
     - 1.64790
     - 15 / 12
     - -1.33 / -1.33
     - +3.58 / +3.59
   * - sf_cold
     - 250.28
     - 1.59974
     - 1.64686
     - 16 / 12
     - -2.79 / -2.76
     - +0.82 / +0.86
   * - fs_hot
     - 298.52
     - 1.59973
     - 1.65257
     - 14 / 13
     - +3.23 / +3.24
     - +7.72 / +7.75

The moves of the held output from the end of p2 to the end of p1 in the same run, with the slewed start, and ``hold_uv`` under the fault ``cmfb_p2_undelayed`` (the gates to the output and to ``cmfb`` back on p2):

.. list-table::
   :header-rows: 1

   * - corner
     - -1.6 V (uV)
     - -0.8 V (uV)
     - +0.8 V (uV)
     - +1.6 V (uV)
     - hold_uv (uV)
     - hold_uv with the fault (uV)
   * - tt
     - -0.322
     - -0.010
     - +0.275
     - +0.591
     - 0.591
     - 294.7
   * - ss_hot
     - -0.535
     - -0.020
     - +0.257
     - +0.799
     - 0.799
     - 248.6
   * - ff_cold
     - -0.233
     - -0.011
     - +0.326
     - +0.571
     - 0.571
     - 346.3
   * - sf_cold
     - -0.154
     - +0.006
     - +0.252
     - +0.432
     - 0.432
     - 300.0
   * - fs_hot
     - -0.626
     - -0.050
     - +0.325
     - +0.928
     - 0.928
     - 290.5

``settling`` holds at every corner with at least 71 ns to spare, the worst start-up takes 16 of the 24 periods that the ``startup`` row allows, and the largest held-output move is 0.93 uV against the 16 uV of the ``hold`` row. The step ends 0.017 % short of 1.6 V, the error of the OTA's finite gain. At commit 3961cea, before the shields of design review C2 and the replica of C3, the same run gave 280.97 ns at tt and 335.49 ns at ss_hot, start-up in up to 17 periods, and offsets at the end of p2 from -3.27 mV (ss_hot) to +5.06 mV (sf_cold) and at the end of p1 up to +10.67 mV (ff_cold). The slower replica moves the offsets by corner: at commit 3c0774d they run from -2.79 mV (sf_cold) to +3.23 mV (fs_hot) at the end of p2 and up to +7.75 mV (fs_hot) in p1. The held-output moves are sub-microvolt figures at reltol = 1e-4: the deck of an earlier run on the same layout, whose extraction numbered the pieces of the nets differently, gave 1.43 uV at tt with the slewed start. On the schematic netlists (``python3 -m gelric run settle``, ``startup`` and ``hold`` at commit 3961cea) the settling times were 11 to 15 ns shorter (268.2 ns at tt, 321.0 ns at ss_hot), the start-up took up to 19 periods (fs_hot) and ``hold_uv`` was 0.53 to 1.39 uV.

The settling time was also compared with a hand calculation at tt on the schematic netlists (``tests/test_settle_hand.py``). The output first kicks to -1.374 V, the wrong way, through the capacitors, then slews at 14.67 V/us (measured between -0.4 and +0.4 V) to within slew rate times tau of the end, and settles with tau = 16.37 ns from the closed-loop edge of the network (``tests/cases/settle_ac.sp``). That gives 252.6 ns against the bench's 268.2 ns (the test's output at commit 3961cea), and the test requires the two to agree within a third.

Crossings
~~~~~~~~~

``python3 -m gelric run settle``, ``startup`` and ``hold`` with ``--netlist build/extracted/lpf_ota.spice build/extracted/lpf_cmfb.spice`` (from ``signoff extract``) and one ``--corner`` for each crossing of the operating ranges, at commit 3c0774d:

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, supply, capacitors
     - settle_ns
     - start-up periods
     - common-mode deviation from vss at the end of p2 / p1 (mV)
     - hold_uv (uV)
   * - ss_cold
     - ss, -40 C, 3.3 V, typical
     - 254.0
     - 16
     - -2.66 / +0.80
     - 1.242
   * - ss_cold_low
     - ss, -40 C, 3.135 V, typical
     - 255.8
     - 15
     - -2.89 / -0.01
     - 1.234
   * - ff_cold_high
     - ff, -40 C, 3.465 V, bcs
     - 223.8
     - 16
     - -1.43 / +3.97
     - 0.603
   * - ss_hot_high
     - ss, 85 C, 3.465 V, wcs
     - 326.4
     - 15
     - +1.83 / +5.61
     - 0.884
   * - ff_hot_low
     - ff, 85 C, 3.135 V, typical
     - 295.3
     - 14
     - +3.04 / +7.12
     - 0.819
   * - ss_hot_low
     - ss, 85 C, 3.135 V, wcs
     - 329.9
     - 14
     - +1.72 / +4.65
     - 0.696
   * - fs_hot_low
     - fs, 85 C, 3.135 V, typical
     - 300.1
     - 14
     - +3.12 / +7.10
     - 0.815
   * - ss_bcs
     - ss, 85 C, 3.3 V, bcs
     - 275.0
     - 15
     - +1.96 / +6.04
     - 1.050
   * - ff_wcs
     - ff, -40 C, 3.3 V, wcs
     - 269.4
     - 15
     - -1.50 / +2.57
     - 0.424

Every crossing holds the 400 ns of the specification and the project's ``startup`` and ``hold`` rows, so none is kept as a row. The common mode in p1 reaches +7.1 mV at ff_hot_low and fs_hot_low (+11.1 mV at ff_cold_high at commit 3961cea, before the replica of design review C3). No row bounds it, because the filter's output is read at the end of p2.

``settling`` does not show that the feedback works. With every switch of this cell held off the bench still settled in 315.1 ns at ss_hot (design review M2, commit 39bdba4), 20 ns faster than the working cell, because the output common mode stays where the bench's ideal start put it for the few periods of the run. The ``startup`` row is what fails such a cell (30 periods, the outputs at the rails).

With the 83 fF of n-well under the input pair added from the tail to vss in a copy of the extracted OTA, which extraction leaves out, ``settle`` gave 281.1 ns at tt and 335.7 ns at ss_hot (``python3 -m gelric run settle`` on that copy at commit 5877c1f), against 281.1 ns and 335.5 ns without it.

Fault
-----

``tests/faults/cmfb_sense_crossed.patch`` exchanges vcm and vbcm on the refresh capacitors, in the schematic and in the layout. The loop then drives the outputs to 2 vbcm - vcm, and with the folding sinks in triode the output common mode settles near 0.1 to 0.3 V. In ``signoff run`` at commit 5877c1f the patched cell gave ``settle_ns`` of 490 at every corner, with the step ending at 0.19 V (fs_hot) to 0.68 V (sf_cold) instead of 1.6 V and the output common mode at 0.095 V (ff_cold) to 0.21 V (sf_cold). At commit 3c0774d it read 490 at every corner again, the step ending at 0.12 V (fs_hot) to 0.34 V (sf_cold) and the common mode at 0.066 V (ff_cold) to 0.13 V (sf_cold). The step comes six periods in, because from the bench's ideal start at vcm a crossed loop needs a few periods to pull the outputs down. Before the bench took its present form, a crossed cell of 6 and 2 units with the step in the second period still settled, in 255 ns at tt on the schematic netlists.

``tests/faults/cmfb_p2_undelayed.patch`` drives the cell's p2d and p2db pins from p2 and p2b in the ``hold`` bench, which puts the gates to the output and to ``cmfb`` back on the edge of the virtual-ground switches. The cell has no p2 port, so the fault is a wiring error of the level above, and the patch plants it in the bench that instantiates the cell. In ``signoff run`` at commit 3961cea it gave ``hold_uv`` of 220.6 uV (ss_hot) to 320.6 uV (ff_cold), against the 16 uV of the row, at every corner, and at commit 3c0774d 248.6 uV (ss_hot) to 346.3 uV (ff_cold).
