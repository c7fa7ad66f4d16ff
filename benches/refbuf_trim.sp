refbuf_trim bench: duty trim step, range and mean phase

.param code=0
.param bit0='floor(code/1)-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)'
.param bit5='floor(code/32)-2*floor(code/64)'
.param bit6='floor(code/64)-2*floor(code/128)'
.param bit7='floor(code/128)-2*floor(code/256)'

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* 62.5 MHz reference, 150 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 1n 150p 150p 7.85n 16n)
rref ref_src ref_in 50
cpad ref_in 0 100f

vd0 duty0 0 {bit0*vdd}
vd1 duty1 0 {bit1*vdd}
vd2 duty2 0 {bit2*vdd}
vd3 duty3 0 {bit3*vdd}
vd4 duty4 0 {bit4*vdd}
vd5 duty5 0 {bit5*vdd}
vd6 duty6 0 {bit6*vdd}
vd7 duty7 0 {bit7*vdd}

xdut ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd 0 refbuf_trim

* loads
cclk ref_clk 0 20f
cref ref_t 0 15f

.control
set num_threads=1
let rise = vector(6)
let fall = vector(6)
let codes = vector(6)
let misc = vector(2)
* zero, +4, -4, +127, -127, sign only
let codes[0] = 0
let codes[1] = 132
let codes[2] = 4
let codes[3] = 255
let codes[4] = 127
let codes[5] = 128
let k = 0
while k < 6
  let c = codes[k]
  alterparam code = $&c
  reset
  tran 10p 60n 0 10p
  let vh = v(half)[0]
  meas tran in_r when v(ref_in)=$&vh rise=1 td=32n
  meas tran out_r when v(ref_t)=$&vh rise=1 td=32.5n
  meas tran in_f when v(ref_in)=$&vh fall=1 td=40n
  meas tran out_f when v(ref_t)=$&vh fall=1 td=40.5n
  let rise[k] = out_r - in_r
  let fall[k] = out_f - in_f
  if k = 0
    meas tran clk_r when v(ref_clk)=$&vh rise=1 td=32n
    meas tran clk_f when v(ref_clk)=$&vh fall=1 td=40n
    meas tran isup avg i(vsup) from=33n to=49n
    let misc[0] = ((clk_r - in_r) + (clk_f - in_f)) / 2
    let misc[1] = -isup
  end
  let rise_now = rise[k]
  let fall_now = fall[k]
  echo code $&c rise $&rise_now fall $&fall_now
  destroy all
  let k = k + 1
end

let step_r = (rise[1] - rise[2]) / 8
let step_f = (fall[2] - fall[1]) / 8
let trim_step_ps = 1e12 * (step_r + step_f) / 2
let up_r = abs(rise[3] - rise[0])
let dn_r = abs(rise[4] - rise[0])
let up_f = abs(fall[3] - fall[0])
let dn_f = abs(fall[4] - fall[0])
let trim_range_rise_ps = 1e12 * min(up_r, dn_r)
let trim_range_fall_ps = 1e12 * min(up_f, dn_f)
let shift_up = abs((rise[3] - rise[0]) + (fall[3] - fall[0])) / 2
let shift_dn = abs((rise[4] - rise[0]) + (fall[4] - fall[0])) / 2
let mean_shift_ps = 1e12 * max(shift_up, shift_dn)
let sign_offset_ps = 1e12 * abs((rise[5] - rise[0]) - (fall[5] - fall[0])) / 2
let ref_clk_delay_ps = 1e12 * misc[0]
let supply_ua = 1e6 * misc[1]
echo trim_step_ps = $&trim_step_ps
echo trim_range_rise_ps = $&trim_range_rise_ps
echo trim_range_fall_ps = $&trim_range_fall_ps
echo mean_shift_ps = $&mean_shift_ps
echo sign_offset_ps = $&sign_offset_ps
echo ref_clk_delay_ps = $&ref_clk_delay_ps
echo supply_ua = $&supply_ua
.endc

.end
