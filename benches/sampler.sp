sampler bench: decisions for early, late and in-window fb, the window and dn_late

.param dxr=0.4n dxf=0.4n o0=0 o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0 o10=0
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* trimmed reference as refbuf_trim drives it, 100 ps edges through 200 ohm, stopped low after 80 ns
vpulse ref_raw 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
bgate ref_src 0 v = v(ref_raw) * (time < 80n ? 1 : 0)
rref ref_src ref_t 200
xdbl ref_t ref2x vdd 0 doubler

* feedback as the divider gives it, 50 ps edges through 200 ohm, one offset a comparison
.param e0={1.05n+dxr+o0} e1={9.05n+dxf+o1} e2={17.05n+dxr+o2} e3={25.05n+dxf+o3} e4={33.05n+dxr+o4}
.param e5={41.05n+dxf+o5} e6={49.05n+dxr+o6} e7={57.05n+dxf+o7} e8={65.05n+dxr+o8} e9={73.05n+dxf+o9}
.param e10={81.05n+dxr+o10}
vfb fb_src 0 pwl(0 0 {e0-25p} 0 {e0+25p} {vdd} {e0+3.975n} {vdd} {e0+4.025n} 0
+ {e1-25p} 0 {e1+25p} {vdd} {e1+3.975n} {vdd} {e1+4.025n} 0
+ {e2-25p} 0 {e2+25p} {vdd} {e2+3.975n} {vdd} {e2+4.025n} 0
+ {e3-25p} 0 {e3+25p} {vdd} {e3+3.975n} {vdd} {e3+4.025n} 0
+ {e4-25p} 0 {e4+25p} {vdd} {e4+3.975n} {vdd} {e4+4.025n} 0
+ {e5-25p} 0 {e5+25p} {vdd} {e5+3.975n} {vdd} {e5+4.025n} 0
+ {e6-25p} 0 {e6+25p} {vdd} {e6+3.975n} {vdd} {e6+4.025n} 0
+ {e7-25p} 0 {e7+25p} {vdd} {e7+3.975n} {vdd} {e7+4.025n} 0
+ {e8-25p} 0 {e8+25p} {vdd} {e8+3.975n} {vdd} {e8+4.025n} 0
+ {e9-25p} 0 {e9+25p} {vdd} {e9+3.975n} {vdd} {e9+4.025n} 0
+ {e10-25p} 0 {e10+25p} {vdd} {e10+3.975n} {vdd} {e10+4.025n} 0)
rfb fb_src fb 200

* pfd and pump switch gates as the other loads
vrst rstb 0 {vdd}
xpfd ref2x fb rstb up upb dn dnb vdd 0 pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

xdut ref2x ref_t fb dn early_r early_f inwin dn_late vdd 0 sampler

* logic inputs and wire
cer early_r 0 5f
cef early_f 0 5f
cwin inwin 0 5f
cdl dn_late 0 5f
cw1 ref2x 0 10f
cw2 fb 0 15f

.control
set num_threads=1
* st: bisection low, high and middle
let st = vector(3)
let edges = vector(3)
let dec = vector(12)
let misc = vector(4)

* doubler delay from ref_t to ref2x, both edges
tran 2p 11n 0 10p
let vh = v(half)[0]
meas tran tr when v(ref2x)=$&vh rise=1
meas tran tf when v(ref2x)=$&vh rise=2
meas tran rr when v(ref_t)=$&vh rise=1
meas tran rf when v(ref_t)=$&vh fall=1
let misc[0] = tr - rr
let misc[1] = tf - rf
let misc[2] = tr - 1.05e-9
let misc[3] = tf - 9.05e-9
destroy all
let dxr = misc[2]
let dxf = misc[3]
alterparam dxr = $&dxr
alterparam dxf = $&dxf

* window edges and sampling point on the first comparison
let n = 0
while n lt 3
  let st[0] = -200e-12
  let st[1] = 200e-12
  let it = 0
  while it lt 7
    let st[2] = (st[0] + st[1]) / 2
    let o = st[2]
    alterparam o0 = $&o
    reset
    tran 2p 2.7n 0 5p
    let vh = v(half)[0]
    if n = 0
      meas tran val find v(xdut.cmp_wa) at=2.6n
    end
    if n = 1
      meas tran val find v(xdut.cmp_early) at=2.6n
    end
    if n = 2
      meas tran val find v(xdut.cmp_wb) at=2.6n
    end
    if val gt vh
      let st[0] = st[2]
    else
      let st[1] = st[2]
    end
    destroy all
    let it = it + 1
  end
  let edges[n] = (st[0] + st[1]) / 2
  let n = n + 1
