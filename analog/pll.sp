* kalsampleclock loop, every block as transistors
.subckt pll ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 band0 band1 band2 band3
+ icp0 icp1 bias_en en hold preset rstb_div rstb_pfd clk_outp clk_outn ref_clk vdd vss

* bias
xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd vss bias

* reference path
xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd vss refbuf_trim
xdbl ref_t ref2x vdd vss doubler

* detector, pump and filter
xpfd ref2x fb rstb_pfd up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd vss cp
xlpf vc vtune vcap hold preset vpreset vdd vss lpf

* oscillator
xvco outp outn lp ln tap vtune band0 band1 band2 band3 en ibias_vco vpreset vdd vss vco
xcoil lp ln tap vss coil

* dividers
xdiv2 outp outn en rstb_div ibias_cml0 q2p q2n vdd vss div2_cml
xc2c q2p q2n en ibias_cml1 clk2g vdd vss cml2cmos
xdiv16 clk2g rstb_div fb vdd vss div16_tspc

* output
xbuf outp outn en ibias_cml2 clk_outp clk_outn vdd vss cmlbuf

* wire
cw_ref2x ref2x vss 10f
cw_fb fb vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
cw_clk2g clk2g vss 10f
cw_q2p q2p vss 10f
cw_q2n q2n vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vtune vtune vss 30f
.ends pll
