lpf_ota
=======

``lpf_ota`` is the fully differential folded-cascode OTA of the filter. A PMOS input pair with a cascoded PMOS tail folds into NMOS sinks, whose gates are the common-mode feedback input ``cmfb``, and the output branches are NMOS and PMOS cascodes. A wide-swing cascode bias generator fed by ``ibias`` sets every bias voltage, and ``pd`` turns the cell off. Every device is an sg13_hv_nmos or sg13_hv_pmos.

The sizes are in ``design/lpf_ota.sizes.toml``. The schematic ``xschem/lpf_ota.sch`` and its symbol are drawn in xschem, the signal path as two mirrored columns (PMOS sources, PMOS cascodes, outputs, NMOS cascodes, folding sinks) with the tail and the input pair between them, and the bias generator and power-down below. ``python3 -m gelric write`` writes the w, l and ng of each device from the sizes file into the drawn sheet and changes nothing else, and ``layout/lpf_ota.tcl`` reads the same file to draw the layout in Magic. The sizes are written by ``python3 -m gelric size`` from the targets in ``design/lpf.toml`` and the kit's gm/ID tables (see the gelric page), which chose cascodes of 1 um.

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
     -
   * - inp, inn
     - input
     - common mode 1.2 V
     - ``outp`` follows ``inp``; metal3 pins mirrored about the cell's axis
   * - outp, outn
     - output
     - common mode 1.65 V, +/-0.8 V each
     -
   * - cmfb
     - input
     - about 0.85 V
     - gates of the folding sinks; higher lowers the output common mode
   * - vbcm
     - output
     - about 0.82 V
     - gate voltage of a sink replica at its nominal current, the refresh level of ``lpf_cmfb``
   * - ibias
     - input
     - 2 uA into the pin
     - reference current
   * - pd
     - input
     - 3.3 V logic
     - high pulls every bias gate to its off rail and ``cmfb`` to vss

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W/L (um), fingers
   * - M1a, M1b
     - PMOS input pair, body at the tail
     - 104.16/1, 12
   * - M0, M0c
     - PMOS tail and its cascode
     - 78.08/2, 8 and 63.35/1, 7
   * - M3a, M3b
     - NMOS folding sinks
     - 23.48/2, 4
   * - M5a, M5b
     - NMOS cascodes
     - 14.44/1, 2
   * - M7a, M7b, M9a, M9b
     - PMOS sources and cascodes
     - 39.04/2, 4 and 51.42/1, 6
   * - MB1, MB2, MB3
     - reference diode and bias sinks
     - 1.64/2, 2
   * - MP2, MP2c
     - cascoded PMOS reference for vbp
     - 5.56/2, 2 and 7.32/1
   * - MP3
     - PMOS diode for the cascode bias vbpc
     - 1.87/5
   * - MP4, MP4c, MN4
     - branch for the NMOS cascode bias vbnc
     - 5.56/2, 2, 7.32/1 and 0.89/10
   * - MP5, MP5c, MN5
     - branch for vbcm, MN5 the replica of the sinks
     - 5.56/2, 2, 7.32/1 and 3.20/4
   * - MI1, MI2, MS1 to MS6
     - power-down inverter and switches
     - minimum length

The input pair sits in its own n-well tied to the tail, which removes its body effect. At ss, -40 C and 3.135 V the tail cascode M0c keeps its VDS above its Vdsat up to an input common mode of 1.87 V, although its gm/gds has already fallen from 649 at 1.2 V to 73 at 1.80 V (``python3 -m gelric op --corner ss_cold_low --param vcmi=V`` on the schematic netlist at commit dfa33a8, V stepped by 10 mV). The filter holds the input common mode at 1.2 V and moves it by at most 0.16 V. The NMOS mirrors of the bias generator are not cascoded, because the folding sinks are set by the common-mode feedback and only vbcm depends on them. The PMOS reference is cascoded like the output branches, so the tail and the PMOS sources copy it within a few per cent.

Operating point
---------------

At tt, 27 C, in the ``ota_ac`` testbench at 0 V differential output (``python3 -m gelric op``, schematic netlist, commit dfa33a8):

