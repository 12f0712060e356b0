* ----------------------------------------------------------------------------
* trim_dac.spice    7-bit differential current offset trim
* ----------------------------------------------------------------------------

.subckt trim_dac vdd vss ib code0 code1 code2 code3 code4 code5 code6 search outp outn

* ============================================================================
* Reference
* ============================================================================
* 64 unit widths, so a unit carries 1/64 of ib (15.6 nA)
XMR    ib       ib       vss      vss    sg13_lv_nmos  w=19.2u l=100u ng=64 ad=3.65p as=3.74p pd=43.5u ps=44.7u        ; 64 unit fingers

* ============================================================================
* Control complements
* ============================================================================
XI0    code0b   code0    vdd      vss    sg13g2_inv_1
XI1    code1b   code1    vdd      vss    sg13g2_inv_1
XI2    code2b   code2    vdd      vss    sg13g2_inv_1
XI3    code3b   code3    vdd      vss    sg13g2_inv_1
XI4    code4b   code4    vdd      vss    sg13g2_inv_1
XI5    code5b   code5    vdd      vss    sg13g2_inv_1
XI6    code6b   code6    vdd      vss    sg13g2_inv_1
XIS    searchb  search   vdd      vss    sg13g2_inv_1

* ============================================================================
* Binary groups and their switches
* ============================================================================
* Each unit is its own instance so that every one draws its own mismatch.
* W/L=1/333 keeps the units in strong inversion, at low gm/ID, for matching.
* bit 6: 64 units
XU0    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU1    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU6    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU7    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU8    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU9    g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU10   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU11   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU12   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU13   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU14   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU15   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU16   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU17   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU18   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU19   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU20   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU21   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU22   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU23   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU24   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU25   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU26   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU27   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU28   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU29   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU30   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU31   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU32   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU33   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU34   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU35   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU36   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU37   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU38   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU39   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU40   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU41   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU42   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU43   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU44   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU45   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU46   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU47   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU48   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU49   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU50   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU51   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU52   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU53   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU54   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU55   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU56   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU57   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU58   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU59   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU60   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU61   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU62   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU63   g6       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP6   outp     code6    g6       vss    sg13_lv_nmos  w=19.2u l=0.13u ng=4 ad=3.65p as=5.09p pd=20.7u ps=30.9u        ; width scales with the group
XSN6   outn     code6b   g6       vss    sg13_lv_nmos  w=19.2u l=0.13u ng=4 ad=3.65p as=5.09p pd=20.7u ps=30.9u

* bit 5: 32 units
XU64   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU65   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU66   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU67   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU68   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU69   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU70   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU71   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU72   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU73   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU74   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU75   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU76   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU77   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU78   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU79   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU80   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU81   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU82   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU83   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU84   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU85   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU86   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU87   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU88   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU89   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU90   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU91   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU92   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU93   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU94   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU95   g5       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP5   outp     code5    g5       vss    sg13_lv_nmos  w=9.6u l=0.13u ng=2 ad=1.82p as=3.26p pd=10.4u ps=20.6u         ; width scales with the group
XSN5   outn     code5b   g5       vss    sg13_lv_nmos  w=9.6u l=0.13u ng=2 ad=1.82p as=3.26p pd=10.4u ps=20.6u

* bit 4: 16 units
XU96   g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU97   g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU98   g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU99   g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU100  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU101  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU102  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU103  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU104  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU105  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU106  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU107  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU108  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU109  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU110  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU111  g4       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP4   outp     code4    g4       vss    sg13_lv_nmos  w=4.8u l=0.13u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u         ; width scales with the group
XSN4   outn     code4b   g4       vss    sg13_lv_nmos  w=4.8u l=0.13u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u

* bit 3: 8 units
XU112  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU113  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU114  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU115  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU116  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU117  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU118  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU119  g3       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP3   outp     code3    g3       vss    sg13_lv_nmos  w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u       ; width scales with the group
XSN3   outn     code3b   g3       vss    sg13_lv_nmos  w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* bit 2: 4 units
XU120  g2       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU121  g2       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU122  g2       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU123  g2       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP2   outp     code2    g2       vss    sg13_lv_nmos  w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u       ; width scales with the group
XSN2   outn     code2b   g2       vss    sg13_lv_nmos  w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 1: 2 units
XU124  g1       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XU125  g1       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP1   outp     code1    g1       vss    sg13_lv_nmos  w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       ; width scales with the group
XSN1   outn     code1b   g1       vss    sg13_lv_nmos  w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 0: 1 units
XU126  g0       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XSP0   outp     code0    g0       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; width scales with the group
XSN0   outn     code0b   g0       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* Centring unit and search half step
* ============================================================================
* The fixed unit on outn puts code 64 at zero. The search unit takes one more
* unit from outn while search is high, half a step, so the search rounds.
XUC    gc       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XSC    outn     vdd      gc       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; always on, matches a unit switch
XUH    gh       ib       vss      vss    sg13_lv_nmos  w=0.3u l=100u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; unit
XSHN   outn     search   gh       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSHD   vdd      searchb  gh       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; parked on vdd

.ends trim_dac
