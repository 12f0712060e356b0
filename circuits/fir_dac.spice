* ----------------------------------------------------------------------------
* fir_dac.spice   4-tap resistive FIR-DAC with transistor flip-flops
* ----------------------------------------------------------------------------

.subckt fir_dac vdd vss ph1 ph1b bit search outp outn c1p c1n c2p c2n c3p c3n

* ============================================================================
* Shift chain
* ============================================================================

* Transmission-gate master-slave flip-flops capture on the rising edge of
* phase 1, after phase 2 has opened. The master is transparent while phase 1
* is low. Feedback gates open only while the forward gate is shut, so no node
* is overdriven. The slave's output gate is a NOR with search (XF*C): while search
* is high phase 1 is held low, the slave loop holds d = 0, and every tap is
* cleared, also through a slow supply ramp.

* flip-flop 1
XF11    bit     ph1b    m1a     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF12    bit     ph1     m1a     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF13    m1b     m1a     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF14    m1b     m1a     vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF15    m1f     m1b     vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF16    m1f     m1b     vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF17    m1f     ph1     m1a     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF18    m1f     ph1b    m1a     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF19    m1b     ph1     d1b     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF110   m1b     ph1b    d1b     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF1C1   x1c     search  vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF1C2   d1      d1b     x1c     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF1C3   d1      d1b     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF1C4   d1      search  vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF112   s1f     d1      vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF113   s1f     d1      vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF114   s1f     ph1b    d1b     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF115   s1f     ph1     d1b     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* flip-flop 2
XF21    d1      ph1b    m2a     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF22    d1      ph1     m2a     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF23    m2b     m2a     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF24    m2b     m2a     vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF25    m2f     m2b     vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF26    m2f     m2b     vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF27    m2f     ph1     m2a     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF28    m2f     ph1b    m2a     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF29    m2b     ph1     d2b     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF210   m2b     ph1b    d2b     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF2C1   x2c     search  vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF2C2   d2      d2b     x2c     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF2C3   d2      d2b     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF2C4   d2      search  vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF212   s2f     d2      vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF213   s2f     d2      vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF214   s2f     ph1b    d2b     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF215   s2f     ph1     d2b     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* flip-flop 3
XF31    d2      ph1b    m3a     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF32    d2      ph1     m3a     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF33    m3b     m3a     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF34    m3b     m3a     vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF35    m3f     m3b     vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF36    m3f     m3b     vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF37    m3f     ph1     m3a     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF38    m3f     ph1b    m3a     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF39    m3b     ph1     d3b     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF310   m3b     ph1b    d3b     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF3C1   x3c     search  vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF3C2   d3      d3b     x3c     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF3C3   d3      d3b     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF3C4   d3      search  vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF312   s3f     d3      vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF313   s3f     d3      vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF314   s3f     ph1b    d3b     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF315   s3f     ph1     d3b     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* flip-flop 4
XF41    d3      ph1b    m4a     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF42    d3      ph1     m4a     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF43    m4b     m4a     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF44    m4b     m4a     vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF45    m4f     m4b     vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF46    m4f     m4b     vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF47    m4f     ph1     m4a     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF48    m4f     ph1b    m4a     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF49    m4b     ph1     d4b     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF410   m4b     ph1b    d4b     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF4C1   x4c     search  vdd     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF4C2   d4      d4b     x4c     vdd   sg13_lv_pmos w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u    ps=2.68u
XF4C3   d4      d4b     vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF4C4   d4      search  vss     vss   sg13_lv_nmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF412   s4f     d4      vss     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF413   s4f     d4      vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u    ps=1.68u
XF414   s4f     ph1b    d4b     vss   sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u
XF415   s4f     ph1     d4b     vdd   sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u    ps=1.28u

* ============================================================================
* Compensation tap drivers
* ============================================================================

XC1P    c1p     d1b     vdd     vss     sg13g2_inv_2
XC1N    c1n     d1      vdd     vss     sg13g2_inv_2
XC2P    c2p     d2b     vdd     vss     sg13g2_inv_2
XC2N    c2n     d2      vdd     vss     sg13g2_inv_2
XC3P    c3p     d3b     vdd     vss     sg13g2_inv_2
XC3N    c3n     d3      vdd     vss     sg13g2_inv_2

* ============================================================================
* Switch drive
* ============================================================================

* sink{n} turns on the P-side r and the N-side 2r, source{n} the other pair.
* Both stay low while search is high, which tri-states every unit.

XG11    source1 d1      search  vdd     vss     sg13g2_nor2_2
XG12    sink1   d1b     search  vdd     vss     sg13g2_nor2_2

XG21    source2 d2      search  vdd     vss     sg13g2_nor2_2
XG22    sink2   d2b     search  vdd     vss     sg13g2_nor2_2

