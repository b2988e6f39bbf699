Design review
=============

A first review of the plan came before the first cell was built, and a second list of cases came from reading the plan and the specification. Each finding is kept here with its failing case, the fix that was taken and the test or run that covers it. Where the covering part is not built yet the row says so, and the part is listed in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Both cascodes at minimum length leave about 70 dB at the nominal output, above the 66 dB of ``ota_gain``, so the fault ``cascode_min_length`` is not caught.
     - high
     - ``ota_gain`` is the least gain over -1.6 V to +1.6 V differential output. The design is not weakened.
     - The ``cascode_min_length`` fault entry. On the extracted netlist the patched OTA keeps 70.7 dB (ss_hot) to 71.8 dB (ff_cold) over the swing, so ``ota_gain`` alone does not catch it. Since F1 the fault names the design-target row ``ota_gain_margin`` (72 dB), which catches it at every corner. The gelric prediction of the patched gain comes with the sizing tool (not built yet).
   * - R2
     - A one-pole fit of the common-mode step misreads a 64.5 dB sample as 60.2 dB.
     - high
     - The common-mode gain is fitted over periods 40 to 60 with the pole held at the sample's differential pole.
     - Identification tests against ideal-element filters of known CMRR. Not built yet.
   * - R3
     - A settling measure against the output's own end value passes a dead output, so ``cmfb_sense_crossed`` is missed.
     - high
     - ``settle`` reports the whole phase (490 ns) when the step ends more than 1 % from 1.6 V, and prints ``step_v`` and ``vocm_v``.
     - ``gelric.settle`` and its tests (flat, railed, 1.1 % short and 0.9 % short records, both sides of the 160 uV band). The ``cmfb_sense_crossed`` fault fails ``settling`` at every corner in ``signoff run`` at commit 5877c1f: the step ends at 0.19 to 0.68 V with the output common mode at 0.10 to 0.21 V, so ``settle_ns`` reads 490. The bench steps six periods in, because with the step in the first periods a crossed loop had not yet moved the outputs and the step still settled (255 ns).
   * - R4
     - The first budgets need 47 minutes of simulation on two cores before extraction and faults.
     - high
     - Budgets in core-seconds for two cores, shorter ``cmrr`` and ``dctf`` runs, and a measured cost per ``cmrr`` sample before the bench is fixed.
     - ``.ci/run`` prints the time of each stage. One 90-period transient of the ``lpf`` schematic on one core at tt took 74.8 s, and 54.7 s with a 200 ns most step (``doc/lpf.rst``, runs of 2026-12-22), against 15 s a sample: the budget is missed, listed as ``gelric:cmrr-time`` in ``signoff/pending``.
   * - R5
     - The CMRR budget left out the imbalance of the switched top-plate nets and the OTA's own CMRR.
     - medium
     - 4 x 4 um units, a three-term budget and a check of the extracted net balance (0.2 fF).
     - The net balance check with its tests. Not built yet.
   * - R6
     - Identification at default tolerances reads G 0.17 % low.
     - medium
     - ``reltol = 1e-4`` in ``signoff/lpf.toml`` and in every gelric run.
     - ``[spice] options`` in ``signoff/lpf.toml`` and ``gelric.spice.OPTIONS``. The reference-run test of the fit is not built yet.
   * - R7
     - An absolute trim error hides a sign error of the prediction.
     - medium
     - ``trim`` also prints the signed ``trim.gain``.
     - Prediction check tests. Not built yet.
   * - R8
     - A network of capacitors and switches cannot invert, so the common-mode feedback cannot be crossed as first described.
     - medium
     - The fault exchanges vcm and vbcm on the refresh capacitors. ``lpf_ota`` brings out ``vbcm`` for this.
     - The ``cmfb_sense_crossed`` fault, a patch of the schematic and of the two lines of ``layout/lpf_cmfb.tcl`` that name the refresh levels. The patched cell settles its output common mode at 0.10 to 0.21 V, near 2 vbcm - vcm (about 0 V) with the folding devices in triode, and the project's ``startup`` row would also catch it (the common mode ends 1.56 V below vcm after 30 periods at tt on the schematic netlists, so the row reads the whole run).
   * - R9
     - LVS merges parallel capacitors within 1 %, so a missing unit passes once C2 holds more than 100 units.
     - low
     - C2 holds 54 units, and the layout check compares unit counts per half.
     - ``c2_unit_deleted`` and ``c2_unit_deleted_array``. Not built yet.
   * - R10
     - Capacitor values, the code-8 claim and the slew time were wrong.
     - low
     - Values from gelric's capacitor table, the fixed count chosen for a mid-range code, a 28 uA tail with 14 uA cascode branches.
     - The capacitor table test and the ``settling`` row. Not built yet.

