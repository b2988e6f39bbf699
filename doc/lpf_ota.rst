lpf_ota
=======

``lpf_ota`` is the fully differential folded-cascode OTA of the filter. A PMOS input pair with a cascoded PMOS tail folds into NMOS sinks, whose gates are the common-mode feedback input ``cmfb``, and the output branches are NMOS and PMOS cascodes. A wide-swing cascode bias generator fed by ``ibias`` sets every bias voltage, and ``pd`` turns the cell off. Every device is an sg13_hv_nmos or sg13_hv_pmos.

The sizes are in ``design/lpf_ota.sizes.toml``. ``python3 -m gelric write`` writes ``xschem/lpf_ota.sch`` and ``.sym`` from them, and ``layout/lpf_ota.tcl`` reads the same file to draw the layout in Magic. The sizes come from a short gm/ID sweep at tt, 27 C, starting from the plan's baseline budget. The sizing tool will regenerate the file.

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
     - ``outp`` follows ``inp``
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
     - 96/1, 10
   * - M0, M0c
     - PMOS tail and its cascode
     - 72/2, 8 and 60/1, 6
   * - M3a, M3b
     - NMOS folding sinks
     - 22/2, 4
   * - M5a, M5b
     - NMOS cascodes
     - 15/1, 2
   * - M7a, M7b, M9a, M9b
     - PMOS sources and cascodes
     - 36/2, 4 and 50/1, 5
   * - MB1, MB2, MB3
     - reference diode and bias sinks
     - 1.6/2
   * - MP2, MP2c
     - cascoded PMOS reference for vbp
     - 5/2 and 7/1
   * - MP3
     - PMOS diode for the cascode bias vbpc
     - 1.5/4
   * - MP4, MP4c, MN4
     - branch for the NMOS cascode bias vbnc
     - 5/2, 7/1 and 0.6/6
   * - MP5, MP5c, MN5
     - branch for vbcm
     - 5/2, 7/1 and 1.6/2
   * - MI1, MI2, MS1 to MS6
     - power-down inverter and switches
     - minimum length

The input pair sits in its own n-well tied to the tail, which removes its body effect and keeps the tail cascode in saturation up to an input common mode of about 1.85 V at ss, -40 C and 3.135 V (schematic netlist, the operating point of the ota_ac testbench with vcmi swept). The NMOS mirrors of the bias generator are not cascoded, because the folding sinks are set by the common-mode feedback and only vbcm depends on them. The PMOS reference is cascoded like the output branches, so the tail and the PMOS sources copy it within a few per cent.

Operating point
---------------

At tt, 27 C, in the ``ota_ac`` testbench at 0 V differential output (``python3 -m gelric op``, schematic netlist):

.. list-table::
   :header-rows: 1

   * - device
     - ID (uA)
     - gm/ID (1/V)
     - gm/gds
     - VDS - Vdsat (V)
   * - M1a
     - 15.2
     - 14.3
     - 1110
     - 1.35
   * - M0
     - 30.4
     - 7.5
     - 228
     - 0.13
   * - M0c
     - 30.4
     - 9.5
     - 684
     - 0.89
   * - M3a
     - 30.4
     - 7.5
     - 81
     - 0.21
   * - M5a
     - 15.2
     - 11.8
     - 110
     - 1.06
   * - M7a
     - 15.2
     - 7.5
     - 313
     - 0.17
   * - M9a
     - 15.2
     - 11.5
     - 802
     - 1.13

The vdd current is 69.3 uA at tt (68.8 uA to 70.0 uA over the five corners) without the 2 uA reference: 30.4 uA in the tail, 2 x 15.2 uA in the PMOS sources and 8.5 uA in the bias generator.

Layout
------

``make layout`` runs ``layout/lpf_ota.tcl`` in Magic and writes ``build/lpf_ota.gds``. The generator draws every device itself from the sizes file, so a change of size needs no edit of the script. It was run, and passed DRC, LVS and extraction, with every width halved, every width doubled, the cascodes of the fault at minimum length and 81 random sets of widths and lengths.

The PMOS devices sit in one n-well with an n-tap ring tied to vdd, in two rows: the current sources (MP5, MP4, M7a, M0, M7b, MP2) on vbp, and under them the cascodes (MP5c, MP4c, M9a, M0c, M9b, MP2c) on vbpc, with MP3 and the power-down PMOS devices between them. The input pair has its own n-well and n-tap ring tied to the tail. It is one row of two-finger units in ABBA order with a dummy finger at each end, whose gate, source, drain and body are on the tail so that LVS drops them. With ten fingers a side each half has five units, so the two centroids sit 0.28 um apart. Twelve fingers a side would put the centroids together, but in a trial build the layout then loaded inp 1.0 fF more than inn and fa 1.1 fF more than fb. The OTA inputs are part of the switched top-plate nets, whose imbalance the CMRR budget holds to 0.2 fF, so ten fingers are kept. The NMOS devices (M5a, MN4, M5b over M3a, M3b, with the bias and power-down devices beside them) sit in a p-tap ring tied to vss, and an outer p-tap ring tied to vss surrounds the cell. The a and b devices are mirrored about the centre line. Every port is labelled on metal in the top cell.

