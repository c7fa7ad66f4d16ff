.subckt vco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd vss
* centres the bands at 4 ghz
xcf outp outn cap_cmim w=23.8u l=23.8u

* cross-coupled pair
* wide for gm/id, so gm - gds is about 1.5 times the band 0 tank loss at tt
xm1 outp outn tail vss sg13_lv_nmos w=96u l=0.13u ng=48
xm2 outn outp tail vss sg13_lv_nmos w=96u l=0.13u ng=48

* tail mirror
* 80:1 from the 50 ua input gives the 4 ma tail, long channel for output resistance
* drawn as four 40-finger devices under the pair
xmd ibias_vco ibias_vco vss vss sg13_lv_nmos w=4u l=1u ng=2
xmt tail gate vss vss sg13_lv_nmos w=80u l=1u ng=40 m=4
* noise filter on the tail gate
xcg gate vss cap_cmim w=25u l=25u

* enable
* minimum inverter
xeinp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xeinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* pass gate only charges the filter cap
xpass gate en ibias_vco vss sg13_lv_nmos w=2u l=0.13u
* pulls the tail gate off when en is low
xoff gate enb vss vss sg13_lv_nmos w=1u l=0.13u

* varactor bias ladder
* about 20 ua; taps at 0.857, 0.66 and 0.52 of vdd
xrl3 vdd vb2 vss rppd w=0.5u l=16.5u
xrl2 vb2 vb1 vss rppd w=0.5u l=22.73u
xrl1 vb1 vb0 vss rppd w=0.5u l=16.15u
xrl0 vb0 vss vss rppd w=0.5u l=59.99u
* ladder noise filter
xcb0 vb0 vss cap_cmim w=18u l=18u
xcb1 vb1 vss cap_cmim w=18u l=18u
xcb2 vb2 vss cap_cmim w=18u l=18u

* split-bias varactors
* three groups staggered in bias flatten the gain over the window. with
* vtune at ground a gate peaks at its tap plus its coupled swing, which must
* stay under 1.3 v at ff. the top group therefore has a varactor larger than
* its coupling cap, so its swing is small and its tap can sit high enough to
* hold the gain up to the top of the window

* group 0
* coupling cap several times the varactor, for tuning range
xcv0p outp vg0p cap_cmim w=13.1u l=13.1u
xcv0n outn vg0n cap_cmim w=13.1u l=13.1u
* 20 kohm bias feed, far above the coupling cap reactance
xrv0p vg0p vb0 vss rppd w=0.5u l=38u
xrv0n vg0n vb0 vss rppd w=0.5u l=38u
* lowest group, holds the gain at the bottom of the window
xv0p vtune vg0p vtune vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1
xv0n vtune vg0n vtune vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1

* group 1
* coupling cap several times the varactor, for tuning range
xcv1p outp vg1p cap_cmim w=13.1u l=13.1u
xcv1n outn vg1n cap_cmim w=13.1u l=13.1u
* 20 kohm bias feed, far above the coupling cap reactance
xrv1p vg1p vb1 vss rppd w=0.5u l=38u
xrv1n vg1n vb1 vss rppd w=0.5u l=38u
* middle group fills the gap below the top group
xv1p vtune vg1p vtune vss sg13_lv_nmos w=8.8u l=0.5u ng=4 rfmode=1
xv1n vtune vg1n vtune vss sg13_lv_nmos w=8.8u l=0.5u ng=4 rfmode=1

* group 2
* small coupling cap, about 0.16 v of gate swing at ff
xcv2p outp vg2p cap_cmim w=10.5u l=10.5u
xcv2n outn vg2n cap_cmim w=10.5u l=10.5u
* 20 kohm bias feed, far above the coupling cap reactance
xrv2p vg2p vb2 vss rppd w=0.5u l=38u
xrv2n vg2n vb2 vss rppd w=0.5u l=38u
* long channel moves the top group up in vtune, wide to outweigh its coupling cap
xv2p vtune vg2p vtune vss sg13_lv_nmos w=16u l=1u ng=8 rfmode=1
xv2n vtune vg2n vtune vss sg13_lv_nmos w=16u l=1u ng=8 rfmode=1

* switched bank
* band high turns a bit off. on holds the switch nodes at ground through
* small pull-downs, off parks them at vpreset through 20 kohm, so no switch
* oxide sees the tank peak on top of a grounded gate