Second review of the plan
-------------------------

Three cases were raised from the plan and the specification without simulation. Each was worked with a short run. An ideal-element model of the filter (ideal switches, ideal capacitors in the plan's ratios, a voltage-controlled source of gain 1e4 with the OTA's polarity, the plan's phase table at 1 MHz) served for the first two, since ``lpf`` is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case
     - finding and rule
     - status
   * - S1
     - The digital model has the opposite sign to the filter while every row passes, because G is taken as (y_inf - y_0)/step without a sign convention.
     - Held. G is defined as -(voutp - voutn)/(vinp - vinn) at DC in the trim bench, the prediction and the coefficients. The ideal model gives -(Vo/Vi1) = +3.998, a pole of 0.97560 (alpha 39.98), and agreement of F(z) with F'(z) = -b z^-1/(1 - a z^-1), b = G/(1 + alpha), a = alpha/(1 + alpha), only when the C2 of the vinp half drives the OTA input whose feedback comes from outn (that is, inp). The other wiring gives G = -4 and a trim error near 200 %.
     - Not built. The rule is part of the ``lpf`` description in ``doc/lpf_ota.rst`` and the case is listed in ``signoff/pending``. A test comparing the step response of F' with the simulated filter, sign included, comes with identification.
   * - S2
     - No bench toggles fb with unequal references, so an inverted or dead DAC path passes every row.
     - Held. fb high puts vrefp on the C2 of the vinp half and vrefn on the other half. In the ideal model a 0.1 V reference difference with fb high gives the same output as Vi1 = 0.1 V with the opposite sign, and fb low doubles it when Vi1 = Vi2. The same model shows that the fb bit held through p2 reaches the output at the end of that same p2, so the loop model must index fb accordingly.
     - The ``fbgain`` bench and the project's ``fbgain`` row (at most 0.5 %): 0.0035 to 0.0086 % at the five corners on the schematic. The fault ``fb_sense_crossed`` (the decoders of fbh and fbl take each other's fb) reads 200 % and fails the row in ``signoff run``. ``tests/test_fbgain.py`` holds the measurement, and runs the bench on an ideal stand-in against charge balance and on a crossed stand-in. The row stays pending for the layout.
   * - S3
     - The crossings would run only the shortest benches (powerdown for ``lpf``, noise for ``lpf_ota``), which test neither gain nor settling.
     - Held. The crossings run ``ota_ac`` and ``settle`` for ``lpf_ota`` and ``lpf_cmfb``, and ``dctf`` and one ``cmrr`` sample for ``lpf``, each against its binding limit. The review of the bench found the plan's crossing list too short for the output swing (see C2 below), so ``ota_ac`` also runs at ss and fs at 85 C and 3.135 V.
     - ``ota_ac`` at seven crossings on the extracted netlist, recorded in ``doc/lpf_ota.rst`` with the run that made them. ``settle``, ``dctf`` and ``cmrr`` at the crossings are listed in ``signoff/pending``.

Review of the first cell's changes
----------------------------------

