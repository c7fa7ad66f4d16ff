.subckt bias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd vss

* enable
XMPI enb bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMNI enb bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control
XMPS vdds enb vdd vdd sg13_lv_pmos w=20u l=0.13u $ about 100 ohm, under 0.5 % of the ladder
XMPD pg bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ parks every mirror gate at vdd when off
XMND vbn enb vss vss sg13_lv_nmos w=1u l=0.13u $ removes the amplifier tail when off

* window and preset ladder, 7.5 kohm seen from vpreset
XRL1 vdds vwin_hi vss rppd w=2u l=80.5u $ 10.5 kohm, 0.35 of the ladder
XRL2 vwin_hi vpreset vss rppd w=2u l=34.5u $ 4.5 kohm, 0.15 of the ladder
XRL3 vpreset vwin_lo vss rppd w=2u l=34.5u $ 4.5 kohm, 0.15 of the ladder
XRL4 vwin_lo vss vss rppd w=2u l=80.5u $ 10.5 kohm, 0.35 of the ladder

* amplifier reference
* kept apart from the ladder so that loads on vpreset never move the bias currents
XRD1 vdds vref vss rppd w=1u l=577u $ 300 kohm, 2 ua divider
XRD2 vref vss vss rppd w=1u l=577u $ 300 kohm, matches xrd1

* reference branch
XMPR vx pg vdd vdd sg13_lv_pmos w=8u l=1u $ unit cell, 10 ua
XRR1 vx vr vss rppd w=2u l=230u $ half of 60 kohm, same kind and width as the filter's r1
XRR2 vr vss vss rppd w=2u l=230u $ half of 60 kohm

* error amplifier
XMN1 na vx nt vss sg13_lv_nmos w=4u l=1u $ long pair for low offset
XMN2 pg vref nt vss sg13_lv_nmos w=4u l=1u $ long pair for low offset
XMP1 na na vdd vdd sg13_lv_pmos w=2u l=2u $ mirror load
XMP2 pg na vdd vdd sg13_lv_pmos w=2u l=2u $ mirror load
XMNT nt vbn vss vss sg13_lv_nmos w=2u l=2u $ 5 ua tail
XMPB vbn pg vdd vdd sg13_lv_pmos w=4u l=1u $ half unit, 5 ua
XMNB vbn vbn vss vss sg13_lv_nmos w=2u l=2u $ tail mirror diode

* start-up
XMS1 su enb vdd vdd sg13_lv_pmos w=0.3u l=20u $ weak pull-up, well under 1 ua
XMS2 su vbn vss vss sg13_lv_nmos w=1u l=0.5u $ overpowers xms1 once the tail runs
XMS3 pg su vss vss sg13_lv_nmos w=0.3u l=2u $ weak kick, a stronger one overshoots 35 % at ff
XMS4 su enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the kick off when disabled

* outputs
XMO0 ibias_cp pg vdd vdd sg13_lv_pmos w=8u l=1u m=5 $ five unit cells, 50 ua
XMO1 ibias_vco pg vdd vdd sg13_lv_pmos w=8u l=1u m=5 $ five unit cells, 50 ua
XMO2 ibias_cml0 pg vdd vdd sg13_lv_pmos w=8u l=1u m=5 $ five unit cells, 50 ua
XMO3 ibias_cml1 pg vdd vdd sg13_lv_pmos w=8u l=1u m=5 $ five unit cells, 50 ua
XMO4 ibias_cml2 pg vdd vdd sg13_lv_pmos w=8u l=1u m=5 $ five unit cells, 50 ua

* wire
CW1 pg vss 60f
CW2 vx vss 5f
CW3 vref vss 5f
CW4 na vss 3f
CW5 nt vss 3f
CW6 vbn vss 3f
CW7 su vss 2f
CW8 enb vss 2f
CW9 vdds vss 10f
CW10 vr vss 5f
.ends bias
