.subckt div2_cml inp inn en rstb rel0 ibias q2p q2n vdd vss
xretime inp inn en rstb ibias runp runn vdd vss div2_retime
xcore inp inn en runp runn rel0 ibias q2p q2n vdd vss div2_core
.ends div2_cml

* release retimed by the tank
* a master latch follows rstb while ckp is high and a slave passes it on while ckn is high, so runp
* rises a fixed tank phase after a ckn rise, half a cycle from the point where div2_core's master closes.
* A single latch would pass rstb straight through its open half and release anywhere in it.
.subckt div2_retime inp inn en rstb ibias runp runn vdd vss

* clock coupling
xccp inp ckp cap_cmim w=5u l=5u $ about 40 ff, three times the two clock gates behind it
xccn inn ckn cap_cmim w=5u l=5u $ matches xccp
xrbp ibias ckp vss rppd w=0.5u l=10u $ 5 k as in div2_core, settles within 1 ns
xrbn ibias ckn vss rppd w=0.5u l=10u $ matches xrbp

* data from realign
xrstbn_n rstbn rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ one data gate
xrstbn_p rstbn rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ one data gate
xen_sw tail en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ cuts both latches when off, about 50 mv drop at tt

* master latch, ap = rstb while ckp is high
xrap vdd ap vss rppd w=1u l=7u $ 2 k, same swing as div2_core at 0.4 of its current
xran vdd an vss rppd w=1u l=7u $ matches xrap
xadp an rstb ads vss sg13_lv_nmos w=6u l=0.13u ng=2 $ cmos data, fully switched
xadn ap rstbn ads vss sg13_lv_nmos w=6u l=0.13u ng=2 $ matches xadp
xahp ap an ahs vss sg13_lv_nmos w=6u l=0.13u ng=2 $ div2_core hold pair scaled to 4 units
xahn an ap ahs vss sg13_lv_nmos w=6u l=0.13u ng=2 $ matches xahp
xacp ads ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 4 units, 0.2 ma at the crossing
xacn ahs ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xacp

* slave latch, runp = ap while ckn is high
xrsp vdd runp vss rppd w=1.5u l=7u $ 1.3 k, drives the follower and both steering pairs
xrsn vdd runn vss rppd w=1.5u l=7u $ matches xrsp
xsdp runn ap sds vss sg13_lv_nmos w=8u l=0.13u ng=2 $ fully switched by the master swing
xsdn runp an sds vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches xsdp
xshp runp runn shs vss sg13_lv_nmos w=8u l=0.13u ng=2 $ div2_core hold pair scaled to 6 units
xshn runn runp shs vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches xshp
xscn sds ckn tail vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 6 units, 0.3 ma at the crossing
xscp shs ckp tail vss sg13_lv_nmos w=6u l=0.13u ng=2 $ matches xscn

* wire
cw_ckp ckp vss 3f
cw_ckn ckn vss 3f
cw_ap ap vss 3f
cw_an an vss 3f
cw_runp runp vss 4f
cw_runn runn vss 4f
cw_ads ads vss 1f
cw_ahs ahs vss 1f
cw_sds sds vss 1f
cw_shs shs vss 1f
cw_tail tail vss 2f
cw_rstbn rstbn vss 1f
.ends div2_retime

.subckt div2_core inp inn en runp runn rel0 ibias q2p q2n vdd vss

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

* static controls
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xrelb_n relb rel0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xrelb_p relb rel0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xenpb_n1 enpb en enp1 vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xenpb_n2 enp1 rel0 vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xenpb_p1 enpb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xenpb_p2 enpb rel0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xennb_n1 ennb en enn1 vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xennb_n2 enn1 relb vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pair
xennb_p1 ennb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xennb_p2 ennb relb vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xselp_n selp enpb vss vss sg13_lv_nmos w=1u l=0.13u $ two select gates, static
xselp_p selp enpb vdd vdd sg13_lv_pmos w=2u l=0.13u $ two select gates, static
xseln_n seln ennb vss vss sg13_lv_nmos w=1u l=0.13u $ two select gates, static
xseln_p seln ennb vdd vdd sg13_lv_pmos w=2u l=0.13u $ two select gates, static

