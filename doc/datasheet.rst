HUTCAL datasheet
================

1 Description
-------------

HUTCAL is a resistor-bridge temperature sensor for the hotspot monitor of an accelerator die, in IHP
SG13G2 at 1.08 to 1.32 V and -40 to 125 C. A Wheatstone bridge of rsil (+3100 ppm/K) and rhigh
(-2300 ppm/K) drives its output current into the virtual grounds of a fully differential active-RC
integrator. A 4-tap resistive FIR-DAC, switched between the rails, balances that current, so the
bitstream mean is the ratio of the bridge current to the DAC full scale and does not depend on the
supply. The loop is a continuous-time, second-order, feedforward delta-sigma modulator clocked at
1 MHz. Every power-up runs a successive-approximation search that trims the first opamp's offset.

2 Pins
------

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for the analog core and the logic
   * - IBIAS
     - input
     - 1 uA sourced into the pin
   * - CLK
     - input
     - 1 MHz, 50 % duty
   * - RST_N
     - input
     - active low, asserted asynchronously, released on a CLK falling edge; must stay low for at
       least 50 us after VDD reaches 1.08 V
   * - TRIM[3:0]
     - input
     - static batch trim of the bridge, 16 geometric steps of about 5.4 %
   * - BITSTREAM
     - output
     - modulator output, one bit a CLK period, 1 when the bridge current exceeds the DAC's share
   * - READY
     - output
     - high once the search has finished, until the next reset

3 Operation
-----------

3.1 Conversion
~~~~~~~~~~~~~~

The comparator decides sign(V1 + V2) at each CLK rising edge. Four flip-flops capture the decision half
a period later and drive one DAC unit each per side: 2r to VDD or r to VSS (r = 250 kohm rppd), so each
unit sources or sinks exactly VDD/(3r) at the VDD/3 virtual ground and the full scale is
I_FS = 8 VDD/(3r), 12.8 uA at 1.2 V. The second integrator is switched-capacitor. The taps d1, d2 and
d3 reach its virtual grounds through capacitors in the ratio 3:2:1, which compensates the DAC's
delay. The loop coefficients come from ``model/loop.py`` and are listed below.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Set by
   * - a1
     - 0.5
     - I_FS T / C_int1, with C_int1 = 30 pF a side
   * - a2
     - 0.25
     - C_S2 / C_int2 = 1/16
   * - k2 / k1
     - 0.25
     - equal comparator sum capacitors for V1 and V2
   * - c
     - 1
     - C_c1, C_c2, C_c3 = 0.133, 0.089, 0.044 of C_int2

In that model the quantisation noise falls at 41 dB/decade, the first-stage peak is half of the
full-scale step a cycle (0.21 V differential at 1.2 V), and the loop stays stable with a1 from 0.7 to
1.4 times nominal.

3.2 Start-up search
~~~~~~~~~~~~~~~~~~~

Under reset the logic holds the search set-up with SHORT high. Once RST_N is released and synchronised,
the search sets CODE[6:0] bit by bit from the MSB. In each step SHORT shorts the first opamp's outputs
and its first-stage outputs for one cycle, and 33 cycles after the step began the logic reads the
comparator: a positive output clears the bit under test. During the search the bridge taps are shorted
to each other and both opamp inputs are tied to one Kelvin contact on that short, the DAC is tri-stated,
C_int1 is disconnected, the second integrator is held in reset and a half-unit source lowers the
offset by half a step, so the result rounds. The sequence takes 2 cycles of reset synchronisation and 7
steps of 33 cycles, so READY rises 232.5 cycles after RST_N is released, as a run of the logic in
ngspice's d_cosim against a behavioural comparator showed.

The trim current flows through 2.25 kohm rppd resistors at the input pair's sources, so a step is
I times R and flat in temperature. The step is listed below, from the trim-step bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (uV)
     - Range (mV)
   * - typical
     - 72.0
     - +4.60 / -4.52
   * - slow_cold
     - 78.1
     - +4.95 / -4.88
   * - fast_hot
     - 65.2
     - +4.17 / -4.11

4 Blocks
--------

Each block is one file in circuits/. Their supply currents at typical are listed below, from the block
benches on the schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current (uA)
   * - bridge
     - four arms, 16-segment trim with one switch in series, tap switches, tap short, Kelvin tie
     - 10.6
   * - fir_dac
     - four static flip-flops, switch drivers, rppd units, compensation-tap drivers
     - 7.2
   * - opamp1, trim_dac
     - folded-cascode PMOS pair, class-AB output, CMFB; 127 unit sinks and a half unit
     - 33.4 with both bias inputs
   * - opamp2, integrator2
     - folded-cascode OTA with CMFB, C_S2, C_int2, compensation capacitors, reset
     - 7.0
   * - comparator
     - capacitive sum, StrongARM latch, SR latch, buffer
     - 0.5
   * - clock_phases
     - strobe, non-overlapping phases, flip-flop clock
     - 0.4
   * - bias
     - mirrors from IBIAS
     - 6.0 with the 1 uA input

5 Characteristics
-----------------

The README's results table gives every row of the specification at each corner, with the run that made
it and whether it comes from the schematic or the model.
