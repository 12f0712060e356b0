* ----------------------------------------------------------------------------
* trim_dac.spice    7-bit differential current offset trim
* ----------------------------------------------------------------------------

.subckt trim_dac vdd vss ib code0 code1 code2 code3 code4 code5 code6 search outp outn

* ============================================================================
* Reference
* ============================================================================
* 64 unit widths, so a unit carries 1/64 of ib (15.6 nA)
XMR    ib       ib       vss      vss    sg13_lv_nmos  w=64u l=100u ng=64 ad=11.2p as=11.4p pd=86.6u ps=88.8u         ; 64 unit fingers

* ============================================================================
* Code inputs
* ============================================================================
* two gates a bit, so no core input drives a switch gate
XI0    code0b   code0    vdd      vss    sg13g2_inv_1
XI1    code1b   code1    vdd      vss    sg13g2_inv_1
XI2    code2b   code2    vdd      vss    sg13g2_inv_1
XI3    code3b   code3    vdd      vss    sg13g2_inv_1
XI4    code4b   code4    vdd      vss    sg13g2_inv_1
XI5    code5b   code5    vdd      vss    sg13g2_inv_1
XI6    code6b   code6    vdd      vss    sg13g2_inv_1
XJ0    on0      code0b   vdd      vss    sg13g2_inv_1
XJ1    on1      code1b   vdd      vss    sg13g2_inv_1
XJ2    on2      code2b   vdd      vss    sg13g2_inv_1
XJ3    on3      code3b   vdd      vss    sg13g2_inv_1
XJ4    on4      code4b   vdd      vss    sg13g2_inv_1
XJ5    on5      code5b   vdd      vss    sg13g2_inv_1
XJ6    on6      code6b   vdd      vss    sg13g2_inv_1
XIS    searchb  search   vdd      vss    sg13g2_inv_1

* ============================================================================
* Binary groups and their switches
* ============================================================================
* Each unit is its own instance so that every one draws its own mismatch.
* W=1u holds the kit's absolute W spread (4 nm) to 0.4 %, and L=100u keeps
* the threshold term small at gm/ID 16 to 20, so a unit is 0.72 % (1 sigma)
* and the MSB step's DNL 0.24 step (3 sigma).
* bit 6: 64 units
XU0    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU1    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU2    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU3    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU4    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU5    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU6    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU7    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU8    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU9    g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU10   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU11   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU12   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU13   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU14   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU15   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU16   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU17   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU18   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU19   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU20   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU21   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU22   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU23   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU24   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU25   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU26   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU27   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU28   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU29   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU30   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU31   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU32   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU33   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU34   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU35   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU36   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU37   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU38   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU39   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU40   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU41   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU42   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU43   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU44   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU45   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU46   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU47   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU48   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU49   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU50   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU51   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU52   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU53   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU54   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU55   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU56   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU57   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU58   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU59   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU60   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU61   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU62   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU63   g6       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP6   outp     on6      g6       vss    sg13_lv_nmos  w=19.2u l=0.13u ng=4 ad=3.65p as=5.09p pd=20.7u ps=30.9u        ; width scales with the group
XSN6   outn     code6b   g6       vss    sg13_lv_nmos  w=19.2u l=0.13u ng=4 ad=3.65p as=5.09p pd=20.7u ps=30.9u

* bit 5: 32 units
XU64   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU65   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU66   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU67   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU68   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU69   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU70   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU71   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU72   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU73   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU74   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU75   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU76   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU77   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU78   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU79   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU80   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU81   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU82   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU83   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU84   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU85   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU86   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU87   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU88   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU89   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU90   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU91   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU92   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU93   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU94   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU95   g5       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP5   outp     on5      g5       vss    sg13_lv_nmos  w=9.6u l=0.13u ng=2 ad=1.82p as=3.26p pd=10.4u ps=20.6u         ; width scales with the group
XSN5   outn     code5b   g5       vss    sg13_lv_nmos  w=9.6u l=0.13u ng=2 ad=1.82p as=3.26p pd=10.4u ps=20.6u

* bit 4: 16 units
XU96   g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU97   g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU98   g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU99   g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU100  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU101  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU102  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU103  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU104  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU105  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU106  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU107  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU108  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU109  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU110  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU111  g4       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP4   outp     on4      g4       vss    sg13_lv_nmos  w=4.8u l=0.13u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u         ; width scales with the group
XSN4   outn     code4b   g4       vss    sg13_lv_nmos  w=4.8u l=0.13u ng=1 ad=1.63p as=1.63p pd=10.3u ps=10.3u

* bit 3: 8 units
XU112  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU113  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU114  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU115  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU116  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU117  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU118  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU119  g3       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP3   outp     on3      g3       vss    sg13_lv_nmos  w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u       ; width scales with the group
XSN3   outn     code3b   g3       vss    sg13_lv_nmos  w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* bit 2: 4 units
XU120  g2       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU121  g2       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU122  g2       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XU123  g2       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP2   outp     on2      g2       vss    sg13_lv_nmos  w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u       ; width scales with the group
XSN2   outn     code2b   g2       vss    sg13_lv_nmos  w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 1: 2 units
XU124  g1       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XU125  g1       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP1   outp     on1      g1       vss    sg13_lv_nmos  w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       ; width scales with the group
XSN1   outn     code1b   g1       vss    sg13_lv_nmos  w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 0: 1 units
XU126  g0       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XSP0   outp     on0      g0       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; width scales with the group
XSN0   outn     code0b   g0       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* Centring unit and search half step
* ============================================================================
* The fixed unit on outn puts code 64 at zero. The search unit takes one more
* unit from outn while search is high, half a step, so the search rounds.
XUC    gc       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XSC    outn     vdd      gc       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; always on, matches a unit switch
XUH    gh       ib       vss      vss    sg13_lv_nmos  w=1u l=100u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; unit
XSHN   outn     search   gh       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSHD   vdd      searchb  gh       vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; parked on vdd

.ends trim_dac
