HUTCAL design failures
======================

Each failure met during the design is noted here with its cause and fix, newest last.

1 Half-step source of the wrong sign
------------------------------------

A behavioural run of the search logic in ngspice's d_cosim, with a comparator that saw a 1.234 mV
offset plus half a step, ended at code 46 with -62 uV left instead of code 47 with +10 uV. The search
keeps the largest code whose output is not positive, so a half step that adds to the offset moves the
result down by one. The half-unit source now lowers the input-referred offset by half a step while
SEARCH is high, and the same run ends at code 47.

2 First opamp stage short of gain
---------------------------------

A plain NMOS-load first stage gave only about 60 dB, because the kit's lv NMOS has a gm/gds near 50
even at L = 4 um (sizing tables, nmos_gain). The PMOS pair now folds into NMOS cascodes with PMOS
loads, which gives 85 to 94 dB over the corners.

3 Trim DAC step error at the MSB
--------------------------------

Equal switches on unequal groups put a 0.27-step DNL error at the MSB transition, from the switches'
different drops. The switch widths now scale with the group size, which removed it.

4 First integrator lost its gain under load
-------------------------------------------

With 10 uA of integrating current a side, the first class-AB output stage ran out of range and a
first-stage output hit the rail even at zero differential output, so the swing bench found no level
with 60 dB of gain. The NMOS pull-downs were mirrored at 0.56 times from the opposite side and the
common-mode sinks could move only 0 to 3 uA. The output stage is now a class-AB stage with a
floating current source and translinear bias (6.5 uA quiescent at typical), and low_v and high_gap_v
are 0.035 to 0.113 V at every corner.

5 DAC and trim switches leaked at 125 C
---------------------------------------

A PMOS drain on a virtual ground leaked 4.5 nA from its well at 125 C, and bridge trim switches at the
rail end of the rsil chains were estimated at tens of nA into the arms. The DAC's 2r leg is now switched
by an NMOS at the virtual-ground end, its r leg by a T-switch whose middle node is pulled to VDD while
off, and the bridge's trim switches sit at the tap end, where an unselected switch has its gate at least
0.18 V below its source.

6 Comparator operating point at slow_cold
-----------------------------------------

Newton starts from zero volts on every node, and the comparator's operating point did not converge at
ss and -40 C. A nodeset on the StrongARM tail gives it a starting guess.

7 Whole-circuit transient stopped at clock edges
------------------------------------------------

The first runs of the whole circuit stopped with "timestep too small" at clock edges, at 15 to 22 us
into the supply ramp, with method=gear and with the trapezoidal method alike. Runs without the FIR-DAC
or without the comparator completed, and so did the full circuit with a maximum step of 1 ns. The
bench fed the core from 0.5 ohm and 100 pF (a 50 ps time constant) and drove the clock buffer through
1 kohm into a gate, two very stiff nodes on which the trapezoidal method rings at every current step.
The bench now uses 2 ohm and 5 nF, drives the clock buffer straight from the pulse source, and ties
the trim pins to the ramping supply. With the trapezoidal method, reltol = 1e-3 and a 20 ns maximum
step the full circuit then ran through the ramp and the first clock cycles. method=gear still stopped
at 18 us, and a 500 ns maximum step stopped at 5.4 us.

8 Whole-circuit transient too slow for CI
-----------------------------------------

The whole circuit has some 730 PSP transistors. At about 10 us per device evaluation, six Newton
iterations a time point and some 230 time points a microsecond (each clock edge ripples through some
40 gate transitions), a simulated microsecond costs about 15 s of CPU. The 350 us search bench then
takes well over an hour and the 1,110 us convert bench several hours, against 2 and 10 minutes of
budget. This is not fixed. The whole-circuit rows stay on signoff/pending, CI caps those benches, and
the figures come from recorded runs (see the README).

9 Supply ramp stops the simulation at slow_cold and fast_hot
------------------------------------------------------------

With clock edges during the supply ramp, the search bench stopped with "timestep too small" at 11.6 us
(slow_cold) and 13.5 us (fast_hot). The bench now starts the clock once the ramp has ended, which the
pins allow because RST_N is low throughout. slow_cold still stops in the ramp, at 10.6 to 12.5 us (VDD
0.57 to 0.67 V at -40 C), with the trapezoidal method or gear, gmin of 1e-10, rshunt of 1e10, abstol of
1e-10 or a 10 ns maximum step. Removing blocks one at a time in a 16 us ramp run showed that it stops
with every block in place except the FIR-DAC. Holding the FIR-DAC's flip-flops at 1 while SEARCH is high
did not help; removing its compensation-tap drivers let the ramp pass, which may be chance. This is not
fixed. fast_hot now passes the ramp and stops at 34.5 us, at a clock edge.

