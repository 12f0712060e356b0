trim DAC steps at the MSB transition
* ----------------------------------------------------------------------------
* trim_steps.sp    mean step and MSB step of trim_dac
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and codes
* ============================================================================
* Four copies at codes 0, 63, 64 and 127, each with its own 1 uA reference,
* both outputs held 0.4 V below the supply, near the opamp's pair sources.
Vdd    vdd     0     {vdd}
Vlow   low     0     0
Vout   out     0     {vdd-0.4}
Vs     search  0     0
I0     vdd     ib0   1u
I63    vdd     ib63  1u
I64    vdd     ib64  1u
I127   vdd     ib127 1u

* ============================================================================
* Devices under test
* ============================================================================
X0     vdd 0 ib0   low low low low low low low search p0   n0    trim_dac
X63    vdd 0 ib63  vdd vdd vdd vdd vdd vdd low search p63  n63   trim_dac
X64    vdd 0 ib64  low low low low low low vdd search p64  n64   trim_dac
X127   vdd 0 ib127 vdd vdd vdd vdd vdd vdd vdd search p127 n127  trim_dac
VP0    out     p0    0
VN0    out     n0    0
VP63   out     p63   0
VN63   out     n63   0
VP64   out     p64   0
VN64   out     n64   0
VP127  out     p127  0
VN127  out     n127  0

* ============================================================================
* Measurement
* ============================================================================
.control
op
let d0 = i(vp0) - i(vn0)
let d63 = i(vp63) - i(vn63)
let d64 = i(vp64) - i(vn64)
let d127 = i(vp127) - i(vn127)
let lsb_na = 1e9 * (d127 - d0) / 127
let msb_dnl = (d64 - d63) / ((d127 - d0) / 127) - 1
echo "lsb_na = $&lsb_na"
echo "msb_dnl = $&msb_dnl"
.endc
.end
