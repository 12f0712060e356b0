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

The comparator is a StrongARM latch with two input pairs, one on V1 and one on V2, of equal size, so it
decides sign(V1 + V2) with k2/k1 = 1 at equal common modes. It fires while CLK is low and holds its
decision in an SR latch until the next strobe. The FIR-DAC's four flip-flops capture the decision on
phase 1, after the next CLK rising edge, and drive one unit each per side: 2r to VDD or r to VSS
(r = 250 kohm rppd), so each unit sources or sinks exactly VDD/(3r) at the VDD/3 virtual ground and the
full scale is I_FS = 8 VDD/(3r), 12.8 uA at 1.2 V. The second integrator is switched-capacitor: phase 1
(CLK high) samples V1, phase 2 (CLK low) moves the charge into C_int2. The taps d1, d2 and d3 reach its
virtual grounds through capacitors in the ratio 3:2:1, which compensates the DAC's delay. The loop
coefficients come from ``model/loop.py`` and are listed below.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Set by
   * - a1
     - 1/3
     - I_FS T / C_int1, with C_int1 = 45 pF a side (0.45 at fast_hot, 0.27 at slow_cold)
   * - a2
     - 0.25
     - C_S2 / C_int2 = 1/16
   * - k2 / k1
     - 0.25
     - V1 + V2 at the comparator's equal input pairs, with V2 scaled by C_int2
   * - c
     - 1
     - C_c1, C_c2, C_c3 = 0.133, 0.089, 0.044 of C_int2

In that model the quantisation noise falls at 41 dB/decade, the first-stage peak over inputs from -0.7
to 0.7 is 0.65 of the full-scale step a cycle (0.19 V differential at 1.2 V, 0.27 V with the fast_hot
gains), and the loop stays stable with a1 from 0.7 to 1.4 times nominal. The step I_FS T / C_int1
follows VDD, the rppd sheet and the MIM capacitance, while the second stage's coefficients are
capacitor ratios, so a1 ranges from 0.27 at slow_cold to 0.45 at fast_hot (design review, D19). The V2 pair's weight follows opamp2's output common mode, which moves with its
differential output, so it falls to 0.6 to 0.8 at slow_cold and rises to 1.1 to 1.3 at fast_hot (design
review, D17). The convert bench's first-integrator peak covers it.

3.2 Start-up search
~~~~~~~~~~~~~~~~~~~

Under reset the logic holds the search set-up with SHORT high, and its outputs take their reset values
as soon as RST_N is low, before any CLK edge. Once RST_N is released and synchronised, the search sets
CODE[6:0] bit by bit from the MSB in steps of 34 cycles. SHORT shorts the first opamp's outputs and its
first-stage outputs and clears the comparator's SR latch for one cycle. On the 32nd rising edge after
the release SAMPLE rises, the comparator fires once in that cycle's CLK-low half, and the next rising
edge reads BIT: a positive output clears the bit under test. During the search the bridge taps are
shorted to each other and both opamp inputs are tied to one Kelvin contact on that short, the FIR-DAC is
tri-stated with its taps cleared, C_int1 is disconnected, the second integrator is held in reset with
both phases low, and a half-unit source lowers the offset by half a step, so the result rounds. READY
rises 239.5 cycles after RST_N is released, in the search bench at every corner.

The trim current flows through 2.25 kohm rppd resistors at the input pair's sources, so a step is
I times R and flat in temperature. The step and range are listed in doc/search_offsets.rst from the
planted-offset runs.

3.3 Signals
~~~~~~~~~~~

The core's digital inputs each enter through a gate of its own. The clock gate holds both phases of the
second integrator and the FIR-DAC clock while SEARCH is high, and strobes the comparator only while
SAMPLE is high, so in the search only CLK's first gates and the one strobe of each step switch. The
signals between the logic and the core are listed below.

