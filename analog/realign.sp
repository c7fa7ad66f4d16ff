* divider and pfd release on a ref2x edge after wake
.subckt realign ref2x wake rstb_div rstb_pfd vdd vss

* wake synchroniser on falling ref2x edges, well away from the release edge
xckf ref2x ckf vdd vss rl_inv
xsync1 wake ckf sync1 vdd vss rl_dff
xsync2 sync1 ckf sync2 vdd vss rl_dff
xarm sync2 wake arm vdd vss rl_and2

* release latch
* set on the rising ref2x edge two gates deep, since the divider needs 8.1 to 8.7 ns from its release
* to the first fb edge and every picosecond here adds to the first phase error; wake low clears it at once
xmp_s0 set_n arm vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, arm is static at the edge
xmp_s1 set_n ref2x vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, set_n only needs to rise before the next edge
xmn_s0 set_n ref2x set_s vss sg13_lv_nmos w=4u l=0.13u $ fast fall into both output gates, clock device next to the output
xmn_s1 set_s arm vss vss sg13_lv_nmos w=4u l=0.13u $ series pair with xmn_s0
xdiv set_n rel_n rstb_div vdd vss rl_nand2_out wp=8u $ divider reset gates and their wire
xpfd set_n rel_n rstb_pfd vdd vss rl_nand2_out wp=3u $ one pfd inverter
xmp_h0 rel_n rstb_div vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the latch, not timed
xmp_h1 rel_n wake vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clears at once when wake falls
xmn_h0 rel_n rstb_div rel_s vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, not timed
xmn_h1 rel_s wake vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, not timed

* wire
cw0 ckf vss 2f
cw1 sync1 vss 1f
cw2 sync2 vss 1f
cw3 arm vss 2f
cw4 set_n vss 3f
cw5 set_s vss 1f
cw6 rel_n vss 2f
cw7 rel_s vss 1f
cw8 rstb_div vss 10f
cw9 rstb_pfd vss 5f
.ends realign

* output nand with its rising pull-up sized per load
.subckt rl_nand2_out a b out vdd vss wp=4u
xmpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per use, fast rise into the reset net
xmpb out b vdd vdd sg13_lv_pmos w=2u l=0.13u $ latch side, not timed
xmna out a mid vss sg13_lv_nmos w=2u l=0.13u $ series pair, only the slow clear
xmnb mid b vss vss sg13_lv_nmos w=2u l=0.13u $ series pair, only the slow clear
cw0 mid vss 1f
.ends rl_nand2_out

.subckt rl_inv in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u $ two flop clocks
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u $ two flop clocks
.ends rl_inv

.subckt rl_and2 a b out vdd vss
xmpa x a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand, static path
xmpb x b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand, static path
xmna x a mid vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
xmnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
xmpo out x vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the set gate pair
xmno out x vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the set gate pair
cw0 x vss 1f
cw1 mid vss 0.5f
.ends rl_and2

* static master-slave flop, rising edge, q = d
.subckt rl_dff d clk q vdd vss
xmp_c0 ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one flop's gates
xmn_c0 ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ one flop's gates
xmp_c1 ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one flop's gates
xmn_c1 ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ one flop's gates
xmn_t0 d ckb m0 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, drives one inverter
xmp_t0 d ck m0 vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate, drives one inverter
xmp_m0 m1 m0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the slave pass gate
xmn_m0 m1 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the slave pass gate
xmp_m1 m2 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak feedback
xmn_m1 m2 m1 vss vss sg13_lv_nmos w=0.15u l=0.26u $ weak feedback
xmn_t1 m2 ck m0 vss sg13_lv_nmos w=0.3u l=0.13u $ closes the loop while clk is high
xmp_t1 m2 ckb m0 vdd sg13_lv_pmos w=0.3u l=0.13u $ closes the loop while clk is high
xmn_t2 m1 ck s0 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, drives one inverter
xmp_t2 m1 ckb s0 vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate, drives one inverter
xmp_s0 q s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives one flop or gate
xmn_s0 q s0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one flop or gate
xmp_s1 s2 q vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak feedback
xmn_s1 s2 q vss vss sg13_lv_nmos w=0.15u l=0.26u $ weak feedback
xmn_t3 s2 ckb s0 vss sg13_lv_nmos w=0.3u l=0.13u $ closes the loop while clk is low
xmp_t3 s2 ck s0 vdd sg13_lv_pmos w=0.3u l=0.13u $ closes the loop while clk is low
cw0 ckb vss 1f
cw1 ck vss 1f
cw2 m0 vss 1f
cw3 m1 vss 1f
cw4 s0 vss 1f
cw5 q vss 1f
.ends rl_dff
