# HUTCAL

HUTCAL is a resistor-bridge temperature sensor for the hotspot monitor of an accelerator die, in IHP
SG13G2. A Wheatstone bridge of silicided poly (rsil, positive TC) and high-resistance poly (rhigh,
negative TC) drives its output current into a continuous-time, 1-bit, second-order feedforward
delta-sigma modulator. A 4-tap resistive FIR-DAC, switched between the rails, balances that current, so
the bitstream mean is ratiometric to the supply. An extra FIR of the DAC's taps into the second
integrator compensates the DAC's delay. There is no chopping. Every time the die powers up, a
successive-approximation search in SystemVerilog trims the first opamp's offset with a 7-bit current
DAC.

```
              TRIM[3:0]                 IBIAS         CODE[6:0] SHORT SEARCH
                  |                       |                |      |     |
  VDD --[ bridge, rsil / rhigh ]--+--> [ opamp1 + trim_dac, C_int1 ]--V1--+--[ integrator2 ]--V2--+
                                  |                                      |                       |
                                  +<--[ fir_dac: 4 flip-flops, rppd ]<---|--- BIT <--[ comparator: V1 + V2 ]
                                           |  taps d1 d2 d3 ---------> integrator2
  CLK --[ clock_phases ]--> ph1, ph2, strobe, FIR clock          RST_N --[ search_logic ]--> READY
```

## 1 Pins

The IP's pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 1 uA sourced into the pin; after the search it must hold within 1 % over temperature and supply, because the offset trim's step follows it |
| CLK | input | 1 MHz, 50 % duty |
| RST_N | input | active low, asserted asynchronously, released on CLK, held low for at least 50 us after VDD reaches 1.08 V |
| TRIM[3:0] | input | static batch trim of the bridge |
| BITSTREAM | output | one bit a CLK period |
| READY | output | high once the search has finished |

The search logic (rtl/search_logic.sv) drives the core's SEARCH, SHORT, SAMPLE and CODE[6:0]; their
states under reset, in the search and in conversion are in the datasheet, section 3.3.

## 2 Results

