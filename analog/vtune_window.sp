* vtune window comparators, strobed by en
.subckt vtune_window vtune vwin_lo vwin_hi en lo hi vdd vss

* strobe
xmp_e0 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the pmos comparator clock
xmn_e0 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the pmos comparator clock
xmp_e1 ck enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the nmos comparator clock
xmn_e1 ck enb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the nmos comparator clock

* threshold decoupling
* the ladder outputs see about 7 kohm, so each strobe's kickback would move them by tens of mV;
* these hold them to about the vtune side's own 2.8 pF, so the kick is nearly common mode
xclo vwin_lo vss cap_cmim w=36u l=36u $ about 2 pF
xchi vwin_hi vss cap_cmim w=36u l=36u $ about 2 pF

* lo near 0.35 vdd, so pmos inputs keep their overdrive at ss
xlo vtune vwin_lo enb lo vdd vss wcmp_p

* hi near 0.65 vdd, nmos inputs
xhi vtune vwin_hi ck hi vdd vss wcmp_n

* wire
cw0 enb vss 3f
cw1 ck vss 3f
.ends vtune_window

* strongarm latch with nmos inputs, evaluates while ck is high; q = inp above inn, held between strobes
.subckt wcmp_n inp inn ck q vdd vss
xmt tail ck vss vss sg13_lv_nmos w=2u l=0.13u $ tail switch, fast evaluation
xmi1 x1 inp tail vss sg13_lv_nmos w=1u l=0.5u $ long for low offset, narrow for little kickback
xmi2 x2 inn tail vss sg13_lv_nmos w=1u l=0.5u $ long for low offset, narrow for little kickback
xmn1 on op x1 vss sg13_lv_nmos w=1u l=0.13u $ latch nmos
xmn2 op on x2 vss sg13_lv_nmos w=1u l=0.13u $ latch nmos
xmp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos
xmp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos
xmr1 on ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge
xmr2 op ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge
xmr3 x1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge, removes memory of the last decision
xmr4 x2 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge, removes memory of the last decision

* buffers, so the latch below loads both sides alike whatever it holds
xmp7 onb on vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, state-independent load
xmn7 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, state-independent load
xmp8 opb op vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, state-independent load
xmn8 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, state-independent load

* nor latch; on falls when inp is higher, so onb rises and sets q
xmn3 qb onb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
xmn4 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
xmp3 qb onb qb_s vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair
xmp4 qb_s q vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair
xmn5 q opb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
xmn6 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum nor
xmp5 q opb q_s vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair
xmp6 q_s qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair

* wire
cw0 tail vss 2f
cw1 x1 vss 1f
cw2 x2 vss 1f
cw3 on vss 2f
cw4 op vss 2f
cw5 q vss 2f
cw6 qb vss 1f
cw7 onb vss 1f
cw8 opb vss 1f
.ends wcmp_n

* strongarm latch with pmos inputs, evaluates while ckb is low; q = inp below inn, held between strobes
.subckt wcmp_p inp inn ckb q vdd vss
xmt tail ckb vdd vdd sg13_lv_pmos w=4u l=0.13u $ tail switch, fast evaluation
xmi1 x1 inp tail vdd sg13_lv_pmos w=2u l=0.5u $ long for low offset, narrow for little kickback
xmi2 x2 inn tail vdd sg13_lv_pmos w=2u l=0.5u $ long for low offset, narrow for little kickback
xmp1 on op x1 vdd sg13_lv_pmos w=2u l=0.13u $ latch pmos
xmp2 op on x2 vdd sg13_lv_pmos w=2u l=0.13u $ latch pmos
xmn1 on op vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
xmn2 op on vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
xmr1 on ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ discharge
xmr2 op ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ discharge
xmr3 x1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ discharge, removes memory of the last decision
xmr4 x2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ discharge, removes memory of the last decision

* buffers, so the latch below loads both sides alike whatever it holds
xmp7 onb on vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, state-independent load
xmn7 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, state-independent load
xmp8 opb op vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, state-independent load
xmn8 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, state-independent load

* nand latch; the lower input conducts more, so on rises when inp is lower, onb falls and sets q
xmp3 q onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand
xmp4 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand
xmn3 q onb q_s vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
xmn4 q_s qb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
xmp5 qb opb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand
xmp6 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum nand
xmn5 qb opb qb_s vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
xmn6 qb_s q vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair

* wire
cw0 tail vss 2f
cw1 x1 vss 1f
cw2 x2 vss 1f
cw3 on vss 2f
cw4 op vss 2f
cw5 q vss 2f
cw6 qb vss 1f
cw7 onb vss 1f
cw8 opb vss 1f
.ends wcmp_p