The loop-gain testbench and the details that the plan leaves open in ``lpf_ota`` were given to a reviewer who had no part in them, who worked cases with short ngspice runs at the worst corners. Only faults shown by a failing case are listed, and the cases not worked are named after the table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - The first wording of the sign rule placed the C2 of the vinp half on the OTA input fed back from outp, which gives G = -4 in the ideal model.
     - The rule now names the input fed back from outn (S1).
     - The F' step-response test, not built yet.
   * - C2
     - An OTA whose PMOS cascode bias sits low (MP3 at L = 12 um) passes every corner and every crossing of the plan but fails ``ota_gain`` at ss and at fs, 85 C and 3.135 V (65.78 dB and 65.83 dB), with M9b 0.39 V out of saturation at +1.6 V.
     - The crossings of ``ota_ac`` include ss and fs at 85 C and 3.135 V. MP3 was widened from 1.0 um to 1.5 um, which moves the cascode bias up and raises the least gain at ss, 85 C and 3.135 V from 74.68 dB to 75.56 dB on the schematic netlist.
     - The row ``ota_gain_low_supply`` of ``signoff/lpf.toml`` (ss_hot and fs_hot at 3.135 V), ``gelric.corners.CROSSINGS`` and the crossing runs in ``doc/lpf_ota.rst``.
   * - C3
     - With a common-mode loop gain of 20 at sf_cold the operating point is stuck with the inputs at 1.656 V. At the 0 V level the differential output is still 0 V, so a check on the differential output alone passes it, and gain_mid_db, ugf_mhz and gbw_mhz come from the stuck point.
     - ``ota_ac`` also voids the run when the input or output common mode stands more than 25 mV from vcmi or vcm at any level.
     - ``tests/test_gain.py``, which plants the loop gain of 20 at sf_cold and expects the run to be voided.
   * - C4
     - With pd high the vdd current of the OTA is 0.29 nA (ff, 85 C), but the 2 uA reference fed from vdd is sunk by the power-down switch, so a bench that feeds ibias from vdd reads 2.0003 uA against the 50 nA stretch row.
     - The ``powerdown`` bench will feed ibias from a source of its own and count only the vdd current.
     - The ``powerdown`` bench feeds ibias from its own source and reads only the vdd current: 0.026 to 0.199 nA at the five corners on the schematic of ``lpf`` (``doc/lpf.rst``).

Checked and holding: 1 Gohm in the DC path instead of 1 Tohm leaves gain_db, pm_deg, ugf and gbw unchanged to five digits (a run with 1e15 ohm at AC only); the gain read at 1 Hz agrees with the open-loop DC slope within 0.01 dB at 0 V and 0.09 dB at +/-1.6 V; the common-mode error of the bench's loop gain of 2 is at most 7.6 mV and moves gain_db by at most 0.07 dB; the OTA returns to its operating point within 0.8 us after pd falls; the tail cascode keeps its VDS above its Vdsat up to an input common mode of 1.87 V at ss, -40 C and 3.135 V (``gelric op --param vcmi``, commit 95bc328; the review's first figure, 1.79 V, named no run). Not checked: 3.465 V, offset and mismatch, noise, and every bench of ``lpf_cmfb`` and ``lpf``.

Review of the landed lpf_ota
----------------------------