10 Operating point with the supply already up
---------------------------------------------

The first version of the planted-offset bench (benches/search_offset.sp) started with VDD at its final
value. Its operating point did not converge after twelve minutes of stepping ("too many iterations
without convergence"). It now ramps the supply like the search bench and starts the clock after the ramp.

11 Stops at clock edges remain without the FIR-DAC
--------------------------------------------------

The planted-offset bench has no bridge and no FIR-DAC, and its -2 mV run still stopped with
"timestep too small" at 61.5 us, a CLK edge during the search. The whole-circuit search bench stopped
at 105.001 us at typical, also on a CLK edge. Every stop so far falls within a nanosecond of a CLK edge,
where the logic's adc_bridge sees the clock cross its single threshold and the clock tree, the
comparator's sequencing and the flip-flops switch together. With the present bench the whole-circuit
search at typical stops at 23.5 us, the third clock edge. Bridging the logic's clock from the ideal pulse
source instead of the clock net moved the stop to 44.5 us, so the bridge is not the cause. Short runs to
32 us without the comparator, without the bridge or without the FIR-DAC passed that point, and a run
without integrator2 stopped at 29.5 us, so no single block is the cause either. Not fixed. The next
candidates are fewer cascaded gate stages per clock edge, slower internal edges where speed is not
needed, and a defined power-up state in every latch.

12 Review sweeps without a result
---------------------------------

``make search-offsets`` ran its ten planted-offset runs side by side on eight cores at about 2.5 simulated
microseconds a CPU minute, so a 295 us run needs close to two hours. One run (-2 mV, typical) stopped with
"timestep too small" at 61.5 us. The other nine were stopped after 35 minutes of CPU each, at about a
quarter of their run. ``make search-trim-codes`` was stopped after 27 minutes of CPU a run. Both reports
in doc/ record this. The sweeps need the faster and more robust whole-circuit simulation of items 8, 9
and 11 first.

13 Supply ramp stopped the reworked core
----------------------------------------

The reworked core (predecoded trim select, gated clock, SAMPLE, cleared FIR-DAC flip-flops) stopped
in the supply ramp at 6.0 us at typical, VDD at 0.36 V, with "timestep too small" and some 40 Newton
iterations a timepoint. ``.options cshunt=1e-16`` (0.1 fF on every node, far below the wire loads)
carried it through the ramp with about 3 iterations a timepoint. At slow_cold the trapezoidal method
still stopped at 7.9 us. ``method=gear`` carried all three corners, and every whole-circuit deck now
uses gear with cshunt. One run with xtrtol 2 stopped in the ramp at 5.9 us, so xtrtol stays at 1.

14 Conversion stopped at clock edges
------------------------------------

The search ran to its end, and the conversion then stopped within 3 to 8 cycles, at typical at
310.5 us and in a conversion-only copy of the deck (logic replaced by fixed sources, no XSPICE device)
at 28.5 to 37.5 us, always on a CLK edge. The last accepted point was the edge's breakpoint or a
point less than 1 ns after it, and the failing step was as short as 80 ps. The options tried in that
copy, each without effect on the outcome: gear, xmu 0.4 and 0.2, gear with maxord 1, cshunt of 1 and
10 fF, rshunt 100 Mohm, gmin 1 nS, reltol 1e-4 and 1e-2, vntol 0.1 mV with abstol 0.1 nA, klu,
pivrel 0.1, a maximum step of 20 and 50 ns, clock edges of 0.2 and 10 ns, 2 kohm and 1 kohm clock
source resistance, a 0.01 ohm supply, and itl4 from 3 to 100 (which changed no iteration count, so
the failing Newton solve produces a NaN before any iteration limit). Diagnostic copies without
integrator2, without the FIR-DAC outputs, with integrator2 held in reset, and with the comparator
never strobed still stopped, a few cycles later or earlier. Two things carried the copy through:
breakpoints shortly before each clock edge, and a comparator strobed from an ideal source. The
ideal strobe is not allowed in the product, so the benches use the first: a source that drives only
its own resistor sets breakpoints 1 ns ahead of every edge that moves the loop and 0.8, 1.0 and
1.2 ns into it, where CLK crosses the first gates' threshold. With it the conversion-only copy ran
95 cycles at all three corners. The cause inside ngspice is not found. The search state needs the
guard only around each decision, so it is placed there (item 16).

15 Crossing breakpoints that were never set
-------------------------------------------

The first crossing guard was a pulse with zero width. Its corners were never hit, and the slow_cold
copy stopped 0.9 ns into an edge, on the step across the first gates. A pulse with zero width sets no
breakpoint at its corners. The guard now has a 0.2 ns width, and its corners are hit.

16 Search stopped at a decision edge at slow_cold
-------------------------------------------------

With the guard on the conversion only, the search bench stopped at slow_cold at 173.5 us, the CLK
edge on which the logic reads the third bit, releases the comparator and moves CODE and SHORT. A
guard on every edge of the run carried it but raised the reset state's cost from 55 to 95 timepoints
a us. The guard now covers the five edges around each decision, from the sample edge to the release,
and repeats every 34 cycles.

17 Offset servo settled outside its window at fast_hot
------------------------------------------------------

With the loop frozen, the FIR-DAC holds its last taps, and the servo must carry their current. At
fast_hot that left 59 mV on V1 with a 100 uS servo, above the 50 mV the measurement accepts, so the
run gave no figure. The servo is now 200 uS (time constant 0.15 us with 30 pF), and the measurement
accepts up to 0.1 V on V1, which is at most 6 uV at the opamp's input for its 85 dB of gain.

18 Simulation cost above its budget
-----------------------------------

With the guards in place the whole circuit runs at 55 to 61 timepoints a us in reset and 65 to 70 in
the search (budget 50), and at about 320 timepoints and 0.69 M PSP evaluations a us in conversion
(budgets 150 and 0.55 M). The PSP evaluations of the reset and search states are within budget. Three
attempts on the timepoints, on the search deck at typical to 120 us: a maximum step of 500 ns in place
of 200 ns (2 % fewer), clock edges of 1 ns in place of 2 ns (no change), and xtrtol 2 (stopped in the
ramp, item 13). Each clock edge costs about 25 timepoints in reset, because ngspice restarts the step
at a few ps after the edge's end breakpoint and doubles it back to the maximum. In conversion the
logic's edges spread over about 1 ns and the opamps settle after each kick, which the truncation-error
control follows at xtrtol 1. The rows stay on signoff/pending.

19 First-integrator peak above its own row at fast_hot
------------------------------------------------------

The convert bench at fast_hot (mean 0.63, I_FS 15.3 uA) found the first integrator swinging up to
0.69 V differential over the 64 converting cycles, against the project's own 0.476 V row (70 % of the
room at 1.08 V) and the loop model's 0.5 full-scale steps. The outputs stayed 0.3 V from the rails and
the mean error was 0.54 % FS, so the conversion is unharmed. The swing comes and goes with a period of
about 16 cycles, an idle pattern at this input. One cause shown by the review of the changed
architecture is the V2 pair's weight of 1.1 to 1.3 at fast_hot (D17). The cause that sets it and
its fix are in item 22.

