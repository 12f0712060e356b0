transmission gate on-resistance
* ----------------------------------------------------------------------------
* tgate.sp    transmission gate Ron against signal voltage
* ----------------------------------------------------------------------------
.include corner.inc

* ============================================================================
* Switch, W = 1 um each, L = 0.13 um, 1 mV across it
* ============================================================================
Vdd   vdd  0    {vdd}
Vsig  a    0    0
Vdrop a    b    1m
XN    a    vdd  b    0    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XP    a    0    b    vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ============================================================================
* Sweep
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let top = v(vdd)
dc Vsig 0 $&top 10m
let ron = 1m/abs(i(Vdrop))
wrdata tgate.dat ron
.endc
.end