.. list-table::
   :header-rows: 1

   * - Signal
     - Under reset
     - Search
     - Conversion
   * - SEARCH
     - high
     - high
     - low
   * - SHORT
     - high
     - high for the first cycle of each step
     - low
   * - SAMPLE
     - low
     - high for the 33rd cycle of each step
     - high
   * - CODE[6:0]
     - 1000000
     - bit under test set, bits above it decided
     - found code, held
   * - READY
     - low
     - low
     - high

4 Blocks
--------

Each block is one file in circuits/. opamp1 and trim_dac are drawn (layout/opamp1.py,
layout/trim_dac.py) and every bench simulates them from their capacitance-only extraction. The blocks
are listed below with their PSP 103 instances in the whole-circuit deck.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - PSP devices
   * - bridge
     - four arms, 16-segment trim with one switch in series, predecoded select, tap switches, tap
       short, Kelvin tie
     - 146
   * - fir_dac
     - four transmission-gate flip-flops cleared by SEARCH, switch drivers, rppd units,
       compensation-tap drivers
     - 148
   * - opamp1
     - folded-cascode PMOS pair, class-AB output, CMFB, output and first-stage shorts; drawn
     - 130 extracted (45 in the schematic)
   * - trim_dac
     - 127 unit sinks of 1 um by 100 um, centring and half units, reference, two gates a code input;
       drawn in common centroid
     - 252 extracted (164 in the schematic)
   * - opamp2, integrator2
     - folded-cascode OTA with CMFB, C_S2, C_int2, compensation capacitors, reset
     - 44
   * - comparator
     - StrongARM latch with V1 and V2 pairs, SR latch, output buffer
     - 29
   * - clock_phases
     - input gates, comparator strobe, NOR pair for non-overlapping phases
     - 28
   * - bias
     - mirrors from IBIAS
     - 9
   * - hutcal_core
     - SEARCH and SHORT input gates, wire loads
     - 8

The layouts of the two drawn blocks are shown below (opamp1 235.6 by 172.6 um, trim_dac 317.9 by
125.3 um).

.. image:: opamp1_layout.png
   :width: 45 %

.. image:: trim_dac_layout.png
   :width: 90 %

5 Characteristics
-----------------

The main characteristics are listed below, from the CI run that the README's results table names, at
the typical corner (1.2 V, 25 C) unless stated, with opamp1 and trim_dac from their extracted layouts.
The README's table gives every row of the specification at each corner.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Value
   * - Supply current while converting
     - 61.5 uA (52.0 uA at slow_cold, 75.8 uA at fast_hot)
   * - Bitstream mean against the resistor balance
     - 0.26 % FS (0.17 and 0.04 % FS at slow_cold and fast_hot)
   * - Search time, reset release to READY
     - 239.5 cycles at every corner
   * - Start-up, VDD minimum to biases and common modes within 2 %
     - 17.1 us (13.6 to 23.7 us over the corners)
   * - First-opamp offset after the search, 10 mismatch samples a corner
     - -72.3 to 42.0 uV over the 30 runs
   * - First-integrator peak, differential
     - 0.21 V (0.16 V at slow_cold, 0.36 V at fast_hot)
   * - First-integrator phase margin
     - 75.9 deg (72.8 to 76.8 deg over the corners)
   * - Temperature error after the fit, model, 10 samples a corner
     - 0.19 C at worst over the 33 runs (section 6.2)
   * - Resolution in 10 ms, model with noise from .noise
     - 4.46 mK (4.36 to 4.46 mK over the corners, section 6.3)
   * - Model against transistors, bitstream mean
     - 0.21 to 0.40 % FS at -40, 25 and 125 C (section 6.4)

The first curve is the start-up search at typical: the supply ramp, RST_N released 50 us after VDD
reaches 1.08 V, the first opamp's differential output in the search, which SHORT resets at each
step's start and which moves less at each step as the code approaches the offset, and CODE as it is
decided from the MSB. The
second is the start of conversion after READY: the first integrator's output, which sits near its
peak while the cleared delay line fills (D15), and the bitstream. Both come from ``doc/plots.py`` on the
CI run's typical search and convert runs.