XG31    source3 d3      search  vdd     vss     sg13g2_nor2_2
XG32    sink3   d3b     search  vdd     vss     sg13g2_nor2_2

XG41    source4 d4      search  vdd     vss     sg13g2_nor2_2
XG42    sink4   d4b     search  vdd     vss     sg13g2_nor2_2

* ============================================================================
* Resistive units
* ============================================================================

* Each unit is 2r to vdd or r to vss, so at a VDD/3 virtual ground it
* sources or sinks VDD/(3r) and carries no common-mode current. The 2r leg
* is two r units in series for ratio matching.
*
* Only n+ diffusions touch the virtual grounds. A PMOS drain there would
* leak about 1 nA from its well at 125 C, which is why the 2r leg is
* switched by an NMOS at the virtual-ground end. Off, its gate sits 0.4 V
* below its source. The r leg is a T-switch whose middle node is pulled to
* vdd while off, so its inner device is reverse biased the same way.

* tap 1, P side, rppd r = 250k (3.3 R0)
XRP11   vdd     p1mid   vss   rppd   w=1u     l=973u      b=0
XRP12   p1mid   p1hi    vss   rppd   w=1u     l=973u      b=0
XRP13   outp    p1lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMP11   outp    source1 p1hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMP12   p1lo    sink1   p1t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP13   p1t     sink1   vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP14   p1t     sink1   vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 1, N side, rppd r = 250k (3.3 R0)
XRN11   vdd     n1mid   vss   rppd   w=1u     l=973u      b=0
XRN12   n1mid   n1hi    vss   rppd   w=1u     l=973u      b=0
XRN13   outn    n1lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMN11   outn    sink1   n1hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMN12   n1lo    source1 n1t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN13   n1t     source1 vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN14   n1t     source1 vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 2, P side, rppd r = 250k (3.3 R0)
XRP21   vdd     p2mid   vss   rppd   w=1u     l=973u      b=0
XRP22   p2mid   p2hi    vss   rppd   w=1u     l=973u      b=0
XRP23   outp    p2lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMP21   outp    source2 p2hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMP22   p2lo    sink2   p2t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP23   p2t     sink2   vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP24   p2t     sink2   vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 2, N side, rppd r = 250k (3.3 R0)
XRN21   vdd     n2mid   vss   rppd   w=1u     l=973u      b=0
XRN22   n2mid   n2hi    vss   rppd   w=1u     l=973u      b=0
XRN23   outn    n2lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMN21   outn    sink2   n2hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMN22   n2lo    source2 n2t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN23   n2t     source2 vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN24   n2t     source2 vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 3, P side, rppd r = 250k (3.3 R0)
XRP31   vdd     p3mid   vss   rppd   w=1u     l=973u      b=0
XRP32   p3mid   p3hi    vss   rppd   w=1u     l=973u      b=0
XRP33   outp    p3lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMP31   outp    source3 p3hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMP32   p3lo    sink3   p3t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP33   p3t     sink3   vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP34   p3t     sink3   vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 3, N side, rppd r = 250k (3.3 R0)
XRN31   vdd     n3mid   vss   rppd   w=1u     l=973u      b=0
XRN32   n3mid   n3hi    vss   rppd   w=1u     l=973u      b=0
XRN33   outn    n3lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMN31   outn    sink3   n3hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMN32   n3lo    source3 n3t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN33   n3t     source3 vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN34   n3t     source3 vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 4, P side, rppd r = 250k (3.3 R0)
XRP41   vdd     p4mid   vss   rppd   w=1u     l=973u      b=0
XRP42   p4mid   p4hi    vss   rppd   w=1u     l=973u      b=0
XRP43   outp    p4lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMP41   outp    source4 p4hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMP42   p4lo    sink4   p4t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP43   p4t     sink4   vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMP44   p4t     sink4   vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

* tap 4, N side, rppd r = 250k (3.3 R0)
XRN41   vdd     n4mid   vss   rppd   w=1u     l=973u      b=0
XRN42   n4mid   n4hi    vss   rppd   w=1u     l=973u      b=0
XRN43   outn    n4lo    vss   rppd   w=1u     l=973u      b=0
* Ron 250 ohm at slow_cold, 0.1 % of r
XMN41   outn    sink4   n4hi    vss   sg13_lv_nmos w=14u    l=0.13u  ng=2  ad=2.66p    as=4.76p    pd=14.76u   ps=29.36u
* Ron 180 ohm at slow_cold; clamp minimum size
XMN42   n4lo    source4 n4t     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN43   n4t     source4 vss     vss   sg13_lv_nmos w=8u     l=0.13u  ng=2  ad=1.52p    as=2.72p    pd=8.76u    ps=17.36u
XMN44   n4t     source4 vdd     vdd   sg13_lv_pmos w=0.5u   l=0.13u  ng=1  ad=0.17p    as=0.17p    pd=1.68u    ps=1.68u

.ends fir_dac