.. list-table::
   :header-rows: 1

   * - device
     - ID (uA)
     - gm/ID (1/V)
     - gm/gds
     - VDS - Vdsat (V)
   * - M1a
     - 14.9
     - 14.7
     - 1110
     - 1.30
   * - M0
     - 29.7
     - 7.8
     - 291
     - 0.15
   * - M0c
     - 29.7
     - 9.8
     - 692
     - 0.90
   * - M3a
     - 29.7
     - 7.8
     - 94
     - 0.25
   * - M5a
     - 14.9
     - 11.8
     - 108
     - 1.02
   * - M7a
     - 14.9
     - 7.8
     - 371
     - 0.18
   * - M9a
     - 14.9
     - 11.8
     - 801
     - 1.13

The vdd current is 70.0 uA at tt with the 2 uA reference: 29.7 uA in the tail, 2 x 14.9 uA in the PMOS sources and 8.5 uA in the bias generator (the drain currents of M0, M7a, M7b and MP2 to MP5 that ``python3 -m gelric op`` prints, and 69.96 uA from the supply run of ``python3 -m gelric check baseline``, both at commit dfa33a8). gelric predicted 69.9 uA.

Layout
------

``make layout`` runs ``layout/lpf_ota.tcl`` in Magic and writes ``build/lpf_ota.gds``. The generator draws every device itself from the sizes file, so a change of size needs no edit of the script. ``python3 layout/sweep.py`` builds the cell at other sizes and runs DRC and LVS on each. At commit 95bc328 every set passed: every width halved, every width doubled, the cascodes of the fault at minimum length and 80 random sets of finger widths and lengths (``--random 20 --seed 7`` and ``--random 60 --seed 11``). With gelric's earlier sizes of 0.8 um cascodes, at commit c078f55, the design, the halved, doubled and fault sets and 10 random sets (``--random 10 --seed 7``) passed. With the sizes and generator of commit dfa33a8 the same 14 sets passed again. With the matched bias rows (commit 3c0774d) the design, halved, doubled and fault sets and 80 random sets passed (``--random 60 --seed 11`` and ``--random 20 --seed 7``). Two faults of the generator showed up on the way and were mended: the lone drains of the bias sinks fell under the metal1 area rule at the halved set's 0.41 um fingers, and three random sets ran the open cmfb lane into the vbp lane. The random sets keep one finger size within each matched group, because the generator requires it.

The cell is drawn about a vertical axis at x = 0, and every a device has its b device mirrored about it. The PMOS devices sit in one n-well with an n-tap ring tied to vdd, in two rows. The upper row holds the current sources on vbp. M7a, M7b and M0 share one diffusion in the order dummy, M7a, M7b, M0, M7b, M7a, dummy (two-finger units), so the two PMOS sources and the tail share one centroid at the axis. To their left MP4, MP2 and MP5 share a second diffusion as vdd-drain-vdd units in the order dummy, MP4, MP2, MP5, dummy, the reference MP2 in the middle. Under it the cascodes on vbpc are MP4c, MP2c and MP5c, each under its source, then M9a, M0c, MP3 and M9b, with the power-down PMOS devices between M9a and M0c. The input pair has its own n-well and n-tap ring tied to the tail. It is one row of two-finger units whose mirror image exchanges the a and b units, so that inp and inn route as mirror images. With an odd number of units a side (ten fingers) the ABBA order does that, and the two centroids sit 0.2 of a unit apart. The sizing gives twelve fingers a side, six units, for which ABBA is symmetric instead. A build with it at commit 98d309d loaded inp 1.03 fF more than inn and fa 0.82 fF more than fb (``python3 -m gelric nets`` on the extracted cell). For an even number of units a side the generator therefore picks a or b from each pair of mirrored places so that both centroids fall on the axis, which gives b a b a a a b b b a b a for six units. The NMOS devices sit in a p-tap ring tied to vss. Their upper row holds the power-down switches, M5a, MN4 and M5b. The lower row holds the folding sinks in the middle, the replica MN5 with a dummy at each end on the left, and MB2, MB1 and MB3 on the right, on one diffusion as vss-drain-vss units in the order dummy, MB2, MB1, MB3, dummy, the diode MB1 in the middle. MN5 and the bias sinks keep clear of the fold lanes and of the sink rails carried out to them, so that fa and fb see the same, and stand at the foot of the row under the cmfb strip. The sinks are interdigitated on one diffusion centred under the pair, in ABBA units of two fingers whose two centroids coincide. An outer p-tap ring tied to vss surrounds the cell, and its outline is centred on the axis.

