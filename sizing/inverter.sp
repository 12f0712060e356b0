kit inverter fan-out-of-4 delay
* ----------------------------------------------------------------------------
* inverter.sp    sg13g2_inv_1 delay at fan-out of 4
* ----------------------------------------------------------------------------
.include corner.inc
.include sg13g2_stdcell.spice

* ============================================================================
* Stimulus and shaping stage
* ============================================================================
Vdd   vdd  0    {vdd}
Vin   in   0    pulse(0 {vdd} 1n 50p 50p 4n 10n)
X0    a    in   vdd  0    sg13g2_inv_1
X0L1  o0a  a    vdd  0    sg13g2_inv_1
X0L2  o0b  a    vdd  0    sg13g2_inv_1
X0L3  o0c  a    vdd  0    sg13g2_inv_1

* ============================================================================
* Stage under test and its four loads
* ============================================================================
X1    y    a    vdd  0    sg13g2_inv_1
XL1   l1   y    vdd  0    sg13g2_inv_1
XL2   l2   y    vdd  0    sg13g2_inv_1
XL3   l3   y    vdd  0    sg13g2_inv_1
XL4   l4   y    vdd  0    sg13g2_inv_1

* ============================================================================
* Measurement
* ============================================================================
.control
set num_threads=1
tran 2p 10n
let half = v(vdd)[0]/2
let high = 0.8*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
meas tran tphl  trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh  trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran tfall trig v(y) val=$&high fall=1 targ v(y) val=$&low  fall=1
meas tran trise trig v(y) val=$&low  rise=1 targ v(y) val=$&high rise=1
echo "tphl = $&tphl" > inverter.dat
echo "tplh = $&tplh" >> inverter.dat
echo "tfall = $&tfall" >> inverter.dat
echo "trise = $&trise" >> inverter.dat
.endc
.end
