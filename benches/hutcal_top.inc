* ----------------------------------------------------------------------------
* hutcal_top.inc    HUTCAL with its search logic, supply ramp and reset
* ----------------------------------------------------------------------------

.include circuits/hutcal_core.spice

* ============================================================================
* Timing
* ============================================================================

* VDD ramps from zero in 20 us; RST_N is released on the first CLK falling
* edge 50 us after VDD reaches the 1.08 V minimum.
.param t_ramp = 20u
.param t_min  = {t_ramp*1.08/vdd}
.param t_rel  = {ceil((t_min+50u)/1u)*1u}
.param trim_code = 8

* ============================================================================
* Supplies, bias and clock
* ============================================================================

* 2 ohm and 5 nF of board decoupling; a 50 ps supply time constant made the
* trapezoidal integration ring at every clock edge
Vsup    vsup  0     pwl(0 0 {t_ramp} {vdd})
Rsup    vsup  vdd   2
Cdec    vdd   0     5n

* 1 uA from outside, with the source's own leakage and pin capacitance
Vibm    ibs   ibias 0
Ibias   vsup  ibs   1u
Ribias  ibs   0     100Meg
Cibias  ibs   0     1p

* 1 MHz, 50 %, falling on whole microseconds, through a kit buffer. The
* clock starts once the ramp has ended: clock edges during the ramp stopped
* ngspice with "timestep too small" at the slow and fast corners.
Vclk    clks  0     pulse(0 {vdd} {t_ramp+0.5u} 2n 2n 0.498u 1u)
Xclkdrv clk   clks  vdd 0  sg13g2_buf_4

Vrst    rsts  0     pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
Rrst    rsts  rst_n 100

* static batch trim, tied to the ramping supply
Vtrim0  trim0 0     pwl(0 0 {t_ramp} {vdd*(floor(trim_code/1)-2*floor(trim_code/2))})
Vtrim1  trim1 0     pwl(0 0 {t_ramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
Vtrim2  trim2 0     pwl(0 0 {t_ramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
Vtrim3  trim3 0     pwl(0 0 {t_ramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})

* ============================================================================
* Search logic, co-simulated in Icarus
* ============================================================================

.include benches/search_logic.inc

* ============================================================================
* Core and output pad load
* ============================================================================

Xcore   vdd 0 ibias clk trim0 trim1 trim2 trim3 search short
+       code0 code1 code2 code3 code4 code5 code6 bit  hutcal_core

Xbout   bitstream bit vdd 0  sg13g2_buf_2
Cpad    bitstream 0   200f
Cready  ready     0   200f
