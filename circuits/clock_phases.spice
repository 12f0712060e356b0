* ----------------------------------------------------------------------------
* clock_phases.spice    non-overlapping phases and latch strobe from CLK
* ----------------------------------------------------------------------------

.subckt clock_phases vdd vss clk ph1 ph1b ph2 ph2b lat dclk

* ============================================================================
* Input buffer and latch strobe
* ============================================================================

XI1    clkb   clk    vdd    vss    sg13g2_inv_1
XI2    clkd   clkb   vdd    vss    sg13g2_inv_1

* rises two gates after CLK, well before phase 2 moves V2
XBL    lat    clkd   vdd    vss    sg13g2_buf_2

* ============================================================================
* Non-overlapping phases
* ============================================================================

* phase 1 waits for phase 2 to fall, and the other way round
XN1    n1     clkd   ph2    vdd    vss    sg13g2_nor2_1
XD1    e1     n1     vdd    vss    sg13g2_dlygate4sd3_1
XD3    d1     e1     vdd    vss    sg13g2_dlygate4sd3_1
XB1    ph1    d1     vdd    vss    sg13g2_buf_1
XI3    ph1b   ph1    vdd    vss    sg13g2_inv_1

XN2    n2     clkb   ph1    vdd    vss    sg13g2_nor2_1
XD2    e2     n2     vdd    vss    sg13g2_dlygate4sd3_1
XD4    d2     e2     vdd    vss    sg13g2_dlygate4sd3_1
XB2    ph2    d2     vdd    vss    sg13g2_buf_1
XI4    ph2b   ph2    vdd    vss    sg13g2_inv_1

* ============================================================================
* Flip-flop clock
* ============================================================================

* taken from phase 1, so the taps move only after phase 2 has opened
XBD    dclk   d1     vdd    vss    sg13g2_buf_2

.ends clock_phases