After ``lpf_ota`` landed, its figures were measured again with decks of the reviewer's own, its layout was read, and eleven small bugs were planted one at a time in copies of the project. Nine of them passed ``make test``. Each finding below gives the failing case, the fix taken and what covers it now. The figures of the fixes name the run that made them in ``doc/lpf_ota.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - failing case
     - fix
     - covered by
   * - T1
     - ``vecmin`` changed to ``vecmax`` for the gain or the phase margin in ``benches/ota_ac.sp``, or ``180 + ph_unity`` changed to ``180 - ph_unity``, and every test passed.
     - A behavioural stand-in of the OTA whose gain and margin depend on the output level, and a bench that voids a run whose loop gain at 1 Hz is under 20 dB or has a real part that is not positive.
     - ``tests/test_ota_ac.py``: the weak gain and the weak margin each at -1.6 V and at +1.6 V, a two-pole margin worked out exactly (within 1 deg), exchanged outputs and inputs, a loop gain near 1, and cases just inside and past both guards.
   * - T2
     - The exit code ignored, or "simulation(s) aborted", "Timestep too small" or "no such command" dropped from the error pattern of ``gelric/spice.py``, and every test passed. ``values()`` read "abc" then "80.0" as 80.0.
     - A name that once failed to parse stays unparsed in either order.
     - ``tests/test_spice.py``: an operating point with no solution, a missing include, a stand-in ngspice that exits 1, a run past its limit, and a stand-in that prints each error line alone and exits 0.
   * - T3
     - ``nan``, ``inf`` and ``true`` were taken as sizes, and an unknown device name was accepted. Changing ``<= 0`` to ``< 0`` or removing the whole-number check on ng passed every test.
     - ``gelric/sizes.py`` refuses non-finite, boolean and unknown entries and keys other than w, l and ng.
     - ``tests/test_sizes.py`` with the rows of ``tests/cases/sizes_entries.toml``: w = 0, l = -1, ng = 0, ng = 2.5, nan, inf, true and an unknown device fail, and values just inside pass.
   * - T4
     - The garbled records never reached the finite check or the through-zero check of ``slope_at_zero``, because a later check raised too.
     - Each check has a message of its own, and the finite check covers the input as well.
     - ``tests/test_openloop.py``, one record for each check, matched on its message.
   * - T5
     - ``make design`` dropped a figure missing at every corner from its table.
     - ``gelric run`` prints the table and then exits non-zero when any figure of the bench is missing or not finite at any corner.
     - ``tests/test_run.py``.
   * - L1
     - ``inp`` left the pair above its row and ``inn`` below it. Trial metal2 exits of 13.5 um left inp 0.88 fF above inn.
     - Both inputs come down on metal3 lanes of equal length to mirrored pins at -0.6 um and +0.6 um in a channel under the pair, and the outline is centred on the axis. Trial exits on metal4 straight down leave inp 0.03 fF above inn. Metal2 exits along the channel leave 0.21 fF, because they cross the bias lanes of the left side, so the filter must use metal4.
     - ``tests/test_layout.py`` (mirrored pins of inp and inn and of outp and outn, centred outline) and the trial views of ``make -f layout/Makefile exits``.
   * - L2
     - M3a and M3b, and M7a and M7b, were blocks 30 um apart, and only the input pair had end dummies.
     - The folding sinks are interdigitated in ABBA units under the pair, M7a and M7b are split about M0 on one diffusion so that all three share a centroid, and every matched row ends in dummy fingers. The rails of each pair run the whole row with matching neighbours. The extracted pairs differ by 0.02 fF (inp, inn), 0.08 fF (outp, outn), 0.12 fF (fa, fb) and 0.44 fF (pa, pb).
     - DRC and LVS in every sign-off run, and ``layout/sweep.py`` at 84 other sets of sizes. The layout check of rings, arrays and dummies is not built yet (``gelric:layout-check``).
   * - L3
     - The n-well of the input pair (450 um2 on ``tail``) has no junction capacitance in the extracted netlist.
     - ``ota_ac`` was run with 76 fF from tail to vss added, the kit's n-well diode at 0 V. No figure moved at the fifth decimal, since the tail is a common-mode node, so no 'tool:' row was added.
     - The run recorded in ``doc/lpf_ota.rst``. The filter's ``cmrr`` and ``settle`` benches are to repeat it, listed in ``signoff/pending`` under ``gelric:cell:lpf_cmfb`` and ``gelric:cell:lpf``.
   * - X1
     - ``xschem/lpf_ota.sch`` was a grid of devices joined by labels only.
     - The schematic is drawn with wires as a folded cascode, and ``gelric write`` changes only w, l and ng.
     - ``tests/test_schematic.py``: the netlist of the drawn sheet equals the device list, every signal-path net is joined by wires alone, a rewrite changes only the sizes, and a sheet with a missing, doubled, unknown or mistyped device is refused. ``[[rebuilt]]`` holds the committed sheet. ``xschem/lpf.sch`` is wired the same way, each half's nets with wires and the halves mirrored (``tests/test_schematic_lpf.py``).
   * - F1
     - ``cascode_min_length`` keeps 70.7 dB to 71.8 dB on the extracted OTA, above the 66 dB of ``ota_gain``.
     - The design-target rows ``ota_gain_margin`` and ``ota_gain_margin_low_supply``, 72 dB over the swing at every corner and at 3.135 V at the hot corners. The specification's row alone does not catch the fault, and the design target does. The design was not changed.
     - The ``cascode_min_length`` fault entry, which now fails ``spec:ota_gain_margin`` at every corner (71.77 dB at ff_cold is the closest, 0.23 dB under).
   * - D1
     - Figures named no run, and some disagreed: 1.85 V against 1.79 V for the tail cascode's limit, R1's fault figures called schematic figures, two 3.465 V crossings that ``gelric run`` could not reproduce, seven crossings claimed and six listed, and centroids given as 0.28 um apart.
     - Every figure in ``doc/lpf_ota.rst`` names its command and commit. The tail cascode's limit is 1.87 V by ``gelric op --param vcmi``, R1 names the extracted netlist, ``gelric.corners.CROSSINGS`` holds the 3.465 V points and ss at -40 C and 3.135 V, the crossings table lists seven points, and the centroids are 0.55 um apart.
     - This page and ``doc/lpf_ota.rst``.

