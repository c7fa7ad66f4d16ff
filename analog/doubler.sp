.subckt doubler ref_t ref2x vdd vss

* input buffer
xmp_i0 in_b ref_t vdd vdd sg13_lv_pmos w=2u l=0.13u $ light load on ref_t
xmn_i0 in_b ref_t vss vss sg13_lv_nmos w=1u l=0.13u $ light load on ref_t
xmp_i1 ref_a in_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the splitter and the delay line
xmn_i1 ref_a in_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives the splitter and the delay line
cw_i0 in_b vss 2f $ wire
cw_i1 ref_a vss 5f $ wire

* delay line
* Each edge crosses one rising and one falling rc ramp, so the delay is the
* same for both edges and follows the kit r times c.
xmp_d0 line0 ref_a vdd vdd sg13_lv_pmos w=1u l=0.13u $ small against the ramp resistor
xmn_d0 line0 ref_a vss vss sg13_lv_nmos w=0.5u l=0.13u $ small against the ramp resistor
xr_d0 line0 ramp0 vss rppd w=0.5u l=14.5u $ sets the delay with the ramp capacitor
xc_d0 ramp0 vss cap_cmim w=5u l=5u $ about 40 fF
xmp_d1 line1 ramp0 vdd vdd sg13_lv_pmos w=1u l=0.26u $ long to cut crowbar on the ramp
xmn_d1 line1 ramp0 vss vss sg13_lv_nmos w=0.5u l=0.26u $ long to cut crowbar on the ramp
xr_d1 line1 ramp1 vss rppd w=0.5u l=14.5u $ copy of the first section
xc_d1 ramp1 vss cap_cmim w=5u l=5u $ copy of the first section
xmp_d2 line2 ramp1 vdd vdd sg13_lv_pmos w=1u l=0.26u $ long to cut crowbar on the ramp
xmn_d2 line2 ramp1 vss vss sg13_lv_nmos w=0.5u l=0.26u $ long to cut crowbar on the ramp
xmp_d3 ref_d line2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ same drive as the undelayed side
xmn_d3 ref_d line2 vss vss sg13_lv_nmos w=2u l=0.13u $ same drive as the undelayed side
cw_d0 line0 vss 2f $ wire
cw_d1 ramp0 vss 2f $ wire
cw_d2 line1 vss 2f $ wire
cw_d3 ramp1 vss 2f $ wire
cw_d4 line2 vss 2f $ wire
cw_d5 ref_d vss 5f $ wire

* true and complement
xsplit_a ref_a in_p in_n vdd vss doubler_split
xsplit_d ref_d dly_p dly_n vdd vss doubler_split

* xor
* Output rises through the pmos next to x in either branch, driven by a
* falling in_n or in_p, so both edges of ref_t see the same path.
xmp_x0 pu0 dly_p vdd vdd sg13_lv_pmos w=3u l=0.13u $ series pair, 2x the nmos
xmp_x1 xor in_n pu0 vdd sg13_lv_pmos w=3u l=0.13u $ series pair, 2x the nmos
xmp_x2 pu1 dly_n vdd vdd sg13_lv_pmos w=3u l=0.13u $ mirror of the first branch
xmp_x3 xor in_p pu1 vdd sg13_lv_pmos w=3u l=0.13u $ mirror of the first branch
xmn_x0 xor in_p pd0 vss sg13_lv_nmos w=1.5u l=0.13u $ series pair
xmn_x1 pd0 dly_p vss vss sg13_lv_nmos w=1.5u l=0.13u $ series pair
xmn_x2 xor in_n pd1 vss sg13_lv_nmos w=1.5u l=0.13u $ mirror of the first branch
xmn_x3 pd1 dly_n vss vss sg13_lv_nmos w=1.5u l=0.13u $ mirror of the first branch
cw_x xor vss 3f $ wire

* output
xmp_o0 out_b xor vdd vdd sg13_lv_pmos w=2u l=0.13u $ taper to the output
xmn_o0 out_b xor vss vss sg13_lv_nmos w=1u l=0.13u $ taper to the output
xmp_o1 ref2x out_b vdd vdd sg13_lv_pmos w=6u l=0.13u $ 15 fF plus routing to pfd and sampler
xmn_o1 ref2x out_b vss vss sg13_lv_nmos w=3u l=0.13u $ 15 fF plus routing to pfd and sampler
cw_o out_b vss 2f $ wire

.ends doubler

* The pass gate stands in for the inverter of the true side, and the weak
* cross-coupled pair pulls the two outputs into line.
.subckt doubler_split in out_p out_n vdd vss
xmp_s0 mid_p in vdd vdd sg13_lv_pmos w=2u l=0.13u $ first inverter of the true side
xmn_s0 mid_p in vss vss sg13_lv_nmos w=1u l=0.13u $ first inverter of the true side
xmp_s1 out_p mid_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ equal drive on both sides
xmn_s1 out_p mid_p vss vss sg13_lv_nmos w=1u l=0.13u $ equal drive on both sides
xmn_s2 in vdd mid_n vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, matched to one inverter
xmp_s2 in vss mid_n vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate, matched to one inverter
xmp_s3 out_n mid_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ equal drive on both sides
xmn_s3 out_n mid_n vss vss sg13_lv_nmos w=1u l=0.13u $ equal drive on both sides
xmp_k0 out_n out_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, aligns the pair
xmn_k0 out_n out_p vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, aligns the pair
xmp_k1 out_p out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, aligns the pair
xmn_k1 out_p out_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, aligns the pair
cw_s0 mid_p vss 2f $ wire
cw_s1 mid_n vss 2f $ wire
cw_s2 out_p vss 3f $ wire
cw_s3 out_n vss 3f $ wire
.ends doubler_split
