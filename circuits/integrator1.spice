* ----------------------------------------------------------------------------
* integrator1.spice    first active-RC integrator with offset trim
* ----------------------------------------------------------------------------

.subckt integrator1 vdd vss ib_op ib_trim inp inn outp outn search short
+ code0 code1 code2 code3 code4 code5 code6

* ============================================================================
* Opamp and trim
* ============================================================================
XOP    vdd vss ib_op inp inn outp outn trimp trimn short  opamp1
XDAC   vdd vss ib_trim code0 code1 code2 code3 code4 code5 code6 search trimp trimn  trim_dac

* ============================================================================
* Integrating capacitors
* ============================================================================
* 6 x 7.5 pF = 45 pF a side, outp to inn and outn to inp, bottom plate on the
* output. The step I_FS*T/C_int1 follows the rppd and MIM spread and VDD, while
* the second stage's coefficients are capacitor ratios: a1 is 1.33x nominal
* at fast_hot, where 30 pF let V1 reach 0.69 V (doc/failures.rst, item 22).
* 45 pF puts a1 at 1/3 nominal and 0.45 at fast_hot.
XCP0   cp       outp     cap_cmim w=70.7u l=70.7u
XCP1   cp       outp     cap_cmim w=70.7u l=70.7u
XCP2   cp       outp     cap_cmim w=70.7u l=70.7u
XCP3   cp       outp     cap_cmim w=70.7u l=70.7u
XCP4   cp       outp     cap_cmim w=70.7u l=70.7u
XCP5   cp       outp     cap_cmim w=70.7u l=70.7u
XCN0   cn       outn     cap_cmim w=70.7u l=70.7u
XCN1   cn       outn     cap_cmim w=70.7u l=70.7u
XCN2   cn       outn     cap_cmim w=70.7u l=70.7u
XCN3   cn       outn     cap_cmim w=70.7u l=70.7u
XCN4   cn       outn     cap_cmim w=70.7u l=70.7u
XCN5   cn       outn     cap_cmim w=70.7u l=70.7u

* ============================================================================
* Search switches
* ============================================================================
* The switches open C_int1 while search is high. They sit at the virtual-ground
* end, where an NMOS has the full gate drive, and are wide so that the zero of
* their resistance with C_int1 stays far above the unity-gain frequency.
XIS    searchb  search   vdd      vss    sg13g2_inv_1
XSWP   cp       searchb  inn      vss    sg13_lv_nmos  w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u      ; W/L=154, low Ron
XSWN   cn       searchb  inp      vss    sg13_lv_nmos  w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u      ; W/L=154, low Ron

.ends integrator1