Every matched row ends in a dummy finger at each end, on the same diffusion. Where the end column is a supply (the source row and the bias sources on vdd, the sinks and the bias sinks on vss, the pair on the tail), the dummy's gate, source and drain are on that supply. MN5 has one finger, so its dummy beside the drain is on vbcm. The cascodes M5a, M5b, M9a and M9b end on signal nets, so their dummies take the gate, source and drain of the end column's net (fa, fb, pa, outn, pb, outp). LVS drops a dummy whose terminals are all on one net, but not one whose gate is on a supply while its source and drain are on a signal net, which is why the cascode dummies are tied to their own node. Each dummy's gate bar faces the nearest ring, which needs 0.6 um more room there.

The rails of a matched pair run the whole row, so both nets carry the same metal. In the source row pa and pb lie between two tailc rails, and in the sinks fa and fb alternate, each with a vss rail beyond it, so the two nets of each pair see the same neighbours and the cmfb bar and the ibias track above are shielded from both. The lanes of pa and pb, and of fa and fb, run over the same heights, so that each crosses the other's rails as its mirror does. The cmfb and vbnc strips reach as far right of the axis as their lanes need on the left, and an open cmfb lane and an open vbnc drop beside M5b mirror the ones beside M5a.

Both inputs come down from the pair's gate bars on metal3 lanes at x = -0.6 um (inp) and +0.6 um (inn), either side of the tail lane, to pins in a 2.4 um channel between the pair's n-well and the NMOS ring. The lanes run the same length, and inn's runs on above its via to the height of inp's. The filter is to reach the pins from below on metal4, as the trial below shows.

At commit 3c0774d the cell is clean in the kit's DRC deck and matches its schematic in LVS (32 devices, 10 ports) in ``signoff run signoff/lpf.toml``, and its extracted netlist holds 314 fF of wiring capacitance (``lpf_ota.wiring_fF`` of that run). It is 88.6 um by 62.7 um, 5556 um2. At commit 823ce5a it was 67.7 um by 62.7 um, 4245 um2, with 306 fF at commit dfa33a8. Of the 1311 um2 added, the earlier generator with the new sizes (MN5 at 3.20/4 um beside the sinks, the mirrors in two fingers) took 847 um2, and the matched bias rows the other 464 um2. The PMOS bias row, 19.3 um wide beside the 43.1 um source row, sets the width, and centring the outline on the axis doubles its cost, which leaves the n-well right of the sources and the lower left corner empty. With gelric's earlier 0.8 um cascodes (commit c078f55) it was 3924 um2, with the sizes before gelric (commit 95bc328) 65.3 um by 63.7 um, 4157 um2, and the landed layout (commit ef1e635) was 57.7 um by 58.9 um, 3397 um2. Centring the outline on the axis adds about 350 um2, because the bias lanes and the power-down switches lie on the left. The dummies' room and the input channel add about 310 um2 (both at commit 95bc328).

Balance of the extracted pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring capacitance of each net to all others is the sum of the coupling capacitors of its pieces in the extracted netlist (``python3 -m gelric nets NETLIST NET ...``, on the sign-off runs of ``.ci/run`` at commits ef1e635 and 95bc328 and on ``signoff extract`` at commits dfa33a8 and 3c0774d).