* run level shift
* runp cannot turn the run switches off at cml levels, so a follower moves it down one vgs into runl,
* and a pmos driven by runn then lifts runl to vdd so that the run switches settle as hard as a logic drive.
xfol_en fold enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ cuts the follower when off, about 20 mv drop
xfol fold runp runl vss sg13_lv_nmos w=12u l=0.13u ng=2 $ near threshold at 50 ua, gives the fast first part of the run gates' rise
xfol_sink runl ibias vss vss sg13_lv_nmos w=1u l=0.13u $ one unit, 50 ua, keeps the follower's vgs small so runl reaches 0.62 v at ss on it alone
xfol_off runl enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds runl low when off
xrun_pu runl runn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ lifts both run gates to vdd, the last 0.4 v over about 2 ns at tt; off while runn is at vdd

* master latch, mp = not q2p while ckp is high
xrmp vdd mp vss rppd w=2u l=5.6u $ 780 ohm, gain for a 0.6 v p-p clock
xrmn vdd mn vss rppd w=2u l=5.6u $ matches xrmp
xmdp mp q2p mds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ fully switched by the 0.5 v swing
xmdn mn q2n mds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xmdp
xmhp mp mn mhs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ free-runs near 3 ghz, locks 3 to 5 ghz in
xmhn mn mp mhs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xmhp
xmcp mds ckp mcs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 10 units, 0.5 ma at the crossing
xmcn mhs ckn mcs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ matches xmcp
xmrun mcs runl vss vss sg13_lv_nmos w=60u l=0.13u ng=12 $ wide for the follower-level gate early in the release, 11 mv drop at tt once runl is up
xmreset mreset ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 16 units, 0.8 ma into mp or mn
xmclr mclr runn mreset vss sg13_lv_nmos w=8u l=0.13u ng=2 $ steers the reset current while runn is high
xmdump mdump runp mreset vss sg13_lv_nmos w=8u l=0.13u ng=2 $ takes it to vdd once runp is high
xmdump_en vdd en mdump vss sg13_lv_nmos w=8u l=0.13u ng=2 $ no dump current when off
xmselp mp selp mclr vss sg13_lv_nmos w=8u l=0.13u ng=2 $ static, rel0 high picks mp
xmseln mn seln mclr vss sg13_lv_nmos w=8u l=0.13u ng=2 $ static, rel0 low picks mn

* slave latch, q2p = mp while ckn is high
xrsp vdd q2p vss rppd w=2u l=5.6u $ 780 ohm, gain for a 0.6 v p-p clock
xrsn vdd q2n vss rppd w=2u l=5.6u $ matches xrsp
xsdp q2n mp sds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ fully switched by the 0.5 v swing
xsdn q2p mn sds vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xsdp
xshp q2p q2n shs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ free-runs near 3 ghz, locks 3 to 5 ghz in
xshn q2n q2p shs vss sg13_lv_nmos w=16u l=0.13u ng=4 $ matches xshp
xscn sds ckn scs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 10 units, 0.5 ma at the crossing
xscp shs ckp scs vss sg13_lv_nmos w=10u l=0.13u ng=4 $ matches xscn
xsrun scs runl vss vss sg13_lv_nmos w=60u l=0.13u ng=12 $ as xmrun
xsreset sreset ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 16 units, 0.8 ma into q2p or q2n
xsclr sclr runn sreset vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmclr
xsdump sdump runp sreset vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmdump
xsdump_en vdd en sdump vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmdump_en
xsselp q2p selp sclr vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmselp
xsseln q2n seln sclr vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmseln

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
cw_mclr mclr vss 2f
cw_sclr sclr vss 2f
cw_mdump mdump vss 1f
cw_sdump sdump vss 1f
cw_ibias ibias vss 5f
cw_runl runl vss 5f
cw_fold fold vss 1f
.ends div2_core
