* ----------------------------------------------------------------------------
* hutcal_top.inc    HUTCAL with its search logic, supply ramp and reset
* ----------------------------------------------------------------------------

.include circuits/hutcal_core.spice

* ============================================================================
* Timing
* ============================================================================

* VDD ramps from zero in 20 us; RST_N is released on the first CLK falling
* edge 50 us after VDD reaches the 1.08 V minimum. The deck that includes
* this sets n_clock, the number of clock periods before the clock stops low,
* and the guarded stretch of edges (t_guard, n_guard).
.param t_ramp  = 20u
.param t_min   = {t_ramp*1.08/vdd}
.param t_rel   = {ceil((t_min+50u)/1u)*1u}
.param t_clock = {t_ramp+0.5u}
.param trim_code = 8

* ============================================================================
* Supplies, bias and clock
* ============================================================================

* 2 ohm and 5 nF of board decoupling
Vsup    vsup  0     pwl(0 0 {t_ramp} {vdd})
Rsup    vsup  vdd   2
Cdec    vdd   0     5n

* 1 uA from outside, with the source's own leakage and pin capacitance
Vibm    ibs   ibias 0
Ibias   vsup  ibs   1u
Ribias  ibs   0     100Meg
Cibias  ibs   0     1p

* 1 MHz, 50 %, 2 ns edges, falling on whole microseconds, from 200 ohm into
* the pin and its wire. The clock starts once the ramp has ended, which the
* pins allow because RST_N is low throughout.
Vclk    clks  0     pulse(0 {vdd} {t_clock} 2n 2n 0.498u 1u {n_clock})
Rclk    clks  clk   200
Cclk    clk   0     50f

* Step guard: breakpoints 1 ns ahead of a clock edge and 0.8, 1.0 and 1.2 ns
* into it, where the clock crosses the first gates' threshold. The sources
* drive only their own resistors. Without them a long step onto an edge that
* moves the loop, or one step across the first gates, ends in a Newton
* failure that ngspice 45 cannot recover from (doc/failures.rst). Vstep
* guards the five edges around each search decision, from the sample edge to
* the release, and repeats every 34 cycles; Vguard guards every edge from
* t_guard on, for the conversion.
Vstep   gstep 0     pwl(0 0 1n 0 2.8n 1m 3n 1m 3.2n 0 501n 0 502.8n 1m 503n 1m 503.2n 0 1001n 0 1002.8n 1m 1003n 1m 1003.2n 0 1501n 0 1502.8n 1m 1503n 1m 1503.2n 0 2001n 0 2002.8n 1m 2003n 1m 2003.2n 0 34u 0) r=0 td={t_rel+34.5u-2n}
Rstep   gstep 0     1k
Vguard  guard 0     pulse(0 1m {t_guard-1n} 1.8n 0.2n 0.2n 0.5u {n_guard})
Rguard  guard 0     1k

Vrst    rsts  0     pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
Rrst    rsts  rst_n 1k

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
* Core and output load
* ============================================================================

Xcore   vdd 0 ibias clk trim0 trim1 trim2 trim3 search short sample
+       code0 code1 code2 code3 code4 code5 code6 bit  hutcal_core

* decimator input and wire on BITSTREAM, READY into the logic around the IP
Cbit    bit   0     30f
Cready  ready 0     30f
