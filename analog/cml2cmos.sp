.subckt cml2cmos inp inn en ibias out vdd vss

* bias
xdio ibias ibias vss vss sg13_lv_nmos w=2u l=0.4u $ mirror unit, 50 ua
xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.4u m=8 $ 400 ua from 8 units
xsw pair en tail vss sg13_lv_nmos w=8u l=0.13u ng=2 $ cuts the tail, small drop

* input stage, amp in phase with inp
xnp mirror inp pair vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fully switched by 0.3 v
xnn amp inn pair vss sg13_lv_nmos w=6u l=0.13u ng=2 $ matches xnp
xpd mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ mirror diode
xpm amp mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ pulls amp up with the full tail
xpark amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds amp high while off

* restoring inverters
xi1n a1 amp vss vss sg13_lv_nmos w=1u l=0.13u $ trip point near the amp midpoint
xi1p a1 amp vdd vdd sg13_lv_pmos w=4u l=0.13u $ trip point near the amp midpoint
xi2n a2 a1 vss vss sg13_lv_nmos w=1u l=0.13u $ equal rise and fall
xi2p a2 a1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ equal rise and fall

* gate with en
xg1n ob a2 gate1 vss sg13_lv_nmos w=2u l=0.13u $ nand series pair
xg2n gate1 en vss vss sg13_lv_nmos w=2u l=0.13u $ nand series pair
xg1p ob a2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ equal rise and fall
xg2p ob en vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ parks ob high while off

* output driver
xon out ob vss vss sg13_lv_nmos w=2u l=0.13u $ tspc input and wire in about 45 ps
xop out ob vdd vdd sg13_lv_pmos w=5u l=0.13u $ equal rise and fall

* wire
cw_pair pair vss 2f
cw_tail tail vss 2f
cw_mirror mirror vss 2f
cw_amp amp vss 2f
cw_a1 a1 vss 2f
cw_a2 a2 vss 2f
cw_ob ob vss 2f
cw_gate1 gate1 vss 1f
cw_out out vss 3f

.ends cml2cmos
