* static inverter
.subckt div16_inv in out vdd vss wn=0.3u wp=0.6u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 $ set per use, minimum length
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ twice wn for balanced edges
.ends div16_inv

* static nand
.subckt div16_nand a b out vdd vss wn=0.6u wp=0.6u
xmn1 out a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 $ series pair, twice an inverter's wn
xmn2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 $ as mn1
xmp1 out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ set per use
xmp2 out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ as mp1
.ends div16_nand

* tspc toggle stage, q forced high by rn low
* node a is also held high in reset, so the stage rests as a rising clock leaves it and the release may land in either clock phase
.subckt div16_toggle clk q rn vdd vss wn=0.4u wp=0.8u wno=0.8u wpo=0.8u
xmp1 n1 q vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ series pair, twice wn
xmp2 a clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ as mp1
xmn1 a q n5 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ stack of two, wider
xmn1r n5 rn vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ reset block, as mn1
xmp6 a rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ small, mn1 path is off in reset
xmp3 b clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ precharge within half a period
xmn2 b a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ stack of two, wider
xmn3 n2 clk vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ as mn2
xmp4 q b vdd vdd sg13_lv_pmos w={wpo} l=0.13u ng=1 m=1 $ drives the next clock inverter
xmn4 q b n3 vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ stack of three, widest
xmn5 n3 clk n4 vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ as mn4
xmn6 n4 rn vss vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ reset block, as mn4
xmp5 q rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ reset set, only holds q

* wire
ca a vss 1f
cb b vss 1f
cq q vss 1.5f
.ends div16_toggle

* tspc flop, q = not d, q forced high by rn low; d must be low while rn is low
.subckt div16_dff_set d clk q rn vdd vss wn=0.3u wp=0.6u wno=0.6u wpo=0.6u
xmp1 n1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ series pair, twice wn
xmp2 a clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ as mp1
xmn1 a d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 $ base width
xmp3 b clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ precharge within half a period
xmn2 b a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ stack of two, wider
xmn3 n2 clk vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ as mn2
xmp4 q b vdd vdd sg13_lv_pmos w={wpo} l=0.13u ng=1 m=1 $ output pull-up
xmn4 q b n3 vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ stack of three, widest
xmn5 n3 clk n4 vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ as mn4
xmn6 n4 rn vss vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ reset block, as mn4
xmp5 q rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ reset set, only holds q
* the clock may rest high through reset, so node a is pulled up as well to keep b low
xmp6 a rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ small, mn1 is off in reset

* wire
ca a vss 1f
cb b vss 1f
cq q vss 1f
.ends div16_dff_set

* tspc flop, q = not d, q forced low by r high; d must be high while r is high
.subckt div16_dff_clr d clk q r rn vdd vss wn=0.3u wp=0.6u wno=0.45u wpo=0.9u
xmp1 n1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ series pair, twice wn
xmp2 a clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ as mp1
xmn1 a d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 $ base width
xmp3 b clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 $ precharge within half a period
xmn2 b a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ stack of two, wider
xmn3 n2 clk vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 m=1 $ as mn2
xmp7 p1 r vdd vdd sg13_lv_pmos w={wpo} l=0.13u ng=1 m=1 $ reset block, stack of two
xmp4 q b p1 vdd sg13_lv_pmos w={wpo} l=0.13u ng=1 m=1 $ as mp7
xmn4 q b n3 vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ stack of two, wider
xmn5 n3 clk vss vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1 $ as mn4
xmn7 q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset clear, only holds q
xmp8 b rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ small, only holds b high in reset

* wire
ca a vss 1f
cb b vss 1f
cq q vss 1f
.ends div16_dff_clr

.subckt div16_tspc clk rstb rel1 rel2 fb vdd vss

* clock buffer
xclkb clk clkb vdd vss div16_inv wn=1u wp=2u $ about 5 ff on the cml2cmos output
xclki clkb clki vdd vss div16_inv wn=2.5u wp=5u $ drives four flops at 2 ghz

