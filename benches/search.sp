HUTCAL start-up search: cycles, residual offset, start-up time and cost
* ----------------------------------------------------------------------------
* search.sp    supply ramp, reset, search, then offset in conversion
* ----------------------------------------------------------------------------

.include benches/hutcal_top.inc

* ============================================================================
* Clock and offset servo
* ============================================================================

* The clock stops low 244 cycles after the release, 4 to 5 cycles after the
* search has ended, with the found code held and SEARCH low. The loop is then
* frozen, and a slow servo (tau 0.23 us) pulls current into the first
* integrator's virtual grounds until its differential output is near zero.
* The input difference left is the opamp's offset in the conversion set-up,
* with the half-step source off, and free of the loop's state.
.param n_clock = {(t_rel-t_ramp)/1u + 244}
.param t_guard = {t_rel + 235.5u}
.param n_guard = 18
.param t_stop  = {t_ramp + n_clock*1u}
.param g_servo = 200u

Vservo  servo 0     pwl(0 0 {t_stop+1u} 0 {t_stop+2u} 1)
Bservp  0 xcore.vgp I = -{g_servo/2}*v(servo)*(v(xcore.v1p)-v(xcore.v1n))
Bservn  0 xcore.vgn I =  {g_servo/2}*v(servo)*(v(xcore.v1p)-v(xcore.v1n))

* ============================================================================
* Simulator settings
* ============================================================================

* convstep: XSPICE input limiting cut steps to their minimum at clock edges.
* cshunt, 1 fF on every node, a tenth of the least wire load, and gear carry
* the supply ramp at slow_cold (doc/failures.rst, items 23 and 29).
* rshunt, 1 pS on every node, also ties the kit resistors' thermal nodes,
* on one of which a mismatch run stopped (doc/failures.rst).
* The 100 ns maximum step carried the one mismatch sample that stopped in
* the slow_cold ramp with 200 ns (doc/failures.rst).
* klu: the sparse LU of the 4035 equations took 45 % of the CPU with the
* default solver and 3 % with KLU, at the same timepoints and iterations.
.options klu convstep=1e3 convabsstep=1e3 cshunt=1e-15 rshunt=1e12 method=gear

.control
set xtrtol=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* the bias branches' currents are the channel currents of the bias cell's
* output mirrors, which PSP reports as the operating-point value ids
save v(vdd) v(clk) v(rst_n) v(ready) v(search) v(short) v(sample) v(bit) v(servo)
+ v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n)
+ @n.xcore.xbias.xmp2.nsg13_lv_pmos[ids] @n.xcore.xbias.xmp3.nsg13_lv_pmos[ids]
+ @n.xcore.xbias.xmp4.nsg13_lv_pmos[ids]
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* cost marks in us: the reset state from 25 to 65, the search state from 80
* to 300, at every corner
stop when time = 25u
stop when time = 65u
stop when time = 80u
stop when time = 300u
tran 50n 324u 0 100n
echo "cost mark 25"
rusage tranpoints traniter
resume
echo "cost mark 65"
rusage tranpoints traniter
resume
echo "cost mark 80"
rusage tranpoints traniter
resume
echo "cost mark 300"
rusage tranpoints traniter
resume
show all : w > devices.txt
wrdata search.dat v(vdd) v(clk) v(rst_n) v(ready) v(search) v(short) v(sample) v(bit) v(servo) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n) @n.xcore.xbias.xmp2.nsg13_lv_pmos[ids] @n.xcore.xbias.xmp3.nsg13_lv_pmos[ids] @n.xcore.xbias.xmp4.nsg13_lv_pmos[ids] v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
