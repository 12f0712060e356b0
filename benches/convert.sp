HUTCAL conversion: bitstream mean against the resistor balance
* ----------------------------------------------------------------------------
* convert.sp    search, then 800 cycles of conversion
* ----------------------------------------------------------------------------

.include benches/hutcal_top.inc

* ============================================================================
* Reference balance from the same kit resistors
* ============================================================================

* A second bridge and a FIR-DAC with every tap at 1 sit at the measured
* virtual-ground common mode, on a supply of their own so that they stay out
* of the supply current. The expected mean is I_bridge / I_FS.
Vref    vddr  0     pwl(0 0 {t_ramp} {vdd})
Ecm     cmraw 0     vol='(v(xcore.vgp)+v(xcore.vgn))/2'
Rcm     cmraw cm    10k
Ccm     cm    0     1n

Xbridge_ref vddr 0 trim0 trim1 trim2 trim3 0 brp brn  bridge
Vbrp    brp   cm    0
Vbrn    brn   cm    0

Xdac_ref    vddr 0 clk vddr 0 dacp dacn r1p r1n r2p r2n r3p r3n  fir_dac
Vdacp   dacp  cm    0
Vdacn   dacn  cm    0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(bit) v(ready) v(xcore.v1p) v(xcore.v1n) i(vsup) i(vibm)
+ i(vbrp) i(vbrn) i(vdacp) i(vdacn)
tran 20n 1110u
wrdata convert.dat v(clk) v(bit) v(ready) v(xcore.v1p) v(xcore.v1n) i(vsup) i(vibm) i(vbrp) i(vbrn) i(vdacp) i(vdacn)
.endc
.end
