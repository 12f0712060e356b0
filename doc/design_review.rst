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
       the full-scale step a cycle in the loop model). Raised to 45 pF a side by D19.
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
     - temperature_error row at three corners with ten samples each (model bench); ``make
       accuracy-sweep``, recorded in doc/accuracy_sweep.rst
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

2 Review of the first circuit
-----------------------------

The first whole circuit never finished a whole-circuit bench. It was measured for its stops and its
cost, the plan was changed (D8 to D10), and a reading of the changed plan by a reviewer with no part in
it added D11 to D16. The table gives each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D8
     - 1,175 PSP devices in the convert deck, 449 timepoints and 4.5 iterations a timepoint a
       simulated us, about 2.7 M PSP evaluations and 28 s of CPU a us, so a search run needs one to
       two hours.
     - blocks every whole-circuit row
     - Counted budgets for each state (section 5 of the plan), a predecoded trim select, no buffers in
       the benches, the expected value from a separate run of the bridge and FIR-DAC, a search state
       in which only the comparator's strobe switches.
     - own cost rows on the search and convert benches; 640 PSP devices in the deck
   * - D9
     - FIR-DAC latches undecided in the slow_cold supply ramp, and the logic's outputs unknown until
       the first CLK edge, so the core ramped up in the conversion set-up.
     - blocks the whole-circuit benches
     - SEARCH clears the FIR-DAC taps through a NOR in each slave. The logic gates its outputs with
       RST_N, so they hold their reset values from time zero in the co-simulation as in silicon.
     - search and convert benches through the ramp at slow_cold
   * - D10
     - XSPICE input limiting cut the step to its minimum at a clock edge.
     - blocks every bench with the logic
     - ``.options convstep=1e3 convabsstep=1e3`` in every deck with the logic.
     - every whole-circuit run to its end
   * - D11
     - An offset averaged over conversion cycles holds the integrator's own error term, 0.4 to
       3.4 mV.
     - blocks offset
     - After the search the clock stops low with the found code held and SEARCH low, and a slow
       servo in the bench holds the first integrator's output at zero. The input difference it leaves
       is the offset.
     - offset row; ``make search-offsets``
   * - D12
     - Trim DAC units grouped with m keep neither the extraction's devices nor their statistics.
     - margin
     - Every unit is its own instance, now 1 um by 100 um, which holds the kit's 4 nm width spread to
       0.4 % and puts the MSB step's DNL at 0.24 step (3 sigma, from a 60-unit mismatch run).
     - offset row with samples; trim_dac's own bench on the extracted layout
   * - D13
     - The comparator's SR latch had no strobe from power-up to the first read.
     - blocks the whole-circuit benches
     - SHORT clears the SR latch, and SHORT is high through reset and for one cycle before each step.
     - search bench through the ramp at slow_cold
   * - D14
     - The search state's budget was below what the running clock costs.
     - margin
     - Budget 50 timepoints and 0.15 M evaluations a us; the clock gate holds every phase in the
       search.
     - cost rows (timepoints above budget, on signoff/pending)
   * - D15
     - A cleared delay line drives the full negative scale, so the first integrator rails for a few
       cycles at the hand-over.
     - margin
     - Every conversion figure is taken after 16 cycles of settling.
     - convert bench
   * - D16
     - Newton diverges on the step after a clock edge, and ngspice 45 retries from the diverged
       iterate, so the run stops.
     - blocks every whole-circuit row
     - gear with cshunt, and breakpoints 1 ns ahead of every edge that moves the loop and 0.8 to
       1.2 ns into it, from bench sources that drive nothing (doc/failures.rst, items 13 to 17);
       rshunt of 1 pS (item 20) and, in the search bench, a maximum step of 100 ns (item 23).
       cshunt is 1 fF on every node in the search and convert decks (items 29 and 37).
     - every whole-circuit bench to its end at three corners, and the search's 30 mismatch runs

3 Changes to the architecture
-----------------------------

The work on D8 to D16 changed three parts of the plan. The comparator is a StrongARM latch with a
second input pair for V2 in place of the capacitive sum and its sequencing, so one strobe edge fires it
and the sum k1 V1 + k2 V2 is made by the pairs' equal transconductances. The comparator fires on the
CLK falling edge, strobed while CLK is low and SAMPLE high, and the FIR-DAC captures on phase 1 after
the rising edge, which is the planned loop timing moved by half a period. A step of the search is 34
cycles, so the search takes 239.5 cycles from the release. The changed plan was read again by a
reviewer with no part in it, and its findings are in section 4.

4 Review of the changed architecture
------------------------------------

