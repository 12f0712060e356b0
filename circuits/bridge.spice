* ----------------------------------------------------------------------------
* bridge.spice    rsil and rhigh bridge with 4-bit trim
* ----------------------------------------------------------------------------

.subckt bridge vdd vss trim0 trim1 trim2 trim3 search outp outn

* ============================================================================
* Arms
* ============================================================================

* rhigh units of R0 = 75k, 2 um wide for flicker noise
XRH1    vdd     rmid    vss   rhigh  w=2u     l=105.28u   b=0
XRH2    rmid    tapp    vss   rhigh  w=2u     l=105.28u   b=0
XRH3    tapn    vss     vss   rhigh  w=2u     l=105.28u   b=0

* rsil bases, k = 0.66: 2*R0*k on the left, R0*k on the right
XRS1    vdd     left0   vss   rsil   w=0.5u   l=7398.87u  b=0
XRS2    vss     right0  vss   rsil   w=0.5u   l=3698.77u  b=0

* ============================================================================
* Trim segments
* ============================================================================

* geometric steps of 5.4 %, k from 0.66 to 1.45
XRL1    left0   left1   vss   rsil   w=0.5u   l=397.33u   b=0
XRL2    left1   left2   vss   rsil   w=0.5u   l=418.81u   b=0
XRL3    left2   left3   vss   rsil   w=0.5u   l=441.45u   b=0
XRL4    left3   left4   vss   rsil   w=0.5u   l=465.3u    b=0
XRL5    left4   left5   vss   rsil   w=0.5u   l=490.44u   b=0
XRL6    left5   left6   vss   rsil   w=0.5u   l=516.93u   b=0
XRL7    left6   left7   vss   rsil   w=0.5u   l=544.85u   b=0
XRL8    left7   left8   vss   rsil   w=0.5u   l=574.28u   b=0
XRL9    left8   left9   vss   rsil   w=0.5u   l=605.29u   b=0
XRL10   left9   left10  vss   rsil   w=0.5u   l=637.97u   b=0
XRL11   left10  left11  vss   rsil   w=0.5u   l=672.41u   b=0
XRL12   left11  left12  vss   rsil   w=0.5u   l=708.71u   b=0
XRL13   left12  left13  vss   rsil   w=0.5u   l=746.96u   b=0
XRL14   left13  left14  vss   rsil   w=0.5u   l=787.27u   b=0
XRL15   left14  left15  vss   rsil   w=0.5u   l=829.76u   b=0

XRR1    right0  right1  vss   rsil   w=0.5u   l=198u      b=0
XRR2    right1  right2  vss   rsil   w=0.5u   l=208.74u   b=0
XRR3    right2  right3  vss   rsil   w=0.5u   l=220.05u   b=0
XRR4    right3  right4  vss   rsil   w=0.5u   l=231.98u   b=0
XRR5    right4  right5  vss   rsil   w=0.5u   l=244.55u   b=0
XRR6    right5  right6  vss   rsil   w=0.5u   l=257.8u    b=0
XRR7    right6  right7  vss   rsil   w=0.5u   l=271.76u   b=0
XRR8    right7  right8  vss   rsil   w=0.5u   l=286.47u   b=0
XRR9    right8  right9  vss   rsil   w=0.5u   l=301.98u   b=0
XRR10   right9  right10 vss   rsil   w=0.5u   l=318.32u   b=0
XRR11   right10 right11 vss   rsil   w=0.5u   l=335.54u   b=0
XRR12   right11 right12 vss   rsil   w=0.5u   l=353.68u   b=0
XRR13   right12 right13 vss   rsil   w=0.5u   l=372.81u   b=0
XRR14   right13 right14 vss   rsil   w=0.5u   l=392.97u   b=0
XRR15   right14 right15 vss   rsil   w=0.5u   l=414.21u   b=0

* ============================================================================
* Trim switches
* ============================================================================

* The switches sit at the tap end of each chain, so an unselected switch
* has its gate at least 0.18 V below its source. This keeps subthreshold
* leakage at 125 C out of the arms. The right switches are twice as wide
* as the left ones, so Ron is the same fraction of both rsil arms.

* Ron 170 ohm at typical, 0.17 % of the shortest left arm
XML0    left0   sel0    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML1    left1   sel1    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML2    left2   sel2    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML3    left3   sel3    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML4    left4   sel4    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML5    left5   sel5    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML6    left6   sel6    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML7    left7   sel7    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML8    left8   sel8    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML9    left9   sel9    tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML10   left10  sel10   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML11   left11  sel11   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML12   left12  sel12   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML13   left13  sel13   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML14   left14  sel14   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u
XML15   left15  sel15   tapn    vss   sg13_lv_nmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u