.. list-table::
   :header-rows: 1

   * - pair
     - ef1e635 (fF)
     - 95bc328 (fF)
     - dfa33a8 (fF)
     - difference at dfa33a8 (fF)
     - 3c0774d (fF)
     - difference at 3c0774d (fF)
   * - inp, inn
     - 22.72, 22.69
     - 24.93, 24.91
     - 27.67, 27.64
     - +0.03
     - 27.67, 27.65
     - +0.02
   * - outp, outn
     - 8.88, 8.93
     - 10.00, 10.08
     - 8.53, 8.53
     - -0.01
     - 8.50, 8.54
     - -0.04
   * - fa, fb
     - 17.92, 17.90
     - 27.37, 27.24
     - 29.86, 29.71
     - +0.15
     - 30.00, 29.95
     - +0.05
   * - pa, pb
     - 9.27, 9.26
     - 14.11, 14.55
     - 16.94, 17.29
     - -0.34
     - 16.88, 16.91
     - -0.03

Of the pa and pb difference at commit 95bc328, np4 on the left and np2 on the right, which are neighbours in mirror positions, took 0.38 fF and 0.30 fF. Most of the rest was vbpc, whose diode MP3 and whose lane to MB3 lie on the b side. With the matched bias rows alone, fa and fb differed by +0.20 fF and pa and pb by -0.16 fF. Mirroring the cmfb and vbnc strips and the open lanes beside M5a and M5b, and running the pa and pb lanes, and the fa and fb lanes, over the same heights, brought them to +0.05 and -0.03 fF (design review C3). That balance is partly by coincidence: Magic couples wires of one layer up to 8 um apart, pa takes 0.19 fF from the np5 lane and pb 0.19 fF from the vbp lane, and outn's 0.26 fF to pdb about cancels outp's 0.20 fF to vbp. At other sizes these need not cancel, and the rest of fa's excess is the pdb lane beside M5a, which has no mirror. The power-down lanes pd and pdb lie on the left only.

Inputs with mirrored exits
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make -f layout/Makefile exits`` writes two trial views, ``build/lpf_ota_exits_m2.gds`` with metal2 exits from the pins along the input channel to the cell's left and right edges (31.9 um each), and ``build/lpf_ota_exits_m4.gds`` with metal4 exits from the pins straight down to 2 um below the cell (22.7 um each). Each view was copied over ``build/lpf_ota.gds`` in a copy of the project and extracted with ``signoff extract signoff/lpf.toml lpf_ota``, at commit 95bc328 and again at commit dfa33a8 with gelric's sizes.

.. list-table::
   :header-rows: 1

   * - exits
     - inp, inn at 95bc328 (fF)
     - inp - inn at 95bc328 (fF)
     - inp, inn at dfa33a8 (fF)
     - inp - inn at dfa33a8 (fF)
   * - none (the cell)
     - 24.93, 24.91
     - +0.02
     - 27.67, 27.64
     - +0.03
   * - metal2 along the channel
     - 27.72, 27.51
     - +0.21
     - 30.54, 30.33
     - +0.21
   * - metal4 straight down
     - 27.13, 27.10
     - +0.03
     - 29.87, 29.84
     - +0.03

The metal2 exits cross the bias, pd and pdb lanes that lie on the left side only, which leaves 0.21 fF, more than the 0.2 fF that the CMRR budget allows the switched top-plate nets in all. The metal4 exits pass over mirrored parts of the cell and keep 0.03 fF. The filter therefore brings its top-plate nets to these pins on metal4 from below. As a second figure at commit 95bc328, the metal2 exit's area and fringe capacitance to the substrate by the values of Magic's extraction rules (18.18 aF/um2 and 34.80 aF/um for each edge, 0.3 um by 31.9 um) is 2.39 fF, against the 2.78 fF (inp) and 2.60 fF (inn) that the extraction adds. The rest is the crossings with the metal3 lanes, of which the inp side has more.

N-well of the input pair
~~~~~~~~~~~~~~~~~~~~~~~~

