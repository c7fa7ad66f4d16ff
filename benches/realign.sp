realign bench: release edge against ref2x, with the pfd and div16_tspc as loads
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* trimmed reference as refbuf_trim drives it, 100 ps edges through 200 ohm, then the doubler
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
rref ref_src ref_t 200
xdbl ref_t ref2x vdd 0 doubler

* wake from the logic through 200 ohm, 100 ps edges: up at 10 ns, down at 44 ns
vwake wake_src 0 pwl(0 0 10n 0 10.1n {vdd} 44n {vdd} 44.1n 0)
rwake wake_src wake 200

xdut ref2x wake rstb_div rstb_pfd vdd 0 realign

* divider as converted from the oscillator: 2 GHz through 100 ohm, 30 ps edges
vclk clk_src 0 pulse(0 {vdd} 0.13n 30p 30p 220p 500p)
rclk clk_src clk2g 100
xdiv clk2g rstb_div 0 0 fb vdd 0 div16_tspc
* reset inputs of div2_cml
cdiv2 rstb_div 0 12f

* pfd and pump switch gates
xpfd ref2x fb rstb_pfd up upb dn dnb vdd 0 pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

* wire
cw1 ref2x 0 10f
cw2 fb 0 15f

.control
set num_threads=1
tran 2p 46n 0 10p
let vh = v(half)[0]
meas tran rel_div when v(rstb_div)=$&vh rise=1
meas tran rel_pfd when v(rstb_pfd)=$&vh rise=1
meas tran wake_up when v(wake)=$&vh rise=1
meas tran edge3 when v(ref2x)=$&vh rise=3
meas tran edge4 when v(ref2x)=$&vh rise=4
meas tran edge5 when v(ref2x)=$&vh rise=5
meas tran fb1 when v(fb)=$&vh rise=1
meas tran up1 when v(up)=$&vh rise=1
meas tran dn1 when v(dn)=$&vh rise=1
meas tran wake_down when v(wake)=$&vh fall=1
meas tran clr_div when v(rstb_div)=$&vh fall=1
meas tran clr_pfd when v(rstb_pfd)=$&vh fall=1
meas tran stb_before find v(rstb_div) at=25n
let div_release_ps = 1e12 * (rel_div - edge4)
let pfd_release_ps = 1e12 * (rel_pfd - edge4)
let released_on_edge = 1 * (rel_div gt edge4) * (rel_div lt edge4 + 1e-9) * (stb_before lt vh)
let edges_after_wake = 1 * (edge3 gt wake_up) + 1 * (edge4 gt wake_up)
let first_up_edge_ns = 1e9 * (up1 - edge5)
let fb_first_ns = 1e9 * (fb1 - rel_div)
let wake_clear_div_ps = 1e12 * (clr_div - wake_down)
let wake_clear_pfd_ps = 1e12 * (clr_pfd - wake_down)
echo "released_on_edge = $&released_on_edge"
echo "edges_after_wake = $&edges_after_wake"
echo "div_release_ps = $&div_release_ps"
echo "pfd_release_ps = $&pfd_release_ps"
echo "first_up_after_next_edge_ns = $&first_up_edge_ns"
echo "div16_release_to_fb_ns = $&fb_first_ns"
echo "wake_clear_div_ps = $&wake_clear_div_ps"
echo "wake_clear_pfd_ps = $&wake_clear_pfd_ps"
.endc
.end
