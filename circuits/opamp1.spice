* ----------------------------------------------------------------------------
* opamp1.spice    two-stage class-AB Miller opamp, trimmed
* ----------------------------------------------------------------------------

.subckt opamp1 vdd vss ib inp inn outp outn trimp trimn short

* ============================================================================
* Bias
* ============================================================================
XMB1   ib       ib       vss      vss    sg13_lv_nmos  w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u             ; 1 uA in, W/L=1/8 keeps ib above 0.3 V, L as the sinks
XMB2   pb       ib       vss      vss    sg13_lv_nmos  w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u             ; 1:1
XMB3   pb       pb       vdd      vdd    sg13_lv_pmos  w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; PMOS reference, 1 uA
XMB4   cn       pb       vdd      vdd    sg13_lv_pmos  w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; 1 uA into the cascode bias
XMB5   cn       cn       vss      vss    sg13_lv_nmos  w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           ; W/L=1/20, sets the sinks near 0.25 V

* ============================================================================
* Input stage
* ============================================================================
* PMOS pair folded into NMOS cascodes. trimp and trimn are the pair sources:
* current sunk there by the trim DAC drops across the source resistors and
* shifts the offset by exactly I*R, independent of gm. Each pair device sits
* in its own well tied to its source, so the body effect does not scale it.
XMT    tail     pb       vdd      vdd    sg13_lv_pmos  w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u              ; 10 uA, Vds >= 0.25 V at slow_cold
XRSP   tail     trimp    vss             rppd w=1u l=8.43u b=0                                                         ; 2.25 kohm, trim step 2*Iu*R
XRSN   tail     trimn    vss             rppd w=1u l=8.43u b=0                                                         ; 2.25 kohm
XM1P   fp       inp      trimp    trimp  sg13_lv_pmos  w=48u l=3u ng=8 ad=9.12p as=10.9p pd=51u ps=63.6u               ; 144 um2 for flicker, gm/ID 21
XM1N   fn       inn      trimn    trimn  sg13_lv_pmos  w=48u l=3u ng=8 ad=9.12p as=10.9p pd=51u ps=63.6u               ; own well tied to source
XM2P   fp       ib       vss      vss    sg13_lv_nmos  w=12u l=16u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u            ; 5.9 uA, L=16u: flicker current falls as 1/L^2
XM2N   fn       ib       vss      vss    sg13_lv_nmos  w=12u l=16u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
XM3P   d1p      cn       fp       vss    sg13_lv_nmos  w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u              ; folding cascode, 1.7 uA
XM3N   d1n      cn       fn       vss    sg13_lv_nmos  w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XM4P   d1p      pb       vdd      vdd    sg13_lv_pmos  w=8u l=8u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u              ; 1 uA, L=8u for output resistance
XM4N   d1n      pb       vdd      vdd    sg13_lv_pmos  w=8u l=8u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* ============================================================================
* Common-mode feedback
* ============================================================================
* The output common mode is compared with VDD/2 and corrected by current
* injected into both first-stage outputs.
XRS1   outp     cms      vss             rhigh w=0.5u l=1352u b=0                                                      ; 4 Mohm common-mode sense
XRS2   outn     cms      vss             rhigh w=0.5u l=1352u b=0
XCS1   outp     cms                      cap_cmim w=14u l=14u                                                          ; 0.3 pF, keeps the sense fast
XCS2   outn     cms                      cap_cmim w=14u l=14u
XRD1   vdd      ref      vss             rhigh w=0.5u l=1352u b=0                                                      ; VDD/2 reference, 0.15 uA
XRD2   ref      vss      vss             rhigh w=0.5u l=1352u b=0
XMC0   ct       ib       vss      vss    sg13_lv_nmos  w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u             ; 1 uA
XMC1   cp       cms      ct       vss    sg13_lv_nmos  w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC2   cq       ref      ct       vss    sg13_lv_nmos  w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC3   cp       cp       vdd      vdd    sg13_lv_pmos  w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC4   cq       cq       vdd      vdd    sg13_lv_pmos  w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; matches the drain of XMC1
XMIP   d1p      cp       vdd      vdd    sg13_lv_pmos  w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u              ; 0 to 2 uA into the first stage
XMIN   d1n      cp       vdd      vdd    sg13_lv_pmos  w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* ============================================================================
* Class-AB bias
* ============================================================================
* Two diode stacks copy the output devices and the floating sources. The
* quiescent current follows from the width ratios (6.5 uA, 9 uA at fast_hot,
* where the NMOS has more DIBL than its diode copy).
XMA1   vbn      pb       vdd      vdd    sg13_lv_pmos  w=0.6u l=2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u          ; 0.36 uA
XMA2   vbn      vbn      nr       vss    sg13_lv_nmos  w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; floating NMOS copy
XMA3   nr       nr       vss      vss    sg13_lv_nmos  w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u              ; two output NMOS fingers
XMA4   pr       pr       vdd      vdd    sg13_lv_pmos  w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; half an output PMOS finger
XMA5   vbp      vbp      pr       vdd    sg13_lv_pmos  w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; floating PMOS copy
XMA6   vbp      nb       vss      vss    sg13_lv_nmos  w=9.6u l=8u ng=1 ad=3.26p as=3.26p pd=19.9u ps=19.9u            ; 0.42 uA, low Vds,sat
XMA7   nb       pb       vdd      vdd    sg13_lv_pmos  w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u              ; 0.5 uA
XMA8   nb       nb       vss      vss    sg13_lv_nmos  w=16u l=8u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u             ; weak inversion, Vds,sat near 4 kT/q

