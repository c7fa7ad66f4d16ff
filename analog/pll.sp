* kalsampleclock loop, every block as transistors; the resets and the release state come in as ports so that the loop
* benches can plant a phase error, and the calibration front ends are their input loads only
.subckt pll ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 band0 band1 band2 band3
+ icp0 icp1 bias_en en hold preset rstb_div rstb_pfd rel0 rel1 rel2 clk_outp clk_outn ref_clk vdd vss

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
xvco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd vss vco
xcoil outp outn vdd vss coil

* dividers
xdiv2 outp outn en rstb_div rel0 ibias_cml0 q2p q2n vdd vss div2_cml
xc2c q2p q2n en ibias_cml1 clk2g vdd vss cml2cmos
xdiv16 clk2g rstb_div rel1 rel2 fb vdd vss div16_tspc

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

* inputs of the sampler, window comparators and realign, which the loop benches leave out
* to keep the whole loop near an hour of cpu
cin_ref2x ref2x vss 6f
cin_ref_t ref_t vss 2f
cin_fb fb vss 3f
cin_dn dn vss 1f
cin_vtune vtune vss 4f
.ends pll

* analog top level with the calibration front ends; the resets come from realign
.subckt kalsampleclock ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 band0 band1 band2 band3
+ icp0 icp1 bias_en en hold preset win_en wake rel0 rel1 rel2 clk_outp clk_outn ref_clk fb
+ early_r early_f inwin dn_late win_lo win_hi vdd vss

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
xvco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd vss vco
xcoil outp outn vdd vss coil

* dividers
xdiv2 outp outn en rstb_div rel0 ibias_cml0 q2p q2n vdd vss div2_cml
xc2c q2p q2n en ibias_cml1 clk2g vdd vss cml2cmos
xdiv16 clk2g rstb_div rel1 rel2 fb vdd vss div16_tspc

* output
xbuf outp outn en ibias_cml2 clk_outp clk_outn vdd vss cmlbuf

* calibration front ends
xsmp ref2x ref_t fb dn early_r early_f inwin dn_late vdd vss sampler
xwin vtune vwin_lo vwin_hi win_en win_lo win_hi vdd vss vtune_window
xrl ref2x wake rstb_div rstb_pfd vdd vss realign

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
.ends kalsampleclock
