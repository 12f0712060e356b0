HUTCAL design review
====================

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand.
They worked cases through it by arithmetic and small behavioural models and reported faults that they
could show. A second reading added two more cases (R1, R2). Each finding is listed below with its fix
and the test or run that covers it. Severity is "blocks" where the finding alone would fail a row of the
specification, and "margin" where it costs margin only.

1 Findings
----------

The table gives each finding, its failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A short of the opamp outputs alone leaves the Miller capacitors charged. After an MSB step that
       rails the output, the next step restarts from about +0.13 V and reads the old sign, ending some
       200 uV off.
     - blocks offset
     - SHORT closes a switch across the first-stage differential outputs as well as the outputs, and
       both open together.
     - offset row at three corners with ten samples (search bench); ``make search-offsets``,
       recorded in doc/search_offsets.rst
   * - D2
     - A plain successive approximation truncates, leaving up to a whole step. A trim current set
       against gm1 alone grows with temperature, so the step reaches some 83 uV hot and the range
       shrinks cold.
     - blocks offset
     - A half-step source is on while SEARCH is high, so the result rounds. The trim current flows
       through rppd resistors at the pair's sources, so the offset is I times R and flat in
       temperature.
     - offset row; ``make search-offsets`` reports step and range at each corner
   * - D3
     - 15 pF of C_int1 puts the first-stage peak at 1.03 to 1.14 V differential at fast_hot, beyond
       the 0.92 V of room inside the 0.2 V rail gaps.
     - blocks function rows
     - C_int1 is 30 pF a side. The loop coefficients were chosen for a low first-stage peak (half of
       the full-scale step a cycle in the loop model).
     - own row v1_peak on the convert bench at every corner
   * - D4
     - The tap short carries the bridge imbalance, up to about 3.7 uA. Any resistance between the
       points where the two inputs are tied becomes trimmed-in offset, 3.7 uV an ohm.
     - blocks offset
     - Each input is tied through its own switch to one Kelvin contact in the middle of the tap short.
     - ``make search-trim-codes`` (trim codes 0 and 15 at fast_hot), recorded in
       doc/search_trim_codes.rst; offset row measured in the conversion set-up
   * - D5
     - The MSB is read 33 us after reset release, while biases may take up to 50 us to settle.
     - margin
     - RST_N is held low for at least 50 us after VDD reaches 1.08 V. Under reset the logic holds the
       search set-up with SHORT high, so the first step starts settled.
     - startup row; the search bench ramps VDD from zero and releases RST_N 50 us after 1.08 V
   * - D6
     - The trim range was off-centre for the kit's independent rsil and rhigh spread, and the
       accuracy items add linearly to more than 0.3 C.
     - blocks temperature_error
     - 16 geometric codes of about 5.4 % centred on k = 0.66 to 1.45. The per-part first-order fit
       maps the bitstream mean onto the nominal mean before the fixed polynomial.
     - temperature_error row (the model is not built yet, see signoff/pending)
   * - D7
     - The CPU time of the whole sign-off run exceeds the 30-minute aim.
     - margin
     - CPU budgets per bench, faults aimed at short benches without samples.
     - .ci/run prints each configuration's wall time; the README records each bench's CPU time
   * - R1
     - 128 codes of a 62.5 uV nominal step cover only +-3.6 mV when rppd is 10 % low, so a part with
       3.9 mV of offset ends some 300 uV off while every sampled row may still pass.
     - blocks offset
     - The nominal step is about 72 uV and may reach 81 uV at a corner, which keeps +-4 mV in range.
       The residual budget becomes about 130 uV against 150 uV.
     - ``make search-offsets`` at +-3.9 mV at both resistor corners (slow_cold, fast_hot)
   * - R2
     - An unloaded DC sweep of integrator1 reports near-rail swing for almost any class-AB output,
       although in conversion the output must carry some 10 uA a side.
     - blocks swing rows
     - low_v and high_gap_v are the furthest output levels at which the opamp, sourcing or sinking
       10 uA a side, still has 60 dB of incremental differential gain.
     - swing bench at every corner

2 Status
--------

The whole-circuit benches (search, convert) run at about 15 s of CPU a simulated microsecond and stop
with "timestep too small" in the supply ramp at slow_cold and at a clock edge at fast_hot
(doc/failures.rst, items 7 to 9). The rows that cover D1 to D5 on the whole circuit are therefore on
signoff/pending, and the README gives the figures of the recorded runs that completed. D6 waits for the
sensor model. R2 is met at every corner on the schematic.
