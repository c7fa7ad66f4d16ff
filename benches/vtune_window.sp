vtune_window bench: trip points against the bias ladder's thresholds
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* thresholds from the bias block, which also feeds its usual loads
ven bias_en 0 {vdd}
xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
rcp ibias_cp 0 1k
rvco ibias_vco 0 1k
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k

* vtune ramps slowly through each threshold, 0.67 mV a strobe, behind r3 and the vtune load;
* the ramps are centred on the ladder's own outputs, read in a first run
.param lo_c={0.35*vdd} hi_c={0.65*vdd}
vramp ramp 0 pwl(0 {lo_c-0.025} 100n {lo_c-0.02} 700n {lo_c+0.02}
+ 750n {hi_c-0.025} 800n {hi_c-0.02} 1.4u {hi_c+0.02})
rr3 ramp vtune 1.5k
cvt vtune 0 2.8p

* strobe from the logic, 100 MHz through 200 ohm
vstb en_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rstb en_src en 200

xdut vtune vwin_lo vwin_hi en lo hi vdd 0 vtune_window
clo lo 0 5f
chi hi 0 5f

.control
set num_threads=1
tran 5p 100n 0 50p
meas tran lo_now find v(vwin_lo) at=95n
meas tran hi_now find v(vwin_hi) at=95n
alterparam lo_c = $&lo_now
alterparam hi_c = $&hi_now
destroy all
reset
tran 5p 1.45u 0 50p
let vh = v(half)[0]
meas tran t_lo when v(lo)=$&vh fall=1 td=150n
meas tran t_hi when v(hi)=$&vh rise=1 td=850n
meas tran lo_trip find v(vtune) at=t_lo
meas tran lo_ref find v(vwin_lo) at=t_lo
meas tran hi_trip find v(vtune) at=t_hi
meas tran hi_ref find v(vwin_hi) at=t_hi
meas tran lo_before find v(lo) at=140n
meas tran hi_before find v(hi) at=840n
meas tran lo_after find v(lo) at=740n
meas tran hi_after find v(hi) at=1.44u
let vdd_now = v(vdd)[0]
let lo_trip_v = lo_trip
let hi_trip_v = hi_trip
let vwin_lo_v = lo_ref
let vwin_hi_v = hi_ref
let lo_trip_of_vdd = lo_trip / vdd_now
let hi_trip_of_vdd = hi_trip / vdd_now
let lo_offset_mv = 1e3 * (lo_trip - lo_ref)
let hi_offset_mv = 1e3 * (hi_trip - hi_ref)
let lo_sweep_ok = (lo_before gt vh) * (lo_after lt vh)
let hi_sweep_ok = (hi_before lt vh) * (hi_after gt vh)
let since = t_hi - 5.05e-9
let vwin_lo_of_vdd = lo_ref / vdd_now
let vwin_hi_of_vdd = hi_ref / vdd_now
let strobe_to_out_ps = 1e12 * (since - 10e-9 * floor(since / 10e-9))
echo "lo_trip_v = $&lo_trip_v"
echo "vwin_lo_of_vdd = $&vwin_lo_of_vdd"
echo "vwin_hi_of_vdd = $&vwin_hi_of_vdd"
echo "vwin_lo_v = $&vwin_lo_v"
echo "lo_trip_of_vdd = $&lo_trip_of_vdd"
echo "lo_offset_mv = $&lo_offset_mv"
echo "hi_trip_v = $&hi_trip_v"
echo "vwin_hi_v = $&vwin_hi_v"
echo "hi_trip_of_vdd = $&hi_trip_of_vdd"
echo "hi_offset_mv = $&hi_offset_mv"
echo "lo_sweep_ok = $&lo_sweep_ok"
echo "hi_sweep_ok = $&hi_sweep_ok"
echo "strobe_to_out_ps = $&strobe_to_out_ps"
.endc
.end