The reviewer worked the logic's sequences in an Icarus model with an ideal comparator, the clock
phases, the loop timing against model/loop.py, the FIR-DAC's clearing and race margin, the trim
decoder, the trim DAC's matching and start-up, the comparator's gain in the search and the servo's
sign, and found them sound. Two faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D17
     - The comparator's sum is exact only at equal input common modes. opamp2's output common mode
       moves with its differential output (0.525 V at V2 = 0, 0.474 V at V2 = -0.28 V at slow_cold),
       so the V2 pair's weight falls to 0.6 to 0.8. The loop model with that weight gives a V1 peak of
       0.38 V against 0.25 V and the 0.476 V limit. At typical and fast_hot the weight rises to 1.1 to
       1.3 and the loop model is unaffected.
     - margin
     - None yet. A linear common-mode sense in opamp2 (resistive averaging, as in opamp1) would hold
       the weight at 1. At the crossing of slow transistors, 1.08 V and -40 C with the fast passives
       the convert bench gives a V1 peak of 0.631 V against the 0.476 V row (doc/crossed_corners.rst,
       section 2), listed on signoff/pending.
     - v1_peak row at every corner on the convert bench; ``make crossed-corners``
   * - D18
     - The reworked circuit misses the counted budgets: 285 to 319 timepoints and 0.77 to 0.88 M
       evaluations a us in conversion, 63 to 70 timepoints in the search and 53 to 61 in reset.
       Counted from the waveforms, conversion has 18.1 to 32.9 switching instants a period over the
       corners (24.9 at typical) against 12; counted alone at typical, 10 come from clock_phases, 8
       from the comparator and 13 from the FIR-DAC, at 12.5 timepoints each. With only clock_phases
       switching, the conversion state costs 153 to 175 timepoints a us.
     - margin
     - None yet. Reaching 12 instants needs the blocks to share edges (comparator strobed by an
       existing phase edge, the FIR-DAC's drive in the same instant as its flip-flops, fewer gates
       from CLK to the phases), a redesign of the clocking. The rows stand on signoff/pending with
       three recorded attempts each (doc/failures.rst, items 18 and 24).
     - own cost rows on the search and convert benches, the instant count among them
   * - D19
     - The first stage's step I_FS T / C_int1 follows VDD, the rppd sheet and the MIM capacitance
       (1.33 times nominal at fast_hot), while the second stage's coefficients are capacitor ratios
       and its compensation follows VDD alone. V1 reached 0.69 V at fast_hot against the 0.476 V
       row, and the loop model with the corner's gains gives the same 1.3 steps.
     - margin
     - C_int1 of 45 pF a side: a1 is 1/3 nominally and 0.45 at fast_hot. V1 peaks at 0.21, 0.19 and
       0.36 V (doc/failures.rst, item 22).
     - v1_peak row at every corner on the convert bench; model/loop.py prints the peak with the
       fast_hot gains
   * - D20
     - The sensor model's .noise breakdown put the first opamp's flicker noise at about twice the
       plan's 2.5 mK: 5.20 mK of resolution at typical and 5.21 mK at fast_hot against 5 mK, with the
       folding sinks and the common-mode injectors giving 44 % of the noise power beside the pair.
     - blocks resolution
     - The folding sinks and their bias mirrors at 16 um, with equal finger widths so the mirror
       ratio holds, and the input pair at 3 um. 4.36 to 4.46 mK over the corners
       (doc/failures.rst, item 26).
     - resolution row at every corner (model bench); the planted fault of a short input pair

5 Review of the signed-off specification
----------------------------------------

