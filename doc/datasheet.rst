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
     - 1 uA sourced into the pin; after the search it must hold within 1 % over temperature and
       supply, because the offset trim's step is IBIAS/64 times a resistor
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
       drawn in common centroid, with a substrate tie column after every 21 or 22 strips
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

The layouts of the two drawn blocks are shown below (opamp1 235.6 by 172.6 um, trim_dac 330.7 by
125.3 um). In both, every part of N+ Activ outside NWell lies within 20 um of a substrate tie, the
kit's latch-up rule LU.b as its text reads (`make latchup`: at most 10.2 um in opamp1 and 17.8 um in
trim_dac, where the ring and eight tie columns, each as wide as a unit strip and at the strip pitch,
reach the middle of the 100 um strips).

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
   * - Bitstream mean against the resistor balance, charge balance over 64 cycles
     - 0.006 % FS (0.009 and 0.001 % FS at slow_cold and fast_hot)
   * - Search time, reset release to READY
     - 239.5 cycles at every corner
   * - Start-up, VDD minimum to bias currents and common modes within 2 %
     - 13.7 us (11.4 to 15.9 us over the corners)
   * - First-opamp offset after the search, 10 mismatch samples a corner
     - -49.2 to 55.7 uV over the 30 runs
   * - First-integrator peak, differential
     - 0.21 V (0.16 V at slow_cold, 0.36 V at fast_hot) over the 64 cycles after 16 cycles of
       settling; in the first cycles after READY, while the cleared delay line fills, the outputs
       can reach the rails (D15)
   * - First-integrator phase margin
     - 75.9 deg (72.8 to 76.8 deg over the corners) with the bridge and FIR-DAC represented by
       25 kohm and 0.3 pF at each virtual ground; lower with the real bridge and FIR-DAC, whose arms
       add distributed capacitance
   * - Temperature error after the least-squares fit, model, 10 samples a corner
     - 0.183 C at worst over the 30 samples, with the half-step and IBIAS cases (section 6.2)
   * - Resolution in 10 ms, 1 s record, model with noise from .noise
     - 4.89 mK (4.80 to 4.89 mK at the three corners, each at its own temperature; above 5 mK
       toward 125 C with typical or slow transistors, section 6.3)
   * - Model against transistors, bitstream mean
     - 0.001 to 0.006 % FS at -40, 25 and 125 C (section 6.4)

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
from their schematics. Four decks run for each part
(model/blocks.py):

- The trim deck holds the bridge at each of the 16 trim codes, and one FIR-DAC all ones and one all
  zeros, at VDD/3 and 25 C. The code whose mean lies nearest the nominal part's mean is chosen, as
  the production test would choose it.
- The sensor deck makes the search at 25 C in the real search set-up, with the taps shorted, the
  inputs on the Kelvin tie and the half-step source on, and decides each bit by the logic's rule from
  the sign of the opamp's DC output. Each decision is echoed to the log, and the found code is read
  from those lines. With the found code held the deck then sweeps the conversion set-up from -40 to
  125 C in steps of 5 C. A servo holds the opamp's output near zero, so the virtual grounds sit at
  the opamp's own balance, and the currents of the bridge, the FIR-DAC and the leakage into the
  integrator are read at those voltages. The switches' resistance and its TC and the junction leakage
  are in these currents, because the cells are transistors. The open-loop gain and the MIM
  capacitance are read at the corner's temperature.
- The conversion deck refers the noise of the conversion set-up to a differential test current at
  the virtual grounds, from 1 Hz to 500 kHz (.noise, without KLU, which breaks .noise), at the found
  search code and at the trim DAC's codes 0 and 127. It also repeats the temperature sweep with
  IBIAS 1 % above and 1 % below its value in the search, the found code held.
- The residual deck sweeps the half-step part of section 6.2 at both of its
  neighbouring trim codes, with the main part's found code held. The search runs with the bridge
  switched out, so the part's rsil sheet does not reach it.

The decks after the sensor deck start every operating point from the sensor deck's last point of
its sweep, given as .nodeset cards. An operating point solved from zero takes about a thousand
iterations of gmin stepping in these decks, against 10 to 20 from that point. The noise spectra
came out the same within 3e-7, and the bridge and FIR-DAC currents of the sweeps within 1e-8, either
way. Where the circuit differs more (the trim
DAC at code 127, the other trim code of the half-step part) ngspice falls back to gmin stepping.

