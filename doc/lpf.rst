lpf
===

The filter is a fully differential switched-capacitor lossy integrator around ``lpf_ota``, with the common-mode feedback ``lpf_cmfb``. It is not built yet. This page holds the rules that its schematic, benches and gelric's identification must follow, so that they are in place when it is built.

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

Benches to come
---------------

Besides the benches of the plan, a bench with unequal references runs both fb levels and checks the Vi2 gain and sign against Vi1. The ``powerdown`` bench feeds ibias from a source of its own and counts only the vdd current, because the power-down switch sinks the reference current to vss. The crossings run ``dctf`` and one ``cmrr`` sample against their binding limits.

Routing to the OTA
------------------

``lpf_ota`` is placed on the filter's axis, with its own axis at its x = 0 and its outline centred on it. Its inputs are metal3 pins at x = -0.6 um (inp, the vinp half) and +0.6 um (inn) in a channel under the input pair, and its outputs are mirrored metal3 pins outn (left) and outp (right). The top-plate nets reach inp and inn on metal4 from below the OTA. In a trial on the extracted OTA, metal4 exits straight down left inp 0.03 fF above inn, while metal2 exits along the channel to the cell's sides left 0.21 fF, because they cross bias lanes that only the left side has (``doc/lpf_ota.rst``, commit 95bc328).
