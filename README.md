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

## 2 Results

The table gives every row of the specification and the project's own rows, with the value at each
corner. The figures come from one CI run: `bash .ci/run` on a clean clone of commit 5ececbe on
2026-12-20 at 01:33 UTC, which took 305 s and ended SIGNOFF OPEN (the "CI run" below). Every figure is
from the schematic, because no block is drawn yet and the sensor model is not built yet. The whole-circuit
benches are capped at 3 minutes in CI because a run needs an hour or more (doc/failures.rst, item 8),
and their uncapped runs (`make record`) stopped with "timestep too small" before printing a figure, so
those rows have no figure. Every row that is not met is on signoff/pending. The swing bench's first
operating point needs ngspice's transient fallback, which signoff notes.

| Row | Limit | typical | slow_cold | fast_hot | From | Run |
|---|---|---|---|---|---|---|
| offset | -150 to 150 uV, 10 samples a corner | no figure | no figure | no figure | schematic | CI run, capped; uncapped runs stopped (pending) |
| search_time | at most 256 cycles | no figure | no figure | no figure | schematic | CI run, capped (pending); 232.5 cycles for the logic alone in d_cosim |
| startup | at most 50 us | no figure | no figure | no figure | schematic | CI run, capped (pending) |
| phase_margin | at least 55 deg | 85.3 | 86.2 | 81.8 | schematic | CI run |
| swing_low | at most 0.2 V | 0.035 | 0.045 | 0.047 | schematic | CI run |
| swing_high | at most 0.2 V | 0.076 | 0.055 | 0.113 | schematic | CI run |
| phase_margin_cm1 | at least 45 deg | 76.0 | 77.0 | 73.2 | schematic | CI run |
| phase_margin_2 | at least 45 deg | 89.2 | 90.2 | 89.0 | schematic | CI run |
| phase_margin_cm2 | at least 45 deg | 65.1 | 68.0 | 63.8 | schematic | CI run |
| function_typical | at most 1 % FS | no figure | | | schematic | CI run, capped (pending) |
| function_corners | at most 2 % FS | no figure | no figure | no figure | schematic | CI run, capped (pending) |
| supply_current | at most 120 uA | no figure | | | schematic | CI run, capped (pending); block benches add up to about 66 uA |
| agreement | at most 1 % FS | not built | | | model | pending |
| temperature_error | at most 0.3 C | not built | not built | not built | model | pending |
| resolution | at most 5 mK | not built | not built | not built | model | pending |
| resolution_stretch | at most 1 mK (stretch) | not built | not built | not built | model | gates nothing |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | | RTL | pending |
| flow_routing and slacks | 0 violations, slack at least 0 | not built | | | flow | pending |
| v1_peak (own) | at most 0.476 V | no figure | no figure | no figure | schematic | CI run, capped (pending); loop model 0.21 V |
| tail_headroom (own) | at least 0.1 V | | 0.254 | | schematic | CI run |

The CPU time of one run of each bench on one core is listed below. The loops and swing times were measured
on single runs; the search and convert times are extrapolated from the uncapped runs that stopped.

| Bench | Budget | CPU a run | Note |
|---|---|---|---|
| loops | 1 min | about 7 s | three corners in CI run |
| swing | 1 min | about 20 s | three corners in CI run |
| search | 2 min | over an hour (about 15 s a simulated us, 350 us) | capped at 3 min in CI; uncapped runs stopped with "timestep too small" |
| convert | 10 min | several hours (1,110 us) | capped at 3 min in CI; no complete run |
| search_offset (sweep) | none | over 100 min (about 2.5 simulated us a CPU minute, ten runs on eight cores) | doc/search_offsets.rst; stopped unfinished |
| model/loop.py | none | about 4 s | every CI run |

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at the typical corner: search, then 800 cycles of conversion, printing the bitstream mean and the resistor balance |
| `make check` | the unit tests, the loop model and `signoff run` on every configuration in signoff/ |

`make sizing` rewrites the gm/ID and delay tables in sizing/tables/, `make loop` prints the loop
coefficients and capacitor ratios, and `make search-offsets` and `make search-trim-codes` run the recorded
search sweeps into doc/.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus
Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, which CI prints. CI runs `bash .ci/run`, which installs the Python packages, builds the
logic and runs `make check`.
