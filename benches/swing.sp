output swing of the first integrator at 60 dB incremental gain
* ----------------------------------------------------------------------------
* swing.sp    first-integrator output swing
* ----------------------------------------------------------------------------
* low_v and high_gap_v are the furthest output levels, from vss and from vdd,
* at which the opamp still has 60 dB of incremental differential gain while
* each output sources or sinks 10 uA of integrating current. The outputs are
* stepped apart around their common mode by a DC servo on the inputs, in both
* polarities and with both current directions, and the worst case is kept.

* ============================================================================
* Supplies and controls
* ============================================================================
Vdd      vdd      0        {vdd}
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
* Device under test
* ============================================================================
.include circuits/integrator1.spice
X1       vdd 0 ib_op ib_trim inp inn outp outn search short
+        code0 code1 code2 code3 code4 code5 code6  integrator1

* ============================================================================
* Servo, load current and sweep
* ============================================================================
* One DC sweep of V(x) first ramps the integrating current up to 10 uA
* (x from 0 to 0.1) and then pulls the outputs apart (x above 0.1), so that
* every point starts from the one before. The servo holds the input common
* mode at VDD/3 and sets V(outp)-V(outn) near the requested level, up to
* 1.2 V or VDD, whichever is lower. An output driven to its rail is pushed
* past it by the ideal load, where Newton fails and ngspice falls back to a
* transient operating point (at 1.32 V from a requested 1.28 V).
Vx       x        0        0
Vpol     pol      0        1
Vdir     dir      0        1
Etarget  vtarget  0        vol='V(pol)*max(0, V(x)-0.1)'
Efp      inp      0        vol='{vdd/3} + 0.5*(V(vtarget)-V(outp)+V(outn))'
Efn      inn      0        vol='{vdd/3} - 0.5*(V(vtarget)-V(outp)+V(outn))'
* integrating current, positive out of outp and into outn
Blp      outp     0        I='10u*V(dir)*min(1, V(x)/0.1)'
Bln      0        outn     I='10u*V(dir)*min(1, V(x)/0.1)'

.options reltol=1e-5 vntol=1e-9 abstol=1e-14

* The servo closes a loop of the opamp's full gain around the first point, so
* Newton's first guess decides whether gmin stepping finds it; a start at the
* outputs' and inputs' common modes lets it, whatever the order in which an
* extraction lists the devices.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/3} v(inn)={vdd/3}

* ============================================================================
* Measurement
* ============================================================================
* The incremental gain is dV1/dVin between neighbouring sweep points. An
* output that keeps its gain down to the rail can pass below vss (the load is
* an ideal current source), so a separate flag marks a sweep that failed at
* its first step.
.control
let low_worst = 0
let high_worst = 0
let low_ok = 0
let high_ok = 0
let high_gap = 0
let x_end = 1.3
if @vdd[dc] < 1.2
  let x_end = 0.1 + @vdd[dc]
end
foreach polarity 1 -1
  foreach direction 1 -1
    alter Vpol dc=$polarity
    alter Vdir dc=$direction
    dc Vx 0 $&x_end 0.005
    let v1 = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    let n = length(v1)
    let k = 21
    let found = 0
    while k < n
      let dv1 = v1[k] - v1[k-1]
      let dvin = vin[k] - vin[k-1]
      let gain = abs(dv1/dvin)
      if gain < 1000
        break
      end
      let found = 1
      let low_ok = min(v(outp)[k], v(outn)[k])
      let high_ok = max(v(outp)[k], v(outn)[k])
      let k = k + 1
    end
    let vsupply = v(vdd)[0]
    if found < 0.5
      echo "case polarity $polarity direction $direction has under 60 dB at zero output"
      let low_ok = vsupply
      let high_ok = 0
    end
    let high_gap = vsupply - high_ok
    echo "case polarity $polarity direction $direction low $&low_ok high_gap $&high_gap"
    let low_worst = max(low_worst, low_ok)
    let high_worst = max(high_worst, high_gap)
  end
end
let low_v = low_worst
let high_gap_v = high_worst
echo "low_v = $&low_v"
echo "high_gap_v = $&high_gap_v"
.endc
.end