The input pair's n-well is tied to the tail. At commit dfa33a8 it is 487.2 um2 with 103.6 um of edge (450.2 um2 and 94.4 um with the ten-finger pair of commit 95bc328), and the extracted netlist holds no capacitance between tail and vss, because Magic's extraction does not model well junctions. The kit's n-well diode (``ddnwpsub`` in ``diodes.lib``, 70.1 aF/um2 and 471 aF/um at 0 V) gives 83 fF at 0 V (76 fF before). A copy of the extracted netlist with 83 fF from a piece of tail to vss gave the same ``ota_ac`` figures at all five corners within 1e-5 (``python3 -m gelric run ota_ac --netlist COPY`` against the plain netlist, commit dfa33a8, as with 76 fF at commit 95bc328). The tail is a common-mode node, which a differential loop-gain bench cannot see, so no row of ``lpf_ota`` moves and no 'tool:' row is added. The filter's ``cmrr`` and ``settle`` benches can see it, and are to be run once with the same estimate when they exist, which ``signoff/pending`` lists under ``gelric:cell:lpf_cmfb`` and ``gelric:cell:lpf``.

Results
-------

``ota_ac`` (``benches/ota_ac.sp``) breaks the differential loop of the filter's p2 network (C1 + C3 = 14.145 pF feedback, C2 = 1.381 pF input, 0.5 pF load per output) at the OTA outputs with a Tian double-injection probe, at five DC differential outputs from -1.6 V to +1.6 V. A behavioural loop drives ``cmfb`` from ``vbcm`` with a gain of 2. DC is set by 1 Gohm resistors across C1 in series with sources that put the inputs at vcmi and the outputs at the wanted level. The plan's 1 Tohm left the operating point unsolved at sf_cold and ff_cold, and a run with 1e15 ohm at AC only gave the same figures to five digits. The run is voided when the DC differential output misses its level by more than 10 mV, or when either common mode stands more than 25 mV from its reference.

gain_db is the least of the five DC differential gains, read as the OTA's output over its input at 1 Hz. pm_deg is the least phase margin of the Tian loop gain, ugf_mhz its unity-gain frequency at 0 V, and gbw_mhz that frequency divided by the feedback factor there.

Extracted netlist (``rc``), ``signoff run signoff/lpf.toml`` at commit dfa33a8:

.. list-table::
   :header-rows: 1

   * - corner
     - gain_db
     - gain_mid_db
     - pm_deg
     - ugf_mhz
     - gbw_mhz
   * - tt
     - 77.16
     - 80.77
     - 85.14
     - 15.34
     - 17.15
   * - ss_hot
     - 75.95
     - 80.91
     - 85.37
     - 13.13
     - 14.66
   * - ff_cold
     - 77.50
     - 80.68
     - 84.72
     - 18.54
     - 20.75
   * - sf_cold
     - 77.72
     - 80.97
     - 84.68
     - 18.30
     - 20.48
   * - fs_hot
     - 76.16
     - 80.64
     - 85.42
     - 13.28
     - 14.83

``ota_gain`` (at least 66 dB), ``ota_pm`` (at least 55 deg) and the design target ``ota_gain_margin`` (at least 72 dB) are met at every corner, and ``ota_gain_low_supply`` and ``ota_gain_margin_low_supply`` give 75.81 dB (ss_hot) and 76.02 dB (fs_hot) at 3.135 V. gelric predicted 75.93 dB at ss_hot and 3.135 V and 77.20 dB at tt, 0.12 dB and 0.04 dB above the extracted figures. Its first predictions read every device from the 10 um tables, were about 0.3 dB high, and chose 0.8 um cascodes (commit 98d309d), which gave 73.77 dB at ss_hot and 3.135 V on the extracted cell. Reading the devices with fingers under 7 um from tables of their own size moved the choice to 1 um, which is also the plan's baseline.

With the bias mirrors in two fingers, MN5 at 3.20/4 um and the matched bias rows (``signoff run signoff/lpf.toml`` at commit 3c0774d) the least gain is 77.21, 75.98, 77.59, 77.80 and 76.21 dB at tt, ss_hot, ff_cold, sf_cold and fs_hot, 75.84 dB (ss_hot) and 76.06 dB (fs_hot) at 3.135 V, and the phase margin 84.68 to 85.41 deg. gelric predicts 77.26 dB at tt and 75.91 dB at ss_hot and 3.135 V.

The bench also voids a run whose Tian loop gain at 1 Hz is under 20 dB or has a real part that is not positive, which a dead OTA or exchanged outputs would give. Its picks of the least gain and the least margin are held by ``tests/test_ota_ac.py`` on a behavioural stand-in of the OTA, whose weak point lies first at -1.6 V and then at +1.6 V, and whose two-pole phase margin the test works out exactly.

