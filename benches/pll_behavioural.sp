* loop with a behavioural oscillator and divider in place of vco, coil, div2_cml, cml2cmos and div16_tspc
.subckt pll_behavioural ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 band0 band1 band2 band3
+ icp0 icp1 bias_en en hold preset rstb_div rstb_pfd rel0 rel1 rel2 clk_outp clk_outn ref_clk vdd vss
+ params: f0=4e9 kvco=150e6 kcurve=0 v0=0.6 n=32 cvar=0.8p

xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd vss bias
xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd vss refbuf_trim
xdbl ref_t ref2x vdd vss doubler
xpfd ref2x fb rstb_pfd up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd vss cp
xlpf vc vtune vcap hold preset vpreset vdd vss lpf

* oscillator at the feedback rate: x = sin(phase), y = -cos(phase), held at x = -1 in reset
cvar vtune vss {cvar}
brun run vss v = v(rstb_div, vss) > v(vdd, vss) / 2 ? 1 : 0
bomega omega vss v = 2 * pi * ({f0} + ({kvco} + {kcurve} * (v(vtune, vss) - {v0})) * (v(vtune, vss) - {v0})) / {n} * 1e-9
bx vss x i = 1e-12 * v(run) * (-v(omega) * v(y) + 0.1 * v(omega) * (1 - v(x) * v(x) - v(y) * v(y)) * v(x)) * 1e9
by vss y i = 1e-12 * v(run) * (v(omega) * v(x) + 0.1 * v(omega) * (1 - v(x) * v(x) - v(y) * v(y)) * v(y)) * 1e9
cx x vss 1e-12
cy y vss 1e-12
rx x vss 1e12
ry y vss 1e12
bfb fbraw vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * v(x)))
rfb fbraw fb 200
cw_fb fb vss 15f
cw_ref2x ref2x vss 10f
* no output buffer here
rclk_outp clk_outp vss 1meg
rclk_outn clk_outn vss 1meg
.ends pll_behavioural