With every row met or listed, the netlists, benches, waveforms and model were read again as a
designer would read them, the whole circuit was run at points that no bench names, and the model's
noise and accuracy paths were rerun by hand. Several rows passed because their measurement could not
see the error that they guard, and three design faults sat under them (D21, D24, D17). A reading of
the plan as changed for them added D29 to D33, and a reading of the drawn layouts against the kit's
latch-up rule as written added D35. The table gives each finding with its fix and the
test or run that covers it. A finding whose fix is not made yet says so, and its row stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D21
     - The trim and tap switches in the bridge's arms have a gate drive that follows VDD, so their
       on-resistance and the arm ratio do too. With the bridge and FIR-DAC balanced at VDD/3 and
       code 8, the mean moved by -0.00181 from 1.08 to 1.32 V at slow_cold, -0.43 C. Every row
       fits and reads at one supply.
     - blocks the ratiometric claim
     - None yet. The switches are to be sized against an own row, supply_sensitivity (a part
       fitted at 1.2 V and read at 1.08 and 1.32 V moves by at most 0.03 C), with both temperature
       ends and the end trim codes as cases (amended by D30).
     - supply_sensitivity, listed on signoff/pending as not built
   * - D22
     - The function and agreement rows took a sinc-squared mean of 64 bits, which errs by
       0.13 % FS rms and 0.40 % FS at worst, so an error of about 0.6 % FS (2.6 C) could pass
       function_typical and the agreement row could not resolve 1.8 C. The expected value also
       followed the run's own common mode.
     - margin
     - The window mean is the first integrator's charge balance: the FIR-DAC's tap states over the
       window and the change of V1 over the V1 step of one unit, fitted in the same run with the
       charge that reaches C_int1 after the next edge. The sinc-squared mean is printed beside it.
       The expected value is the balance at VDD/3, and the common mode's distance from VDD/3 is
       printed (doc/failures.rst, item 31).
     - function_typical, function_corners and agreement (CI run of b26adcd: 0.0006 to 0.0086 % FS, agreement 0.0014 to 0.0059 % FS, against 0.04 to 0.40 % FS from the sinc-squared mean); known-answer tests in
       tests/test_convert.py fail on a swapped sign, a factor of 2 in the step or the taps, and a
       missing column
   * - D23
     - The start-up row judged each node against its own mean just before the release and ended
       there, so it could not exceed the window: nodes with time constants of 30 and 60 us gave
       48.0 and 48.9 us. The row also watched an unused mirror's drain.
     - blocks the startup row
     - The unused mirror is removed. The row watches the three bias branches' currents and both
       output common modes against their means before the search's last strobe, over a window from
       VDD's minimum past the release, with the search's SHORT and SAMPLE cycles left unjudged
       (doc/failures.rst, item 32).
     - startup row (CI run of b26adcd: 11.4 to 15.9 us); tests/test_measure.py gives 117.2 and 213.2 us for the 30 and 60 us
       nodes, which fail
   * - D24
     - Phase 2 rises 137 ps after the comparator's strobe at typical, while the StrongARM needs
       460 to 1010 ps to decide, so integrator2 moves V2 inside the decision; 2 of 43 decisions
       went against the sign of V1 + V2.
     - margin
     - None yet. Phase 2 is to wait for the comparator's decision with margin at every corner,
       together with D18's clocking redesign.
     - wrong_decisions on the convert bench, listed on signoff/pending as not built
   * - D25
     - The trim step is IBIAS/64 times R while the opamp's own offset does not scale with IBIAS, so
       after a search at 25 C a 5 % change of IBIAS moves a +3.9 mV part by 197 uV (0.11 C).
     - margin
     - The pin table requires IBIAS to hold within 1 % after the search over temperature and
       supply, which moves the largest correction by about 40 uV. The model reads every part with
       IBIAS 1 % above and below its value in the search.
     - temperature_error (CI run of b26adcd: the drift adds at most 0.006 C); the datasheet's pin table
   * - D26
     - The resolution came from one seeded draw of synthesised noise, low among the estimator's
       spread (4.32 to 5.24 mK over 40 sets), with nothing below 1 Hz and no record length stated;
       the bias cell's noise through the trim was hidden at code 64.
     - margin
     - The figure is the expected value from the .noise spectrum through the response of a 10 ms
       conversion and the removal of a 1 s record's mean, with flicker noise continued below 1 Hz
       at its own slope, at the found code and codes 0 and 127, the worst taken. A seeded run
       stays printed as a check. opamp1's flicker noise is left for release 1.1
       (doc/failures.rst, item 33).
     - resolution row (CI run of b26adcd: 4.80 to 4.89 mK; four of the 30 mismatch samples above 5 mK, listed on signoff/pending); tests/test_model.py against white noise and a random walk in closed
       form
   * - D27
     - The accuracy samples were seeded by the sample alone and centred on typical, so every corner
       held the same 10 parts and the half-step trim residual was never set up at slow_cold or
       fast_hot (-0.173 C at fast_hot when set up). The datasheet claimed that the least-squares
       fit is the best a two-point calibration can approach.
     - margin
     - Draws centred on the corner's sheets, seeded by corner and sample; the half-step part read
       with both neighbouring codes in every corner's nominal run; ``make accuracy-sweep`` at the
       three corners; the datasheet names the least-squares fit and gives the two-point
       calibrations beside it (doc/failures.rst, item 34).
     - temperature_error (CI run of b26adcd: 0.139 to 0.183 C over the 30 samples); doc/accuracy_sweep.rst
   * - D28
     - The sign-off takes about 480 CPU minutes, 64 minutes on 8 cores, against CI's 30-minute
       aim. Every lever that keeps what the specification fixes saves at most 30 to 50 CPU minutes;
       the two that would save more change the 32 cycles before each read or the clock's source
       impedance.
     - margin
     - The 30-minute aim is recorded as out of reach (README, section 2.1). CI is held to 75
       minutes on 8 cores, every new bench is short, and the model deck's eighth search operating
       point, which only printed, is gone.
     - the wall time that .ci/run prints (2,607 s in the CI run of b26adcd)
   * - D29
     - The 1 mK budget credited a larger input pair with its higher gm, while its flicker noise
       follows the gate area: a pair of 480/7 um gives 0.70 to 0.79 mK, not 0.55 mK, and a 7 um
       channel in weak inversion adds 23 to 30 degrees of lag that the kit's model leaves out.
     - blocks resolution_stretch
     - Planned for release 1.1: the pair about 3,400 um2 a side at most 3 um long, and the budget
       rebalanced to 0.90 mK.
     - resolution_stretch, which gates nothing and is missed
   * - D30
     - An identical always-on switch in the opposite arm cancels D21's error only at 22 C, because
       the arm ratio moves from 0.63 to 1.55 over temperature; the worst case falls by 30 %.
     - blocks supply_sensitivity by that route
     - The matching option is dropped; the switches are to be sized against the row.
     - supply_sensitivity, not built
   * - D31
     - With EN low the IP would still draw about 15 uA: the bridge, three VDD/2 references and the
       logic's flip-flops clocked in reset.
     - blocks the power-down row of release 1.1
     - Planned with the digital output: EN opens the bridge, turns off every reference and mirror
       and gates CLK at the core and the logic.
     - the power-down bench of release 1.1, not built
   * - D32
     - The deck had 798 PSP devices against 800, and release 1.1 adds more, while the search state's
       evaluations scale with the count.
     - margin
     - The unused mirror is gone (797 devices). The bridge's static decode is to move into the
       logic, and each block's extracted count is recorded when it is drawn.
     - cost_devices (797 in the CI run of b26adcd)
   * - D33
     - Raising EN with RST_N high restarts the search 34 us after EN, inside the 50 us of
       start-up.
     - margin
     - Planned with the digital output: the logic holds its reset for 50 CLK cycles after EN rises.
     - the power-down and logic benches of release 1.1, not built
   * - D34
     - Resolution, first-integrator peak, phase margin and swing were stated without their
       conditions: each corner's own temperature, the settled 64-cycle window, the loop bench's
       represented load, 60 dB at 10 uA.
     - none (documents)
     - Conditions stated.
     - datasheet, sections 5 and 6.3; README
   * - D35
     - The trim DAC's unit strips had substrate ties only in the ring, so the middle of each 100 um
       strip lay up to 51.5 um from a tie, against the 20 um of the kit's rule LU.b for any portion
       of N+ Activ. The kit's deck passed it, since it flags only a shape that no tie reaches.
     - blocks (a kit rule)
     - Eight tie columns in the row, a strip wide, at the strip pitch and mirror symmetric; the
       furthest part is 17.8 um from a tie.
     - ``make latchup`` in ``make check``, on both drawn blocks; doc/failures.rst, item 36