In conversion the loop balances the current into each virtual ground, so the share s of ones obeys
I_bridge - I_leak + s I_ones + (1 - s) I_zeros + G V1 / A0 = 0, and the loop input is u = 2 s - 1.
The discrete-time loop of model/loop.py, with the part's first-stage gain a1 and the leak that the
opamp's finite gain gives (T G / (A0 C_int1)), converts u over 10,000 bits with a sinc-squared
filter. The nominal runs use the corner's sheet resistances, which the kit's cornerRES.lib sets for
res_typ, res_wcs and res_bcs (rsh_rsil, rsh_rhigh and rsh_rppd), and the deck overrides those
parameters for any other part. Each mismatch sample draws the rsil, rhigh and rppd sheets on their
own around the corner's values, from the kit's one-sigma spread (4.67, 8.33 and 3.3 %), held inside
three sigma, because the kit's corners move them together. The draw is seeded by the sample and by
the corner's name through a CRC-32, so it differs between corners and is the same in every run.

Temperature is read in two steps (design review, D6). The part's bitstream mean is mapped onto the
nominal part's mean by a first-order fit, and the fixed fourth-order polynomial of the nominal part
gives temperature. The polynomial and the trim target are in model/nominal.py, which
``make model-nominal`` writes from the typical corner with the centre trim code. The
temperature_error row assumes the least-squares fit over the 34 temperatures of the sweep. A
production test can only make a two-point calibration, which maps the part's means at two
temperatures exactly onto the nominal part's, so the bench also prints the worst error after
calibrations at -40 and 125 C and at 25 and 125 C. No row judges those two figures.

6.2 Accuracy
~~~~~~~~~~~~

The temperature_error figure is the worst error over -40 to 125 C after the least-squares fit, with
the search made at 25 C, over these cases of the part being judged:

- the part itself;
- the part with IBIAS 1 % above and 1 % below its value in the search, fitted at the search's IBIAS
  and read at the moved one (the pin requirement of section 2);
- the same part with its rsil arms scaled so that the production test's target lies halfway
  between two trim codes, read once with each. Ten random parts rarely come near a half-step
  residual, which is the largest item of the accuracy budget, so every run carries it.

The row judges the ten mismatch samples of each corner. The nominal parts are listed below for each
corner, from the CI run. The two-point columns are the worst over the same cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Part (trim code)
     - IBIAS +-1 %
     - Half step, lower and upper code
     - Least squares, row figure
     - Two points, -40 and 125 C
     - Two points, 25 and 125 C
   * - typical
     - 0.016 C (8)
     - 0.016 C
     - 0.152 and 0.128 C (7, 8)
     - 0.152 C
     - 0.213 C
     - 0.314 C
   * - slow_cold
     - 0.100 C (10)
     - 0.100 C
     - 0.122 and 0.159 C (9, 10)
     - 0.159 C
     - 0.261 C
     - 0.384 C
   * - fast_hot
     - 0.135 C (5)
     - 0.135 C
     - 0.166 and 0.115 C (5, 6)
     - 0.166 C
     - 0.236 C
     - 0.288 C

The nominal parts' search ends at code 64, where the trim carries no current, so a change of IBIAS
moves nothing. A part whose offset needs the largest correction (about 4 mV) moves by about 40 uV,
or 0.02 C, for 1 % of IBIAS. The half-step residual is the largest case at every corner. A two-point
calibration leaves more than the least-squares fit on every curve above, and a calibration at 25
and 125 C exceeds 0.3 C at typical and slow_cold, so the 0.3 C of the row holds for the least-squares
fit only.

The ten mismatch samples of each corner, which the row judges, gave 0.139 to 0.169 C at typical,
0.142 to 0.175 C at slow_cold and 0.146 to 0.183 C at fast_hot in the CI run, the half-step case the
worst in 29 of the 30. The IBIAS drift added at most 0.006 C to any of them, and the two-point
calibrations left at most 0.295 C (-40 and 125 C) and 0.429 C (25 and 125 C).

The curves below are the model's bitstream mean and its error after the fit at each corner, the
nominal part in bold and the ten samples thin. Both come from ``doc/plots.py`` on the CI run's
model runs.

.. image:: mean_vs_temperature.png
   :width: 70 %

.. image:: error_vs_temperature.png
   :width: 70 %

``make accuracy-sweep`` runs the model at typical, slow_cold and fast_hot over the three-sigma
corners of the sheet spread around each corner's own sheets (rsil +-14 %, rhigh +-25 %, rppd
+-10 %), each part trimmed as production would, and over the half-step part, and writes
doc/accuracy_sweep.rst. In the run recorded there, the worst least-squares error of a part with its
trim inside the range was 0.152 C at typical, 0.159 C at slow_cold and 0.166 C at fast_hot, each
from the half-step part. Where one sheet's three-sigma draw goes against the corner's own shift
(rsil -14 % and rhigh +25 % at slow_cold, rsil +14 % and rhigh -25 % at fast_hot) the arm ratio lies
beyond the 16 trim codes, whose range of 0.66 to 1.45 is set for three sigma about the typical
sheets. Such a part stops at code 15 or 0 and reads -0.506 C or +0.668 C. Its rhigh lies 6.75 or
5.25 sigma from the typical sheet, because the kit's corner already holds three sigma of the same
spread. With the trim inside its range, the two-point calibrations left at most 0.216, 0.261 and
0.236 C (-40 and 125 C) and 0.320, 0.384 and 0.288 C (25 and 125 C) at the three corners.