20 A mismatch sample stopped on its first clock edge
----------------------------------------------------

In the sign-off run, the fast_hot search with mismatch sample 4 stopped at 20.5 us, the first CLK edge
after the supply ramp, with the trouble on the thermal node of an rppd resistor in the FIR-DAC
(xcore.xdac.xrp31.dt). The step guard does not cover that edge. A breakpoint 1, 5 or 10 ns ahead of
the edge, or a 100 ns maximum step, moved the stop to that breakpoint. ``.options rshunt=1e12``, 1 pS
from every node to ground, carried the run. The resistors' thermal nodes carry no heat with the kit's
self-heating off, and 1 pS is negligible on every circuit node (the trim DAC's smallest unit carries
15.6 nA, against 1 pA at 1 V). Every whole-circuit deck now sets it.

21 The sign-off did not finish in CI's two hours
------------------------------------------------

The first CI run of the reworked circuit was stopped at 7,200 s inside ``signoff run``. Its 33 search
runs (the offset row's ten samples at three corners and the nominal runs) took 15 to 17 minutes each,
eight at a time, and the three convert runs were queued behind them. A profile of the search deck to
45 us at typical (``rusage all`` and perf) showed the cause: of 73.7 s of analysis, 35.3 s went into
loading the PSP models (9.6 us an evaluation, 798 devices, 4,503 iterations) and 33.2 s into factoring
the 4,035-equation matrix with ngspice's default sparse solver. With ``.options klu`` the same run took
39.6 s, 2.2 s of it in the factorisation, at the same 1,588 timepoints and 4,503 iterations to within
one. Full search runs with KLU gave the same code and offset at typical (code 64, 0.55 uV against
0.56 uV) and took about 9 minutes each seven at a time; the fast_hot mismatch sample of item 20 ran to
its end. The whole-circuit decks now use KLU.

22 First-integrator peak at fast_hot, cause and fix
---------------------------------------------------

Item 19's peak has a cause that the loop model shows once its gains follow the corner. The first
stage's step, I_FS T / C_int1, follows VDD, the rppd sheet and the MIM capacitance: at fast_hot it is
1.33 times nominal (1.32 V, rppd and MIM at their bcs values). The second stage's coefficients are
capacitor ratios, and its compensation charge follows VDD alone (1.1 times). With a1 at 1.33 / 1.1 of
nominal and the V2 weight of 1.2 (D17), model/loop.py gives 1.3 steps of V1 at a mean of 0.63, where
the convert bench measured 1.35. The model's report had also read its peak at six inputs only; on 29
inputs from -0.7 to 0.7 the nominal peak is 0.8 of the step, not 0.5.

Fix: C_int1 from 30 pF to 45 pF a side (six 7.5 pF MIM units), which puts a1 at 1/3 nominally, 0.45
at fast_hot and 0.27 at slow_cold, all inside the range over which the model's sinc2 error stays at
3e-7. The second stage's ratios are unchanged. model/loop.py now reads its peak on 29 inputs and
prints it with the fast_hot gains as well. Convert bench, opamp1 and trim_dac extracted, run
build/c45 of 2026-12-20: v1_peak 0.212, 0.187 and 0.361 V at typical, slow_cold and fast_hot (limit
0.476 V), mean error 0.26, 0.27 and 0.15 % FS; the loops bench gives pm1 78.3 to 82.7 deg.

23 A mismatch sample stopped in the slow_cold supply ramp
---------------------------------------------------------

In the CI run of commit 34ff6c2 (C_int1 45 pF), the search with slow_cold mismatch sample 10 stopped at
8.82 us, with VDD at about 0.48 V in the ramp: "timestep too small, cause unrecorded", after the
resistor models had warned of node voltages beyond their range on every instance, which is the diverged
Newton iterate of D16 from which ngspice 45 retries. The same sample had run to its end with 30 pF. The
stop is deterministic: a copy of the deck run to 12 us stopped at the same 8.82202 us with KLU and with
the default solver. Two attempts carried the ramp: cshunt of 1 fF in place of 0.1 fF, and a maximum
step of 100 ns in place of 200 ns. With the 100 ns step the sample ran to its end: code 69, offset
+23.9 uV, startup 13.8 us, 5 % more timepoints in reset and search. Neither is taken into the
sign-off deck: each change of the Newton path moves such stops to other runs, and the last three
batches of 33 to 36 whole-circuit runs each had about one stop in a different place (items 20 and 23),
so a change needs a whole new batch to show that it carries every sample. The offset row stays on
signoff/pending with a 'tool:' reason, and this run with the 100 ns step stands in for the sample.

A whole batch then showed the 100 ns step carrying every run: the search bench at the three corners
with its ten mismatch samples each, 33 runs (``signoff sim signoff/hutcal.toml search --samples 10``,
run build/b100 of 2026-12-20), all ran to their end. The offsets were -90.1 to 27.8, -43.1 to 61.0
(sample 10 at +23.9 uV) and -42.1 to 29.0 uV, the same ranges as the other 29 samples gave with
200 ns. In the nominal runs the step added 1 to 4 % to the timepoints of reset and search at typical
and fast_hot, and 14 to 18 % at slow_cold. The search bench now steps at most
100 ns and the offset row is met. The search sweeps' deck (benches/search_offset.sp) keeps the 200 ns
with which doc/search_offsets.rst and doc/search_trim_codes.rst were run.

24 Conversion state above its counted budget
--------------------------------------------

The convert bench runs the conversion at 285 to 319 timepoints and 0.77 to 0.88 M PSP evaluations a
us (budgets 150 and 0.55 M). The plan ties the timepoints to the switching instants, at about 13
timepoints each, and allows 12 a period. The instants are now counted from the waveforms by the
convert bench (``convert_instants_per_period``): every crossing of VDD/2 by each of the 72 core nodes
that swing rail to rail in conversion, in time order, grouped into instants that open at a crossing
and last one fan-out-of-four delay of sg13g2_inv_1 at typical (45 to 48 ps in a run of three
inverters each loaded by three more, build/exp of 2026-12-20). Gates that switch one after another
thus count as separate instants once they are more than that delay apart.

The attempts ran on a conversion-only copy of the convert deck (logic replaced by fixed sources at
code 64, ``.options trtol=1`` in place of the XSPICE devices' truncation tolerance, 30 to 40 us of a
typical run, runs in build/exp of 2026-12-20). The copy gives 326 timepoints a us (254 accepted, 72
rejected) and 0.89 M evaluations, where the convert bench gives 319 and 0.87 M at typical, and 26.1
instants a period, where the convert bench gives 24.9. Counted alone, clock_phases gives 10.0 of
them, the comparator 7.7 and the FIR-DAC 13.3, at 12.5 timepoints an instant.

- Clock edges of 0.5 ns in place of 2 ns, the step guard scaled with them: 329 timepoints a us, no
  change.
- Trapezoidal integration, plain and with xmu 0.4: both stopped in the supply ramp at 4.7 to 4.9 us.
- trtol 7, as xtrtol 7 would give: 178 timepoints a us, still above 150; trtol 2 stopped in the
  ramp at 6 us. xtrtol stays 1 in any case, because 7 let latches change state without their clock
  (D16).

Diagnostic copies show where the cost lies: with the FIR-DAC's clock held, 241 timepoints a us; with
the comparator's strobe held, 212; with the FIR-DAC, the comparator and integrator2's phases all held,
so that only clock_phases switches, 175, and 153 without the step guard. The non-overlapping phases
alone, unloaded, thus cost about the whole budget. Reaching 12 instants needs the three blocks to
share their edges: the comparator strobed by a phase edge that already exists, the FIR-DAC's drive
switching in the same instant as its flip-flops, and fewer gates between CLK and the phases. That is a
redesign of the clocking, not made here; the rows stay on signoff/pending with these figures.

25 First-integrator peak at a crossed corner
--------------------------------------------

The convert bench at the six crossed corners (``make crossed-corners``, run build/crossed_convert of
2026-12-20) ran to its end at each and met the mean-error and supply rows, but the crossing of slow
transistors at 1.08 V and -40 C with the fast passives gave a V1 peak of 0.631 V against the 0.476 V
of its own row (0.19 to 0.36 V at the locked corners). Cause: the fast passives raise the first
stage's step by about 9 % (item 22), and at slow and cold opamp2's output common mode lowers the
weight of V2 in the comparator's sum to 0.6 to 0.8 (design review D17), which the loop model shows
raising the peak. The mean error there is 0.25 % FS and the peak is inside the 0.68 V of room. Fix,
not made yet: D17's linear common-mode sense in opamp2. The case is listed on signoff/pending.

26 Resolution above 5 mK from the first opamp's flicker noise
-------------------------------------------------------------

The first runs of the sensor model (benches/model.py, nominal runs of 2026-12-21 in build/model_nom
and build/model_corners) gave a resolution of 5.20 mK at typical, 4.84 mK at slow_cold and 5.21 mK at
fast_hot against the specification's 5 mK. The noise of the conversion set-up, referred to the
virtual grounds, was all but entirely opamp1's flicker noise: in the 1 to 10 Hz band the input pair
gave 54 % of the power, the folding sinks XM2P and XM2N 27 %, the common-mode injectors XMIP and
XMIN 17 % and the rest of the opamp 2 %, while the bridge and FIR-DAC resistors gave about 2 %. The
plan's noise budget allowed 2.5 mK for the opamp's flicker noise, about half of what it gave.

- The sinks were lengthened to 16 um (12 um wide in two fingers of 6 um) and the injectors to 8 um
  (32 um wide), each against an unchanged reference. The first stage lost its balance: the sinks'
  current rose against their 1 um wide, 8 um long reference, the folded branch starved, and the long
  injectors slowed the common-mode loop. The extracted opamp had a systematic offset of 16 mV and
  54 dB of gain in the conversion set-up, the loop bench found no phase margin at typical, and
  phase_margin_cm1 fell to 33 degrees at fast_hot (run build/ls_new of 2026-12-21).
- Fix: the sinks and every device that mirrors the same bias (XMB1, XMB2, XMC0) were made 16 um
  long with fingers of the same 2 um width, so the ratio of 6 is kept by construction, and the
  injectors were left at 2 um. The input pair was lengthened from 2 to 3 um (144 um2 a side). In the
  1 to 10 Hz band the pair now gives 50 % of the noise power, the injectors 32 %, the sinks 12 % and
  the loads 4 %. opamp1 grew from 124.6 by 171.6 um to 235.6 by 172.6 um and passed its own
  sign-off; the first-integrator phase margin is 72.8 to 76.8 degrees and the tail keeps 0.239 V at
  slow_cold (runs build/ls_new2 and build/model_n3 of 2026-12-21). The resolution became 4.46, 4.36
  and 4.43 mK at typical, slow_cold and fast_hot. The injectors are the next term to shorten, which
  needs the common-mode loop to be compensated again.

27 The FIR-DAC's state in the model's DC runs
---------------------------------------------

The model holds one FIR-DAC all ones and one all zeros through DC sweeps. Node sets on the master
latches were ignored: the operating point needed gmin stepping, which starts again without them, and
both copies came out with three taps one way and one the other, which then changed during the
temperature sweep. Fix: each master node has 1 kohm to the rail that it must sit at. Once there, the
resistor carries no current, so it does not load the latch, and it removes the other stable state.
The trim deck now reads +6.4 uA and -6.4 uA a side for the two copies at typical, as the units'
VDD/(3r) predicts.

28 The convert bench's balance run at typical and 125 C
-------------------------------------------------------

The agreement bench first ran the convert bench's two runs at typical and 125 C, a point that the
convert bench itself never meets. The whole-circuit transient ran to its end, but the second run,
the bridge and FIR-DAC alone clocked into all ones and all zeros, stopped with a time step too small
on the first flip-flop's master node at the first phase-1 edge (run build/agree_try of 2026-12-21).
The agreement bench does not need that run, because the model stands in its place, so it was taken
out of the agreement bench. The convert bench keeps it at its three corners, where it ran to its end
in every CI run. Its cause at this point was not traced further.

29 A mismatch sample stopped in the slow_cold supply ramp again
---------------------------------------------------------------

With opamp1 reworked for noise (item 26), the CI run of 965146d stopped one of the 30 search runs,
slow_cold sample 8, in the supply ramp at 8.64 us with a time step too small and no cause recorded,
which is the Newton runaway of design review D16 at a low supply. The other 29 runs met the offset
row. The stop was reproduced in a copy of that run's deck cut at 30 us. With cshunt raised from
0.1 fF to 1 fF on every node, a tenth of the least wire load, the same copy passed the ramp. Copies
with breakpoints every 50 or 100 ns through the ramp were still short of 25 us after two minutes,
when they were stopped. The search bench now runs with 1 fF; the other decks keep 0.1 fF.

30 Two layout faults built at once collided in the PCell library
----------------------------------------------------------------

The CI run of 0dc6532 met or listed every row, but its faults check failed: the sign-off builds each
planted fault in its own copy at the same time, and with the short input pair a second fault now
draws opamp1 beside the small Miller capacitors. IHP's PCell library writes a preprocessed module
under a fixed name in the temporary folder as it loads and removes it afterwards, so one build
removed the other's file and stopped with a missing file, which counts as no catch. Fix: each layout
script points Python's temporary folder at a folder of its own before it loads the library. The
drawn polygons and labels of both blocks are unchanged (compared flattened against the previous
scripts' output).

31 The conversion rows read the quantisation error of a 64-bit window
---------------------------------------------------------------------

function_typical, function_corners and agreement took a sinc-squared mean of the 64 converted bits,
which errs by 0.13 % FS rms and 0.40 % FS at worst from quantisation alone, so an error of the
design up to about 0.6 % FS could pass (design review D22). The window mean is now the first
integrator's charge balance: the FIR-DAC's state averaged over each cycle, read from the switch gates
of its four taps, less the change of V1 across the window over the V1 step of one unit. The step is
fitted in the same run from V1's change each cycle. A straight-line fit read the step 1.2 % low with
0.74 mV of residual, because about 1.2 % of a cycle's charge reaches C_int1 only after the next edge
(0.4 to 1.8 % over the corners and temperatures). The fit now carries that late charge as a term in
the state held at each edge, which left 0.02 to 0.04 mV of residual (0.23 mV at fast_hot). A fit on
the 64-cycle window alone fails when the loop sits in a tone, in which the state does not change
(31 of the 64 cycles at typical), so the step is fitted from 4 cycles after READY. The expected value
is now the balance at the design's VDD/3 instead of the run's own common mode, whose distance from
VDD/3 is printed (1.6 to 3.3 mV). At typical the error fell from 0.262 to 0.006 % FS, and a 32, 48
or 64-cycle window moves the charge-balance mean by at most 1e-5 where the sinc-squared mean moved
by 0.01 (runs build/convert/typical_v3, slow_cold, fast_hot of 2026-12-21).

32 The start-up row could not fail
----------------------------------

settle_time took each signal's final value as its mean over the last microsecond before RST_N
rises and ended its window there, so a node still drifting at the release was judged against
itself: nodes settling with time constants of 30 and 60 us reported 48.0 and 48.9 us (design review
D23). The row also watched the node voltages of the weak-inversion mirrors, where a 2 % band is
about 30 % in current, and the comparator's mirror, whose drain nothing used. The mirror was
removed. The row now watches the channel currents of the bias cell's three output mirrors, saved
from the PSP instances without adding anything to the netlist, and both opamps' output common
modes. Their final values are the means over the 8 cycles before the search's last strobe, and the
window runs from VDD reaching its minimum to there. A final value from the conversion set-up was
tried first, and failed every run, because opamp2's output common mode sits 5.6 % higher in
conversion than in the search state. Judging every sample after the release reported about 240 us,
because opamp1's common mode drops inside each SHORT cycle and overshoots for about 4 us after it,
so samples are not judged while SHORT or SAMPLE is high or within 8 us after SHORT falls. The
earlier 17.1 us at typical came from the ib_trim node voltage, while that branch's current was
within 0.06 % (run build/startup/search_typical_2 of 2026-12-21: 13.7 us, set by opamp1's common
mode).

33 The resolution was one seeded draw
-------------------------------------

The model synthesised noise from the .noise spectrum with seeds 1 to 8 at every corner, a set that
lies low among the estimator's spread (4.32 to 5.24 mK over 40 sets), with nothing slower than 1 Hz
in the synthesised record, and without the record length stated (design review D26). The figure is
now the expected value computed from the spectrum through the response of one conversion and the
removal of a 1 s record's mean, with flicker noise continued below 1 Hz at its own slope, and the
noise deck runs at the found code and at the trim DAC's codes 0 and 127. The figure rose from 4.46
to 4.89 mK at typical. Two traps were met on the way. .noise from 1 Hz to 500 kHz at five points a
decade ends at 398 kHz, so the spectrum's last value is held up to half the clock. An operating
point solved from zero costs about 1,000 iterations of gmin stepping in the model's decks, so the
later decks start from a .nodeset of the sensor deck's last point; a node set written after the ac
analysis holds the small-signal solution and made every later point fall back to gmin stepping, and
a sweep that starts at -40 C from the 125 C point fell back too, so the node set is written right
after the sweep and the sweeps run down from 125 C.

34 The accuracy samples were narrow and the same at every corner
----------------------------------------------------------------

Each mismatch sample's sheets were seeded by the sample number alone and centred on the typical
sheets, so the 30 runs held 10 parts, the same at every corner, and only trim codes 2 to 10 were
chosen; the half-step trim residual, the largest item of the budget, was never set up at slow_cold
or fast_hot (design review D27). The draws are now centred on the corner's own sheets and seeded by
the corner's name and the sample, and every run adds the part with IBIAS moved by 1 % either way
after the search and the same part with its arm ratio moved half a trim step off, read with both
neighbouring codes. The half-step case ran at first in each corner's nominal run alone, where it
was the worst case (0.152, 0.159 and 0.166 C), but the CI run of 9bae5b4 showed that a row with
mismatch samples judges the samples only, so its figure (0.120, 0.133 and 0.178 C at worst) did not
hold the case. Every run, the samples included, now carries it. ``make accuracy-sweep`` at slow_cold and fast_hot set up parts whose arm ratio lies
beyond the 16 trim codes (rsil -14 % with rhigh +25 % around the slow corner's sheets, and the
reverse around the fast one's, 6.75 and 5.25 sigma from the typical sheet), which stop at code 15
or 0 and read -0.506 and +0.668 C. The trim's range is set for three sigma about the typical sheets,
and the kit's corner already holds three sigma of the same spread, so these parts are beyond the
kit's spread; doc/accuracy_sweep.rst lists them beside the worst of the parts inside the trim's
range.

35 The swing bench fell back to a transient operating point
-----------------------------------------------------------

signoff noted in every run that the swing bench's operating point had converged only through
ngspice's transient fallback. The starting point converges by gmin stepping; the fallback came at
slow_cold only, at sweep points where the requested V1 (up to 1.2 V) exceeded VDD (1.08 V) and the
ideal load current pushed an output past its rail. The sweep now ends at 1.2 V or VDD, whichever is
lower. A sweep to VDD at every corner removed it at slow_cold but brought two fallbacks at fast_hot,
where the output common mode is 10 mV below VDD/2, and a load that softens past the rails did not
converge at all. The swing figures are the same to the last digit at all three corners (runs
build/startup/swing_before and swing_after of 2026-12-21).

36 The trim DAC's unit strips were out of reach of a substrate tie
------------------------------------------------------------------

The kit's latch-up rule LU.b asks that any portion of N+ Activ in PWell lie within 20 um of a
substrate tie. The trim DAC's row had ties only in its ring, so the middle of each 1 by 100 um unit
strip lay up to 51.5 um from one, and 173 strips broke the rule. The kit's KLayout deck, which the
sign-off runs, flags only an N+ shape that no grown tie touches, and each strip's ends touch the
ring's, so DRC passed. The row now has eight tie columns, each a substrate tie as wide as a strip in
a slot of the strip pitch, after runs of 22 strips (21 at the centre), placed mirror symmetric so
every group's centroid stays at the row's centre and every strip still sees active 0.6 um away on
both sides. Each column breaks for the gate strap, and no poly bridge crosses it. The furthest part
of N+ Activ is now 17.8 um from a tie, and ``make latchup``, part of ``make check``, reads the rule as
written on both drawn blocks. The row is 12.8 um longer (330.7 um) and the extraction holds 119 fF
more wiring; msb_dnl is 0.0407 LSB at worst, as before (``signoff run signoff/trim_dac.toml`` on
the committed tree and on the changed one, 2026-12-24).

37 The conversion at -40 C stopped after the trim DAC's extraction changed
--------------------------------------------------------------------------

With the tie columns of item 36, Magic lists the trim DAC's devices in another order, and the
extraction holds 119 fF more wiring. In the CI run of 77f20ff the agreement bench's run at typical and
-40 C stopped at 320.6 us, 94 ns after a CLK rising edge, with a time step too small and no cause
recorded. From 300 us on, the resistor models had warned 385 times of node voltages beyond their
range, the diverged Newton iterate of design review D16. In the last accepted points opamp2's fold
node fn was rising at 33 V/us from 0.37 V, after the second integrator's inputs had moved 0.3 V
apart. A copy of that run's deck stopped at the same 320.595 us, and so did the copy with itl4 of 40.
The copy with the previous layout's extraction ran to its end, with 349 warnings, and so did copies
with cshunt of 1 fF and with a maximum step of 100 ns, with no warning. The convert deck, which the
convert and agreement benches share, now runs with 1 fF on every node, as the search bench has since
item 29. In that copy the conversion took 321 timepoints a us, against 313 with the previous
extraction and 0.1 fF.

38 The swing bench fell back to a transient operating point again
-----------------------------------------------------------------

The same CI run noted the transient fallback of item 35 again, at typical: gmin and source stepping
failed at the first point of each of the four sweeps. For a DC analysis the new trim DAC extraction
differs from the old one only in the order of its devices, and with the old extraction the bench
found every first point by gmin stepping. The bench now gives Newton a start at the outputs' common
mode (VDD/2) and the inputs' (VDD/3) with .nodeset. At all three corners gmin stepping then finds
every point, and the swing figures are the same to the last digit (``signoff sim`` of the swing bench
at each corner, 2026-12-24).