6 Status
--------

Every whole-circuit bench runs to its end at the three locked corners, and so do all 30 of the
search's mismatch runs, with opamp1 and trim_dac from their extracted layouts, since the search bench
steps at most 100 ns (doc/failures.rst, item 23); the offset row is met at every corner. The search
finds its code in 239.5 cycles at every corner, and the planted offsets of ``make search-offsets``
come back within half a step (doc/search_offsets.rst). The trim codes 0 and 15 find the same code at
fast_hot (doc/search_trim_codes.rst). With D19's fix the first integrator's peak is inside its row at
every corner. D20, found by the model, was fixed in opamp1 before the resolution row was met. D17
stands as a margin item, with its crossed corner on signoff/pending. D18's cost rows stand on
signoff/pending: the convert bench counts its switching instants, 19.1 to 33.4 a period against 12
(CI run of b26adcd),
and the analysis of doc/failures.rst, item 24, puts the budget beyond this clocking. The sign-off
fits CI's time because the whole-circuit decks use KLU, which removed the matrix factorisation's
45 % of the CPU (doc/failures.rst, item 21). Both drawn blocks keep every part of N+ Activ within
20 um of a substrate tie (D35; at most 17.8 um, in trim_dac), which ``make check`` checks before the
sign-offs.

The evidence of section 5 is in place for D22, D23 and D25 to D28: the conversion rows read the
charge balance, the start-up row can fail, the resolution is an expected value at the worst of three
codes, and the accuracy samples and fixed cases follow the corner. D21, D24 and D29 to D33 are design
changes of the next work, and the rows that they need (supply_sensitivity, wrong_decisions) stand
on signoff/pending as not built.
