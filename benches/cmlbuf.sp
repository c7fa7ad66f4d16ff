cmlbuf testbench, 4 GHz tank drive into 300 fF per side

* supplies and bias
vsup vdd 0 {vdd}
vref vddref 0 {vdd}
iref vddref ibias 50u
ven en 0 {vdd}

* tank drive, 0.7 V p-p differential at vdd
vsrcp srcp 0 dc {vdd} ac 0.5 sin({vdd} 0.175 4g 0 0 0)
vsrcn srcn 0 dc {vdd} ac 0.5 180 sin({vdd} 0.175 4g 0 0 180)
rsrcp srcp inp 150
rsrcn srcn inn 150

xdut inp inn en ibias outp outn vdd 0 cmlbuf

* adc clock input
cloadp outp 0 300f
cloadn outn 0 300f

.control
set num_threads=1

* input capacitance at the balanced bias point
ac lin 1 4g 4g
let cin = 1e15*imag(-i(vsrcp)/v(inp))/(2*pi*4e9)
echo "input_cap_ff = $&cin"

* large signal
tran 5p 5n
let diff = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
meas tran diff_max max diff from=3n to=5n
meas tran diff_min min diff from=3n to=5n
meas tran cm_avg avg cm from=3n to=5n
meas tran isup avg i(vsup) from=3n to=5n
meas tran iref avg i(vref) from=3n to=5n
let swing = 1000*(diff_max-diff_min)
let low = diff_min+0.2*(diff_max-diff_min)
let high = diff_min+0.8*(diff_max-diff_min)
meas tran t20 when diff=$&low rise=last from=3n to=5n
meas tran t80 when diff=$&high rise=last from=3n to=5n
let rise = 1e12*(t80-t20)
let supply = -1000*(isup+iref)

* duty of the differential output at its zero crossings
meas tran tr1 when diff=0 rise=1 from=3n
meas tran tr2 when diff=0 rise=2 from=3n
meas tran tf1 when diff=0 fall=1 from=3n
meas tran tf2 when diff=0 fall=2 from=3n
let high = tf1-tr1
if high < 0
  let high = tf2-tr1
end
let duty = 100*high/(tr2-tr1)
echo "swing_mv = $&swing"
echo "out_cm_v = $&cm_avg"
echo "supply_ma = $&supply"
echo "rise_ps = $&rise"
echo "duty_pct = $&duty"

* disabled
alter ven dc 0
op
let off = -1e6*i(vsup)
echo "off_ua = $&off"
.endc

.end