* ============================================================================
* Output stage
* ============================================================================
* Monticelli class-AB stage. The first stage drives the PMOS gate, and the
* floating source (XM7, XM8) carries the signal to the NMOS gate while
* VGS(output) + VGS(floating) is held equal to the copy in the bias stacks.
* The NMOS gate sits at only 0.12 V at fast_hot, where the gate sink has little
* output resistance, so the floating source runs at 65 nA to keep the sink from
* loading the first stage. XCG carries the signal to the NMOS gate at high
* frequency.
XM5P   outp     d1p      vdd      vdd    sg13_lv_pmos  w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u               ; 6.5 uA quiescent, W/L=20
XM6P   outp     gnp      vss      vss    sg13_lv_nmos  w=12u l=1u ng=12 ad=2.28p as=2.58p pd=16.6u ps=19.2u            ; 6.5 uA quiescent, W/L=12
XM7P   gnp      vbp      d1p      vdd    sg13_lv_pmos  w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u          ; floating source
XM8P   d1p      vbn      gnp      vss    sg13_lv_nmos  w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          ; floating source
XM9P   gnp      nb       gsp      vss    sg13_lv_nmos  w=4.8u l=8u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u            ; 65 nA, two in series for output resistance
XM10P  gsp      nb       vss      vss    sg13_lv_nmos  w=4.8u l=8u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u
XCCP   outp     zp                       cap_cmim w=32u l=32u                                                          ; 1.5 pF Miller
XRZP   zp       d1p      vss             rppd w=0.5u l=20u b=0                                                         ; zero in the left half plane
XCGP   d1p      gnp                      cap_cmim w=14u l=14u                                                          ; 0.3 pF, NMOS gate drive at high frequency
XM5N   outn     d1n      vdd      vdd    sg13_lv_pmos  w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
XM6N   outn     gnn      vss      vss    sg13_lv_nmos  w=12u l=1u ng=12 ad=2.28p as=2.58p pd=16.6u ps=19.2u
XM7N   gnn      vbp      d1n      vdd    sg13_lv_pmos  w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM8N   d1n      vbn      gnn      vss    sg13_lv_nmos  w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM9N   gnn      nb       gsn      vss    sg13_lv_nmos  w=4.8u l=8u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u
XM10N  gsn      nb       vss      vss    sg13_lv_nmos  w=4.8u l=8u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u
XCCN   outn     zn                       cap_cmim w=32u l=32u
XRZN   zn       d1n      vss             rppd w=0.5u l=20u b=0
XCGN   d1n      gnn                      cap_cmim w=14u l=14u

* ============================================================================
* Output and first-stage shorts
* ============================================================================
* Both shorts close together, so each search step starts with no
* differential charge on the Miller capacitors.
XIS    shortb   short    vdd      vss    sg13g2_inv_1
XMS1   d1p      short    d1n      vss    sg13_lv_nmos  w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           ; first-stage short
XMS2   d1p      shortb   d1n      vdd    sg13_lv_pmos  w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3   outp     short    outn     vss    sg13_lv_nmos  w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           ; output short
XMS4   outp     shortb   outn     vdd    sg13_lv_pmos  w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends opamp1
