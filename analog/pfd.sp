* tri-state pfd of two tspc flops with an rc-timed reset
.subckt pfd ref2x fb rstb up upb dn dnb vdd vss

* ref flop
XF1 ref2x rst rstn rdn qref bref vdd vss pfd_flop
XO1 bref up upb vdd vss pfd_out

* fb flop
XF2 fb rst rstn rdn qfb bfb vdd vss pfd_flop
XO2 bfb dn dnb vdd vss pfd_out

* both flops set
* taken from the states themselves, one inverter ahead of b, so that the ramp starts as b falls
XMP1 bothb qref vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the ramp once a state clears
XMP2 bothb qfb vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the ramp once a state clears
XMN1 bothb qref both_s vss sg13_lv_nmos w=6u l=0.13u $ wide, well below xr1 so the resistor sets the ramp
XMN2 both_s qfb vss vss sg13_lv_nmos w=6u l=0.13u $ wide, well below xr1 so the resistor sets the ramp

* reset delay
* most of the pulse is the ramp on dly, an rppd into gate oxide, read by one inverter
* the oxide is thinner where the devices are fast, which holds the ramp nearly level over the corners
XR1 bothb dly vss rppd w=0.5u l=10.5u $ about 5.6 kohm, sets the reset pulse width
XMC vss dly vss vss sg13_lv_nmos w=1u l=1u $ oxide capacitor, inverted over the whole ramp
XMP4 rd dly vdd vdd sg13_lv_pmos w=4u l=0.13u $ high threshold, reads the ramp where it is steep
XMN4 rd dly vss vss sg13_lv_nmos w=1u l=0.13u $ high threshold, reads the ramp where it is steep
XMP5 rdn rd vdd vdd sg13_lv_pmos w=2u l=0.13u $ release only, not timed
XMN5 rdn rd vss vss sg13_lv_nmos w=10u l=0.13u $ fast fall ends both output pulses
XMP6 rst rdn vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears the states after the outputs, not timed
XMN6 rst rdn vss vss sg13_lv_nmos w=0.5u l=0.13u $ clears the states after the outputs, not timed

* standby reset
XMP3 rstn rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMN3 rstn rstb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control

* wire
CW1 bothb vss 3f
CW2 rst vss 3f
CW3 rstn vss 2f
CW4 both_s vss 1f
CW5 dly vss 2f
CW6 rd vss 2f
CW7 rdn vss 3f
.ends pfd

* tspc flop with d tied high; b is the inverted state, forced high while rdn is low
.subckt pfd_flop clk rst rstn rdn q b vdd vss

* armed node
* a is precharged while clk is low and only floats for one clk high phase, so no keeper is needed at 125 mhz
XMP1 a_s1 rstn vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ blocks precharge in standby
XMP2 a_s2 rst a_s1 vdd sg13_lv_pmos w=1u l=0.13u $ blocks precharge during reset
XMP3 a clk a_s2 vdd sg13_lv_pmos w=1u l=0.13u $ precharge while clk is low
XMN1 a rst vss vss sg13_lv_nmos w=4u l=0.13u $ discharges a well within the reset
XMN2 a rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ standby only, not timed

* evaluate node, nand of clk and a
XMP4 e clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores e while clk is low
XMP5 e a vdd vdd sg13_lv_pmos w=6u l=0.13u $ fast rise on reset
XMN3 e clk e_s vss sg13_lv_nmos w=3u l=0.13u $ clock device on top, fast clock to output
XMN4 e_s a vss vss sg13_lv_nmos w=3u l=0.13u $ stacked pair, fast fall on the clock edge

* state node
* e returns high as soon as clk falls, so the state is held here until the reset clears it
XMP6 q e q_p vdd sg13_lv_pmos w=4u l=0.13u $ sets the state on the falling e
XMP8 q_p rst vdd vdd sg13_lv_pmos w=3u l=0.13u $ opens in reset so mn7 clears q without a fight
XMN5 q clk q_s vss sg13_lv_nmos w=1u l=0.13u $ clears only while clk is high
XMN6 q_s e vss vss sg13_lv_nmos w=1u l=0.13u $ stacked with mn5
XMN7 q rst vss vss sg13_lv_nmos w=2u l=0.13u $ clears the state in reset
XMN8 q rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ standby only, not timed
* output nand of q and rdn
* rdn ends the output pulse directly, and q is cleared behind it
XMP7 b q vdd vdd sg13_lv_pmos w=2u l=0.13u $ inverted state for the outputs
XMP9 b rdn vdd vdd sg13_lv_pmos w=8u l=0.13u $ wide, fast rise ends the output pulse
XMN9 b q b_s vss sg13_lv_nmos w=3u l=0.13u $ stacked pair, sets the fall of b
XMN10 b_s rdn vss vss sg13_lv_nmos w=3u l=0.13u $ stacked pair, sets the fall of b

* wire
CW1 a vss 2f
CW2 e vss 2f
CW3 a_s1 vss 1f
CW4 a_s2 vss 1f
CW5 e_s vss 1f
CW6 q vss 2f
CW7 q_s vss 1f
CW9 q_p vss 1f
CW8 b vss 3f
CW10 b_s vss 1f
.ends pfd_flop

* complementary outputs; the always-on transmission gate matches the extra inverter of the other side
.subckt pfd_out b q qb vdd vss

* q side
XMN1 b vdd bt vss sg13_lv_nmos w=0.6u l=0.13u $ always on, delay matched to one inverter
XMP1 b vss bt vdd sg13_lv_pmos w=1.2u l=0.13u $ always on, delay matched to one inverter
XMP2 q bt vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the pump switch gates
XMN3 q bt vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives the pump switch gates

* qb side
XMP4 bi b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ first inverter sized like the gate load
XMN4 bi b vss vss sg13_lv_nmos w=0.75u l=0.13u $ first inverter sized like the gate load
XMP5 qb bi vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the pump switch gates
XMN5 qb bi vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives the pump switch gates

* wire
CW1 bt vss 2f
CW2 bi vss 2f
CW3 q vss 3f
CW4 qb vss 3f
.ends pfd_out
