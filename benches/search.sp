HUTCAL start-up search: cycles, residual offset and start-up time
* ----------------------------------------------------------------------------
* search.sp    supply ramp, reset, search, then offset in conversion
* ----------------------------------------------------------------------------

.include benches/hutcal_top.inc

* offset: the opamp's input difference averaged over 32 conversion cycles,
* from 8 cycles after READY, with the code the search found

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(rst_n) v(ready) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n)
+ v(xcore.v2p) v(xcore.v2n) v(xcore.ib_op1) v(xcore.ib_trim) v(xcore.ib_op2) v(xcore.ib_cmp)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 350u
wrdata search.dat v(vdd) v(rst_n) v(ready) v(xcore.vgp) v(xcore.vgn) v(xcore.v1p) v(xcore.v1n) v(xcore.v2p) v(xcore.v2n) v(xcore.ib_op1) v(xcore.ib_trim) v(xcore.ib_op2) v(xcore.ib_cmp) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
