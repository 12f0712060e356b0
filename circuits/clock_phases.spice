* ----------------------------------------------------------------------------
* clock_phases.spice    gated phases and comparator strobe from CLK
* ----------------------------------------------------------------------------

.subckt clock_phases vdd vss clk search sample ph1 ph1b ph2 strobe

* ============================================================================
* Inputs
* ============================================================================

XIS    run      search   vdd      vss      sg13g2_inv_1
XIM    sample_n sample   vdd      vss      sg13g2_inv_1

* ============================================================================
* Comparator strobe
* ============================================================================

* CLK low while sample is high. The logic moves sample on the CLK rising
* edge, while this gate is shut, so the strobe never has a runt pulse.
XGS    strobe   clk      sample_n vdd      vss      sg13g2_nor2_2

* ============================================================================
* Non-overlapping phases
* ============================================================================

* phase requests, both held off while search is high
XGH    hi_n     clk      run      vdd      vss      sg13g2_nand2_1
XGL    lo_n     clk      search   vdd      vss      sg13g2_or2_1

* Each phase waits for the other to fall, one NOR delay of non-overlap.
* Phase 1 (CLK high) samples V1 and clocks the FIR-DAC, phase 2 (CLK low)
* moves the charge into integrator2.
XN1    ph1      hi_n     ph2      vdd      vss      sg13g2_nor2_2
XN2    ph2      lo_n     ph1      vdd      vss      sg13g2_nor2_2
XI1    ph1b     ph1      vdd      vss      sg13g2_inv_2

.ends clock_phases
