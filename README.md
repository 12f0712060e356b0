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
| IBIAS | input | 1 uA sourced into the pin |
| CLK | input | 1 MHz, 50 % duty |
| RST_N | input | active low, asserted asynchronously, released on CLK, held low for at least 50 us after VDD reaches 1.08 V |
| TRIM[3:0] | input | static batch trim of the bridge |
| BITSTREAM | output | one bit a CLK period |
| READY | output | high once the search has finished |

The search logic (rtl/search_logic.sv) drives the core's SEARCH, SHORT, SAMPLE and CODE[6:0]; their
states under reset, in the search and in conversion are in the datasheet, section 3.3.

## 2 Results

The table gives every row of the specification and the project's own rows, with the value at each
corner. The figures come from one CI run, `bash .ci/run` on a clean clone of commit 46f9de5 on
2026-12-20 (21:58 to 22:46 UTC, 8 cores), which took 2,911 s; hutcal ended SIGNOFF OPEN and opamp1
and trim_dac SIGNOFF PASS (the "CI run" below). "Extracted" means opamp1 and trim_dac from their capacitance-only extraction and
every other block from its schematic. offset is the range over the ten mismatch samples at each corner;
every other figure is the nominal run. Every row that is not met is on signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot | From | Run |
|---|---|---|---|---|---|---|
| offset | -150 to 150 uV, 10 samples a corner | -90.1 to 27.8 | -43.1 to 61.0 | -42.1 to 29.0 | extracted | CI run |
| search_time | at most 256 cycles | 239.5 | 239.5 | 239.5 | extracted | CI run |
| startup | at most 50 us | 17.1 | 13.6 | 23.7 | extracted | CI run |
| phase_margin | at least 55 deg | 81.8 | 82.7 | 78.3 | extracted | CI run |
| swing_low | at most 0.2 V | 0.038 | 0.050 | 0.053 | extracted | CI run |
| swing_high | at most 0.2 V | 0.072 | 0.055 | 0.107 | extracted | CI run |
| phase_margin_cm1 | at least 45 deg | 76.7 | 79.2 | 71.4 | extracted | CI run |
| phase_margin_2 | at least 45 deg | 89.2 | 90.2 | 89.0 | schematic | CI run |
| phase_margin_cm2 | at least 45 deg | 65.1 | 68.0 | 63.8 | schematic | CI run |
| function_typical | at most 1 % FS | 0.262 | | | extracted | CI run |
| function_corners | at most 2 % FS | 0.262 | 0.271 | 0.154 | extracted | CI run |
| supply_current | at most 120 uA | 61.4 | | | extracted | CI run (51.8 and 76.0 uA at the other corners) |
| agreement | at most 1 % FS | not built | | | model | pending |
| temperature_error | at most 0.3 C | not built | not built | not built | model | pending |
| resolution | at most 5 mK | not built | not built | not built | model | pending |
| resolution_stretch | at most 1 mK (stretch) | not built | not built | not built | model | gates nothing |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | | RTL | pending |
| flow_routing and slacks | 0 violations, slack at least 0 | not built | | | flow | pending |
| v1_peak (own) | at most 0.476 V | 0.212 | 0.187 | 0.361 | extracted | CI run; 0.631 V at one crossed corner, listed on signoff/pending (doc/crossed_corners.rst) |
| tail_headroom (own) | at least 0.1 V | | 0.254 | | extracted | CI run |

The bitstream means of the convert bench were 0.0098, -0.357 and 0.619 against resistor balances of
0.0045, -0.363 and 0.616, over 64 cycles after 16 of settling. opamp1 and trim_dac pass their own
sign-offs (DRC clean, LVS matched, signoff/opamp1.toml and signoff/trim_dac.toml), and the planted
faults (Miller capacitors too small, opamp1's pair drains swapped in the layout) are caught.

The plan's section 5 holds each whole-circuit bench to counted budgets, which the project's own cost
rows judge. The counts below are from the same CI run, at the three corners' nominal runs (the
samples' counts lie within a few per cent of these ranges: 56 to 63 and 66 to 72 timepoints, 0.115 to
0.163 M evaluations). The whole circuit has 798 PSP 103 devices (budget 800).

| State | Timepoints a us | Budget | PSP evaluations a us | Budget |
|---|---|---|---|---|
| RST_N low (25 to 65 us), search bench | 57 to 63 | 50 | 0.124 to 0.138 M | 0.15 M |
| SEARCH high (80 to 300 us), search bench | 67 to 72 | 50 | 0.149 to 0.162 M | 0.15 M |
| conversion (64 cycles), convert bench | 285 to 319 | 150 | 0.77 to 0.88 M | 0.55 M |

The convert bench also counts the distinct switching instants a clock period in conversion, from the
waveforms of the 72 core nodes that swing rail to rail (benches/convert.py; doc/failures.rst, item 24
says how): 24.9 at typical, 32.9 at slow_cold and 18.1 at fast_hot, against the plan's 12. The rows
outside their budgets are on signoff/pending with their attempts (doc/failures.rst, items 18 and 24;
design review D18). The wall time of one run in the CI run, with up to 8 runs sharing the 8 cores, is
listed below; a run uses one core.

| Bench | Simulated | Wall time a run | Runs in the sign-off |
|---|---|---|---|
| search | 324 us | 6.5 to 8.4 min (median 7.2) | 33 |
| convert | 390 us, then an operating point | 15.1 to 15.9 min | 3 |
| loops | .ac | 1.3 to 2.1 min | 3, and 3 more for the planted fault |
| swing | .dc and .op | 1.1 to 5.2 min | 3 |

The whole sign-off of hutcal took 2,884 s of the run's 2,911 s. On a machine with 2 cores it would
need about four times as long, more than CI's two hours: the search state's counts would have to reach
their budgets first.

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at the typical corner: ramp, reset, search, then 16 cycles of settling and 64 of conversion, printing the bitstream mean and the resistor balance |
| `make check` | the unit tests, the loop model and `signoff run` on every configuration in signoff/ |

Other targets: `make layout` draws opamp1 and trim_dac into build/layout/, `make sizing` rewrites the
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
signoff/pending, which CI prints. CI runs `bash .ci/run`, which installs the Python packages, builds the
logic and the layouts and runs `make check`.

## 4 Documents

doc/datasheet.rst describes the IP, its pins, operation, blocks and curves; doc/design_review.rst is the
review table (D1 to D20); doc/failures.rst keeps each design failure with its cause and fix;
doc/search_offsets.rst, doc/search_trim_codes.rst, doc/crossed_corners.rst and doc/accuracy_sweep.rst
record the review's sweeps. The two search sweeps were run before C_int1 became 45 pF a side; C_int1 is disconnected
during the search and the residual is a DC figure, so they were not run again; their deck
(benches/search_offset.sp) keeps the 200 ns maximum step with which they ran.
