doubler bench: pulse width and ref2x periods behind refbuf_trim

.param duty=0.5

vsup vdd 0 {vdd}
vsup_dbl vdd_dbl 0 {vdd}
vhalf half 0 {vdd/2}

* 62.5 MHz reference, 150 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 1n 150p 150p {duty*16n-150p} 16n)
rref ref_src ref_in 50
cpad ref_in 0 100f

* trim at code 0
xtrim ref_in 0 0 0 0 0 0 0 0 ref_t ref_clk vdd 0 refbuf_trim
cclk ref_clk 0 20f
cw_ref ref_t 0 5f

xdut ref_t ref2x vdd_dbl 0 doubler
cpfd ref2x 0 15f
cw_out ref2x 0 10f

.control
set num_threads=1
let res = vector(7)
tran 10p 80n 0 10p
let vh = v(half)[0]
meas tran t1 when v(ref2x)=$&vh rise=1 td=48n
meas tran t2 when v(ref2x)=$&vh rise=2 td=48n
meas tran t3 when v(ref2x)=$&vh rise=3 td=48n
meas tran f1 when v(ref2x)=$&vh fall=1 td=$&t1
meas tran f2 when v(ref2x)=$&vh fall=1 td=$&t2
meas tran idbl avg i(vsup_dbl) from=48n to=64n
meas tran in_r when v(ref_t)=$&vh rise=1 td=40n
meas tran out_r when v(ref2x)=$&vh rise=1 td=$&in_r
meas tran in_f when v(ref_t)=$&vh fall=1 td=40n
meas tran out_f when v(ref2x)=$&vh rise=1 td=$&in_f
let res[6] = (out_r - in_r) - (out_f - in_f)
let res[0] = (f1 - t1 + f2 - t2) / 2
let res[1] = t2 - t1
let res[2] = t3 - t2
let res[3] = -idbl
destroy all
alterparam duty = 0.4
reset
tran 10p 80n 0 10p
let vh = v(half)[0]
meas tran t1 when v(ref2x)=$&vh rise=1 td=48n
meas tran t2 when v(ref2x)=$&vh rise=2 td=48n
meas tran t3 when v(ref2x)=$&vh rise=3 td=48n
let res[4] = t2 - t1
let res[5] = t3 - t2
destroy all
let delay_ns = 1e9 * res[0]
let period_a_ns = 1e9 * res[1]
let period_b_ns = 1e9 * res[2]
let period_a40_ns = 1e9 * res[4]
let period_b40_ns = 1e9 * res[5]
let supply_ua = 1e6 * res[3]
let edge_skew_ps = 1e12 * res[6]
echo delay_ns = $&delay_ns
echo period_a_ns = $&period_a_ns
echo period_b_ns = $&period_b_ns
echo period_a40_ns = $&period_a40_ns
echo period_b40_ns = $&period_b40_ns
echo edge_skew_ps = $&edge_skew_ps
echo supply_ua = $&supply_ua
.endc

.end