The bias, cmfb and pd lanes run on the left side only, so outn has neighbours that outp does not. The extracted wiring capacitances of the pairs still agree within 1 %: outp and outn 8.88 fF and 8.93 fF, fa and fb 17.92 fF and 17.90 fF, inp and inn 22.72 fF and 22.69 fF.

In the sign-off run of ``.ci/run`` on a fresh clone at commit c5da3fa the cell is clean in the kit's DRC deck, matches its schematic in LVS (32 devices, 10 ports), and extracts with 253 fF of wiring capacitance. Its area is 3397 um2.

Results
-------

``ota_ac`` (``benches/ota_ac.sp``) breaks the differential loop of the filter's p2 network (C1 + C3 = 14.145 pF feedback, C2 = 1.381 pF input, 0.5 pF load per output) at the OTA outputs with a Tian double-injection probe, at five DC differential outputs from -1.6 V to +1.6 V. A behavioural loop drives ``cmfb`` from ``vbcm`` with a gain of 2. DC is set by 1 Gohm resistors across C1 in series with sources that put the inputs at vcmi and the outputs at the wanted level. The plan's 1 Tohm left the operating point unsolved at sf_cold and ff_cold, and a run with 1e15 ohm at AC only gave the same figures to five digits. The run is voided when the DC differential output misses its level by more than 10 mV, or when either common mode stands more than 25 mV from its reference.

gain_db is the least of the five DC differential gains, read as the OTA's output over its input at 1 Hz. pm_deg is the least phase margin of the Tian loop gain, ugf_mhz its unity-gain frequency at 0 V, and gbw_mhz that frequency divided by the feedback factor there.

Extracted netlist (``rc``), sign-off run of ``.ci/run`` on a fresh clone at commit c5da3fa:

.. list-table::
   :header-rows: 1

   * - corner
     - gain_db
     - gain_mid_db
     - pm_deg
     - ugf_mhz
     - gbw_mhz
   * - tt
     - 76.36
     - 79.76
     - 86.27
     - 15.34
     - 17.13
   * - ss_hot
     - 75.72
     - 79.87
     - 86.48
     - 13.15
     - 14.67
   * - ff_cold
     - 76.55
     - 79.72
     - 85.91
     - 18.50
     - 20.68
   * - sf_cold
     - 76.78
     - 79.99
     - 85.91
     - 18.26
     - 20.41
   * - fs_hot
     - 75.71
     - 79.61
     - 86.48
     - 13.30
     - 14.84

``ota_gain`` (at least 66 dB) and ``ota_pm`` (at least 55 deg) are met at every corner.

The gain at 0 V output agrees with the slope of an open-loop DC transfer of the schematic netlist (``gelric.openloop``) within 0.01 dB at tt, which the test ``tests/test_gain.py`` holds to 0.5 dB.

Crossings
---------

``ota_ac`` was run once outside CI on the extracted netlist at the crossings of the operating ranges, with ``signoff sim signoff/lpf.toml ota_ac --corner CORNER --at ...``. The capacitor corners do not reach this bench, whose capacitors are ideal, so ss with bcs and ff with wcs capacitors repeat ss_hot and ff_cold. Every crossing meets ``ota_gain`` and ``ota_pm``.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain_db
     - gain_mid_db
     - pm_deg
   * - ss, -40 C, 3.3 V
     - 76.63
     - 79.86
     - 86.00
   * - ff, 85 C, 3.135 V
     - 75.74
     - 79.70
     - 86.43
   * - ss, 85 C, 3.135 V
     - 75.54
     - 79.85
     - 86.48
   * - fs, 85 C, 3.135 V
     - 75.54
     - 79.59
     - 86.49
   * - ff, -40 C, 3.465 V
     - 76.54
     - 79.73
     - 85.90
   * - ss, 85 C, 3.465 V
     - 75.72
     - 79.88
     - 86.47

The ss and fs crossings at 85 C and 3.135 V are not in the plan's list. They were added after the design review showed that an OTA with a low cascode bias passes the plan's crossings and fails there (design review C2). The case is kept as the row ``ota_gain_low_supply`` of ``signoff/lpf.toml``, which every sign-off run measures at ss_hot and fs_hot with a 3.135 V supply on the extracted netlist. ``python3 -m gelric run ota_ac --corner NAME`` runs the same crossings on the schematic netlist.

Fault
-----

``cascode_min_length`` (``tests/faults/cascode_min_length.patch``) sets M5a and M5b to 0.45 um and M9a and M9b to 0.40 um in the sizes file, and the fault's build regenerates the schematic, the netlist and the layout. The extracted OTA then keeps 71.29 dB (tt), 70.70 dB (ss_hot), 71.77 dB (ff_cold), 71.61 dB (sf_cold) and 70.82 dB (fs_hot) over the whole swing, above the 66 dB of ``ota_gain``, so the fault is not caught. The design keeps its margin, and the fault stays listed in ``signoff/pending`` as a miss.
