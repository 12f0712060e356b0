loop gains of both integrators, differential and common mode
* ----------------------------------------------------------------------------
* loops.sp    loop gains of both integrators with real loads
* ----------------------------------------------------------------------------
* The first integrator is rebuilt here from opamp1, trim_dac and the same
* capacitors and switches as integrator1, so that the loop can be opened at
* the opamp inputs with Tian probes. Keep this section in step with
* circuits/integrator1.spice.

* ============================================================================
* Supplies and bias
* ============================================================================
Vdd      vdd      0        {vdd}
Vcm      vcm      0        {vdd/3}
Iop      vdd      ib_op    1u
Itrim    vdd      ib_trim  1u
Vsearch  search   0        0
Vshort   short    0        0
Vc6      code6    0        {vdd}
Vc5      code5    0        0
Vc4      code4    0        0
Vc3      code3    0        0
Vc2      code2    0        0
Vc1      code1    0        0
Vc0      code0    0        0

* ============================================================================
* First integrator, opened at the opamp inputs
* ============================================================================
XOP      vdd 0 ib_op bp bn outp outn trimp trimn short  opamp1
XDAC     vdd 0 ib_trim code0 code1 code2 code3 code4 code5 code6 search trimp trimn  trim_dac
XCP0     cp       outp     cap_cmim w=70.7u l=70.7u
XCP1     cp       outp     cap_cmim w=70.7u l=70.7u
XCP2     cp       outp     cap_cmim w=70.7u l=70.7u
XCP3     cp       outp     cap_cmim w=70.7u l=70.7u
XCP4     cp       outp     cap_cmim w=70.7u l=70.7u
XCP5     cp       outp     cap_cmim w=70.7u l=70.7u
XCN0     cn       outn     cap_cmim w=70.7u l=70.7u
XCN1     cn       outn     cap_cmim w=70.7u l=70.7u
XCN2     cn       outn     cap_cmim w=70.7u l=70.7u
XCN3     cn       outn     cap_cmim w=70.7u l=70.7u
XCN4     cn       outn     cap_cmim w=70.7u l=70.7u
XCN5     cn       outn     cap_cmim w=70.7u l=70.7u
XIS      searchb  search   vdd      0        sg13g2_inv_1
XSWP     cp       searchb  an       0        sg13_lv_nmos  w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
XSWN     cn       searchb  ap       0        sg13_lv_nmos  w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u

* Tian probes: ap/an are the virtual grounds, bp/bn the opamp input pins
Vzp      bp       ap       dc 0 ac 0
Vzn      bn       an       dc 0 ac 0
Izp      0        bp       dc 0 ac 0
Izn      0        bn       dc 0 ac 0

* ============================================================================
* Load
* ============================================================================
* bridge and FIR-DAC seen from each virtual ground, about 25 kohm to VDD/3
XRLP     ap       vcm      0        rppd w=1u l=96.5u b=0
XRLN     an       vcm      0        rppd w=1u l=96.5u b=0
* wire load, estimated: bridge, DAC units and tap switches
CVP      ap       0        0.3p
CVN      an       0        0.3p
* comparator sum capacitor with its switch, integrator2 sampling capacitor
XCSP     outp     0        cap_cmim w=8.2u l=8.2u
XCSN     outn     0        cap_cmim w=8.2u l=8.2u
XCTP     outp     0        cap_cmim w=7.07u l=7.07u
XCTN     outn     0        cap_cmim w=7.07u l=7.07u
* wire load, estimated
CWP      outp     0        60f
CWN      outn     0        60f

* DC path for the integrator only: holds the differential output near zero
* and the input common mode at VDD/3; open at every frequency of interest
Efp      fbp      0        vol='{vdd/3} + 0.5*(V(outn)-V(outp))'
Efn      fbn      0        vol='{vdd/3} + 0.5*(V(outp)-V(outn))'
Lfp      fbp      ap       1e9
Lfn      fbn      an       1e9

* common-mode loop: test current into the CMFB reference node
Icm      0        xop.ref  dc 0 ac 0

