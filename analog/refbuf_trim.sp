.subckt refbuf_trim ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd vss

* input receiver
xmp_rx in_b ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u $ balanced against the nmos
xmn_rx in_b ref_in vss vss sg13_lv_nmos w=1u l=0.13u $ small load on the pad net
cw_rx in_b vss 5f $ wire

* logic clock
xmp_clk ref_clk in_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives 20 fF plus routing
xmn_clk ref_clk in_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives 20 fF plus routing

* trim path driver
xmp_drv ref_x in_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the 16 um input pair of stage a
xmn_drv ref_x in_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives the 16 um input pair of stage a
cw_x ref_x vss 3f $ wire

* stage a, slows rising edges
* The falling ramp runs through a kit resistor rather than a mirrored current, and the switch
* sits below the resistor at full gate drive, so each unit of delay follows r times c alone and no
* bias current flows. With the switch above it, the ramp current followed vdd less the switch's
* threshold and the step spread 1.74 times over the corners.
xmp_a node_a ref_x vdd vdd sg13_lv_pmos w=8u l=0.13u $ fast reset of a full bank
xr_a node_a tail_a vss rppd w=0.5u l=20u $ about 10 kohm, sets the step with the bank unit
xmn_a tail_a ref_x vss vss sg13_lv_nmos w=8u l=0.13u $ on resistance well below the ramp resistor
cw_a node_a vss 5f $ wire
cw_ta tail_a vss 2f $ wire
xbank_a node_a rise_fix rise0 rise1 rise2 rise3 rise4 rise5 rise6 fall_fix fall0 fall1 fall2 fall3 fall4 fall5 fall6 vss trim_bank
xmp_fa ref_a node_a vdd vdd sg13_lv_pmos w=1u l=0.26u $ balanced trip near mid supply
xmn_fa ref_a node_a vss vss sg13_lv_nmos w=0.5u l=0.26u $ long to cut crowbar on the ramp
cw_fa ref_a vss 2f $ wire

* restore polarity
xmp_ib ref_ab ref_a vdd vdd sg13_lv_pmos w=4u l=0.13u $ same as the output stage
xmn_ib ref_ab ref_a vss vss sg13_lv_nmos w=2u l=0.13u $ same as the output stage
cw_ab ref_ab vss 3f $ wire

* stage b, slows falling edges
xmp_b node_b ref_ab vdd vdd sg13_lv_pmos w=8u l=0.13u $ copy of stage a
xr_b node_b tail_b vss rppd w=0.5u l=20u $ copy of stage a
xmn_b tail_b ref_ab vss vss sg13_lv_nmos w=8u l=0.13u $ copy of stage a
cw_b node_b vss 5f $ wire
cw_tb tail_b vss 2f $ wire
xbank_b node_b fall_fix fall0 fall1 fall2 fall3 fall4 fall5 fall6 rise_fix rise0 rise1 rise2 rise3 rise4 rise5 rise6 vss trim_bank
xmp_fb ref_bb node_b vdd vdd sg13_lv_pmos w=1u l=0.26u $ copy of stage a
xmn_fb ref_bb node_b vss vss sg13_lv_nmos w=0.5u l=0.26u $ copy of stage a
cw_bb ref_bb vss 2f $ wire

* output
xmp_out ref_t ref_bb vdd vdd sg13_lv_pmos w=4u l=0.13u $ matches the restore stage
xmn_out ref_t ref_bb vss vss sg13_lv_nmos w=2u l=0.13u $ matches the restore stage

* bank enables
xmp_s0 sign_b duty7 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xmn_s0 sign_b duty7 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xmp_s2 rise_fix sign_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xmn_s2 rise_fix sign_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xmp_s3 fall_fix rise_fix vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xmn_s3 fall_fix rise_fix vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xsel0 duty0 rise_fix fall_fix rise0 fall0 vdd vss trim_select
xsel1 duty1 rise_fix fall_fix rise1 fall1 vdd vss trim_select
xsel2 duty2 rise_fix fall_fix rise2 fall2 vdd vss trim_select
xsel3 duty3 rise_fix fall_fix rise3 fall3 vdd vss trim_select
xsel4 duty4 rise_fix fall_fix rise4 fall4 vdd vss trim_select
xsel5 duty5 rise_fix fall_fix rise5 fall5 vdd vss trim_select
xsel6 duty6 rise_fix fall_fix rise6 fall6 vdd vss trim_select

