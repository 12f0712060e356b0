Crossed corners
===============

The short block benches were run once, outside the sign-off, at the crossings of process, supply,
temperature and the passives that the specification's ranges allow, besides the three locked corners.
The run was ``signoff sim benches/crossed.toml loops swing`` at the six crossings on 2026-12-20, the
command that ``make crossed-corners`` runs, with opamp1 and trim_dac from their extracted layouts. The
loops bench was run again at the six crossings (``signoff sim benches/crossed.toml loops``, run
build/crossed of 2026-12-20) once C_int1 became 45 pF a side, and its columns below are from that run;
the swing bench does not include C_int1. Every figure met its row at every crossing. The comparator, clock_phases,
fir_dac, bridge and bias have no short bench of their own and were not run at these corners.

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
