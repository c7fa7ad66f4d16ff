.subckt cmlbuf inp inn en ibias outp outn vdd vss

* reference and enable
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 $ one 50 ua unit, low vdsat
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ static inverter
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ minimum logic device
xpass ibias en bias vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ carries no dc current
xpull bias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ parks the tail gates at vss

* tails
xtailpre tailpre bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=40 $ 2.0 ma pre-stage
xtailout tailout bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=78 $ 3.9 ma output stage

* pre-stage
xprep midn inp tailpre vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 $ about 22 ff on the tank
xpren midp inn tailpre vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 $ matched to xprep
xrprep vdd midn vss rppd w=2u l=1.8u $ 270 ohm, pole above 4 ghz
xrpren vdd midp vss rppd w=2u l=1.8u $ matched to xrprep

* output stage
xoutp outn midp tailout vss sg13_lv_nmos w=56u l=0.13u ng=28 m=1 $ wide for low overdrive at 3.9 ma
xoutn outp midn tailout vss sg13_lv_nmos w=56u l=0.13u ng=28 m=1 $ matched to xoutp
xroutp vdd outp vss rppd w=8u l=6.4u $ 215 ohm, near the 300 ff reactance
xroutn vdd outn vss rppd w=8u l=6.4u $ matched to xroutp

* wire
cwmidp midp vss 5f
cwmidn midn vss 5f
cwtailpre tailpre vss 3f
cwtailout tailout vss 5f
cwbias bias vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f

.ends cmlbuf