Review of the gelric sizing
---------------------------

After gelric sized ``lpf_ota`` (cascodes at 0.8 um instead of the plan's 1 um, the narrow bias diodes read from tables of their own width, the drain-to-bulk current in the tables, and a new order of the input pair's units), a reviewer who had no part in it worked cases at ss_hot and 3.135 V, the worst row, with ngspice on the schematic and extracted netlists of commit c078f55 and with the tool itself.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - id
     - failing case
     - fix
     - covered by
   * - G1
     - The gain was predicted at -1.6 to +1.6 V whatever swing the targets gave. With a swing of 1.1 V the tool chose 1.5 um cascodes and predicted 74.80 dB at ss_hot and 3.135 V, while ngspice gave 58.33 dB at +/-2.2 V.
     - The outputs of the prediction are -2, -1, 0, 1 and 2 times the swing. With a swing of 1.1 V ``gelric size`` now refuses, the best cascodes reaching 60.47 dB.
     - ``test_predict_follows_the_swing_of_the_targets`` in ``tests/test_sizing.py``.
   * - G2
     - The order of the pair's units failed for 28 units a side, because its greedy pick missed an exact one, and for 4 units it gave ABBA, which inp and inn cannot route as mirror images.
     - The generator picks the far places by an exact subset sum and takes the nearest centroid where none is exact. Four units a side give ABAB, mirrored with the centroids one place apart. The design's 12 units give the same order as before.
     - ``test_pair_order_mirrors_inp_into_inn`` and ``test_pair_order_puts_the_centroids_together`` in ``tests/test_layout.py``, 2 to 32 units.
   * - G3
     - A targets file with a number where a table belongs (``point = 1``, ``role.input = 1.0``) ended ``gelric size`` with a traceback, and a file that is not text was refused without its path.
     - Every section and entry is checked to be a table, a file that is not text is refused with its path, and every sizing point is read when the file is.
     - ``test_garbled_structure_is_refused`` and ``test_garbled_or_missing_file_is_refused``.

Checked and holding, in the reviewer's runs: the extracted least gain over the swing is 75.26, 73.91, 75.81, 75.99 and 74.12 dB at the five corners, 73.77 dB at ss_hot and 3.135 V, and at least 73.77 dB at the nine crossings, with at least 85.5 deg of phase margin. With the kit's mismatch models (40 fixed seeds) the worst sample at ss_hot and 3.135 V gives 73.10 dB, and 72.95 dB with the bench's common-mode loop gain set to 1, the DC gain of the real switched-capacitor loop. The prediction of the least gain was 0.31 dB optimistic there, so the 2 dB guard holds both. vbnc raised by 50 mV gives 73.28 dB and by 100 mV 72.06 dB, against a one-sigma threshold spread of 2.4 mV for MN4. MN4 and MP3 read from their own tables agree with ngspice at their bias within 0.01 %, where the 10 um table was 13 % off in MN4's current. Two runs of ``gelric size``, one from an empty cache of device tables, give identical files. Sensitivities outside the specification: an output common mode 50 mV low gives 72.34 dB, and ibias 20 % high gives 71.78 dB at ss_hot and 3.135 V, under the 72 dB target. The plan gives no tolerance for the reference current. Not checked: settling, noise, the extracted fault run and mismatch at other corners. The cache of device tables was not cleared when the tables were built again; a build now clears it (``test_cap_build_at_tt_meets_the_kit_terms``).

The review's figures are of the 0.8 um design. After it, the devices with fingers under 7 um were read from tables of their own size, which brought the predictions within 0.7 % of ngspice and moved gelric's choice to 1 um cascodes (commit dfa33a8). The extracted least gain is then 75.81 dB at ss_hot and 3.135 V. On that extracted netlist at ss_hot and 3.135 V, 40 fixed-seed mismatch samples with the bench's common-mode loop gain set to 1 gave 74.12 dB at the worst (mean 75.64 dB, sigma 0.45 dB), and ibias 10 % and 20 % high gave 74.91 dB and 73.69 dB, all above the 72 dB target (``ota_ac`` with the kit's mismatch sections and ``.option seed=1`` to ``40``, run once outside the repository at commit 20f331a). The vbnc and vbpc shifts were not repeated.

Review of lpf_cmfb and its benches
----------------------------------