.ends refbuf_trim

* rise = xnor(bit, sign), fall = its complement
.subckt trim_select bit sign sign_b rise fall vdd vss
xmp_i bit_b bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static control
xmn_i bit_b bit vss vss sg13_lv_nmos w=0.3u l=0.13u $ static control
xmn_t1 sign bit rise vss sg13_lv_nmos w=0.3u l=0.13u $ pass sign when bit is set
xmp_t1 sign bit_b rise vdd sg13_lv_pmos w=0.6u l=0.13u $ pass sign when bit is set
xmn_t0 sign_b bit_b rise vss sg13_lv_nmos w=0.3u l=0.13u $ pass sign_b when bit is clear
xmp_t0 sign_b bit rise vdd sg13_lv_pmos w=0.6u l=0.13u $ pass sign_b when bit is clear
xmp_o fall rise vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static control
xmn_o fall rise vss vss sg13_lv_nmos w=0.3u l=0.13u $ static control
.ends trim_select

* 127 fixed units plus a binary 1 to 64 bank. A group that is off has its bottom plate shorted
* to the node by an nmos switch, so its capacitor holds no charge and no plate floats: a floating
* plate pumped below ground through its off switch drifts over hundreds of ns and moves the delay
* with it. Above VDD less a threshold the switch opens and the uncharged capacitor carries the
* plate with the node. dfix and dis are the complements of the enables, taken from the other bank.
.subckt trim_bank node fix en0 en1 en2 en3 en4 en5 en6 dfix dis0 dis1 dis2 dis3 dis4 dis5 dis6 vss
xc_fix node bot_fix cap_cmim w=1.2u l=1.2u m=127 $ unit sets the step with the ramp resistor
xm_fix bot_fix fix vss vss sg13_lv_nmos w=0.15u l=0.13u m=33 $ one finger a 4 units as in the binary groups, so the off residual matches over the sign
xn_fix bot_fix dfix node vss sg13_lv_nmos w=0.15u l=0.13u m=11 $ short when off, as many fingers as the binary groups' shorts together
xc0 node bot0 cap_cmim w=1.2u l=1.2u m=1 $ unit
xm0 bot0 en0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ one minimum finger, rc far below the ramp
xn0 bot0 dis0 node vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ short when off, one minimum finger
xc1 node bot1 cap_cmim w=1.2u l=1.2u m=2 $ binary
xm1 bot1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ one minimum finger, rc far below the ramp
xn1 bot1 dis1 node vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ short when off, one minimum finger
xc2 node bot2 cap_cmim w=1.2u l=1.2u m=4 $ binary
xm2 bot2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ one minimum finger, rc far below the ramp
xn2 bot2 dis2 node vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ short when off, one minimum finger
xc3 node bot3 cap_cmim w=1.2u l=1.2u m=8 $ binary
xm3 bot3 en3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2 $ one finger a 4 units, rc far below the ramp, few drains off
xn3 bot3 dis3 node vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ short when off, one minimum finger
xc4 node bot4 cap_cmim w=1.2u l=1.2u m=16 $ binary
xm4 bot4 en4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4 $ one finger a 4 units, rc far below the ramp, few drains off
xn4 bot4 dis4 node vss sg13_lv_nmos w=0.15u l=0.13u m=1 $ short when off, one minimum finger
xc5 node bot5 cap_cmim w=1.2u l=1.2u m=32 $ binary
xm5 bot5 en5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8 $ one finger a 4 units, rc far below the ramp, few drains off
xn5 bot5 dis5 node vss sg13_lv_nmos w=0.15u l=0.13u m=2 $ short when off, one finger a 16 units
xc6 node bot6 cap_cmim w=1.2u l=1.2u m=64 $ binary
xm6 bot6 en6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16 $ one finger a 4 units, rc far below the ramp, few drains off
xn6 bot6 dis6 node vss sg13_lv_nmos w=0.15u l=0.13u m=4 $ short when off, one finger a 16 units
* wire, scaled with the bottom plate routing of each group
cw_fix bot_fix vss 6.4f
cw0 bot0 vss 0.05f
cw1 bot1 vss 0.1f
cw2 bot2 vss 0.2f
cw3 bot3 vss 0.4f
cw4 bot4 vss 0.8f
cw5 bot5 vss 1.6f
cw6 bot6 vss 3.2f
.ends trim_bank
