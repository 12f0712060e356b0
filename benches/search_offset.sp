start-up search of the first integrator against a planted input offset
* ----------------------------------------------------------------------------
* search_offset.sp    integrator1 search with a planted offset
* ----------------------------------------------------------------------------
* The core is rebuilt here without the bridge and the FIR-DAC: one rppd
* divider a side puts each virtual ground at VDD/3 through 25 kohm, as the
* bridge and DAC do. vplant sits in series with the first opamp's positive
* input. The search, the clock stop and the offset servo are those of the
* search bench, and the residual is read at the divider nodes, outside the
* planted source. Keep the core section in step with circuits/hutcal_core.spice.

.param vplant = 0

.include circuits/integrator1.spice
.include circuits/integrator2.spice

.subckt search_core vdd vss ibias clk search short sample code0 code1 code2 code3 code4 code5 code6 bit
XIS1    search_b search   vdd vss  sg13g2_inv_1
XIS2    search_i search_b vdd vss  sg13g2_inv_2
XIH1    short_b  short    vdd vss  sg13g2_inv_1
XIH2    short_i  short_b  vdd vss  sg13g2_inv_2
Xbias   vdd vss ibias ib_op1 ib_trim ib_op2  bias
Xclock  vdd vss clk search_i sample ph1 ph1b ph2 strobe  clock_phases

* bridge and DAC stand-in: 75k over 37.5k, 25 kohm at VDD/3 a side
XRTP    vdd   vgp   vss  rppd w=1u l=288.5u b=0
XRBP    vgp   vss   vss  rppd w=1u l=144.2u b=0
XRTN    vdd   vgn   vss  rppd w=1u l=288.5u b=0
XRBN    vgn   vss   vss  rppd w=1u l=144.2u b=0
Vplant  vgp_op vgp  {vplant}

Xint1   vdd vss ib_op1 ib_trim vgp_op vgn v1p v1n search_i short_i
+       code0 code1 code2 code3 code4 code5 code6  integrator1
Xint2   vdd vss ib_op2 v1p v1n v2p v2n ph1 ph1b ph2 search_i
+       vss vdd vss vdd vss vdd  integrator2
Xcmp    vdd vss strobe short_i v1p v1n v2p v2n bit  comparator

* wire loads, estimated
Cw_vgp  vgp   vss  80f
Cw_vgn  vgn   vss  80f
Cw_v1p  v1p   vss  50f
Cw_v1n  v1n   vss  50f
.ends search_core

* ============================================================================
* Supplies, clock, reset and logic
* ============================================================================

* as benches/hutcal_top.inc, with the core above in place of hutcal_core
.param t_ramp  = 20u
.param t_min   = {t_ramp*1.08/vdd}
.param t_rel   = {ceil((t_min+50u)/1u)*1u}
.param t_clock = {t_ramp+0.5u}
.param n_clock = {(t_rel-t_ramp)/1u + 244}
.param t_guard = {t_rel + 235.5u}
.param n_guard = 18
.param t_stop  = {t_ramp + n_clock*1u}
.param g_servo = 200u

Vsup    vsup  0     pwl(0 0 {t_ramp} {vdd})
Rsup    vsup  vdd   2
Cdec    vdd   0     5n
Vibm    ibs   ibias 0
Ibias   vsup  ibs   1u
Ribias  ibs   0     100Meg
Cibias  ibs   0     1p
Vclk    clks  0     pulse(0 {vdd} {t_clock} 2n 2n 0.498u 1u {n_clock})
Rclk    clks  clk   200
Cclk    clk   0     50f
Vstep   gstep 0     pwl(0 0 1n 0 2.8n 1m 3n 1m 3.2n 0 501n 0 502.8n 1m 503n 1m 503.2n 0 1001n 0 1002.8n 1m 1003n 1m 1003.2n 0 1501n 0 1502.8n 1m 1503n 1m 1503.2n 0 2001n 0 2002.8n 1m 2003n 1m 2003.2n 0 34u 0) r=0 td={t_rel+34.5u-2n}
Rstep   gstep 0     1k
Vguard  guard 0     pulse(0 1m {t_guard-1n} 1.8n 0.2n 0.2n 0.5u {n_guard})
Rguard  guard 0     1k
Vrst    rsts  0     pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
Rrst    rsts  rst_n 1k

.include benches/search_logic.inc

Xcore   vdd 0 ibias clk search short sample code0 code1 code2 code3 code4 code5 code6 bit  search_core
Cbit    bit   0     30f
Cready  ready 0     30f

* ============================================================================
* Offset servo
* ============================================================================

Vservo  servo 0     pwl(0 0 {t_stop+1u} 0 {t_stop+2u} 1)
Bservp  0 xcore.vgp_op I = -{g_servo/2}*v(servo)*(v(xcore.v1p)-v(xcore.v1n))
Bservn  0 xcore.vgn    I =  {g_servo/2}*v(servo)*(v(xcore.v1p)-v(xcore.v1n))

.options klu convstep=1e3 convabsstep=1e3 cshunt=1e-16 rshunt=1e12 method=gear

.control
set xtrtol=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(rst_n) v(ready) v(servo) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50n 324u 0 200n
wrdata search.dat v(vdd) v(rst_n) v(ready) v(servo) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