After ``lpf_cmfb``, the ``settle`` and ``startup`` benches and the fault ``cmfb_sense_crossed`` were built, a reviewer who had no part in them worked cases at ss_hot and at the cold corners on the extracted netlists of commit 39bdba4, with the benches' own decks changed one item at a time.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - id
     - case
     - fix
     - covered by
   * - M1
     - ``cmfb_sense_crossed`` fails ``settling`` only through the 1 % rule: with that rule set aside the crossed cell settles in 209.3 ns at ss_hot. With the step in the second period it passes (336.3 ns, the step 0.7 % short, the common mode at 0.71 V), and from the third period on it fails.
     - The bench steps in the seventh period, and a test holds the step at the fifth period or later, so that a change of the bench cannot lose the fault unseen. The ``startup`` row also fails the crossed cell (30 periods, 1.55 V below vcm at ss_hot), but the fault entry names ``settling`` only.
     - ``test_the_step_leaves_time_for_the_common_mode_loop`` in ``tests/test_settle_hand.py``.
   * - M2
     - With every switch of ``lpf_cmfb`` held off, ``settling`` still passes at ss_hot in 315.1 ns, 20 ns faster than the working cell, with the output common mode at 1.648 V.
     - None in the bench, whose definition is locked. The ``startup`` row fails such a cell (30 periods, -1.63 V and +1.65 V).
     - The ``startup`` row.
   * - M3
     - The page gave 28 dummy units (there are 24), an offset range that the crossing ff_cold_high exceeds (+5.3 mV, not in the page's table) and schematic settling 5 to 16 ns shorter (11 to 14 ns).
     - The page is mended.
     - ``doc/lpf_cmfb.rst``.

Checked and holding, in the reviewer's runs: the phase window (6.500 to 6.990 us), the direction of the step, the bench's loads (C2 1.381 pF, C3 0.345 pF, 0.5 pF, each 10 % up at wcs and down at bcs in an AC run), the open hold switches (1e18 ohm instead of 1e13 moves settling by 0.06 ns), a dead OTA (pd high) reading 490 ns, and the time step (0.5 ns), the step at periods 4 and 10 and a 0.1 ns input edge, each within 0.08 ns at ss_hot. A 2 ns input edge adds 2.08 ns. Four more starts of the common-mode loop (outputs and cmfb at vdd, at vss, and one output at each rail with cmfb at mid-supply or at vdd) settled in 7 to 16 periods at ss_hot and ff_cold, none latched, and at a full +/-1.6 V differential output the offset stays within +/-4.3 mV. The patch exchanges vcm and vbcm on all eight p1 switches in both the schematic and the extracted layout. A single-pole OTA with a 44 ns time constant reads 399.3 ns against 405.3 ns to come within 160 uV of its final value, because the band is taken around the value at the end of the phase, as the row defines it.

Review of the landed sizing and lpf_cmfb
----------------------------------------

A reviewer who had no part in them read main at commit d2df7c2 (the sizing, the lookups, ``lpf_cmfb`` and its benches), compared the lookups with direct operating points at the five corners, and ran the benches with changes of the reviewer's own. Rows C1 to C4 of that review are taken up below. Its other rows (G1 to G4 on the lookups, P1 on the tables' listed miss) are open and each has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - At tt on the schematic netlists of ``settle``, with the inputs held, the differential output moved +221 uV at +0.8 V and +389 uV at +1.6 V in every p1, because the gates of ``lpf_cmfb`` to the outputs (MON, MOP) and to ``cmfb`` (MF) opened on p2 together with the virtual-ground switches. ``settling`` ends with p2 and never saw it.
     - MON, MOP and MF work on p2d and p2db, 5 ns behind p2, in the schematic, the symbol, the layout and the benches. The ``hold`` bench and the project's ``hold`` row bound the move from the end of p2 to the end of p1 at 16 uV at -1.6, -0.8, +0.8 and +1.6 V. The fault ``cmfb_p2_undelayed`` drives those gates from p2 again.
     - The ``hold`` row, 0.43 to 0.89 uV at the five corners and at most 1.0 uV at the nine crossings on the extracted cells (commit 3961cea). Under the fault it reads 221 to 321 uV at every corner. ``tests/test_hold.py`` holds the measurement and compares the bench with a deck written apart (394 against 398 uV with the fault, 0.80 against 0.79 uV as drawn).
   * - C2
     - The extracted ``lpf_cmfb`` held 24.6 fF from outp to outn, 17.6 fF from rop to ron and 14.5 fF from rgp to rgn, on tracks 0.55 um apart. The schematic OTA with the extracted cell settled in 284.3 ns at tt, against 267.8 ns with both on the schematic and 274.5 ns with those couplings removed.
     - In both channels the n half's tracks lie on one side of ``cmfb`` and the p half's on the other, so ``cmfb`` runs between the nets of every pair, and a vss row runs between the two join rows of each pair. The couplings fall to 7.35, 4.85 and 3.15 fF, and the schematic OTA with the extracted cell settles in 278.1 ns at tt instead of 284.7 ns (rerun of the failing case). A vss track between each pair instead gave about the same couplings for 8 % more area and settled slower.
     - ``doc/lpf_cmfb.rst`` (Layout), from ``python3 -m gelric couplings`` on ``signoff extract`` at commits 823ce5a and 3c0774d, with a second figure summed with awk. The generator refuses a channel order that puts a net on the wrong side of ``cmfb``.
   * - C3
     - Ten fixed seeds at tt gave an output common-mode offset with a sigma of 4.8 mV (-10.2 to +5.2 mV at the end of p2, up to +11.1 mV in p1), mostly from the replica MN5 at 1.6/2 um. MB1 and MB3 sat 50 um apart and MP2 50 to 53 um from MP4 and MP5, each a single finger with no dummy.
     - gelric sizes MN5 from a sigma target (``[role.replica]`` of ``design/lpf.toml``, 2.0 mV) and the kit's coefficient: 3.20/4 um, 1.96 mV, sized at the operating point so that vbcm equals cmfb. The mirror devices have two fingers and sit in two matched rows with end dummies (MB2, MB1, MB3 and MP4, MP2, MP5, 4.76 um from centroid to centroid), MN5 beside the sinks with end dummies, and the cmfb and vbnc strips and the pa, pb, fa and fb lanes are mirrored. The ten seeds give a sigma of 3.26 mV on the schematic (4.87 mV before, same draws) and 4.03 mV extracted (5.47 mV before). The OTA grew from 4245 to 5556 um2.
     - ``test_mirrors_share_their_size_and_the_replica_meets_its_sigma``, ``test_replica_takes_the_first_length_that_reaches_the_area`` and ``test_replica_sigma_meets_the_kit_mismatch`` (40 seeds of MN5 alone against the hand figure) in ``tests/test_sizing.py``; the statistics in ``doc/lpf_cmfb.rst`` (Mismatch) and the balance in ``doc/lpf_ota.rst``.
   * - C4
     - The page said the delayed p1d limits the offset, but settled offsets with no delay or with the order reversed were no larger, and in p1 the common mode sat 5 to 7 mV above its p2 value.
     - The page gives the offset at the end of p2 and of p1 from ``startup``, which now prints both, and the cause from runs with each group of switches ideal. With the gates to the outputs on p2d the delay lowers the worst offset at the end of p2 over tt, ss_hot and ff_cold from 6.51 to 5.50 mV (the review's finding was made before that change). The p1 step is MF's charge on ``cmfb``, 3.4 to 5.6 mV.
     - ``deviation_p1_vss_mv`` and ``deviation_p1_vdd_mv`` of ``startup`` in every sign-off run, and ``doc/lpf_cmfb.rst``.

The same review found that cutting a net's name at the first ``_`` instead of at ``__`` passed ``make test``, because no case held a net with a single underscore in its name. ``test_a_single_underscore_stays_in_the_name`` in ``tests/test_extracted.py`` now fails on it.

Four bugs planted one at a time in copies of ``gelric/cmfb.py`` had passed ``make test`` (the output gate's time constant taken as the least over the levels and corners, the ``refresh`` note written as Cr/(Cs + Cr), the check that a share is under 1 applied to ``division`` only, and the search over refresh counts stopping short of 2 Cs). ``tests/test_cmfb.py`` now fails on each of them.

Reading of the pending list
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - id
     - failing case
     - fix
     - covered by
   * - N1
     - The stretch rows ``noise`` and ``cmrr_stretch`` stood in ``signoff/pending`` as not built only, although the built filter already misses both.
     - Each row now states its miss.
     - Not built yet: the noise and cmrr benches.
