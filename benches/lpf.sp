loop filter bench
vdd vdd 0 {vdd}
vhold hold 0 0
vpre preset 0 0
vpreset vpreset 0 {vdd/2}
iin 0 vc dc 0 ac 1
vbias vcbias 0 {vdd/2}
rdc vc vcbias 1g
xf vc vtune vcap hold preset vpreset vdd 0 lpf
cload vtune 0 0.8p
.control
op
ac dec 40 1k 1g
let zt = mag(v(vtune))
meas ac z_1mhz find zt at=1meg
meas ac z_10mhz find zt at=10meg
let zc = mag(v(vc))
meas ac zc_1mhz find zc at=1meg
let cin = -1/(2*pi*frequency*imag(v(vc)))
meas ac c_total_pf find cin at=1k
let c_total_pf = c_total_pf*1e12
let rin = real(v(vc))
meas ac r_zero_ohm find rin at=100k
echo "c_total_pf = $&c_total_pf"
.endc
.end
