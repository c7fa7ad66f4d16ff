* phase sampler: fb against ref2x, split by ref_t, with a window of w either side
.subckt sampler ref2x ref_t fb dn early_r early_f inwin dn_late vdd vss

* input buffers
* fb and ref2x see the same buffer, so the bare sampling point stays at zero offset
xbf_fb fb fb_b fb_s fb_w vdd vss smp_window_delay
xbf_ck ref2x ck_b ck_s ck_w vdd vss smp_window_delay

* comparison, on the ref2x edge
* early: fb already high at ref2x. late_ok: fb high at ref2x plus w. early_ok: fb low at ref2x
* when fb is delayed by w
xearly fb_s ck_s cmp_early vdd vss smp_dff
xwin_a fb_w ck_s cmp_wa vdd vss smp_dff
xwin_b fb_s ck_w cmp_wb vdd vss smp_dff
xwbn cmp_wb cmp_wbn vdd vss smp_inv
xwin cmp_wa cmp_wbn cmp_win vdd vss smp_nor2

* split, on the falling ref2x edge while ref_t still shows which edge started the pulse
xckf ref2x ckf vdd vss smp_inv
xrt ref_t rt_b vdd vss smp_inv
xrt2 rt_b rt vdd vss smp_inv
xe_r cmp_early rt ckf held_er vdd vss smp_dffe
xw_r cmp_win rt ckf held_wr vdd vss smp_dffe
xe_f cmp_early rt_b ckf held_ef vdd vss smp_dffe
xw_f cmp_win rt_b ckf held_wf vdd vss smp_dffe

* retime, on the falling ref_t edge
* the falling comparison of this half is loaded a doubler delay after this edge, so the
* retime takes the previous one with a margin of 1 to 2 ns
xboth held_wr held_wf both_n vdd vss smp_nand2
xboth2 both_n both vdd vss smp_inv
xo_er held_er rt_b early_r vdd vss smp_dff
xo_ef held_ef rt_b early_f vdd vss smp_dff
xo_w both rt_b inwin vdd vss smp_dff

* missed reference edge, on the falling fb edge
xlate dn fb_b dn_late vdd vss smp_dff

* wire
cw1 cmp_early vss 2f
cw2 cmp_wa vss 2f
cw3 cmp_wb vss 2f
cw4 cmp_wbn vss 1f
cw5 cmp_win vss 2f
cw6 ckf vss 6f
cw7 rt_b vss 8f
cw8 rt vss 4f
cw9 held_er vss 2f
cw10 held_ef vss 2f
cw11 held_wr vss 2f
cw12 held_wf vss 2f
cw13 both_n vss 1f
cw14 both vss 2f
.ends sampler

* buffer with a plain and a w-delayed output
* out_s and out_w both pass one inverter after the shared input stage, out_w through an rc ramp first,
* so w follows the kit r times c
.subckt smp_window_delay in in_b out_s out_w vdd vss
xmp0 in_b in vdd vdd sg13_lv_pmos w=1u l=0.13u $ light load on fb and ref2x
xmn0 in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u $ light load on fb and ref2x
xmp1 out_s in_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives one flop data or clock input
xmn1 out_s in_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives one flop data or clock input
xr0 in_b ramp vss rppd w=0.5u l=8u $ about 4 kohm, sets w near 140 ps at tt and above 100 ps at bcs with the ramp capacitor
xc0 ramp vss cap_cmim w=4u l=4u $ about 25 fF
xmp2 out_w ramp vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the out_s driver
xmn2 out_w ramp vss vss sg13_lv_nmos w=1u l=0.13u $ as the out_s driver
cw0 in_b vss 3f
cw1 out_s vss 2f
cw2 ramp vss 1f
cw3 out_w vss 2f
.ends smp_window_delay

.subckt smp_inv in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u $ balanced edges into a few gate loads
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u $ balanced edges into a few gate loads
.ends smp_inv

.subckt smp_nor2 a b out vdd vss
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u $ series pair, twice the inverter
xmpb out b mid vdd sg13_lv_pmos w=2u l=0.13u $ series pair, twice the inverter
xmna out a vss vss sg13_lv_nmos w=0.5u l=0.13u $ as the inverter
xmnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u $ as the inverter
.ends smp_nor2

.subckt smp_nand2 a b out vdd vss
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter
xmna out a mid vss sg13_lv_nmos w=1u l=0.13u $ series pair, twice the inverter
xmnb mid b vss vss sg13_lv_nmos w=1u l=0.13u $ series pair, twice the inverter
.ends smp_nand2

* static master-slave flop, rising edge, q = d
.subckt smp_dff d clk q vdd vss

* local clock
xmp_c0 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ one flop's gates
xmn_c0 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ one flop's gates
xmp_c1 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u $ one flop's gates
xmn_c1 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u $ one flop's gates

* master, open while clk is low
xmn_t0 d ckb m0 vss sg13_lv_nmos w=0.5u l=0.13u $ pass gate, drives one inverter
xmp_t0 d ck m0 vdd sg13_lv_pmos w=1u l=0.13u $ pass gate, drives one inverter
xmp_m0 m1 m0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the slave pass gate
xmn_m0 m1 m0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the slave pass gate
xmp_m1 m2 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak feedback
xmn_m1 m2 m1 vss vss sg13_lv_nmos w=0.15u l=0.26u $ weak feedback
xmn_t1 m2 ck m0 vss sg13_lv_nmos w=0.3u l=0.13u $ closes the loop while clk is high
xmp_t1 m2 ckb m0 vdd sg13_lv_pmos w=0.3u l=0.13u $ closes the loop while clk is high

* slave, open while clk is high
xmn_t2 m1 ck s0 vss sg13_lv_nmos w=0.5u l=0.13u $ pass gate, drives one inverter
xmp_t2 m1 ckb s0 vdd sg13_lv_pmos w=1u l=0.13u $ pass gate, drives one inverter
xmp_s0 q s0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives about 5 fF
xmn_s0 q s0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives about 5 fF
xmp_s1 s2 q vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak feedback
xmn_s1 s2 q vss vss sg13_lv_nmos w=0.15u l=0.26u $ weak feedback
xmn_t3 s2 ckb s0 vss sg13_lv_nmos w=0.3u l=0.13u $ closes the loop while clk is low
xmp_t3 s2 ck s0 vdd sg13_lv_pmos w=0.3u l=0.13u $ closes the loop while clk is low

* wire
cw0 ckb vss 1f
cw1 ck vss 1f
cw2 m0 vss 1f
cw3 m1 vss 1f
cw4 s0 vss 1f
cw5 q vss 1f
.ends smp_dff

* the same flop behind a hold mux: loads d while en is high, else keeps q
.subckt smp_dffe d en clk q vdd vss
xmp_e0 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xmn_e0 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xmn_d d en x vss sg13_lv_nmos w=0.5u l=0.13u $ pass gate into the flop input
xmp_d d enb x vdd sg13_lv_pmos w=1u l=0.13u $ pass gate into the flop input
xmn_q q enb x vss sg13_lv_nmos w=0.5u l=0.13u $ pass gate into the flop input
xmp_q q en x vdd sg13_lv_pmos w=1u l=0.13u $ pass gate into the flop input
xff x clk q vdd vss smp_dff
cw0 enb vss 1f
cw1 x vss 1f
.ends smp_dffe
