bias generator bench

* nominal, diode loads
vdd1 vdd1 0 {vdd}
xdut en1 cp1 vco1 cml01 cml11 cml21 vpreset1 vwinlo1 vwinhi1 vdd1 0 bias
ren1 en1 vdd1 1k
vmcp cp1 cpd 0
vmvco vco1 vcod 0
vmc0 cml01 c0d 0
vmc1 cml11 c1d 0
vmc2 cml21 c2d 0
XLCP cpd cpd 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLVCO vcod vcod 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLC0 c0d c0d 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLC1 c1d c1d 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLC2 c2d c2d 0 0 sg13_lv_nmos w=2u l=1u $ load diode

* compliance, every port forced by vport
vdd2 vdd2 0 {vdd}
xcomp en2 cp2 vco2 cml02 cml12 cml22 vpreset2 vwinlo2 vwinhi2 vdd2 0 bias
ren2 en2 vdd2 1k
vport port 0 0.55
vscp cp2 port 0
vsvco vco2 port 0
vsc0 cml02 port 0
vsc1 cml12 port 0
vsc2 cml22 port 0
ipre vpreset2 0 10u

* reference resistor, same geometry as the one inside
vrt rt 0 {vdd/2}
XRT1 rt rtm 0 rppd w=2u l=230u $ copy of the reference resistor
XRT2 rtm 0 0 rppd w=2u l=230u $ copy of the reference resistor

* power-up ramp, enable tied to the supply
vdd3 vdd3 0 pwl(0 0 1u {vdd})
xramp vdd3 cp3 vco3 cml03 cml13 cml23 vpreset3 vwinlo3 vwinhi3 vdd3 0 bias
vmr cp3 cpd3 0
XLR cpd3 cpd3 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLR1 vco3 vco3 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLR2 cml03 cml03 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLR3 cml13 cml13 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLR4 cml23 cml23 0 0 sg13_lv_nmos w=2u l=1u $ load diode

* wake from power-down
vdd5 vdd5 0 {vdd}
ven5 en5s 0 pwl(0 0 0.5u 0 0.55u {vdd})
xwake en5 cp5 vco5 cml05 cml15 cml25 vpreset5 vwinlo5 vwinhi5 vdd5 0 bias
ren5 en5s en5 1k
vmw cp5 cpd5 0
XLW cpd5 cpd5 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLW1 vco5 vco5 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLW2 cml05 cml05 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLW3 cml15 cml15 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLW4 cml25 cml25 0 0 sg13_lv_nmos w=2u l=1u $ load diode

* disabled
vdd4 vdd4 0 {vdd}
xoff en4 cp4 vco4 cml04 cml14 cml24 vpreset4 vwinlo4 vwinhi4 vdd4 0 bias
ren4 en4 0 1k
XLO0 cp4 cp4 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLO1 vco4 vco4 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLO2 cml04 cml04 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLO3 cml14 cml14 0 0 sg13_lv_nmos w=2u l=1u $ load diode
XLO4 cml24 cml24 0 0 sg13_lv_nmos w=2u l=1u $ load diode

.control
set num_threads=1

* operating point
op
let i_cp_ua = i(vmcp)*1e6
let i_vco_ua = i(vmvco)*1e6
let i_cml0_ua = i(vmc0)*1e6
let i_cml1_ua = i(vmc1)*1e6
let i_cml2_ua = i(vmc2)*1e6
let v_cp_port = v(cp1)
let vpreset = v(vpreset1)
let vwin_lo = v(vwinlo1)
let vwin_hi = v(vwinhi1)
let supply_ma = -i(vdd1)*1e3
let off_ua = abs(i(vdd4))*1e6
* the output over vdd/2 across a copy of the reference resistor, ideally 5
let tracking_ratio = i_cp_ua/(-i(vrt)*1e6)
let vpreset_rout_kohm = (v(vpreset1) - v(vpreset2))/10e-6/1e3
echo "i_cp_ua = $&i_cp_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_cml0_ua = $&i_cml0_ua"
echo "i_cml1_ua = $&i_cml1_ua"
echo "i_cml2_ua = $&i_cml2_ua"
echo "v_port_cp = $&v_cp_port"
echo "tracking_ratio = $&tracking_ratio"
echo "vpreset = $&vpreset"
echo "vwin_lo = $&vwin_lo"
echo "vwin_hi = $&vwin_hi"
echo "vpreset_rout_kohm = $&vpreset_rout_kohm"
echo "supply_ma = $&supply_ma"
echo "off_ua = $&off_ua"

* compliance from 0.35 to 0.75 v
dc vport 0.35 0.75 0.01
let iout = i(vscp)*1e6
meas dc i_cp_min_ua min iout
meas dc i_cp_max_ua max iout
let iref = i(vscp)[20]*1e6
let compliance_pct = 100*(i_cp_max_ua - i_cp_min_ua)/iref
echo "compliance_pct = $&compliance_pct"

* start-up
tran 2n 5u
let iramp = i(vmr)*1e6
meas tran i_final_ua find iramp at=5u
let i90 = 0.9*i_final_ua
meas tran t90 when iramp=$&i90 cross=1
let startup_ns = t90*1e9
echo "startup_ns = $&startup_ns"
let iwake = i(vmw)*1e6
meas tran i_wake_final_ua find iwake at=5u
let iw90 = 0.9*i_wake_final_ua
meas tran tw90 when iwake=$&iw90 cross=1
meas tran i_wake_peak_ua max iwake
let wake_ns = (tw90 - 0.5u)*1e9
let wake_overshoot_pct = 100*(i_wake_peak_ua/i_wake_final_ua - 1)
echo "wake_ns = $&wake_ns"
echo "wake_overshoot_pct = $&wake_overshoot_pct"
.endc
.end
