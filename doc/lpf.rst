lpf
===

The filter is a fully differential switched-capacitor lossy integrator around ``lpf_ota``, with the common-mode feedback ``lpf_cmfb``. Its schematic is built (``xschem/lpf.sch``); its layout is the next issue, so its rows are judged on the schematic and stay on the pending list for the layout.

The cell
--------

Each half holds C2 (a fixed part and four binary trim capacitors), C3 and C1, and 34 transistors; 13 small gates between the halves, 30 transistors, decode fb and the trim bits. Every switch is a transmission gate of one sg13_hv_nmos and one sg13_hv_pmos, and every capacitor is a vector of single cap_cmim units, one instance a unit with m = 1, so that the kit draws the mismatch of each unit. The cell holds 98 transistors, 212 capacitor units and the two cells ``x1`` (``lpf_ota``) and ``x2`` (``lpf_cmfb``).

.. list-table:: switches of the vinp half (the vinn half is its mirror, with vinn, and vrefn at fb high)
   :header-rows: 1

   * - devices
     - between
     - closed in
     - size group
   * - MSN, MSP
     - C2 bottom plate b2, vinp
     - p1d
     - signal
   * - MHN, MHP
     - b2, vrefp
     - fbh = p2d and fb
     - signal
   * - MLN, MLP
     - b2, vrefn
     - fbl = p2d and not fb
     - signal
   * - MTVN, MTVP
     - C2 top plate t2, vcmi
     - p1
     - top
   * - MTXN, MTXP
     - t2, the OTA input xp
     - p2
     - top
   * - MCVN, MCVP
     - C3's OTA-side plate a3, vcmi
     - p1
     - top
   * - MCXN, MCXP
     - a3, xp
     - p2
     - top
   * - MRN, MRP
     - C3's output-side plate o3, vcm
     - p1d
     - signal
   * - MON, MOP
     - o3, voutn
     - p2d
     - signal
   * - MBkN, MBkP (k = 0 to 3)
     - trim unit bottom plate btk, b2
     - trim bit k high
     - trim
   * - MZkN, MZkP
     - btk, vcm
     - trim bit k low
     - trim

C1 sits across the OTA, from xp to voutn, in both phases. The top plates of the trim units are on t2 at every code, so a unit that is off adds only a fixed capacitance, on vcm at its bottom plate. fbh and fbl are each a nand and an inverter (MHA1 to MHA4 and MHI1, MHI2; MLA1 to MLA4 and MLI1, MLI2) after the inverter MFI1, MFI2 that makes fbb; each trim bit passes two inverters (MKk1 to MKk4), which give trk and its complement. The references reach C2 on p2d, after the top plate has gone to the OTA input on p2, so that the sampling stays bottom-plate.

The sheet is placed and wired by ``xschem/draw_lpf.py``: the vinp half on the left, the vinn half mirrored on the right, ``lpf_ota`` and ``lpf_cmfb`` on the axis above the gates. Every net inside a half is a wire; the supplies, phases, references, gate outputs and the nets between the halves and the OTA are joined by labels. ``python3 -m gelric write`` puts in the sizes of ``design/lpf.sizes.toml`` and ``design/lpf.caps.toml``; the test ``tests/test_schematic_lpf.py`` holds the xschem netlist to the topology of ``gelric/topology.py`` device by device and unit by unit, holds each half's nets to wires and the halves to mirror images, and holds the committed sheet to what the script and the writer make. The netlist keeps only ``.subckt lpf``; the cells it holds are netlisted on their own.

Capacitors and trim
-------------------

``python3 -m gelric caps`` writes ``design/lpf.caps.toml``. From the cap_cmim tables at tt (before extraction): Cu (4 x 4 um) 24.64 fF, Ct (2 x 2 um) 6.32 fF, the large unit of C1 (20 x 20 um) 603.2 fF.

.. list-table:: one half
   :header-rows: 1

   * - capacitor
     - units
     - at tt
   * - C2, fixed
     - 54 Cu
     - 1330.6 fF
   * - trim
     - 1, 2, 4, 8 Ct
     - 6.32 fF a code step, 0.458 % of G
   * - C3
     - 14 Cu
     - 344.96 fF
   * - C1
     - 23 large units
     - 13.87 pF, C1/C3 = 40.22

