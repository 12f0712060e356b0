* ----------------------------------------------------------------------------
* search_logic.inc    search logic in d_cosim, straight into the core
* ----------------------------------------------------------------------------

* Needs the nodes clk, rst_n and bit and the supply vdd. The bridges' edges
* stand for the synthesised logic's output gates; every line ends on a gate
* inside the core. The logic gates its outputs with rst_n, so they hold
* their reset values from time zero: Icarus sees no edge on an input that
* is low from the start, and a reset that waits for one would leave them
* unknown until the first CLK edge.
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_logic.vvp"]
.model to_digital  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog   dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

Aindig  [clk rst_n bit] [d_clk d_rst_n d_bit] to_digital
Alogic  [d_clk d_rst_n d_bit] [d_search d_short d_sample d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] logic_model
Aoutan  [d_search d_short d_sample d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready]
+       [search short sample code6 code5 code4 code3 code2 code1 code0 ready] to_analog
