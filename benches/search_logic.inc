* ----------------------------------------------------------------------------
* search_logic.inc    search logic in d_cosim with kit output buffers
* ----------------------------------------------------------------------------

* Needs the nodes clk, rst_n and bit and the supply vdd. It drives search,
* short, code6..code0 and ready through kit buffers, never from a bridge.
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_logic.vvp"]
.model to_digital  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog   dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

Aindig  [clk rst_n bit] [d_clk d_rst_n d_bit] to_digital
Alogic  [d_clk d_rst_n d_bit] [d_search d_short d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] logic_model
Aoutan  [d_search d_short d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready]
+       [l_search l_short l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_ready] to_analog

* kit buffers between the logic and the core's switch drivers
Xbs     search  l_search vdd 0  sg13g2_buf_2
Xbsh    short   l_short  vdd 0  sg13g2_buf_2
Xb6     code6   l_c6     vdd 0  sg13g2_buf_1
Xb5     code5   l_c5     vdd 0  sg13g2_buf_1
Xb4     code4   l_c4     vdd 0  sg13g2_buf_1
Xb3     code3   l_c3     vdd 0  sg13g2_buf_1
Xb2     code2   l_c2     vdd 0  sg13g2_buf_1
Xb1     code1   l_c1     vdd 0  sg13g2_buf_1
Xb0     code0   l_c0     vdd 0  sg13g2_buf_1
Xbr     ready   l_ready  vdd 0  sg13g2_buf_1