.. image:: search_typical.png
   :width: 80 %

.. image:: convert_typical.png
   :width: 80 %

6 Accuracy and resolution
-------------------------

6.1 Sensor model
~~~~~~~~~~~~~~~~

The accuracy and resolution rows come from the sensor model (model/sensor.py), which takes every
parameter from block simulations that the model bench (benches/model.py) runs at the corner and
mismatch sample being judged, with opamp1 and trim_dac extracted and the bridge, FIR-DAC and bias
from their schematics. Three decks run for each part (model/blocks.py):

- The trim deck holds the bridge at each of the 16 trim codes, and one FIR-DAC all ones and one all
  zeros, at VDD/3 and 25 C. The code whose mean lies nearest the nominal part's mean is chosen, as
  the production test would choose it.
- The sensor deck makes the search at 25 C in the real search set-up, with the taps shorted, the
  inputs on the Kelvin tie and the half-step source on, and decides each bit by the logic's rule from
  the sign of the opamp's DC output. With the found code held it then sweeps the conversion set-up
  from -40 to 125 C in steps of 5 C. A servo holds the opamp's output near zero, so the virtual
  grounds sit at the opamp's own balance, and the currents of the bridge, the FIR-DAC and the
  leakage into the integrator are read at those voltages. The switches' resistance and its TC and
  the junction leakage are in these currents, because the cells are transistors. The open-loop gain
  and the MIM capacitance are read at the corner's temperature.
- The noise deck refers the noise of the conversion set-up to a differential test current at the
  virtual grounds, from 1 Hz to 500 kHz (.noise, without KLU).

In conversion the loop balances the current into each virtual ground, so the share s of ones obeys
I_bridge - I_leak + s I_ones + (1 - s) I_zeros + G V1 / A0 = 0, and the loop input is u = 2 s - 1.
The discrete-time loop of model/loop.py, with the part's first-stage gain a1 and the leak that the
opamp's finite gain gives (T G / (A0 C_int1)), converts u over 10,000 bits with a sinc-squared
filter. The nominal runs use the corner's sheet resistances. Each mismatch sample draws the rsil,
rhigh and rppd sheets on their own from the kit's one-sigma spread (4.67, 8.33 and 3.3 %), held
inside three sigma, because the kit's corners move them together.

Temperature is read in two steps (design review, D6). The part's bitstream mean is mapped onto the
nominal part's mean by a least-squares first-order fit over the 34 temperatures, and the fixed
fourth-order polynomial of the nominal part gives temperature. The polynomial and the trim target are
in model/nominal.py, which ``make model-nominal`` writes from the typical corner with the centre trim
code. The fit over the whole range is the best that a two-point calibration can approach.

6.2 Accuracy
~~~~~~~~~~~~

The worst temperature error over -40 to 125 C after the fit is listed below for each corner, from
the CI run, with the search made at 25 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal part
     - Ten samples
     - Trim codes chosen
     - Offset drift over temperature, samples
   * - typical
     - 0.016 C (code 8)
     - 0.022 to 0.173 C
     - 2 to 10
     - 9 to 117 uV
   * - slow_cold
     - 0.100 C (code 10)
     - 0.023 to 0.152 C
     - 2 to 10
     - 3 to 93 uV
   * - fast_hot
     - 0.135 C (code 5)
     - 0.023 to 0.189 C
     - 2 to 10
     - 14 to 138 uV

The curves below are the model's bitstream mean and its error after the fit at each corner, the
nominal part in bold and the ten samples thin. Both come from ``doc/plots.py`` on the CI run's
model runs.

.. image:: mean_vs_temperature.png
   :width: 70 %

.. image:: error_vs_temperature.png
   :width: 70 %

``make accuracy-sweep`` runs the model at typical over the three-sigma corners of the sheet spread
(rsil +-14 %, rhigh +-25 %, rppd +-10 %) and over a trim residual of +-2.7 % at the centre code.
doc/accuracy_sweep.rst holds its table. On commit 965146d the worst spread corner gave 0.151 C (rsil at its
typical value, rhigh -25 %), and the trim residual gave -0.157 and +0.130 C, inside the 0.15 C that
the plan budgets for it, so the linear sum of the plan's other items keeps the row.