* bit 0
* drivers sized to hold the gate against the tank common mode
xgp0 on0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn0 on0 band0 vss vss sg13_lv_nmos w=2u l=0.13u
* vpreset-supplied inverter, drives only the bias resistors
xbp0 bias0 on0 vpreset vpreset sg13_lv_pmos w=0.5u l=0.13u
xbn0 bias0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* gate and bias decoupling, the gate cap long to fit the bit's row
xco0 on0 vss cap_cmim w=40u l=10u
xcs0 bias0 vss cap_cmim w=8u l=8u
* binary weighted bank caps
xcbp0 outp sp0 cap_cmim w=6.25u l=6.25u
xcbn0 outn sn0 cap_cmim w=6.25u l=6.25u
* q near 30 at 4 ghz
xsw0 sp0 on0 sn0 vss sg13_lv_nmos w=16u l=0.13u ng=8
* an eighth of the switch
xdp0 sp0 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdn0 sn0 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 20 kohm off-state bias
xrbp0 sp0 bias0 vss rppd w=0.5u l=38u
xrbn0 sn0 bias0 vss rppd w=0.5u l=38u

* bit 1
* drivers sized to hold the gate against the tank common mode
xgp1 on1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn1 on1 band1 vss vss sg13_lv_nmos w=2u l=0.13u
* vpreset-supplied inverter, drives only the bias resistors
xbp1 bias1 on1 vpreset vpreset sg13_lv_pmos w=0.5u l=0.13u
xbn1 bias1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* gate and bias decoupling, the gate cap long to fit the bit's row
xco1 on1 vss cap_cmim w=40u l=10u
xcs1 bias1 vss cap_cmim w=8u l=8u
* binary weighted bank caps
xcbp1 outp sp1 cap_cmim w=12.06u l=6.25u
xcbn1 outn sn1 cap_cmim w=12.06u l=6.25u
* q near 30 at 4 ghz
xsw1 sp1 on1 sn1 vss sg13_lv_nmos w=32u l=0.13u ng=16
* an eighth of the switch
xdp1 sp1 on1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdn1 sn1 on1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 20 kohm off-state bias
xrbp1 sp1 bias1 vss rppd w=0.5u l=38u
xrbn1 sn1 bias1 vss rppd w=0.5u l=38u

* bit 2
* drivers sized to hold the gate against the tank common mode
xgp2 on2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn2 on2 band2 vss vss sg13_lv_nmos w=2u l=0.13u
* vpreset-supplied inverter, drives only the bias resistors
xbp2 bias2 on2 vpreset vpreset sg13_lv_pmos w=0.5u l=0.13u
xbn2 bias2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* gate and bias decoupling, the gate cap long to fit the bit's row
xco2 on2 vss cap_cmim w=40u l=10u
xcs2 bias2 vss cap_cmim w=8u l=8u
* binary weighted bank caps
xcbp2 outp sp2 cap_cmim w=23.62u l=6.25u
xcbn2 outn sn2 cap_cmim w=23.62u l=6.25u
* q near 30 at 4 ghz
xsw2 sp2 on2 sn2 vss sg13_lv_nmos w=64u l=0.13u ng=32
* an eighth of the switch
xdp2 sp2 on2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdn2 sn2 on2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* 20 kohm off-state bias
xrbp2 sp2 bias2 vss rppd w=0.5u l=38u
xrbn2 sn2 bias2 vss rppd w=0.5u l=38u

* bit 3
* drivers sized to hold the gate against the tank common mode
xgp3 on3 band3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn3 on3 band3 vss vss sg13_lv_nmos w=2u l=0.13u
* vpreset-supplied inverter, drives only the bias resistors
xbp3 bias3 on3 vpreset vpreset sg13_lv_pmos w=0.5u l=0.13u
xbn3 bias3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u
* gate and bias decoupling, the gate cap long to fit the bit's row
xco3 on3 vss cap_cmim w=40u l=10u
xcs3 bias3 vss cap_cmim w=8u l=8u
* binary weighted bank caps
xcbp3 outp sp3 cap_cmim w=47.25u l=6.25u
xcbn3 outn sn3 cap_cmim w=47.25u l=6.25u
* q near 30 at 4 ghz
xsw3 sp3 on3 sn3 vss sg13_lv_nmos w=128u l=0.13u ng=64
* an eighth of the switch
xdp3 sp3 on3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xdn3 sn3 on3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
* 20 kohm off-state bias
xrbp3 sp3 bias3 vss rppd w=0.5u l=38u
xrbn3 sn3 bias3 vss rppd w=0.5u l=38u

.ends vco