The table gives every row of the specification and the project's own rows, with the value at each
corner. The figures come from one CI run, `bash .ci/run` on a clean clone of commit b26adcd on
2026-12-24 (05:36 to 06:20 UTC, 8 cores, an empty HOME), which took 2,607 s and ended green (the "CI
run" below): both drawn layouts within the latch-up tie reach (`make latchup`), hutcal SIGNOFF OPEN
with every failing item on signoff/pending, opamp1 and trim_dac SIGNOFF PASS, and all three planted
faults of hutcal caught. "Extracted" means opamp1 and trim_dac
from their capacitance-only extraction and every other block from its schematic. offset and
temperature_error are ranges over the ten mismatch samples at each corner, which the rows judge;
every other figure is the nominal run. Every row that is not met is on signoff/pending.
The last CI run, `bash .ci/run` on a clean clone of commit fd7c5f6 on 2026-12-24 (07:08 to 07:47
UTC, 8 cores, an empty HOME, 2,334 s, green), holds the documents' update to these figures and a
simpler form of the latch-up check's tests and entry point. It gave the same figure as the CI run for every row at every corner in the table below, the same
latch-up reach, and the same three planted faults caught. The wall times of section 2.1 are the CI
run's.

| Row | Limit | typical | slow_cold | fast_hot | From | Run |
|---|---|---|---|---|---|---|
| offset | -150 to 150 uV, 10 samples a corner | -28.2 to 33.3 | -49.2 to 55.7 | -39.2 to 28.3 | extracted | CI run |
| search_time | at most 256 cycles | 239.5 | 239.5 | 239.5 | extracted | CI run |
| startup | at most 50 us | 13.7 | 11.4 | 15.9 | extracted | CI run |
| phase_margin | at least 55 deg | 75.9 | 76.8 | 72.8 | extracted, with the bridge and FIR-DAC represented by 25 kohm and 0.3 pF at each virtual ground; lower with the real bridge and FIR-DAC, whose arms add distributed capacitance | CI run |
| swing_low | at most 0.2 V | 0.048 | 0.058 | 0.065 | extracted, at 60 dB of incremental gain with 10 uA of integrating current | CI run |
| swing_high | at most 0.2 V | 0.072 | 0.057 | 0.105 | extracted, at 60 dB of incremental gain with 10 uA of integrating current | CI run |
| phase_margin_cm1 | at least 45 deg | 76.5 | 78.5 | 71.0 | extracted | CI run |
| phase_margin_2 | at least 45 deg | 89.2 | 90.2 | 89.0 | schematic | CI run |
| phase_margin_cm2 | at least 45 deg | 65.1 | 68.0 | 63.8 | schematic | CI run |
| function_typical | at most 1 % FS | 0.0060 | | | extracted | CI run |
| function_corners | at most 2 % FS | 0.0060 | 0.0086 | 0.0006 | extracted | CI run |
| supply_current | at most 120 uA | 61.5 | | | extracted | CI run (52.0 and 75.8 uA at the other corners) |
| agreement | at most 1 % FS | 0.0058, 0.0059, 0.0014 at -40, 25, 125 C | | | model and extracted | CI run |
| temperature_error | at most 0.3 C, 10 samples a corner | 0.139 to 0.169 | 0.142 to 0.175 | 0.146 to 0.183 | model, extracted opamp1 and trim_dac | CI run |
| resolution | at most 5 mK | 4.89 | 4.80 | 4.83 | model, expected value from .noise (an estimate), at each corner's own temperature; above 5 mK toward 125 C with typical or slow transistors | CI run |
| resolution_stretch | at most 1 mK (stretch) | 4.89 | 4.80 | 4.83 | model | gates nothing, missed |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus | CI run |
| flow_routing | 0 violations | 0 | | | flow | CI run |
| flow setup and hold slack | at least 0 ns | slow 19.05 and 0.376, fast 19.60 and 0.130 | | | flow, 5 % derate | CI run |
| v1_peak (own) | at most 0.476 V | 0.210 | 0.164 | 0.361 | extracted, over 64 cycles after 16 cycles of settling | CI run; 0.631 V at one crossed corner, listed on signoff/pending (doc/crossed_corners.rst) |
| tail_headroom (own) | at least 0.1 V | | 0.239 | | extracted | CI run |

The conversion rows take the window mean from the first integrator's charge balance over the 64
converting cycles: the FIR-DAC's tap states and the change of V1 over the V1 step of one unit, which
the same run fits (0.279 V at typical). The expected value is the balance of the same kit resistors
at VDD/3. The charge-balance means were 0.0046, -0.3627 and 0.6161 at the three corners. The
sinc-squared means of the same 64 bits, printed beside them, err by 0.263, 0.177 and 0.041 % FS, and
by 0.213, 0.263 and 0.402 % FS in the agreement runs, which is the quantisation error of a 64-bit
window that the rows read before (design review D22). The common mode of the virtual grounds sat
1.6 to 3.4 mV above VDD/3. Start-up is judged on the bias cell's three branch currents and both
opamps' output common modes against their values at the end of the search, so a node still drifting
at the release fails; opamp1's common mode sets the figure at every corner.

The resolution is the expected value computed from the .noise spectrum for a 1 s record, at the
worst of the found search code and the trim DAC's codes 0 and 127 (code 0 at every corner). A seeded
run of the loop with two records, printed as a check, gave 4.89, 4.77 and 4.85 mK. The mismatch
samples, which the row does not judge, gave 4.67 to 5.26, 4.26 to 5.07 and 4.62 to 5.07 mK, and four
of the 30 exceed 5 mK; this is listed on signoff/pending with its cause, opamp1's flicker noise
(design review D26). temperature_error is the worst over each part, the part with IBIAS 1 % above and below
its value in the search, and the part with its arm ratio half a trim step off, read with both
neighbouring codes; the half-step case sets the figure in 29 of the 30 samples. The nominal parts gave
0.152, 0.159 and 0.166 C. After two-point calibrations, which no row judges, the samples left at most
0.295 C (-40 and 125 C) and 0.429 C (25 and 125 C).

opamp1 and trim_dac pass their own sign-offs (DRC clean, LVS matched, signoff/opamp1.toml and
signoff/trim_dac.toml). In both, every part of N+ Activ outside NWell lies within 20 um of a
substrate tie, the kit's latch-up rule LU.b as its text reads: at most 10.2 um in opamp1 and 17.8 um
in trim_dac (`make latchup`). The kit's deck that the sign-offs run flags only an N+ shape that no
tie's reach touches, so it cannot see a long strip tied at its ends alone. The four planted faults
are caught: Miller capacitors too small (phase_margin -9.7 to -6.0 deg), the short input pair
(resolution 6.80 to 7.72 mK), opamp1's pair drains swapped in the layout (LVS) and the search logic
taking BIT with the wrong sign (63,928 failures on logic_bench).

### 2.1 Cost

The plan's section 5 holds each whole-circuit bench to counted budgets, which the project's own cost
rows judge. The counts below are from the same CI run, at the three corners' nominal runs. The whole
circuit has 797 PSP 103 devices (budget 800), one fewer than before since the comparator's unused
bias mirror was removed.

| State | Timepoints a us | Budget | PSP evaluations a us | Budget |
|---|---|---|---|---|
| RST_N low (25 to 65 us), search bench | 58.7 to 61.8 | 50 | 0.123 to 0.136 M | 0.15 M |
| SEARCH high (80 to 300 us), search bench | 68.1 to 70.5 | 50 | 0.147 to 0.160 M | 0.15 M |
| conversion (64 cycles), convert bench | 284 to 324 | 150 | 0.76 to 0.87 M | 0.55 M |

The convert bench also counts the distinct switching instants a clock period in conversion, from the
waveforms of the 72 core nodes that swing rail to rail (benches/convert.py; doc/failures.rst, item 24
says how): 25.7 at typical, 33.4 at slow_cold and 19.1 at fast_hot, against the plan's 12. The rows
outside their budgets are on signoff/pending with their attempts (doc/failures.rst, items 18 and 24;
design review D18). The wall time of one run in the CI run, with up to 8 runs sharing the 8 cores, is
listed below, from the times of each run folder's files; a run uses one core.

| Bench | Simulated | Wall time a run | Runs in the sign-off |
|---|---|---|---|
| search | 324 us | 4.8 to 6.0 min (median 5.6) | 33 |
| convert | 390 us, then 12 us of the bridge and FIR-DAC alone | 11.8 to 12.5 min | 3 |
| agreement | 390 us, then the model's block runs | 12.6 to 13.7 min | 3 |
| model | .dc, .op, .ac and .noise of the blocks, then the model | 1.0 to 1.8 min (median 1.4) | 33, and 3 more for the planted fault |
| loops | .ac | 1.1 to 1.7 min | 3, and 3 more for the planted fault |
| swing | .dc | 1.0 to 1.4 min | 3 |
| logic | Icarus | 0.05 min | 1, and 1 more for the planted fault |
| flow | OpenROAD, synthesis to route | 1.1 min | 1 |

The whole sign-off of hutcal took 2,568 s of the run's 2,607 s. CI aims at 30 minutes, and that
aim is out of reach under the specification's own benches (design review D28): the nominal and
sample runs took about 315 CPU minutes in the CI run (the sum of the wall times above), most of it
in the 33 search runs, whose search state (80 to 300 us) holds 80 % of a run's Newton iterations up
to 300 us.
In that state the CLK edges cost 14 timepoints a us inside the 2 ns ramps and 32 in the step's
recovery after each ramp. Every lever measured that keeps what the specification fixes (gating CLK at
the core's one gate, the maximum step, smooth edges, the model's operating-point method) saves at
most 30 to 50 CPU minutes, and the two that would save more would change what the specification
fixes, the 32 cycles before each read and a clock with its source impedance. CI is therefore held to
75 minutes on 8 cores, and every new bench is kept short. On a machine with 2 cores the sign-off
would need about four times as long, more than CI's two hours.

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at the typical corner: ramp, reset, search, then 16 cycles of settling and 64 of conversion, printing the bitstream mean and the resistor balance |
| `make check` | the latch-up tie check of the drawn layouts, the unit tests, the loop model and `signoff run` on every configuration in signoff/ |

Other targets: `make layout` draws opamp1 and trim_dac into build/layout/, `make latchup` checks
that every part of their N+ Activ outside NWell lies within 20 um of a substrate tie, `make sizing` rewrites the
gm/ID and delay tables in sizing/tables/, `make loop` prints the loop coefficients and capacitor
ratios, `make search-offsets` and `make search-trim-codes` run the recorded search sweeps into doc/,
`make crossed-corners` runs the loops, swing and convert benches at the crossed corners
(doc/crossed_corners.rst), `make logic` runs the search logic's testbench and reset test in Icarus,
`make flow` takes the search logic through the kit's OpenROAD flow, `make model-nominal` writes the
fixed polynomial and the trim target (model/nominal.py, a generated file) from the nominal part at
typical, and `make accuracy-sweep` runs the sensor model over the resistor spread and the trim
residual into doc/accuracy_sweep.rst.
`python3 doc/plots.py SEARCH_RUN CONVERT_RUN --model MODEL_RUNS --run NAME` draws the datasheet's
curves from a search and a convert run folder and the model bench's folder; it needs matplotlib,
which CI does not use and does not install.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus
Verilog 13, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, which CI prints. `make sim`, `make test` and `make check` first install from PyPI
the Python packages that the project imports (numpy, scipy, pytest, gdstk, klayout) where one is
missing, so the two commands above do the whole set-up on a new machine. CI runs `bash .ci/run`,
which checks the tools and runs `make check`, and prints its wall time.

## 4 Documents

doc/datasheet.rst describes the IP, its pins, operation, blocks and curves; doc/design_review.rst is the
review table (D1 to D35); doc/failures.rst keeps each design failure with its cause and fix;
doc/search_offsets.rst, doc/search_trim_codes.rst, doc/crossed_corners.rst and doc/accuracy_sweep.rst
record the review's sweeps. The two search sweeps were run before C_int1 became 45 pF a side and before opamp1's sinks
and input pair were lengthened for noise (doc/failures.rst, item 26), and were not run again. Their
deck (benches/search_offset.sp) keeps the 200 ns maximum step and the 0.1 fF of cshunt with which they
ran. The offset row itself is judged on the reworked opamp in every CI run.
doc/accuracy_sweep.rst was run at the three corners on the work tree of 33a42d9 while the model
changes of 9bae5b4 were being made, before they were committed, as its "-dirty" commit says; it was
not run again on a committed tree.