6.3 Resolution
~~~~~~~~~~~~~~

The resolution is the rms of consecutive 10 ms sinc-squared conversions about the mean of a 1 s
record of 100 conversions. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked circuit is an estimate from the .noise spectrum of the
conversion set-up at its DC operating point. The figure is the expected value from that spectrum,
not a seeded run::

    var = N / (N - 1) * integral of S(f) |H(f)|^2 (1 - |D(f)|^2) df

where S is the noise current referred to the loop input (twice the test source's density, over half
the DAC span), H the response of one conversion's triangular weights over 10,000 bits, D the mean
of the record's N = 100 conversions, and the integral runs to 500 kHz. Below the spectrum's lowest
point (1 Hz) the flicker noise is continued at its own slope, fitted over the first decade, and
integrated. The loop's own quantisation, from a noiseless run of the loop at the part's input, is
added. The figure depends on the record length: at typical it is 3.71, 4.84, 5.82 and 6.67 mK for
records of 0.1, 1, 10 and 100 s. The conversion set-up is simulated at the found search code and at
the trim DAC's codes 0 and 127, because the bias cell's noise reaches the input through the trim in
proportion to the code's distance from 64, and the worst of the three is the figure. A seeded run of
the loop with noise synthesised from the spectrum, two records of 1 s, is printed as a check
(resolution_check_mk); one record scatters by about 7 %.

The figures are listed below for each corner, from the CI run's nominal runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resolution, row figure
     - Found code (64)
     - Code 0
     - Code 127
     - Seeded check
     - Noise current at 1 Hz
     - Sensitivity of the mean
   * - typical
     - 4.89 mK
     - 4.84 mK
     - 4.89 mK
     - 4.89 mK
     - 4.89 mK
     - 62 pA/sqrt(Hz)
     - 0.00450 /K
   * - slow_cold
     - 4.80 mK
     - 4.72 mK
     - 4.80 mK
     - 4.79 mK
     - 4.77 mK
     - 52 pA/sqrt(Hz)
     - 0.00473 /K
   * - fast_hot
     - 4.83 mK
     - 4.80 mK
     - 4.83 mK
     - 4.83 mK
     - 4.85 mK
     - 85 pA/sqrt(Hz)
     - 0.00508 /K

These figures are at each corner's own temperature. With typical or slow transistors the resolution
exceeds 5 mK toward 125 C, because the mean's sensitivity falls and opamp1's flicker noise rises with
temperature. No row judges it there.

The quantisation adds 0.07 mK at typical and 0.02 mK at the other corners. The mismatch moves the
noise as well: in the CI run the ten samples of each corner gave 4.67 to 5.26, 4.26 to 5.07 and 4.62 to
5.07 mK, and four of the 30 exceed 5 mK, which the resolution row, judged on the nominal part, does
not see (listed on signoff/pending). The flicker noise's slope
at 1 Hz is -1.00 at every corner. At typical, in the 1 to 10 Hz band, opamp1's input pair gives 50 %
of the noise power, its common-mode injectors 32 %, its folding sinks 12 % and its loads 4 %, while
the bridge and FIR-DAC resistors give about 2 % (run build/model_n3 of 2026-12-21, the same design).
The curve below gives the expected resolution against the conversion time at typical, with a 1 s
record and without the quantisation. Beyond about 5 ms the flicker noise dominates and a longer
conversion gains little: 5.9 mK at 1 ms, 5.2 mK at 5 ms and 4.0 mK at 50 ms (CI run).

.. image:: resolution_vs_time.png
   :width: 60 %

6.4 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement bench (benches/agreement.py) runs the convert set-up on transistors at the centre trim
code and then the model at the same corner, temperature and code, with the model's search made at
that temperature. The transistor mean is the first integrator's charge balance over the 64
converting cycles, and the model's is a 10 ms sinc-squared conversion. The table gives both, with
the sinc-squared mean of the same 64 transistor bits as a cross-check, from the CI run.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Transistors, charge balance
     - Transistors, sinc-squared over 64 bits
     - Model
     - Difference, charge balance
   * - -40 C
     - -0.31469
     - -0.3105
     - -0.31481
     - 0.006 % FS
   * - 25 C
     - 0.00463
     - 0.0098
     - 0.00451
     - 0.006 % FS
   * - 125 C
     - 0.43145
     - 0.4395
     - 0.43142
     - 0.001 % FS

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
