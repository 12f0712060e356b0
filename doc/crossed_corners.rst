Crossed corners
===============

1 Loops and swing
-----------------

The short block benches were run once, outside the sign-off, at the crossings of process, supply,
temperature and the passives that the specification's ranges allow, besides the three locked corners.
The run was ``signoff sim benches/crossed.toml loops swing`` at the six crossings on 2026-12-20
(``make crossed-corners`` now adds the convert bench to the same command), with opamp1 and trim_dac
from their extracted layouts. The
loops bench was run again at the six crossings (``signoff sim benches/crossed.toml loops``, run
build/crossed of 2026-12-20) once C_int1 became 45 pF a side, and its columns below are from that run;
the swing bench does not include C_int1. Every figure of these two benches met its row at every
crossing. The comparator, clock_phases, fir_dac, bridge and bias have no short bench of their own;
the convert bench, the shortest that runs them, is in section 2.

The figures are listed below. The process letter, supply, temperature and the resistor and capacitor
corner name each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm1 (deg)
     - pm1 cm (deg)
     - pm2 (deg)
     - pm2 cm (deg)
     - tail (V)
     - low (V)
     - high gap (V)
   * - ss, 1.08 V, 125 C, wcs
     - 77.8
     - 75.9
     - 89.8
     - 68.8
     - 0.355
     - 0.098
     - 0.087
   * - ff, 1.08 V, 125 C, bcs
     - 77.1
     - 71.3
     - 89.1
     - 64.2
     - 0.452
     - 0.081
     - 0.099
   * - ff, 1.32 V, -40 C, wcs
     - 96.8
     - 80.6
     - 88.9
     - 65.8
     - 0.504
     - 0.026
     - 0.095
   * - ss, 1.08 V, -40 C, bcs
     - 72.7
     - 73.3
     - 89.8
     - 64.5
     - 0.256
     - 0.050
     - 0.056
   * - ff, 1.32 V, 125 C, wcs
     - 86.8
     - 78.0
     - 89.2
     - 67.5
     - 0.608
     - 0.056
     - 0.110
   * - ss, 1.32 V, 125 C, bcs
     - 72.5
     - 69.0
     - 89.2
     - 64.1
     - 0.515
     - 0.057
     - 0.088

The limits are 55 degrees for pm1, 45 degrees for the other margins, 0.1 V of tail headroom and
0.2 V for both swings.

2 The whole circuit
-------------------

The comparator, clock_phases, fir_dac, bridge and bias run only in the whole circuit, so the convert
bench was run once at the six crossings (``signoff sim benches/crossed.toml convert``, runs
build/crossed_convert and build/crossed_convert2 of 2026-12-20, opamp1 and trim_dac extracted), which
``make crossed-corners`` now runs as well. Every run went through the ramp, reset, search and 80
cycles of conversion to its end. The table lists the figures that the convert bench's rows judge.

.. list-table::
   :header-rows: 1

   * - Crossing
     - mean error (% FS)
     - v1_peak (V)
     - supply (uA)
     - instants a period
     - timepoints a us
   * - ss, 1.08 V, 125 C, wcs
     - 0.337
     - 0.239
     - 54.0
     - 30.0
     - 296
   * - ff, 1.08 V, 125 C, bcs
     - 0.148
     - 0.324
     - 68.4
     - 21.7
     - 269
   * - ff, 1.32 V, -40 C, wcs
     - 0.187
     - 0.257
     - 68.3
     - 18.4
     - 331
   * - ss, 1.08 V, -40 C, bcs
     - 0.252
     - 0.631
     - 57.7
     - 25.0
     - 277
   * - ff, 1.32 V, 125 C, wcs
     - 0.061
     - 0.240
     - 69.4
     - 21.0
     - 314
   * - ss, 1.32 V, 125 C, bcs
     - 0.150
     - 0.361
     - 66.5
     - 21.7
     - 285

The mean error (2 % FS at the corners) and the supply current (120 uA) meet their rows at every
crossing. The first integrator's peak misses its own row (0.476 V) at one crossing: slow transistors
at 1.08 V and -40 C with the fast passives give 0.631 V. The fast passives raise the first stage's
step by about 9 % over nominal (D19), and at slow and cold opamp2's output common mode lowers the
weight of V2 in the comparator's sum (design review D17), which the loop model shows raising the peak.
The peak still lies inside the 0.68 V of differential room at 1.08 V, and the mean error there is
0.25 % FS. The case is listed on signoff/pending; its fix is D17's, a linear common-mode sense in
opamp2. The instants and timepoints stand against the budgets of 12 and 150 as at the locked corners
(doc/failures.rst, item 24).