6.3 Resolution
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
clocked circuit is an estimate: the .noise spectrum of the conversion set-up at its DC operating
point drives the discrete-time loop as an input current, from a fixed seed. The resolution is the rms
of consecutive 10 ms sinc-squared conversions, each 1 s record taken about its own mean, pooled over
eight records. It is listed below at each corner, from the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resolution
     - Noise current at 1 Hz, referred to the test source
     - Sensitivity of the mean
   * - typical
     - 4.46 mK
     - 62 pA/sqrt(Hz)
     - 0.00450 /K
   * - slow_cold
     - 4.36 mK
     - 52 pA/sqrt(Hz)
     - 0.00473 /K
   * - fast_hot
     - 4.43 mK
     - 85 pA/sqrt(Hz)
     - 0.00508 /K

At typical, in the 1 to 10 Hz band, opamp1's input pair gives 50 % of the noise power, its
common-mode injectors 32 %, its folding sinks 12 % and its loads 4 %, while the bridge and FIR-DAC
resistors give about 2 % (run build/model_n3 of 2026-12-21, the same design). The curve below gives
the resolution against the conversion time at typical, from the CI run's typical model run with four
records a point, so it scatters by several per cent about the table's eight-record figure (4.78
against 4.46 mK at 10 ms). Beyond about 5 ms the flicker noise dominates and a longer conversion
gains little: 7.5 mK at 1 ms, 5.1 mK at 5 ms and 4.2 mK at 50 ms.

.. image:: resolution_vs_time.png
   :width: 60 %

6.4 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement bench (benches/agreement.py) runs the convert set-up on transistors at the centre trim
code and then the model at the same corner, temperature and code, with the model's search made at
that temperature. The table gives the two bitstream means, the transistor mean over 64 cycles and the
model's over a 10 ms conversion, from the CI run.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Transistors
     - Model
     - Difference
   * - -40 C
     - -0.3105
     - -0.3148
     - 0.21 % FS
   * - 25 C
     - 0.0098
     - 0.0045
     - 0.26 % FS
   * - 125 C
     - 0.4395
     - 0.4314
     - 0.40 % FS

7 Search logic
--------------

7.1 Testbench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tb/search_logic_tb.sv runs the RTL in Icarus against a reference model of the search. A comparator
stand-in reads the sign of the planted offset less the trim, with the half step while SEARCH is high,
and decides at random within 2 uV of zero from a fixed seed. The cases are one offset for every
code, offsets beyond the +-4 mV range on both sides (the code must saturate at 0 or 127), offsets on
the decision thresholds, where either neighbouring code is accepted, random offsets, RST_N asserted
in the middle of a search and in conversion, and the cycle count to READY, which must be exactly 240
edges after the release. SEARCH, SHORT, SAMPLE, READY and CODE are checked at every edge.
tb/reset_tb.sv checks every output for X and Z before the first CLK edge and after RST_N is asserted
at 400 instants, on and between clock edges. Both print their counts, and ``make logic`` runs them.

7.2 Flow
~~~~~~~~

flow/run.sh runs the kit's stock OpenROAD flow on search_logic with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, a hold margin of 0.1 ns and a 5 % derate (early 0.95, late 1.05 on
cells and nets), then times the routed design at each corner on its own with the route's parasitics.
The results are listed below, from the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Route violations
     - 0
   * - Setup slack, slow corner
     - 19.05 ns
   * - Hold slack, slow corner
     - 0.376 ns
   * - Setup slack, fast corner
     - 19.60 ns
   * - Hold slack, fast corner
     - 0.130 ns

The setup slack is that of the 20 ns bound on RST_N to the outputs, because the clocked paths have
about 299 ns of slack in the 1 us period. The routed block is 110 by 110 um with 109 cells, 22 of
them flip-flops.
