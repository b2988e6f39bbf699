lpf_cmfb
========

``lpf_cmfb`` is the switched-capacitor common-mode feedback of ``lpf_ota``. Sense capacitors Cs from each output to ``cmfb`` pass the output common mode to the gates of the folding sinks. In p1 a refresh capacitor Cr on each side is charged between vcm and vbcm, the gate voltage of the OTA's sink replica at its nominal current. In p2 it is placed across the Cs of its side, so that the voltage across Cs moves towards vcm - vbcm by the share Cr / (Cs + Cr) every period. A higher ``cmfb`` raises the sink current and lowers the output common mode, so the loop is negative, and at rest the outputs sit at vcm + (cmfb - vbcm), where cmfb is the gate voltage that balances the OTA's currents. The cell holds only capacitors and switches, and every device is a cap_cmim, an sg13_hv_nmos or an sg13_hv_pmos.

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
   * - p1, p1b, p1d, p1db, p2, p2b
     - input
     - 3.3 V, 1 MHz
     - the filter's phases and complements; p1d and p1db lag p1 by 5 ns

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
     - transmission gate from rop to outp, p2 and p2b
     - 0.3/0.45 and 0.6/0.4 um
   * - MBNp, MBPp (and n)
     - transmission gate from rgp to vbcm, p1d and p1db
     - 0.3/0.45 and 0.6/0.4 um
   * - MFp, MFn
     - NMOS switch from rgp to ``cmfb``, p2
     - 0.3/0.45 um

The capacitance on ``cmfb`` is mostly the gates of the two folding sinks, 300.6 fF at tt in gelric's tables (312.2 fF from an AC run of the OTA, ``tests/test_cmfb.py``). It divides the sensed common mode by 2 Cs / (2 Cs + Cgate), so gelric gives Cs the fewest even number of units that reach the share of 0.55 in ``design/lpf.toml``: eight units pass 0.567 of the output common mode to the gates, where the plan's 100 fF would pass 0.40. The OTA's gain from ``cmfb`` to the output common mode is 81.3 dB in gelric's half circuit and 81.8 dB in ngspice, so the common-mode loop gain at DC is 76.4 dB. Four Cr units leave 0.667 of a common-mode error after one period, against 0.8 in the plan, which shortens start-up and reduces the offset that the switches leave (below).

The switches are of the smallest size, because the time constants with Cr are under 1.5 ns at every corner (the resistance of each gate from an operating point per corner, ``[notes]`` of the sizes file). The output-side plates see the output swing and vcm, at mid-supply, so their switches are transmission gates. The gate-side plates stay near 0.82 V, where an NMOS conducts well.

The charge that the switches leave on the floating plates sets the output common-mode offset. The gate to vcm opens on p1 and the switch to vbcm 5 ns later on p1d, so the last switch to open on Cr finds its other plate floating. With that switch an NMOS alone, the extracted cell settled 7.3 mV above vcm at ff_cold, because the wiring on rop (50 fF) and rgp (39 fF) still took part of its channel charge. With Cs of 6 and Cr of 2 units it had been 10.3 mV. A PMOS on p1db beside the NMOS, barely on at 0.82 V, takes back the overlap charge of the NMOS, which brought the offset to -3.5 mV to +5.1 mV over the corners and the crossings in the tables below. The crossing ff_cold_high (ff, -40 C, 3.465 V, bcs), not in those tables, gave +5.2 mV and +5.3 mV in the review of commit 39bdba4 (design review M3). These figures are from ``startup`` runs on extracted netlists of this cell and ``lpf_ota``.

Operating point
---------------

