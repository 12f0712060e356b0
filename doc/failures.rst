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
