sampler bench: decisions for early, late and in-window fb, the window and dn_late

.param dxr=0.4n dxf=0.4n o0=0 o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0 o10=0
.param trim=0 ref_high=7.9n code=0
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

* trimmed reference as refbuf_trim drives it, 100 ps edges through 200 ohm, stopped low after 80 ns
vpulse ref_raw 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
bgate ref_src 0 v = v(ref_raw) * (time < 80n ? 1 : 0) * {1 - trim}
rref ref_src ref_t {200 + trim * 1e9}
xdbl ref_t ref2x vdd 0 doubler

* refbuf_trim itself for the flag timing against ref_clk, joined to ref_t only while trim is set
vtrim pad_src 0 pulse(0 {trim * vdd} 1n 100p 100p {ref_high} 16n)
rpad pad_src ref_in 50
cpad ref_in 0 100f
vd0 duty0 0 {bit0*vdd}
vd1 duty1 0 {bit1*vdd}
vd2 duty2 0 {bit2*vdd}
vd3 duty3 0 {bit3*vdd}
vd4 duty4 0 {bit4*vdd}
vd5 duty5 0 {bit5*vdd}
vd6 duty6 0 {bit6*vdd}
vd7 duty7 0 {bit7*vdd}
xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_trim ref_clk vdd 0 refbuf_trim
cclk ref_clk 0 20f
rtrim ref_trim ref_t {1 + (1 - trim) * 1e9}

* feedback as the divider gives it, 50 ps edges through 200 ohm, one offset a comparison
.param e0={1.05n+dxr+o0} e1={9.05n+dxf+o1} e2={17.05n+dxr+o2} e3={25.05n+dxf+o3} e4={33.05n+dxr+o4}
.param e5={41.05n+dxf+o5} e6={49.05n+dxr+o6} e7={57.05n+dxf+o7} e8={65.05n+dxr+o8} e9={73.05n+dxf+o9}
.param e10={81.05n+dxr+o10}
vfb fb_raw 0 pwl(0 0 {e0-25p} 0 {e0+25p} {vdd} {e0+3.975n} {vdd} {e0+4.025n} 0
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
bfb fb_src 0 v = v(fb_raw) * {1 - trim}
rfb fb_src fb 200

* pfd and pump switch gates as the other loads
* the pfd's state node is dynamic and has no dc value while the pfd runs, so the pfd starts in its
* standby reset, as realign holds it, and is freed at once
vrst rstb 0 pwl(0 0 50p {vdd})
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
let qdel = vector(2)
let lag = vector(12)
let found = 0 * vector(12)
let duties = vector(2)
let codes = vector(6)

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

* window edges and sampling point on the first comparison, eight halvings of 600 ps
* the late edge reaches about 200 ps at ss, so the search spans 300 ps either side
let n = 0
while n lt 3
  let st[0] = -300e-12
  let st[1] = 300e-12
  let it = 0
  while it lt 8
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
meas tran rt_b_fall_move when v(xdut.rt_b)=$&vh rise=1 td=40n
meas tran rt_b_rise_move when v(xdut.rt_b)=$&vh rise=1 td=60n
meas tran rise_move when v(early_r)=$&vh rise=1 td=60n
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
let qdel[0] = out_move - rt_b_fall_move
let qdel[1] = rise_move - rt_b_rise_move
if qdel[0] > qdel[1]
  let qdel[0] = rise_move - rt_b_rise_move
  let qdel[1] = out_move - rt_b_fall_move
end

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
destroy all

* flag edge against ref_clk over the trim range
* refbuf_trim drives ref_t and fb stays low. the retime clock is read on the second reference
* cycle, after the falling ref_clk edge, since at the long codes it comes after the next rising one.
* at the far codes of the wrong sign the trim can swallow the pulse, which is counted, not measured
alterparam trim = 1
let duties[0] = 0.4
let duties[1] = 0.6
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let codes[3] = 128
let codes[4] = 192
let codes[5] = 255
let j = 0
while j < 2
  let high = duties[j] * 16e-9 - 100e-12
  alterparam ref_high = $&high
  let k = 0
  while k < 6
    let c = codes[k]
    alterparam code = $&c
    reset
    tran 2p 43n 0 20p
    let vh = v(half)[0]
    meas tran clk_r when v(ref_clk)=$&vh rise=2
    meas tran clk_f when v(ref_clk)=$&vh fall=1 td=$&clk_r
    let cycle_end = clk_f + 16e-9
    meas tran rt_top max v(xdut.rt_b) from=$&clk_f to=$&cycle_end
    meas tran rt_bottom min v(xdut.rt_b) from=$&clk_f to=$&cycle_end
    let rt_r = 0
    if rt_top > vh
      if rt_bottom < vh
        meas tran rt_r when v(xdut.rt_b)=$&vh rise=1 td=$&clk_f
      end
    end
    let d = 100 * duties[j]
    if rt_r > clk_f
      let lag[6 * j + k] = rt_r - clk_r
      let found[6 * j + k] = 1
      let early_ns = 1e9 * (rt_r - clk_r + qdel[0])
      let late_ns = 1e9 * (rt_r - clk_r + qdel[1])
      echo duty $&d % code $&c flags move $&early_ns to $&late_ns ns after ref_clk
    else
      echo duty $&d % code $&c has no trimmed reference edge
    end
    destroy all
    let k = k + 1
  end
  let j = j + 1
end

* span over the runs that had an edge
let span = vector(2)
let span[0] = 1
let span[1] = -1
let flag_edge_lost = 0
let n = 0
while n < 12
  if found[n] > 0.5
    if lag[n] < span[0]
      let span[0] = lag[n]
    end
    if lag[n] > span[1]
      let span[1] = lag[n]
    end
  else
    let flag_edge_lost = flag_edge_lost + 1
  end
  let n = n + 1
end
echo "flag_edge_lost = $&flag_edge_lost"
if flag_edge_lost < 12
  let flag_edge_early_ns = 1e9 * (span[0] + qdel[0])
  let flag_edge_late_ns = 1e9 * (span[1] + qdel[1])
  echo "flag_edge_early_ns = $&flag_edge_early_ns"
  echo "flag_edge_late_ns = $&flag_edge_late_ns"
end
.endc
.end
