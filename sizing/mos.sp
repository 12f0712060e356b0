lv mos gm/id sweep
* ----------------------------------------------------------------------------
* mos.sp    lv MOS gate sweep at VDS = 0.6 V
* ----------------------------------------------------------------------------
.include corner.inc

* ============================================================================
* NMOS, W = 5 um, source and bulk at ground
* ============================================================================
Vgn   gn   0    0
Vdn   dn   0    0.6
XN1   dn   gn   0    0    sg13_lv_nmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XN2   dn   gn   0    0    sg13_lv_nmos  w=5u  l=0.5u   ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XN3   dn   gn   0    0    sg13_lv_nmos  w=5u  l=1u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XN4   dn   gn   0    0    sg13_lv_nmos  w=5u  l=2u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XN5   dn   gn   0    0    sg13_lv_nmos  w=5u  l=4u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u

* ============================================================================
* PMOS, W = 5 um, gate and drain below the grounded source
* ============================================================================
Vgp   0    gp   0
Vdp   0    dp   0.6
XP1   dp   gp   0    0    sg13_lv_pmos  w=5u  l=0.13u  ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XP2   dp   gp   0    0    sg13_lv_pmos  w=5u  l=0.5u   ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XP3   dp   gp   0    0    sg13_lv_pmos  w=5u  l=1u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XP4   dp   gp   0    0    sg13_lv_pmos  w=5u  l=2u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u
XP5   dp   gp   0    0    sg13_lv_pmos  w=5u  l=4u     ng=1  ad=1.7p  as=1.7p  pd=10.68u  ps=10.68u

* ============================================================================
* Sweeps
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[fug]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[fug]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[fug]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[fug]
save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[fug]
dc Vgn 0 1.2 5m
wrdata mos_nmos.dat @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[fug] @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[fug] @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[fug] @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[fug] @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[fug]

save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[fug]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[fug]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[fug]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[fug]
save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[fug]
dc Vgp 0 1.2 5m
wrdata mos_pmos.dat @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[fug] @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[fug] @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[fug] @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[fug] @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[fug]
.endc
.end
