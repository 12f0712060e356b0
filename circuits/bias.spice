* ----------------------------------------------------------------------------
* bias.spice      1 uA bias mirrors from IBIAS
* ----------------------------------------------------------------------------

.subckt bias vdd vss ibias ib_op1 ib_trim ib_op2

* ============================================================================
* NMOS input
* ============================================================================

* Self-cascoded pairs. The lower devices hold equal drain voltages in both
* branches, because the NMOS output conductance alone (gm/gds near 50) would
* put about 9 % between ibias and the PMOS diode current.

* L=8u for matching
XMN1    inlow   ibias   vss     vss   sg13_lv_nmos w=1.2u   l=8u     ng=1  ad=0.408p   as=0.408p   pd=3.08u    ps=3.08u
XMN2    outlow  ibias   vss     vss   sg13_lv_nmos w=1.2u   l=8u     ng=1  ad=0.408p   as=0.408p   pd=3.08u    ps=3.08u
* W/L 50 times the lower device's, so the lower one stays saturated
XMN3    ibias   ibias   inlow   vss   sg13_lv_nmos w=16u    l=2u     ng=2  ad=3.04p    as=5.44p    pd=16.76u   ps=33.36u
XMN4    pgate   ibias   outlow  vss   sg13_lv_nmos w=16u    l=2u     ng=2  ad=3.04p    as=5.44p    pd=16.76u   ps=33.36u

* ============================================================================
* PMOS mirror
* ============================================================================

* L=4u for output resistance; gm/ID 10 keeps VDSsat near 0.2 V
XMP1    pgate   pgate   vdd     vdd   sg13_lv_pmos w=3u     l=4u     ng=1  ad=1.02p    as=1.02p    pd=6.68u    ps=6.68u
XMP2    ib_op1  pgate   vdd     vdd   sg13_lv_pmos w=3u     l=4u     ng=1  ad=1.02p    as=1.02p    pd=6.68u    ps=6.68u
XMP3    ib_trim pgate   vdd     vdd   sg13_lv_pmos w=3u     l=4u     ng=1  ad=1.02p    as=1.02p    pd=6.68u    ps=6.68u
XMP4    ib_op2  pgate   vdd     vdd   sg13_lv_pmos w=3u     l=4u     ng=1  ad=1.02p    as=1.02p    pd=6.68u    ps=6.68u

.ends bias