* ============================================================================
* Second integrator in its transfer phase
* ============================================================================
* A copy of integrator2 with its own supply, C_int2 feedback, C_S2 and the
* compensation capacitors on the virtual grounds, opened with Tian probes.
Vi2_dd   i2_vdd  0       {vdd}
Vi2_r    i2_vr   0       {vdd/2}
Ii2_b    i2_vdd  i2_ib   1u

* ============================================================================
* Device under test: opamp2 with the transfer-phase network
* ============================================================================
Xi2_op   i2_vdd 0 i2_ib i2_ap i2_an i2_outp i2_outn opamp2

* integrating capacitors, 16 units a side
Xi2_cip  i2_gn   i2_outp cap_cmim w=28u l=28u
Xi2_cin  i2_gp   i2_outn cap_cmim w=28u l=28u

* sampling capacitors, left plate on the reference, right plate on the virtual ground
Xi2_csp  i2_sbp  i2_sap  cap_cmim w=7u l=7u
Xi2_csn  i2_sbn  i2_san  cap_cmim w=7u l=7u
Xi2_m1   i2_sap  i2_vdd  i2_vr   0  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xi2_m2   i2_san  i2_vdd  i2_vr   0  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xi2_m3   i2_sbp  i2_vdd  i2_gn   0  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xi2_m4   i2_sbn  i2_vdd  i2_gp   0  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* compensation capacitors, tap drivers taken as AC ground
Xi2_c1p  i2_gn   0       cap_cmim w=10.2u l=10.2u
Xi2_c2p  i2_gn   0       cap_cmim w=8.3u  l=8.3u
Xi2_c3p  i2_gn   0       cap_cmim w=5.9u  l=5.9u
Xi2_c1n  i2_gp   0       cap_cmim w=10.2u l=10.2u
Xi2_c2n  i2_gp   0       cap_cmim w=8.3u  l=8.3u
Xi2_c3n  i2_gp   0       cap_cmim w=5.9u  l=5.9u

* comparator sum capacitor and wire on each output
Xi2_lp   i2_outp 0       cap_cmim w=8.2u l=8.2u
Xi2_ln   i2_outn 0       cap_cmim w=8.2u l=8.2u
Ci2_wp   i2_outp 0       50f
Ci2_wn   i2_outn 0       50f

* DC path for the virtual grounds, open at every frequency of interest
Li2_dp   i2_outp i2_gn   1e12
Li2_dn   i2_outn i2_gp   1e12

* ============================================================================
* Loop breaks
* ============================================================================
* differential: Tian's voltage and current injection at the opamp inputs
Vi2_tp   i2_an   i2_gn   dc 0 ac 0
Vi2_tn   i2_gp   i2_ap   dc 0 ac 0
Ii2_tp   0       i2_an   dc 0 ac 0
Ii2_tn   i2_ap   0       dc 0 ac 0

* common mode: Blackman's impedance ratio at the outputs, with the
* common-mode control node grounded for AC in the second run
Ii2_cp   0       i2_outp dc 0 ac 0
Ii2_cn   0       i2_outn dc 0 ac 0
Ci2_brk  xi2_op.vcmfb i2_vdd 1e-21

* ============================================================================
* Measurement
* ============================================================================
.control
op
let tail_vds_v = v(vdd) - v(xop.tail)
echo "tail_vds_v = $&tail_vds_v"

* differential voltage injection
alter Vzp ac=1
alter Vzn ac=-1
ac dec 40 1 1e9
let tv = -v(ap)/v(bp)
let adm = (v(outp)-v(outn))/(v(bp)-v(bn))

* differential current injection
alter Vzp ac=0
alter Vzn ac=0
alter Izp ac=1
alter Izn ac=-1
ac dec 40 1 1e9
let ia = i(Vzp)
let ti = ia/(1-ia)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf1 when tdm_db=0 fall=1
meas ac ph1 find tdm_ph at=ugf1
let pm1_deg = 180 + ph1
while pm1_deg > 180
  let pm1_deg = pm1_deg - 360
end
while pm1_deg < -180
  let pm1_deg = pm1_deg + 360
