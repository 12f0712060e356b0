* ----------------------------------------------------------------------------
* integrator2.spice    switched-capacitor second integrator with reset
* ----------------------------------------------------------------------------

* Compensation capacitor sides (wc1..wc3) follow the tap weights 0.133, 0.089
* and 0.044 of C_int2 (16 units of 74.6 fF); change them here.
.subckt integrator2 vdd vss ib v1p v1n v2p v2n ph1 ph1b ph2 rst c1p c1n c2p c2n c3p c3n
+ wc1=10.2u wc2=8.3u wc3=5.9u

* ============================================================================
* Opamp and input reference
* ============================================================================

* inn is the virtual ground of the v2p side
Xop    vdd  vss  ib  vgp  vgn  v2p  v2n  opamp2

* VDD/2 for the sampling plates, 0.24 uA
XR1    vdd    vr     vss  rhigh  w=0.5u l=800u  b=0
XR2    vr     vss    vss  rhigh  w=0.5u l=800u  b=0
XCR    vr     vss    cap_cmim  w=18u l=18u

* ============================================================================
* Integrating capacitors
* ============================================================================

* 16 units a side, each the size of C_S2; top plate on the virtual ground
XCIP1   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP2   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP3   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP4   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP5   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP6   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP7   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP8   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP9   vgn   v2p    cap_cmim  w=7u  l=7u
XCIP10  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP11  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP12  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP13  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP14  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP15  vgn   v2p    cap_cmim  w=7u  l=7u
XCIP16  vgn   v2p    cap_cmim  w=7u  l=7u

XCIN1   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN2   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN3   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN4   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN5   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN6   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN7   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN8   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN9   vgp   v2n    cap_cmim  w=7u  l=7u
XCIN10  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN11  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN12  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN13  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN14  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN15  vgp   v2n    cap_cmim  w=7u  l=7u
XCIN16  vgp   v2n    cap_cmim  w=7u  l=7u

* ============================================================================
* Sampling capacitors and switches
* ============================================================================

XCSP   sbp    sap    cap_cmim  w=7u  l=7u
XCSN   sbn    san    cap_cmim  w=7u  l=7u

* phase 1: left plates on V1, right plates on the reference
XS1N   sap    ph1    v1p    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1P   sap    ph1b   v1p    vdd  sg13_lv_pmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2N   san    ph1    v1n    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2P   san    ph1b   v1n    vdd  sg13_lv_pmos  w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3    sbp    ph1    vr     vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4    sbn    ph1    vr     vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* phase 2: left plates on the reference, right plates into the virtual grounds
XS5    sap    ph2    vr     vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS6    san    ph2    vr     vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS7    sbp    ph2    vgn    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS8    sbn    ph2    vgp    vss  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ============================================================================
* Compensation capacitors
* ============================================================================

* a tap at 1 pushes charge into vgn and pulls it from vgp, so V2 falls
XCC1P  vgn    c1p    cap_cmim  w={wc1} l={wc1}
XCC2P  vgn    c2p    cap_cmim  w={wc2} l={wc2}
XCC3P  vgn    c3p    cap_cmim  w={wc3} l={wc3}
XCC1N  vgp    c1n    cap_cmim  w={wc1} l={wc1}
XCC2N  vgp    c2n    cap_cmim  w={wc2} l={wc2}
XCC3N  vgp    c3n    cap_cmim  w={wc3} l={wc3}

* ============================================================================
* Reset
* ============================================================================

XIR    rstb   rst    vdd    vss  sg13g2_inv_1

* integrating capacitors shorted, and the outputs to each other
XR3N   v2p    rst    vgn    vss  sg13_lv_nmos  w=1u     l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR3P   v2p    rstb   vgn    vdd  sg13_lv_pmos  w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR4N   v2n    rst    vgp    vss  sg13_lv_nmos  w=1u     l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR4P   v2n    rstb   vgp    vdd  sg13_lv_pmos  w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR5N   v2p    rst    v2n    vss  sg13_lv_nmos  w=1u     l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR5P   v2p    rstb   v2n    vdd  sg13_lv_pmos  w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire load, estimated
Cwp    v2p    vss    20f
Cwn    v2n    vss    20f

.ends integrator2