The fixed count is the one whose code for G = 4 at tt (with the OTA's predicted gain of 80.83 dB) lies nearest the middle of the codes: 7.90. The codes span G = 3.855 (code 0) to 4.130 (code 15) at every corner.

.. list-table:: predicted at code 8, the code nearest G = 4 at every corner, from charge balance with the OTA's predicted DC gain (design/lpf.caps.toml)
   :header-rows: 1

   * - corner
     - OTA gain (dB)
     - G
     - error (%)
     - alpha
   * - tt
     - 80.83
     - 4.00184
     - +0.046
     - 40.203
   * - ss_hot
     - 80.98
     - 4.00155
     - +0.039
     - 40.279
   * - ff_cold
     - 80.73
     - 4.00222
     - +0.056
     - 40.111
   * - sf_cold
     - 81.03
     - 4.00189
     - +0.047
     - 40.203
   * - fs_hot
     - 80.72
     - 4.00182
     - +0.046
     - 40.203

The prediction sees only the capacitor table's values and the OTA's finite gain; mismatch, charge injection and the capacitor corners' ratio errors are what the trim bench (a later issue) will find. The test ``test_prediction_meets_charge_balance_period_by_period`` steps the two halves' charge balance period by period at codes 3 and 12 and meets the formula within 0.05 %.

Switch sizes
------------

``python3 -m gelric size`` writes ``design/lpf.sizes.toml`` from the groups of [filter.switch] in ``design/lpf.toml``:

.. list-table::
   :header-rows: 1

   * - group
     - nmos w / l (um)
     - pmos w / l (um)
   * - signal (inputs, references, C3 to vcm and to the output)
     - 2 / 0.45
     - 4 / 0.4
   * - top (top plates and C3 at vcmi and at the OTA input)
     - 2 / 0.45
     - 2 / 0.4
   * - trim
     - 0.5 / 0.45
     - 1 / 0.4
   * - gate (decoders)
     - 0.5 / 0.45
     - 1 / 0.4

From an ngspice operating point of the signal gate at every level it sees (0.85 to 2.45 V), the gate charges C2 at code 15 with a time constant of at most 3.95 ns (ss_hot, 2.25 V, C2 = 1564 fF), against the 10 ns of ``switch_tau_ns``; over the inputs and references alone (1.25 to 2.05 V) at most 3.51 ns (ss_hot). The command fails when a corner passes the limit.

Results on the schematic
------------------------

Runs of 2026-12-22 on the schematic netlists of this commit (``python3 -m gelric run BENCH``, five corners, reltol = 1e-4, one ngspice thread a run).

.. list-table:: supply: mean vdd current over periods 1 to 10, mid-scale input (vinp = vinn = vcm, fb alternating, vrefp - vrefn = 0.2 V), plus the 2 uA of ibias from its own source
   :header-rows: 1

   * - corner
     - vdd (uA)
     - idd (uA), the row's figure (at most 80)
   * - tt
     - 68.11
     - 70.11
   * - ss_hot
     - 67.58
     - 69.58
   * - ff_cold
     - 68.83
     - 70.83
   * - sf_cold
     - 68.26
     - 70.26
   * - fs_hot
     - 67.99
     - 69.99

``signoff sim signoff/lpf.toml supply --corner tt --schematic`` read the same 70.105 uA at tt.

The ``fbgain`` bench steps Vi1 by 0.2 V, then vrefp - vrefn by 0.2 V at fb high and at fb low, each from the same start as a baseline run, and reads -(delta vod)/(delta Vi) with Vi2 = +0.2 V at fb high and -0.2 V at fb low at the end of each of the two p2 after the step. A sound filter gives three equal gains; the project's row ``fbgain`` (at most 0.5 %) takes the largest difference of a Vi2 gain from the Vi1 gain.

.. list-table:: fbgain, the gains after the second p2
   :header-rows: 1

   * - corner
     - from Vi1
     - from Vi2, fb high
     - from Vi2, fb low
     - largest difference (%)
   * - tt
     - 0.1919
     - 0.1919
     - 0.1919
     - 0.0065
   * - ss_hot
     - 0.1915
     - 0.1915
     - 0.1915
     - 0.0035
   * - ff_cold
     - 0.1923
     - 0.1923
     - 0.1923
     - 0.0086
   * - sf_cold
     - 0.1919
     - 0.1919
     - 0.1919
     - 0.0077
   * - fs_hot
     - 0.1919
     - 0.1919
     - 0.1919
     - 0.0066

By hand, with the caps file's values at tt and code 8, C2 hands its charge to C1 + C3 = 14218.6 fF and C1 keeps 0.97574 of it a period: 1381.1/14218.6 x (1 + 0.97574) = 0.19191 after two periods, as simulated. The planted fault ``fb_sense_crossed`` (the nands of fbh and fbl take each other's fb) read -0.1919 from Vi2 at both levels, 200 %, in a run on a patched copy.

``powerdown`` (a stretch row, at most 50 nA): with pd high and every phase stopped, the vdd current is 0.030 nA (tt), 0.115 (ss_hot), 0.080 (ff_cold), 0.026 (sf_cold) and 0.199 nA (fs_hot); ibias is fed from its own source and sinks its 2 uA to vss.

