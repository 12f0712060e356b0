start-up search of the first integrator against a planted input offset
* ----------------------------------------------------------------------------
* search_offset.sp    integrator1 search with a planted offset
* ----------------------------------------------------------------------------
* The bridge and DAC are replaced by one rppd divider a side, which puts each
* input at VDD/3 through 25 kohm as they do. vplant sits in series with the
* first opamp's positive input; the residual is measured in the conversion
* set-up as in the search bench, with the divider currents in place of the
* bridge's.

.param vplant = 0
.param t_ramp = 10u
.param t_rel  = 20u

* ============================================================================
* Supplies, bias, clock and reset
* ============================================================================

* the supply ramps up, and the clock starts after it, as in the search bench;
* an operating point with the supply already up did not converge
Vsup    vsup  0     pwl(0 0 {t_ramp} {vdd})
Rsup    vsup  vdd   2
Cdec    vdd   0     5n
Vibm    ibs   ibias 0
Ibias   vsup  ibs   1u
Ribias  ibs   0     100Meg
Vclk    clks  0     pulse(0 {vdd} {t_ramp+0.5u} 2n 2n 0.498u 1u)
Xclkdrv clk   clks  vdd 0  sg13g2_buf_4
Vrst    rsts  0     pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
Rrst    rsts  rst_n 100

* ============================================================================
* Search logic
* ============================================================================

.include benches/search_logic.inc

* ============================================================================
* First integrator with its search partners
* ============================================================================

.include circuits/integrator1.spice
.include circuits/integrator2.spice

.subckt search_core vdd vss ibias clk search short code0 code1 code2 code3 code4 code5 code6 bit
Xbias   vdd vss ibias ib_op1 ib_trim ib_op2 ib_cmp  bias
Xclock  vdd vss clk ph1 ph1b ph2 ph2b lat dclk     clock_phases
* bridge and DAC stand-in: 75k over 37.5k, 25 kohm at VDD/3 a side
XRTP    vdd   vgp   vss  rppd w=1u l=288.5u b=0
XRBP    vgp   vss   vss  rppd w=1u l=144.2u b=0
XRTN    vdd   vgn   vss  rppd w=1u l=288.5u b=0
XRBN    vgn   vss   vss  rppd w=1u l=144.2u b=0
Vplant  vgp_op vgp  {vplant}
Xint1   vdd vss ib_op1 ib_trim vgp_op vgn v1p v1n search short
+       code0 code1 code2 code3 code4 code5 code6  integrator1
Xint2   vdd vss ib_op2 v1p v1n v2p v2n ph1 ph1b ph2 ph2b search
+       vss vdd vss vdd vss vdd  integrator2
Xcmp    vdd vss ib_cmp lat v1p v1n v2p v2n bit  comparator
.ends search_core

Xcore   vdd 0 ibias clk search short code0 code1 code2 code3 code4 code5 code6 bit  search_core
Cready  ready 0 200f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(rst_n) v(ready) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n)
+ v(xcore.v2p) v(xcore.v2n) v(xcore.ib_op1) v(xcore.ib_trim) v(xcore.ib_op2) v(xcore.ib_cmp)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 295u
wrdata search.dat v(vdd) v(rst_n) v(ready) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n) v(xcore.ib_op1) v(xcore.ib_trim) v(xcore.ib_op2) v(xcore.ib_cmp) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