The gain at 0 V output agrees with the slope of an open-loop DC transfer of the schematic netlist (``gelric.openloop``) within 0.01 dB at tt (80.771 dB from that transfer and 80.78 dB from ``python3 -m gelric run ota_ac`` at commit dfa33a8, and 79.768 dB and 79.763 dB with the sizes of commit 95bc328), which the test ``tests/test_gain.py`` holds to 0.5 dB.

Crossings
---------

``ota_ac`` was run once outside CI on the extracted netlist at the crossings of the operating ranges, with ``signoff sim signoff/lpf.toml ota_ac --corner CORNER --at temp=T --at vdd=V`` at commit dfa33a8, CORNER giving the process. These are the points of the plan, ss at -40 C and ff at 85 C and 3.135 V, together with ss at -40 C and 3.135 V, ss and fs at 85 C and 3.135 V, and both ends at 3.465 V. The capacitor corners do not reach this bench, whose capacitors are ideal, so ss with bcs and ff with wcs capacitors repeat ss at 85 C and ff at -40 C. Every crossing meets ``ota_gain``, ``ota_pm`` and ``ota_gain_margin``.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain_db
     - gain_mid_db
     - pm_deg
   * - ss, -40 C, 3.3 V
     - 77.58
     - 80.85
     - 84.78
   * - ss, -40 C, 3.135 V
     - 77.56
     - 80.84
     - 84.79
   * - ff, 85 C, 3.135 V
     - 76.26
     - 80.73
     - 85.35
   * - ss, 85 C, 3.135 V
     - 75.81
     - 80.90
     - 85.38
   * - fs, 85 C, 3.135 V
     - 76.02
     - 80.63
     - 85.42
   * - ff, -40 C, 3.465 V
     - 77.48
     - 80.69
     - 84.71
   * - ss, 85 C, 3.465 V
     - 75.92
     - 80.92
     - 85.37

The ss and fs crossings at 85 C and 3.135 V are not in the plan's list. They were added after the design review showed that an OTA with a low cascode bias passes the plan's crossings and fails there (design review C2). The case is kept as the rows ``ota_gain_low_supply`` and ``ota_gain_margin_low_supply`` of ``signoff/lpf.toml``, which every sign-off run measures at ss_hot and fs_hot with a 3.135 V supply on the extracted netlist.

``python3 -m gelric run ota_ac --corner NAME`` runs the same points on the schematic netlist, under the names of ``gelric.corners.CROSSINGS`` (ss_cold, ss_cold_low, ff_hot_low, ss_hot_low, fs_hot_low, ff_cold_high, ss_hot_high, ss_bcs and ff_wcs). At commit dfa33a8 they gave 75.83 dB (ss_hot_low) to 77.58 dB (ss_cold) of least gain and 85.57 deg (ff_cold_high, ff_wcs) to 86.22 deg of phase margin.

Fault
-----

``cascode_min_length`` (``tests/faults/cascode_min_length.patch``) sets M5a and M5b to 0.45 um and M9a and M9b to 0.40 um in the sizes file, and the fault's build writes the sizes into the schematic and rebuilds the netlist and the layout. The extracted OTA then keeps 71.92 dB (tt), 71.12 dB (ss_hot), 72.44 dB (ff_cold), 72.38 dB (sf_cold) and 71.12 dB (fs_hot) over the whole swing (fault run of ``signoff run signoff/lpf.toml`` at commit dfa33a8). gelric predicts 71.89, 71.11, 72.37, 72.31 and 71.13 dB for the same design, the ``[shortest_cascodes]`` rows of the sizes file. The specification's row ``ota_gain`` (66 dB) alone does not catch the fault. The design target ``ota_gain_margin``, 72 dB at every corner (6 dB over the specification for mismatch and the supply range), does at tt, ss_hot and fs_hot, and the fault names that row. At ff_cold and sf_cold the fault stays 0.44 dB and 0.38 dB above the target, so the catch rests on tt and the hot corners. The design was not changed for this.