First look at a step
~~~~~~~~~~~~~~~~~~~~

The ``step`` bench holds code 8, fb high and equal references, steps vinp - vinn by 0.1 V at period 30 and runs 90 periods; ``gelric.step`` fits d[k+1] = r d[k] + c to the outputs at the end of p2 after the step. At tt (``python3 -m gelric run step --corner tt``): G = +4.0023 and alpha = 40.211, against 4.0018 and 40.203 predicted; the output common mode at period 89 is 1.6473 V. On the ideal stand-in of ``tests/cases/lpf_ideal.spice``, over 30 periods, the same fit read G = 4.00166 and alpha = 39.9882 against 4.00166 and 39.9881 from charge balance (``tests/test_step.py``, which holds them within 0.1 % and 0.2 %). This is a rough reading; identification proper, with its held-pole fit, is a later issue.

Run time of one 90-period transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step bench on one core (``taskset -c 7``) at tt took 74.8 s with ``tran 1n 90u 0 5n``. With a coarser print step and most step it took 66.4 s (10 ns, 50 ns) and 54.7 s (20 ns, 200 ns) and read the same G and alpha within 0.003 %. The cmrr budget allows 15 s for a 90-period sample (design review R4), so 200 samples would take 91 to 125 minutes on two cores against the 25 minutes budgeted: a miss, listed in ``signoff/pending`` for the cmrr bench's issue.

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
     - one supply, one ground
   * - vinp, vinn
     - input
     - common mode 1.65 V
     - Vi1, the signal
   * - vrefp, vrefn
     - input
     - 1.65 V +/- Vref/2
     - Vi2 levels, the DAC of the digital modulator
   * - fb
     - input
     - 3.3 V logic, stable through p2
     - feedback bit; high puts vrefp on the C2 of the vinp half and vrefn on the C2 of the vinn half
   * - voutp, voutn
     - output
     - common mode 1.65 V
     - to the passive modulator
   * - vcm
     - input
     - 1.65 V
     - output common-mode reference
   * - vcmi
     - input
     - 1.2 V
     - OTA input common-mode reference (top plates in p1)
   * - ibias
     - input
     - 2 uA into the pin
     - reference current
   * - pd
     - input
     - 3.3 V logic
     - power-down, high is off
   * - trim3..trim0
     - input
     - 3.3 V logic
     - C2 trim code, static
   * - p1, p1b, p1d, p1db, p2, p2b, p2d, p2db
     - input
     - 3.3 V, 1 MHz
     - non-overlapping phases, delayed phases and their complements; ``lpf_cmfb`` takes p1, p1b, p1d, p1db, p2d and p2db, so that its gates to the outputs and to ``cmfb`` open after the virtual-ground switches (design review C1)

Sign of the gain
----------------

The DC gain is G = -(voutp - voutn)/(vinp - vinn). The trim bench, gelric's prediction and the coefficients all use this sign. The filter is wired so that G = +4: the C2 of the vinp half drives the OTA input ``inp``, whose feedback capacitors C1 and C3 come from ``outn``. The filter then follows the loop paper's F(z) = -G z^-1/(1 + alpha(1 - z^-1)), and the digital model F'(z) = -b z^-1/(1 - a z^-1) with b = G/(1 + alpha) and a = alpha/(1 + alpha) has the filter's sign and DC gain.

The output responds to Vi1 - Vi2. With fb high, a positive vrefp - vrefn moves the output as a negative Vi1 of the same size would. The fb bit held through p2 reaches the output at the end of that same p2, one phase earlier than the z^-1 of F'(z) would suggest, and the loop model indexes fb accordingly.

An ideal-element model of the filter (ideal switches and capacitors in the plan's ratios, a voltage-controlled source of gain 1e4 with the OTA's polarity) gives G = +3.998 and a pole of 0.97560 with this wiring, and G = -3.998 with the other. The design review records the case (S1, S2, C1).

Benches still to come
---------------------

The crossings run ``dctf`` and one ``cmrr`` sample against their binding limits.

Routing to the OTA
------------------

``lpf_ota`` is placed on the filter's axis, with its own axis at its x = 0 and its outline centred on it. Its inputs are metal3 pins at x = -0.6 um (inp, the vinp half) and +0.6 um (inn) in a channel under the input pair, and its outputs are mirrored metal3 pins outn (left) and outp (right). The top-plate nets reach inp and inn on metal4 from below the OTA. In a trial on the extracted OTA, metal4 exits straight down left inp 0.03 fF above inn, while metal2 exits along the channel to the cell's sides left 0.21 fF, because they cross bias lanes that only the left side has (``doc/lpf_ota.rst``, commit 95bc328).