At tt, 27 C, with the OTA at its nominal output (gelric's DC solve, ``[notes]`` of the sizes file at commit 5877c1f), ``cmfb`` sits at 0.8237 V and vbcm at 0.8242 V, so the replica sets the sinks' gate within 0.5 mV of what the OTA needs. Across each Cs the refresh holds vcm - vbcm, 0.826 V. The extracted offsets of the output common mode at the end of p2 are in the start-up table below.

Layout
------

``make layout`` runs ``layout/lpf_cmfb.tcl`` in Magic and writes ``build/lpf_cmfb.gds``. The cell is 41.98 um by 64.15 um, 2693 um2, drawn about a vertical axis at x = 0 with the p half on the right and the n half mirrored to the left.

The 24 capacitor units share one common-centroid array of four columns and six rows, with a ring of 24 dummy units whose plates are both tied to vss. Each group fills quads that are point-symmetric about the array's centre, and the mirror about the axis exchanges the p and n groups, so each group's centroid is at the centre. The array is generated from the counts, and the generator refuses counts that do not fit this arrangement. The sense top plates are joined on TopMetal1. The bottom plates reach metal3 tracks in two channels between the columns through short metal4 stubs, with Via4 0.85 um from the MIM. Each half has its own buses, and the tracks of a mirrored pair cross over at the axis where the halves join, so that mirrored nets see the same neighbours.

The PMOS switches sit in one row on the axis, in an n-well with an n-tap ring on vdd, with MBP outermost. The NMOS switches of each half sit in their own p-tap ring beyond the channel tracks, and an outer p-tap ring on vss surrounds the cell. The outputs and ``cmfb`` leave at the top edge on metal3, the references and the six phases at the bottom edge. The net that each p1 switch returns to is set in two lines at the top of the generator (``level_out`` and ``level_gate``), which the fault ``cmfb_sense_crossed`` exchanges.

The cell is clean in the kit's DRC deck and matches its schematic in LVS (18 devices, 13 ports) in ``signoff run signoff/lpf.toml``. Its extracted wiring capacitance (``python3 -m gelric nets build/extracted/lpf_cmfb.spice --cell lpf_cmfb ...`` after ``signoff extract``, commit 5877c1f):

.. list-table::
   :header-rows: 1

   * - net
     - p (fF)
     - n (fF)
   * - outp, outn
     - 55.50
     - 55.46
   * - rop, ron
     - 45.12
     - 45.06
   * - rgp, rgn
     - 34.45
     - 34.50
   * - cmfb
     - 61.26
     -

Benches
-------

``settle`` holds ``lpf_ota`` and ``lpf_cmfb`` in a unity-gain charge-transfer loop. Each input capacitor is C2 at trim code 8 (54 units of 4 x 4 um and 8 of 2 x 2 um, 1.381 pF) with its top plate on vcmi in p1 and on the OTA's input in p2, the feedback capacitors are the same, and each output carries C3 (14 units) and 0.5 pF, all cap_cmim instances so that the capacitor corner reaches them. The operating point puts the outputs at -0.8 V differential and the inputs at vcmi through ideal switches, and holds the output common mode with an ideal loop, all of which open at 2 ns. The gate current of the input pair moved the input common mode 0.58 V through a 1 Tohm dc path, so the bench keeps no resistive path. The inputs step at the start of the seventh p2 (6.5 us), when the common-mode feedback has settled to its own level from the ideal start. The bench writes the differential output and its common mode, and ``python3 -m gelric.settle`` measures ``settle_ns``, the last time in the 490 ns phase at which the output is outside 160 uV of its value at the end of the phase, or the whole phase when the step ends more than 1 % from 1.6 V. It also prints ``step_v`` and ``vocm_v``.

``startup`` runs the same network with its inputs held, twice for 30 periods: with both outputs at vss and ``cmfb`` at vdd, and with both outputs at vdd and ``cmfb`` at vss, the two states that a common-mode loop of the wrong sense would hold. ``python3 -m gelric.startup`` samples the output common mode at the end of every p2 and reports the number of periods after which it stays within 10 mV of vcm, for each start and the worse of the two, and the last deviation. The project's own row ``startup`` allows 24 periods.

Figures
-------

On the extracted netlists of both cells, in ``signoff run signoff/lpf.toml`` at commit 5877c1f (``build/signoff/lpf/spec``):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns
     - step_v (V)
     - vocm_v (V)
     - start-up periods, from vss / vdd
     - last common-mode deviation, from vss / vdd (mV)
   * - tt
     - 281.1
     - 1.59973
     - 1.64971
     - 16 / 14
     - +0.36 / +0.47
   * - ss_hot
     - 335.5
     - 1.59974
     - 1.64625
     - 17 / 13
     - -3.41 / -3.33
   * - ff_cold
     - 230.6
     - 1.59972
     - 1.65388
     - 16 / 15
     - +4.89 / +4.95
   * - sf_cold
     - 255.2
     - 1.59973
     - 1.65402
     - 15 / 15
     - +4.77 / +4.81
   * - fs_hot
     - 305.9
     - 1.59973
     - 1.64637
     - 17 / 13
     - -3.02 / -2.95

``settling`` holds at every corner with at least 64 ns to spare, and the worst start-up takes 17 of the 24 periods that the ``startup`` row allows. The step ends 0.017 % short of 1.6 V, the error of the OTA's finite gain. On the schematic netlists (``python3 -m gelric run settle`` and ``startup`` at commit f253689, the same design) the settling times are 11 to 14 ns shorter (268.2 ns at tt, 321.1 ns at ss_hot) and the start-up takes up to 19 periods (fs_hot).

The settling time was also compared with a hand calculation at tt on the schematic netlists (``tests/test_settle_hand.py``). The output first kicks 0.59 V the wrong way through the capacitors, then slews at 15.4 V/us (measured between -0.4 and +0.4 V) to within slew rate times tau of the end, and settles with tau = 15.1 ns from the closed-loop edge of the network at 10.5 MHz (``tests/cases/settle_ac.sp``). That gives 238 ns against the bench's 257 ns, and the test requires the two to agree within a third.

Crossings
~~~~~~~~~

``python3 -m gelric run settle`` and ``python3 -m gelric run startup`` with ``--netlist build/extracted/lpf_ota.spice build/extracted/lpf_cmfb.spice`` and one ``--corner`` for each crossing of the operating ranges, at commit 5877c1f:

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, supply, capacitors
     - settle_ns
     - start-up periods
     - last common-mode deviation from vss (mV)
   * - ss_cold
     - ss, -40 C, 3.3 V, typical
     - 259.5
     - 15
     - +4.97
   * - ff_hot_low
     - ff, 85 C, 3.135 V, typical
     - 302.2
     - 17
     - -3.30
   * - ss_hot_low
     - ss, 85 C, 3.135 V, wcs
     - 337.2
     - 17
     - -3.54
   * - fs_hot_low
     - fs, 85 C, 3.135 V, typical
     - 307.4
     - 17
     - -3.23
   * - ss_bcs
     - ss, 85 C, 3.3 V, bcs
     - 282.5
     - 17
     - -3.34
   * - ff_wcs
     - ff, -40 C, 3.3 V, wcs
     - 274.5
     - 15
     - +4.64

Every crossing holds the 400 ns of the specification and the project's start-up row, so none is kept as a row.

``settling`` does not show that the feedback works. With every switch of this cell held off the bench still settled in 315.1 ns at ss_hot (design review M2, commit 39bdba4), 20 ns faster than the working cell, because the output common mode stays where the bench's ideal start put it for the few periods of the run. The ``startup`` row is what fails such a cell (30 periods, the outputs at the rails).

With the 83 fF of n-well under the input pair added from the tail to vss in a copy of the extracted OTA, which extraction leaves out, ``settle`` gave 281.1 ns at tt and 335.7 ns at ss_hot (``python3 -m gelric run settle`` on that copy at commit 5877c1f), against 281.1 ns and 335.5 ns without it.

Fault
-----

``tests/faults/cmfb_sense_crossed.patch`` exchanges vcm and vbcm on the refresh capacitors, in the schematic and in the layout. The loop then drives the outputs to 2 vbcm - vcm, and with the folding sinks in triode the output common mode settles near 0.1 to 0.3 V. In ``signoff run`` at commit 5877c1f the patched cell gave ``settle_ns`` of 490 at every corner, with the step ending at 0.19 V (fs_hot) to 0.68 V (sf_cold) instead of 1.6 V and the output common mode at 0.095 V (ff_cold) to 0.21 V (sf_cold). The step comes six periods in, because from the bench's ideal start at vcm a crossed loop needs a few periods to pull the outputs down. Before the bench took its present form, a crossed cell of 6 and 2 units with the step in the second period still settled, in 255 ns at tt on the schematic netlists.
