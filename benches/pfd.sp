pfd bench, zero input offset
vdd vdd 0 {vdd}

* clocks
.param tper=8n tedge=50p
vref refs 0 pulse(0 {vdd} 2n {tedge} {tedge} 1.45n {tper})
vfb fbs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
rref refs ref2x 100
rfb fbs fb 100
vrst rstb 0 pwl(0 0 1.4n 0 1.45n {vdd})

xdut ref2x fb rstb up upb dn dnb vdd 0 pfd

* fb 3 ns late and 0.5 ns early
vlate fbls 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
rlate fbls fbl 100
xlate ref2x fbl rstb upl upbl dnl dnbl vdd 0 pfd
vearly fbes 0 pulse(0 {vdd} 1.5n {tedge} {tedge} {tper/2-tedge} {tper})
rearly fbes fbe 100
xearly ref2x fbe rstb upe upbe dne dnbe vdd 0 pfd
cupl upl 0 15f
cdnl dnl 0 15f
cupe upe 0 15f
cdne dne 0 15f

* pump switch gates
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

.control
tran 0.5p 34n
let vmid = v(vdd)[0]/2
set vmid = $&vmid
meas tran up_rise when v(up)=$vmid rise=3
meas tran dn_rise when v(dn)=$vmid rise=3
meas tran up_fall when v(up)=$vmid fall=3
meas tran dn_fall when v(dn)=$vmid fall=3
meas tran upb_fall when v(upb)=$vmid fall=3
meas tran dnb_fall when v(dnb)=$vmid fall=3
meas tran ref_rise when v(ref2x)=$vmid rise=3
meas tran fb_rise when v(fb)=$vmid rise=3
meas tran isupply avg i(vdd) from=2n to=34n
meas tran late_up_width trig v(upl) val=$vmid rise=3 targ v(upl) val=$vmid fall=3
meas tran late_dn_width trig v(dnl) val=$vmid rise=3 targ v(dnl) val=$vmid fall=3
meas tran early_dn_width trig v(dne) val=$vmid rise=3 targ v(dne) val=$vmid fall=3
meas tran early_up_width trig v(upe) val=$vmid rise=3 targ v(upe) val=$vmid fall=3
let late_up_ns = late_up_width*1e9
let late_dn_ps = late_dn_width*1e12
let early_dn_ps = early_dn_width*1e12
let early_up_ps = early_up_width*1e12
echo "late_up_ns = $&late_up_ns"
echo "late_dn_ps = $&late_dn_ps"
echo "early_dn_ps = $&early_dn_ps"
echo "early_up_ps = $&early_up_ps"

let pulse = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12
let ref_up = (up_rise - ref_rise)*1e12
let fb_dn = (dn_rise - fb_rise)*1e12
let up_skew = (upb_fall - up_rise)*1e12
let dn_skew = (dnb_fall - dn_rise)*1e12
let supply = -isupply*1e3
echo "reset_pulse_ps = $&pulse"
echo "ref_up_ps = $&ref_up"
echo "fb_dn_ps = $&fb_dn"
echo "up_skew_ps = $&up_skew"
echo "dn_skew_ps = $&dn_skew"
echo "supply_ma = $&supply"
.endc
.end
