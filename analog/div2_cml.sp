.subckt div2_cml inp inn en rstb rel0 ibias q2p q2n vdd vss

* bias
* the clock pairs have no tail source, they run as mirrors of xdio through the gate resistors
xdio ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u $ mirror unit, 50 ua
xcbias ibias vss cap_cmim w=12u l=12u $ quiet mirror gate

* clock coupling
* the tank sits at vdd, so the clock pairs are ac-coupled down to the mirror gate
xccp inp ckp cap_cmim w=8u l=8u $ about 95 ff, keeps the tank load near 25 ff
xccn inn ckn cap_cmim w=8u l=8u $ matches xccp
xrbp ibias ckp vss rppd w=0.5u l=10u $ 5 k, settles the clock bias within 1 ns of release
xrbn ibias ckn vss rppd w=0.5u l=10u $ matches xrbp

* controls
* rstb low turns the clock pairs off and sinks a mirrored current from one side of both latches, so they agree
* with rel0 high it is taken from mp and q2p, and q2p then rises after the first falling inp edge at least
* 0.9 input cycles after rstb rises. With rel0 low it is taken from mn and q2n, and every q2p edge comes one input cycle later
xrelb_n relb rel0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small logic
xrelb_p relb rel0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xenpb_n1 enpb en enp1 vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xenpb_n2 enp1 rel0 vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xenpb_p1 enpb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xenpb_p2 enpb rel0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xennb_n1 ennb en enn1 vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xennb_n2 enn1 relb vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xennb_p1 ennb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xennb_p2 ennb relb vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xrunb_n1 runb en nand1 vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xrunb_n2 nand1 rstb vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xrunb_p1 runb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xrunb_p2 runb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ small logic
xrun_n run runb vss vss sg13_lv_nmos w=2u l=0.13u $ drives both run switches
xrun_p run runb vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives both run switches
xclr_n1 clr enpb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor, clr = en and rel0 and not rstb
xclr_n2 clr rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ small logic
xclr_p1 nor1 enpb vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor series pair
xclr_p2 clr rstb nor1 vdd sg13_lv_pmos w=2u l=0.13u $ nor series pair
xclrn_n1 clrn ennb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xclr_n1, with rel0 low
xclrn_n2 clrn rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xclr_n2
xclrn_p1 nor2 ennb vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xclr_p1
xclrn_p2 clrn rstb nor2 vdd sg13_lv_pmos w=2u l=0.13u $ as xclr_p2

* master latch, mp = not q2p while ckp is high
xrmp vdd mp vss rppd w=2u l=5.6u $ 780 ohm, gain for a 0.6 v p-p clock
xrmn vdd mn vss rppd w=2u l=5.6u $ matches xrmp
xmdp mp q2p mds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ fully switched by the 0.5 v swing
xmdn mn q2n mds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xmdp
xmhp mp mn mhs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ free-runs near 3 ghz, locks 3 to 5 ghz in
xmhn mn mp mhs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xmhp
xmcp mds ckp mcs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 10 units, 0.5 ma at the crossing
xmcn mhs ckn mcs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ matches xmcp
xmrun mcs run vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 30 mv drop
xmclr mp clr mreset vss sg13_lv_nmos w=4u l=0.13u $ switch only
xmclrn mn clrn mreset vss sg13_lv_nmos w=4u l=0.13u $ as xmclr
xmreset mreset ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 16 units, 0.8 ma into mp or mn

* slave latch, q2p = mp while ckn is high
xrsp vdd q2p vss rppd w=2u l=5.6u $ 780 ohm, gain for a 0.6 v p-p clock
xrsn vdd q2n vss rppd w=2u l=5.6u $ matches xrsp
xsdp q2n mp sds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ fully switched by the 0.5 v swing
xsdn q2p mn sds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xsdp
xshp q2p q2n shs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ free-runs near 3 ghz, locks 3 to 5 ghz in
xshn q2n q2p shs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xshp
xscn sds ckn scs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 10 units, 0.5 ma at the crossing
xscp shs ckp scs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ matches xscn
xsrun scs run vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 30 mv drop
xsclr q2p clr sreset vss sg13_lv_nmos w=4u l=0.13u $ switch only
xsclrn q2n clrn sreset vss sg13_lv_nmos w=4u l=0.13u $ as xsclr
xsreset sreset ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 16 units, 0.8 ma into q2p or q2n

* wire
cw_ckp ckp vss 4f
cw_ckn ckn vss 4f
cw_mp mp vss 4f
cw_mn mn vss 4f
cw_q2p q2p vss 6f
cw_q2n q2n vss 6f
cw_mds mds vss 2f
cw_mhs mhs vss 2f
cw_sds sds vss 2f
cw_shs shs vss 2f
cw_mcs mcs vss 2f
cw_scs scs vss 2f
cw_mreset mreset vss 1f
cw_sreset sreset vss 1f
cw_ibias ibias vss 5f
cw_run run vss 5f
cw_clr clr vss 3f
cw_clrn clrn vss 3f

.ends div2_cml
