* ----------------------------------------------------------------------------
* comparator.spice    StrongARM on V1 + V2, SR latch
* ----------------------------------------------------------------------------

.subckt comparator vdd vss strobe short v1p v1n v2p v2n bit

* ============================================================================
* StrongARM latch
* ============================================================================

* strobe high fires the latch; low resets every inner node to vdd
XL0    tail   strobe vss    vss  sg13_lv_nmos  w=4u     l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* Two input pairs into the same nodes sum gm1 V1 + gm2 V2; equal pairs give
* k2/k1 = 1. 8 um2 each, 2.8 mV (1 sigma) for both pairs referred to V1.
XA1    x1     v1p    tail   vss  sg13_lv_nmos  w=8u     l=1u    ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XA2    x2     v1n    tail   vss  sg13_lv_nmos  w=8u     l=1u    ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB1    x1     v2p    tail   vss  sg13_lv_nmos  w=8u     l=1u    ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB2    x2     v2n    tail   vss  sg13_lv_nmos  w=8u     l=1u    ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* cross-coupled pairs sized for matching more than speed
XL3    outa   outb   x1     vss  sg13_lv_nmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4    outb   outa   x2     vss  sg13_lv_nmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL5    outa   outb   vdd    vdd  sg13_lv_pmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL6    outb   outa   vdd    vdd  sg13_lv_pmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XL7    outa   strobe vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL8    outb   strobe vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL9    x1     strobe vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL10   x2     strobe vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ============================================================================
* SR latch and output buffer
* ============================================================================

* outa falls when V1 + V2 > 0 and sets q; short clears q, so the latch has a
* defined state from power-up to the first strobe
XO1    set    outa   vdd    vss  sg13g2_inv_1
XO2    clr    outb   vdd    vss  sg13g2_inv_1
XN1    q      clr    short  qb     vdd  vss  sg13g2_nor3_1
XN2    qb     set    q      vdd    vss  sg13g2_nor2_1
XBO    bit    qb     vdd    vss  sg13g2_inv_2

.ends comparator
