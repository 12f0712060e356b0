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

Results are filled in from the last sign-off run.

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
