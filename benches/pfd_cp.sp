pfd and pump bench, static phase error at zero net pump charge
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias_cp 50u

* clocks, fb delayed by toff
.param tper=8n tedge=50p toff=0 vcf=0.5
vref refs 0 pulse(0 {vdd} 2n {tedge} {tedge} 1.45n {tper})
vfb fbs 0 pulse(0 {vdd} {2n+toff} {tedge} {tedge} {tper/2-tedge} {tper})
rref refs ref2x 100
rfb fbs fb 100
vrst rstb 0 pwl(0 0 1.4n 0 1.45n {vdd})

* controls, icp code 2
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vhold hold 0 0
vcap vcap 0 {vcf*vdd}
vvc vc 0 {vcf*vdd}

xpfd ref2x fb rstb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp

.control
* net charge into vc over cycles 4 and 5, in fc per cycle, at vc of 0.35, 0.5 and 0.65 vdd.
* the step is capped at 20 ps and shrinks on the edges by truncation error.
set worst = 0
foreach vcf 0.5 0.35 0.65
  alterparam vcf = $vcf
  set t1 = -30e-12
  set t2 = 30e-12

  alterparam toff = $t1
  reset
  tran 2p 42n 0 20p
  meas tran q integ i(vvc) from=25n to=41n
  let q = q*0.5e15
  set q1 = $&q

  alterparam toff = $t2
  reset
  tran 2p 42n 0 20p
  meas tran q integ i(vvc) from=25n to=41n
  let q = q*0.5e15
  set q2 = $&q

  * secant steps
  repeat 2
    let t1 = $t1
    let t2 = $t2
    let q1 = $q1
    let q2 = $q2
    let t3 = t2 - q2*(t2 - t1)/(q2 - q1)
    set t1 = $t2
    set q1 = $q2
    set t2 = $&t3
    alterparam toff = $t2
    reset
    tran 2p 42n 0 20p
    meas tran q integ i(vvc) from=25n to=41n
    let q = q*0.5e15
    set q2 = $&q
  end

  let err = abs($t2)*1e12
  echo "vc $vcf vdd: offset $t2 residual_fc $q2"
  let worst = $worst
  if err > worst
    set worst = $&err
  end
  if $vcf = 0.5
    let vmid = v(vdd)[0]/2
    set vmid = $&vmid
    meas tran up_rise when v(up)=$vmid rise=4
    meas tran dn_rise when v(dn)=$vmid rise=4
    meas tran up_fall when v(up)=$vmid fall=4
    meas tran dn_fall when v(dn)=$vmid fall=4
    let pulse = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12
    set pulse = $&pulse
    meas tran isupply avg i(vdd) from=25n to=41n
    let supply = -isupply*1e3
    set supply = $&supply
    set mid_error = $&err
  end
end

echo "phase_error_ps = $worst"
echo "phase_error_mid_ps = $mid_error"
echo "reset_pulse_ps = $pulse"
echo "supply_ma = $supply"
.endc
.end
