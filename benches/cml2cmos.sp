cml2cmos testbench, div2_cml output from a 4 GHz tank through the converter

.param amp=0.175 rsrc=100 fin=4.0g

* supplies
vdd vdd 0 {vdd}
vconv vconv 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
* release state code 1
vrel0 rel0 0 {vdd}

* reset held for 2 ns, released with a 30 ps edge
vrstb rstb 0 pwl(0 0 2n 0 2.03n {vdd})

* tank outputs, common mode at vdd
vsp sp 0 sin({vdd} {amp} {fin})
vsn sn 0 sin({vdd} {-amp} {fin})
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* 50 ua bias currents
ib0 vbias ib0 50u
ib1 vbias ib1 50u

xdiv inp inn en rstb rel0 ib0 q2p q2n vdd 0 div2_cml
xconv q2p q2n en ib1 out vconv 0 cml2cmos

* tspc input and wire
cout out 0 15f

.control
set num_threads=1
tran 1p 17n 0 2p
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let above = v(out) gt half

* reset release to the first rising out edge
meas tran t_release when v(rstb)=$&half rise=1
meas tran t_out_first when v(out)=$&half rise=1 from=2n
let reset_delay_ps = 1e12 * (t_out_first - t_release)
let reset_delay_cycles = (t_out_first - t_release) * 4.0e9

* sixteen periods after 7 ns
meas tran t_rise_a when v(out)=$&half rise=11
meas tran t_rise_b when v(out)=$&half rise=27
meas tran t_high avg above from=$&t_rise_a to=$&t_rise_b
meas tran i_conv avg i(vconv) from=$&t_rise_a to=$&t_rise_b
meas tran t10_r when v(out)=$&low rise=12
meas tran t90_r when v(out)=$&high rise=12
meas tran t90_f when v(out)=$&high fall=12
meas tran t10_f when v(out)=$&low fall=12

let fout_ghz = 16e-9 / (t_rise_b - t_rise_a)
let duty_pct = 100 * t_high
let supply_ma = -1e3 * i_conv
let rise_ps = 1e12 * (t90_r - t10_r)
let fall_ps = 1e12 * (t10_f - t90_f)

echo "duty_pct = $&duty_pct"
echo "fout_ghz = $&fout_ghz"
echo "supply_ma = $&supply_ma"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "reset_delay_cycles = $&reset_delay_cycles"
.endc

.end
