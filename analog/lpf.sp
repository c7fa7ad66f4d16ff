* third-order passive loop filter with hold and preset switches
.subckt lpf vc vtune vcap hold preset vpreset vdd vss

* control inverters
XMPH holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMNH holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control
XMPP presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMNP presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control

* zero branch
XR1 vc r1c1 vss rppd w=2u l=28u $ 3.67 kohm, plus the hold switch makes r1 4.0 kohm
* hold switch: on when hold is low; in standby the pump buffer holds vc at vcap, so the off switch sees no drain-source voltage
XMNS r1c1 holdb vcap vss sg13_lv_nmos w=10u l=0.3u $ about 330 ohm with the pmos at mid-rail
XMPS r1c1 hold vcap vdd sg13_lv_pmos w=20u l=0.3u $ covers the upper half of the control range
XC1 vcap vss cap_cmim w=69.5u l=69.5u m=18 $ 130 pf, sets the zero and the integrator gain

* preset switch to vpreset
XMNQ vcap presetb_n vpreset vss sg13_lv_nmos w=2u l=0.5u $ c1 to vpreset in about 1 us through the bias ladder
XMPQ vcap presetb vpreset vdd sg13_lv_pmos w=4u l=0.5u $ complementary half of the preset switch
XMPR presetb_n presetb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores preset polarity for the nmos gate
XMNR presetb_n presetb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores preset polarity for the nmos gate

* ripple pole
XC2 vc vss cap_cmim w=57.7u l=57.7u $ 5 pf
XR3 vc vtune vss rppd w=2u l=11.3u $ 1.5 kohm with heads
XC3 vtune vss cap_cmim w=36.5u l=36.5u $ 2 pf, 38 mhz pole with the varactor load

* wire
CW1 vc vss 20f
CW2 vtune vss 15f
CW3 vcap vss 30f
CW4 r1c1 vss 5f
.ends lpf