* Ron 85 ohm at typical, the same fraction of the right arm
XMR0    right0  sel0    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR1    right1  sel1    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR2    right2  sel2    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR3    right3  sel3    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR4    right4  sel4    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR5    right5  sel5    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR6    right6  sel6    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR7    right7  sel7    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR8    right8  sel8    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR9    right9  sel9    tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR10   right10 sel10   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR11   right11 sel11   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR12   right12 sel12   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR13   right13 sel13   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR14   right14 sel14   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u
XMR15   right15 sel15   tapp    vss   sg13_lv_nmos w=20u    l=0.13u  ng=4  ad=3.8p     as=5.3p     pd=21.52u   ps=32.12u

* ============================================================================
* Trim decoder
* ============================================================================

* Predecoded: two 1-of-4 groups of active-low lines, then one NOR a segment.
* The trim pins are static, so the decoder only costs devices.
XI0     trim0_b trim0   vdd     vss     sg13g2_inv_1
XI1     trim1_b trim1   vdd     vss     sg13g2_inv_1
XI2     trim2_b trim2   vdd     vss     sg13g2_inv_1
XI3     trim3_b trim3   vdd     vss     sg13g2_inv_1

XPL0    low0_b  trim0_b trim1_b vdd     vss     sg13g2_nand2_1
XPL1    low1_b  trim0   trim1_b vdd     vss     sg13g2_nand2_1
XPL2    low2_b  trim0_b trim1   vdd     vss     sg13g2_nand2_1
XPL3    low3_b  trim0   trim1   vdd     vss     sg13g2_nand2_1

XPH0    high0_b trim2_b trim3_b vdd     vss     sg13g2_nand2_1
XPH1    high1_b trim2   trim3_b vdd     vss     sg13g2_nand2_1
XPH2    high2_b trim2_b trim3   vdd     vss     sg13g2_nand2_1
XPH3    high3_b trim2   trim3   vdd     vss     sg13g2_nand2_1

XS0     sel0    low0_b  high0_b vdd     vss     sg13g2_nor2_1
XS1     sel1    low1_b  high0_b vdd     vss     sg13g2_nor2_1
XS2     sel2    low2_b  high0_b vdd     vss     sg13g2_nor2_1
XS3     sel3    low3_b  high0_b vdd     vss     sg13g2_nor2_1
XS4     sel4    low0_b  high1_b vdd     vss     sg13g2_nor2_1
XS5     sel5    low1_b  high1_b vdd     vss     sg13g2_nor2_1
XS6     sel6    low2_b  high1_b vdd     vss     sg13g2_nor2_1
XS7     sel7    low3_b  high1_b vdd     vss     sg13g2_nor2_1
XS8     sel8    low0_b  high2_b vdd     vss     sg13g2_nor2_1
XS9     sel9    low1_b  high2_b vdd     vss     sg13g2_nor2_1
XS10    sel10   low2_b  high2_b vdd     vss     sg13g2_nor2_1
XS11    sel11   low3_b  high2_b vdd     vss     sg13g2_nor2_1
XS12    sel12   low0_b  high3_b vdd     vss     sg13g2_nor2_1
XS13    sel13   low1_b  high3_b vdd     vss     sg13g2_nor2_1
XS14    sel14   low2_b  high3_b vdd     vss     sg13g2_nor2_1
XS15    sel15   low3_b  high3_b vdd     vss     sg13g2_nor2_1

* ============================================================================
* Tap switches and search tie
* ============================================================================

XI4     run     search  vdd     vss     sg13g2_inv_1
XI5     tie     run     vdd     vss     sg13g2_inv_1

* Ron 90 ohm at slow_cold, 0.2 % of the 50k tap resistance
XMT1    tapp    run     outp    vss   sg13_lv_nmos w=40u    l=0.13u  ng=8  ad=7.6p     as=9.1p     pd=43.04u   ps=53.64u
XMT2    tapn    run     outn    vss   sg13_lv_nmos w=40u    l=0.13u  ng=8  ad=7.6p     as=9.1p     pd=43.04u   ps=53.64u

* The tap short carries the bridge imbalance, up to 4 uA. Both inputs are
* tied to the kelvin node between its two halves and carry no current, so
* the drop across the short puts no voltage between outp and outn. The
* kelvin node must be drawn as one contact with at most 2 ohm shared.
* tap short, a few mV drop at 4 uA
XMS1    tapp    tie     kelvin  vss   sg13_lv_nmos w=4u     l=0.13u  ng=1  ad=1.36p    as=1.36p    pd=8.68u    ps=8.68u
XMS2    tapn    tie     kelvin  vss   sg13_lv_nmos w=4u     l=0.13u  ng=1  ad=1.36p    as=1.36p    pd=8.68u    ps=8.68u
* Kelvin ties, no current
XMK1    outp    tie     kelvin  vss   sg13_lv_nmos w=1u     l=0.13u  ng=1  ad=0.34p    as=0.34p    pd=2.68u    ps=2.68u
XMK2    outn    tie     kelvin  vss   sg13_lv_nmos w=1u     l=0.13u  ng=1  ad=0.34p    as=0.34p    pd=2.68u    ps=2.68u

.ends bridge
