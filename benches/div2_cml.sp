div2_cml testbench, tank-level sine at 3.6, 4.0 and 4.4 GHz

.param amp=0.175 rsrc=100 tstop=16n
.param fmid=4.0g flow=3.6g fhigh=4.4g

* supplies, one per divider so each current reads alone
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vdiv_low vdiv_low 0 {vdd}
vdiv_high vdiv_high 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
* release state code 1
vrel0 rel0 0 {vdd}
vrstb rstb 0 pwl(0 0 1n 0 1.03n {vdd})

* tank outputs, common mode at vdd
vsp sp 0 sin({vdd} {amp} {fmid})
vsn sn 0 sin({vdd} {-amp} {fmid})
rsp sp inp {rsrc}
rsn sn inn {rsrc}
vsp_low sp_low 0 sin({vdd} {amp} {flow})
vsn_low sn_low 0 sin({vdd} {-amp} {flow})
rsp_low sp_low inp_low {rsrc}
rsn_low sn_low inn_low {rsrc}
vsp_high sp_high 0 sin({vdd} {amp} {fhigh})
vsn_high sn_high 0 sin({vdd} {-amp} {fhigh})
rsp_high sp_high inp_high {rsrc}
rsn_high sn_high inn_high {rsrc}

* 50 ua bias currents
ib0 vbias ib0 50u
ib1 vbias ib1 50u
ib0_low vbias ib0_low 50u
ib1_low vbias ib1_low 50u
ib0_high vbias ib0_high 50u
ib1_high vbias ib1_high 50u

* dividers, each into its converter
xdiv inp inn en rstb rel0 ib0 q2p q2n vdiv 0 div2_cml
xconv q2p q2n en ib1 out vdd 0 cml2cmos
xdiv_low inp_low inn_low en rstb rel0 ib0_low q2p_low q2n_low vdiv_low 0 div2_cml
xconv_low q2p_low q2n_low en ib1_low out_low vdd 0 cml2cmos
xdiv_high inp_high inn_high en rstb rel0 ib0_high q2p_high q2n_high vdiv_high 0 div2_cml
xconv_high q2p_high q2n_high en ib1_high out_high vdd 0 cml2cmos

* tspc input and wire
cout out 0 15f
cout_low out_low 0 15f
cout_high out_high 0 15f

.control
set num_threads=1
tran 1p 16n 5n 2p

* sixteen output periods after settling
let dq = v(q2p) - v(q2n)
let dq_low = v(q2p_low) - v(q2n_low)
let dq_high = v(q2p_high) - v(q2n_high)
meas tran t_first when dq=0 rise=2
meas tran t_last when dq=0 rise=18
meas tran t_first_low when dq_low=0 rise=2
meas tran t_last_low when dq_low=0 rise=18
meas tran t_first_high when dq_high=0 rise=2
meas tran t_last_high when dq_high=0 rise=18
meas tran dq_max max dq
meas tran dq_min min dq
meas tran i_div avg i(vdiv) from=5n to=15n

let period = (t_last - t_first) / 16
let period_low = (t_last_low - t_first_low) / 16
let period_high = (t_last_high - t_first_high) / 16
let fout_ghz = 1e-9 / period
let swing_mv = 1e3 * (dq_max - dq_min)
let supply_ma = -1e3 * i_div

* exactly two input periods, to 0.1 %
let divides = abs(period * 4.0e9 / 2 - 1) lt 1e-3
let divides_low = abs(period_low * 3.6e9 / 2 - 1) lt 1e-3
let divides_high = abs(period_high * 4.4e9 / 2 - 1) lt 1e-3

echo "fout_ghz = $&fout_ghz"
echo "swing_mv = $&swing_mv"
echo "supply_ma = $&supply_ma"
echo "divides = $&divides"
echo "divides_low = $&divides_low"
echo "divides_high = $&divides_high"
.endc

.end