end

* decisions: pairs of 300 ps early, 300 ps late, 40 ps late and 40 ps early, each read after its retime;
* then the reference stops and the comparison at 81 ns has no ref2x edge
alterparam o0 = 0
alterparam o1 = -300e-12
alterparam o2 = -300e-12
alterparam o3 = 300e-12
alterparam o4 = 300e-12
alterparam o5 = 40e-12
alterparam o6 = 40e-12
alterparam o7 = -40e-12
alterparam o8 = -40e-12
alterparam o9 = 0
alterparam o10 = 0
reset
tran 2p 87n 0 20p
let vh = v(half)[0]
meas tran a0 find v(early_r) at=26n
meas tran a1 find v(early_f) at=26n
meas tran a2 find v(inwin) at=26n
meas tran b0 find v(early_r) at=42n
meas tran b1 find v(early_f) at=42n
meas tran b2 find v(inwin) at=42n
meas tran c0 find v(early_r) at=58n
meas tran c1 find v(early_f) at=58n
meas tran c2 find v(inwin) at=58n
meas tran d0 find v(early_r) at=74n
meas tran d1 find v(early_f) at=74n
meas tran d2 find v(inwin) at=74n
meas tran lock_dl find v(dn_late) at=78.5n
meas tran miss_dl find v(dn_late) at=86.5n
meas tran fb_fall when v(fb)=$&vh fall=1 td=84n
meas tran dl_rise when v(dn_late)=$&vh rise=1 td=80n
meas tran rt_fall when v(ref_t)=$&vh fall=1 td=40n
meas tran out_move when v(early_r)=$&vh fall=1 td=30n
let early_out_early_r = a0 gt vh
let early_out_early_f = a1 gt vh
let early_out_inwin = a2 gt vh
let late_out_early_r = b0 gt vh
let late_out_early_f = b1 gt vh
let late_out_inwin = b2 gt vh
let late_in_early_r = c0 gt vh
let late_in_early_f = c1 gt vh
let late_in_inwin = c2 gt vh
let early_in_early_r = d0 gt vh
let early_in_early_f = d1 gt vh
let early_in_inwin = d2 gt vh
let dn_late_in_lock = lock_dl gt vh
let dn_late_missed_edge = miss_dl gt vh
let dn_late_delay_ps = 1e12 * (dl_rise - fb_fall)
let retime_delay_ps = 1e12 * (out_move - rt_fall)

let window_early_ps = -1e12 * edges[0]
let window_late_ps = 1e12 * edges[2]
let window_w_ps = 1e12 * (edges[2] - edges[0]) / 2
let sample_offset_ps = 1e12 * edges[1]
let ref2x_after_ref_t_rise_ps = 1e12 * misc[0]
let ref2x_after_ref_t_fall_ps = 1e12 * misc[1]
echo "window_early_ps = $&window_early_ps"
echo "window_late_ps = $&window_late_ps"
echo "window_w_ps = $&window_w_ps"
echo "sample_offset_ps = $&sample_offset_ps"
echo "ref2x_after_ref_t_rise_ps = $&ref2x_after_ref_t_rise_ps"
echo "ref2x_after_ref_t_fall_ps = $&ref2x_after_ref_t_fall_ps"
echo "early_out_early_r = $&early_out_early_r"
echo "early_out_early_f = $&early_out_early_f"
echo "early_out_inwin = $&early_out_inwin"
echo "late_out_early_r = $&late_out_early_r"
echo "late_out_early_f = $&late_out_early_f"
echo "late_out_inwin = $&late_out_inwin"
echo "late_in_early_r = $&late_in_early_r"
echo "late_in_early_f = $&late_in_early_f"
echo "late_in_inwin = $&late_in_inwin"
echo "early_in_early_r = $&early_in_early_r"
echo "early_in_early_f = $&early_in_early_f"
echo "early_in_inwin = $&early_in_inwin"
echo "retime_delay_ps = $&retime_delay_ps"
echo "dn_late_in_lock = $&dn_late_in_lock"
echo "dn_late_missed_edge = $&dn_late_missed_edge"
echo "dn_late_delay_ps = $&dn_late_delay_ps"
.endc
.end
