bias point of the drawn first opamp
* ----------------------------------------------------------------------------
* opamp1_bias.sp    supply current and output common mode of opamp1
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================
Vdd      vdd      0        {vdd}
Iop      vdd      ib       1u
Vshort   short    0        0
* the trim DAC at mid code, about 1 uA out of each pair source
Itp      trimp    0        1u
Itn      trimn    0        1u

* ============================================================================
* Device under test
* ============================================================================
* A DC servo on the inputs holds the differential output at zero, with the
* input common mode at VDD/3 as in the first integrator.
XOP      vdd 0 ib inp inn outp outn trimp trimn short  opamp1
Efp      inp      0        vol='{vdd/3} - 0.5*(V(outp)-V(outn))'
Efn      inn      0        vol='{vdd/3} + 0.5*(V(outp)-V(outn))'

* ============================================================================
* Measurement
* ============================================================================
.control
op
let idd_ua = -i(Vdd) * 1e6
let cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vdd) / 2)
echo "idd_ua = $&idd_ua"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
