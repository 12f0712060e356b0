* ----------------------------------------------------------------------------
* opamp2.spice    folded-cascode OTA for the second integrator
* ----------------------------------------------------------------------------

.subckt opamp2 vdd vss ib inp inn outp outn

* ============================================================================
* Bias
* ============================================================================

* self-cascode NMOS unit at 1 uA; every sink below copies it
* long bottom device holds ib between 0.35 and 0.46 V, output works down to 0.25 V
XMB1   xb     ib     vss    vss  sg13_lv_nmos  w=1u   l=6u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMB2   ib     ib     xb     vss  sg13_lv_nmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* cascode gate; long diode at 0.5 uA puts the fold nodes about 0.2 V below VDD
XMP    vcp    vcp    vdd    vdd  sg13_lv_pmos  w=0.5u l=5u    ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMV1   xv     ib     vss    vss  sg13_lv_nmos  w=0.5u l=6u    ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMV2   vcp    ib     xv     vss  sg13_lv_nmos  w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* ============================================================================
* Input pair and folded cascode
* ============================================================================

* tail, two units for 2 uA
XMT1   xt     ib     vss    vss  sg13_lv_nmos  w=2u   l=6u    ng=2 ad=0.38p as=0.68p pd=2.76u  ps=5.36u
XMT2   tail   ib     xt     vss  sg13_lv_nmos  w=8u   l=1u    ng=2 ad=1.52p as=2.72p pd=8.76u  ps=17.36u

* weak inversion, gm/ID about 30; 4 um2 each for offset
XM1    fn     inp    tail   vss  sg13_lv_nmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XM2    fp     inn    tail   vss  sg13_lv_nmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* fold sources, 2 uA each, set by the common-mode loop
* 1 uA a side is left to slew the 1.2 pF integrating capacitor
XMS1   fp     vcmfb  vdd    vdd  sg13_lv_pmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMS2   fn     vcmfb  vdd    vdd  sg13_lv_pmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* short cascodes keep the fold-node pole above 100 MHz
XMC1   outp   vcp    fp     vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMC2   outn   vcp    fn     vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* output sinks, one unit each
XMK1   xkp    ib     vss    vss  sg13_lv_nmos  w=1u   l=6u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMK2   outp   ib     xkp    vss  sg13_lv_nmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMK3   xkn    ib     vss    vss  sg13_lv_nmos  w=1u   l=6u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMK4   outn   ib     xkn    vss  sg13_lv_nmos  w=4u   l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* ============================================================================
* Common-mode feedback
* ============================================================================

* VDD/2 reference, 0.24 uA
XR1    vdd    vcm    vss  rhigh  w=0.5u l=800u  b=0
XR2    vcm    vss    vss  rhigh  w=0.5u l=800u  b=0

* sense pairs in moderate inversion for a wide linear range
XMA1   vdd    outp   ta     vss  sg13_lv_nmos  w=1u   l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMA2   vcmfb  vcm    ta     vss  sg13_lv_nmos  w=1u   l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMA3   vdd    outn   tb     vss  sg13_lv_nmos  w=1u   l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMA4   vcmfb  vcm    tb     vss  sg13_lv_nmos  w=1u   l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* half units, 0.5 uA a pair
XMA5   xta    ib     vss    vss  sg13_lv_nmos  w=0.5u l=6u    ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMA6   ta     ib     xta    vss  sg13_lv_nmos  w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMA7   xtb    ib     vss    vss  sg13_lv_nmos  w=0.5u l=6u    ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMA8   tb     ib     xtb    vss  sg13_lv_nmos  w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* 0.8 um against 4 um: the fold sources run at lower VSD than the diode,
* and this ratio centres the output common mode on VDD/2
XMD    vcmfb  vcmfb  vdd    vdd  sg13_lv_pmos  w=0.8u l=1u    ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.ends opamp2