end
let ugf1_mhz = ugf1/1e6
let gain1_db = db(ac1.adm[0])
echo "pm1_deg = $&pm1_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "gain1_db = $&gain1_db"

* common-mode loop from the reference node
alter Izp ac=0
alter Izn ac=0
alter Icm ac=1u
ac dec 40 1 1e9
let gcm = v(xop.cms)/v(xop.ref)
let tcm = gcm/(1-gcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugfcm when tcm_db=0 fall=1
meas ac phcm find tcm_ph at=ugfcm
let pm1_cm_deg = 180 + phcm
while pm1_cm_deg > 180
  let pm1_cm_deg = pm1_cm_deg - 360
end
while pm1_cm_deg < -180
  let pm1_cm_deg = pm1_cm_deg + 360
end
let ugfcm_mhz = ugfcm/1e6

echo "pm1_cm_deg = $&pm1_cm_deg"
echo "ugf1_cm_mhz = $&ugfcm_mhz"

* Tian: run 1 injects a voltage, run 2 a current, both differential;
* T = -(1 + P - 1/Va1)/(1 + P) with P = Is1*Va2/Va1^2
save i2_an i2_ap i2_outp i2_outn vi2_tp#branch vi2_tn#branch
alter @vi2_tp[acmag] = 1
alter @vi2_tn[acmag] = 1
ac dec 40 10 1g
let i2_va1 = (v(i2_an) - v(i2_ap))/2
let i2_is1 = (-i(vi2_tp) - i(vi2_tn))/2
set i2_pl1 = $curplot
alter @vi2_tp[acmag] = 0
alter @vi2_tn[acmag] = 0
alter @ii2_tp[acmag] = 1
alter @ii2_tn[acmag] = 1
ac dec 40 10 1g
let i2_va2 = (v(i2_an) - v(i2_ap))/2
alter @ii2_tp[acmag] = 0
alter @ii2_tn[acmag] = 0
let i2_p = {$i2_pl1}.i2_is1*i2_va2/({$i2_pl1}.i2_va1*{$i2_pl1}.i2_va1)
let i2_t = -(1 + i2_p - 1/{$i2_pl1}.i2_va1)/(1 + i2_p)
let i2_tdb = db(i2_t)
let i2_tph = 180/pi*cph(i2_t)
meas ac i2_a0_db find i2_tdb at=100
meas ac i2_fu when i2_tdb=0
meas ac i2_phu find i2_tph when i2_tdb=0
let pm2_deg = 180 + i2_phu
let i2_fu_mhz = i2_fu/1e6
echo "pm2_deg = $&pm2_deg"
echo "i2_ugf_mhz = $&i2_fu_mhz"
echo "i2_loop_db = $&i2_a0_db"

* Blackman: common-mode output impedance with the loop closed, then with the
* control node held; T = Zheld/Zclosed - 1
alter @ii2_cp[acmag] = 1
alter @ii2_cn[acmag] = 1
ac dec 40 10 1g
let i2_zcl = (v(i2_outp) + v(i2_outn))/2
set i2_pl3 = $curplot
alter @ci2_brk[capacitance] = 1
ac dec 40 10 1g
let i2_zol = (v(i2_outp) + v(i2_outn))/2
alter @ci2_brk[capacitance] = 1e-21
alter @ii2_cp[acmag] = 0
alter @ii2_cn[acmag] = 0
let i2_tc = i2_zol/{$i2_pl3}.i2_zcl - 1
let i2_tcdb = db(i2_tc)
let i2_tcph = 180/pi*cph(i2_tc)
meas ac i2_a0cm_db find i2_tcdb at=100
meas ac i2_fucm when i2_tcdb=0
meas ac i2_phucm find i2_tcph when i2_tcdb=0
let pm2_cm_deg = 180 + i2_phucm
echo "pm2_cm_deg = $&pm2_cm_deg"
let i2_fucm_mhz = i2_fucm/1e6
echo "i2_ugf_cm_mhz = $&i2_fucm_mhz"
echo "i2_loop_cm_db = $&i2_a0cm_db"
.endc
.end
