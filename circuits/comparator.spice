* ----------------------------------------------------------------------------
* comparator.spice    capacitive V1 + V2 sum and StrongARM latch
* ----------------------------------------------------------------------------

.subckt comparator vdd vss ib lat v1p v1n v2p v2n bit

* ============================================================================
* Sequencing
* ============================================================================

* lat high: top plates released at once, bottom plates leave the signals a
* delay cell later and reach vss a delay cell after that (break before make
* both ways); the latch fires once the plates have settled
XT1    latb   lat    vdd    vss    sg13g2_inv_1
XT2    rel    latb   vdd    vss    sg13g2_inv_2
XT3    d1     rel    vdd    vss    sg13g2_dlygate4sd1_1
XT4    d2     d1     vdd    vss    sg13g2_dlygate4sd1_1
XT5    track  d1     d2     vdd    vss    sg13g2_nor2_1
XT6    trackb track  vdd    vss    sg13g2_inv_1
XT7    hold   d1     d2     vdd    vss    sg13g2_and2_1
XT8    hd     hold   vdd    vss    sg13g2_dlygate4sd3_1
XT9    fire   hd     vdd    vss    sg13g2_buf_1

* ============================================================================
* Capacitive sum
* ============================================================================

* equal capacitors, so K2 = 1; top plates reset to VDD while the bottom plates
* track the signals, then the bottom plates drop to vss and sp - sn follows
* -(V1 + V2) times C/(2C + Cpar), about 0.4; 150 fF each
XC1P   sp     b1p    cap_cmim  w=10u  l=10u
XC2P   sp     b2p    cap_cmim  w=10u  l=10u
XC1N   sn     b1n    cap_cmim  w=10u  l=10u
XC2N   sn     b2n    cap_cmim  w=10u  l=10u

* top plate reset, small for little charge injection
XR1    sp     rel    vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR2    sn     rel    vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bottom plates on the signals while tracking; L=0.5u keeps the NMOS
* threshold low enough to conduct at mid-rail at ss and -40 C
XS1N   b1p    track  v1p    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1P   b1p    trackb v1p    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2N   b2p    track  v2p    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2P   b2p    trackb v2p    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3N   b1n    track  v1n    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3P   b1n    trackb v1n    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4N   b2n    track  v2n    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4P   b2n    trackb v2n    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bottom plates on vss while holding, settled within the delay cell
XG1    b1p    hold   vss    vss  sg13_lv_nmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2    b2p    hold   vss    vss  sg13_lv_nmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG3    b1n    hold   vss    vss  sg13_lv_nmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG4    b2n    hold   vss    vss  sg13_lv_nmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* StrongARM latch
* ============================================================================

* long tail slows the first phase so the input pair dominates the decision
XL0    tail   fire   vss    vss  sg13_lv_nmos  w=1u     l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input pair: 24 um2 each, offset about 3 mV (1 sigma) referred to V1
XL1    x1     sp     tail   vss  sg13_lv_nmos  w=12u    l=2u    ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XL2    x2     sn     tail   vss  sg13_lv_nmos  w=12u    l=2u    ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* cross-coupled pairs sized for matching more than speed
XL3    outa   outb   x1     vss  sg13_lv_nmos  w=2u     l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4    outb   outa   x2     vss  sg13_lv_nmos  w=2u     l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL5    outa   outb   vdd    vdd  sg13_lv_pmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL6    outb   outa   vdd    vdd  sg13_lv_pmos  w=2u     l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reset, minimum size; the tail is held high as well, so no node floats
XL7    outa   fire   vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL8    outb   fire   vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL9    x1     fire   vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL10   x2     fire   vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL11   tail   fire   vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* SR latch and output buffer
* ============================================================================

* two inverters on each latch output, so the SR state does not load it
XO1    setb   outb   vdd    vss    sg13g2_inv_1
XO2    clrb   outa   vdd    vss    sg13g2_inv_1
XO3    set_n  setb   vdd    vss    sg13g2_inv_1
XO4    clr_n  clrb   vdd    vss    sg13g2_inv_1

* outb falls when V1 + V2 > 0 and sets q
XN1    q      set_n  qb     vdd    vss    sg13g2_nand2_1
XN2    qb     clr_n  q      vdd    vss    sg13g2_nand2_1
XBO    bit    qb     vdd    vss    sg13g2_inv_2

* Newton starts from zero volts on every node, and at ss and -40 C the
* operating point then fails to converge; a starting guess on the tail fixes it
.nodeset v(tail)=0.5

.ends comparator