* reset synchroniser
* fb is low in reset, and its first rising edge follows the 16th clk rising edge after rstb rises, the first of which samples rstb
* rel1 high lets sync2 take rstb beside sync1, so stage 1 leaves reset one clk edge earlier. div2_cml holds the clock
* while rstb is low, so rstb has settled before that first edge
xrst rstb rst vdd vss div16_inv wn=0.3u wp=0.6u $ minimum, static signal
xsync1 rst clki sync1 rst rstb vdd vss div16_dff_clr wn=0.3u wp=0.6u wno=0.45u wpo=0.9u $ small, light clock load
xsync1b sync1 sync1b vdd vss div16_inv wn=0.3u wp=0.6u $ minimum, static signal
xearly1 rel1 rstb early1b vdd vss div16_nand wn=0.6u wp=0.6u $ minimum, static signal
xsyncd sync1b early1b syncd vdd vss div16_nand wn=0.6u wp=0.6u $ minimum, half a period to settle
xsync2 syncd clki sync2 rstb vdd vss div16_dff_set wn=0.3u wp=0.6u wno=0.6u wpo=0.6u $ as xsync1, whole period to settle
* the flop output floats while clki is low, so the release net gets a static driver
xrel1 sync2 rn1 vdd vss div16_inv wn=0.6u wp=1.2u $ every first-stage reset gate

* ripple stages
xdiv1 clki q1 rn1 vdd vss div16_toggle wn=0.8u wp=1.2u wno=1.4u wpo=2.4u $ full rate, strong output for the ck2 load
xck2 q1 ck2 vdd vss div16_inv wn=1u wp=2u $ drives stage 2 and the first retime
xdiv2 ck2 q2 rn2 vdd vss div16_toggle wn=0.4u wp=0.8u $ half rate, in the ripple path
xck3 q2 ck3 vdd vss div16_inv wn=0.4u wp=0.8u $ next clock, fast edge for ripple
xdiv3 ck3 q3 rn2 vdd vss div16_toggle wn=0.4u wp=0.8u $ as xdiv2
xck4 q3 ck4 vdd vss div16_inv wn=0.4u wp=0.8u $ as xck3
xdiv4 ck4 q4 rn4 vdd vss div16_toggle wn=0.4u wp=0.8u $ as xdiv2

* release delays
* stages 2 and 4 leave reset on the first rising edge of their own clock and toggle from the next, which puts the first fb edge on clk edge 16
* rel2 high releases stages 2 and 3 with stage 1 instead, while ck2 is still low, which puts it two clk edges earlier
xhold2 rn1 ck2 hold2 rn1 vdd vss div16_dff_set wn=0.3u wp=0.6u wno=0.6u wpo=0.6u $ minimum, 1 ghz clock
xearly2 rel2 rn1 early2b vdd vss div16_nand wn=0.6u wp=0.6u $ minimum, static signal
xrel2 hold2 early2b rn2 vdd vss div16_nand wn=1.2u wp=1.2u $ two stage resets and xhold4
xhold4 rn2 ck4 hold4 rn2 vdd vss div16_dff_set wn=0.3u wp=0.6u wno=0.6u wpo=0.6u $ as xhold2
xrel4 hold4 rn4 vdd vss div16_inv wn=0.3u wp=0.6u $ minimum, one stage reset

* output retime
* q4 is first taken on the next-but-one ck2 edge, so the three-stage ripple has two clk periods
xsample q4 ck2 q4s rst rstb vdd vss div16_dff_clr wn=0.6u wp=1u wno=1u wpo=2.4u $ its clk-to-q sets the retime setup margin
xretime q4s clki fbb rstb vdd vss div16_dff_set wn=0.6u wp=1.2u wno=1.2u wpo=1.2u $ one clk-to-q to fb, sized for ss
xout fbb fb vdd vss div16_inv wn=1.5u wp=3u $ drives pfd and wire

* wire
cclkb clkb vss 2f
cclki clki vss 5f
crst rst vss 2f
csync1 sync1 vss 1f
csync1b sync1b vss 1f
cearly1b early1b vss 1f
csyncd syncd vss 1f
csync2 sync2 vss 1f
crn1 rn1 vss 2f
cck2 ck2 vss 3f
cck3 ck3 vss 2f
cck4 ck4 vss 2f
chold2 hold2 vss 1f
cearly2b early2b vss 1f
chold4 hold4 vss 1f
crn2 rn2 vss 3f
crn4 rn4 vss 2f
cq4s q4s vss 2f
cfbb fbb vss 1f
.ends div16_tspc
