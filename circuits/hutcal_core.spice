* ----------------------------------------------------------------------------
* hutcal_core.spice    HUTCAL analog core, bridge to bitstream
* ----------------------------------------------------------------------------

.include circuits/integrator1.spice
.include circuits/integrator2.spice

.subckt hutcal_core vdd vss ibias clk trim0 trim1 trim2 trim3 search short sample
+ code0 code1 code2 code3 code4 code5 code6 bit

* ============================================================================
* Mode inputs
* ============================================================================

* CLK, SAMPLE, TRIM and CODE enter through the first gates of their blocks
XIS1    search_b search   vdd      vss      sg13g2_inv_1
XIS2    search_i search_b vdd      vss      sg13g2_inv_2
XIH1    short_b  short    vdd      vss      sg13g2_inv_1
XIH2    short_i  short_b  vdd      vss      sg13g2_inv_2

* ============================================================================
* Bias and clocks
* ============================================================================

Xbias   vdd vss ibias ib_op1 ib_trim ib_op2  bias
Xclock  vdd vss clk search_i sample ph1 ph1b ph2 strobe  clock_phases

* ============================================================================
* Bridge and FIR-DAC into the first integrator's virtual grounds
* ============================================================================

Xbridge vdd vss trim0 trim1 trim2 trim3 search_i vgp vgn  bridge
Xdac    vdd vss ph1 ph1b bit search_i vgp vgn c1p c1n c2p c2n c3p c3n  fir_dac

* ============================================================================
* Loop filter and quantiser
* ============================================================================

Xint1   vdd vss ib_op1 ib_trim vgp vgn v1p v1n search_i short_i
+       code0 code1 code2 code3 code4 code5 code6  integrator1
Xint2   vdd vss ib_op2 v1p v1n v2p v2n ph1 ph1b ph2 search_i
+       c1p c1n c2p c2n c3p c3n  integrator2
Xcmp    vdd vss strobe short_i v1p v1n v2p v2n bit  comparator

* ============================================================================
* Wire loads, estimated
* ============================================================================

* virtual grounds run from the bridge and DAC arrays to the opamp
Cw_vgp  vgp      vss  80f
Cw_vgn  vgn      vss  80f
Cw_v1p  v1p      vss  50f
Cw_v1n  v1n      vss  50f
Cw_v2p  v2p      vss  30f
Cw_v2n  v2n      vss  30f
Cw_bit  bit      vss  20f
Cw_ph1  ph1      vss  20f
Cw_ph1b ph1b     vss  20f
Cw_stb  strobe   vss  10f
Cw_srch search_i vss  30f
Cw_c1p  c1p      vss  10f
Cw_c1n  c1n      vss  10f
Cw_c2p  c2p      vss  10f
Cw_c2n  c2n      vss  10f
Cw_c3p  c3p      vss  10f
Cw_c3n  c3n      vss  10f

.ends hutcal_core
