* current-steering charge pump with replica bias and dummy buffer
.subckt cp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd vss

* control
* hold is the only off switch, so the dummy buffer keeps running from the bias in standby
XMP1 holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMN1 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control
XMP4 act hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static control
XMN4 act hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static control

* input mirror, 25 ua a unit
XMN10 ldiode ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=2 $ 50 ua reference, long for matching
XMN9 ibias_cp vcas lsw vss sg13_lv_nmos w=16u l=0.5u $ cascode of the reference, same density as the legs' cascode
XMN8 lsw vdd ldiode vss sg13_lv_nmos w=2u l=0.13u $ always on, one leg switch so that ldiode sits at the legs' voltage
XMN11 leg_a ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=2 $ half scale, always on
XMN12 leg_b ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=1 $ quarter scale for icp0
XMN13 leg_c ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=2 $ half scale for icp1
XMN14 leg_d ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=1 $ quarter scale when both bits are set, code 3 is 1.5x
XMN15 sum icp0 leg_b vss sg13_lv_nmos w=2u l=0.13u $ wide switch, small drop
XMN16 sum icp1 leg_c vss sg13_lv_nmos w=2u l=0.13u $ wide switch, small drop
XMN17 leg_e icp0 leg_d vss sg13_lv_nmos w=2u l=0.13u $ wide switch, small drop
XMN18 sum icp1 leg_e vss sg13_lv_nmos w=2u l=0.13u $ wide switch, small drop
XMN19 sum vdd leg_a vss sg13_lv_nmos w=2u l=0.13u $ always on, matches the switched legs
XMN25 lcas vcas sum vss sg13_lv_nmos w=16u l=0.5u m=2 $ cascode of the legs, so sum no longer follows pd
XMN20 pd act lcas vss sg13_lv_nmos w=8u l=0.13u $ pump enable, cuts the scaled current, wide for the cascode's headroom

* cascode bias
* vcas is a cascode gate voltage plus 25 ua in xrc, which puts the legs near 0.25 v, below pd at ss
XMP14 vcas vbt vdd vdd sg13_lv_pmos w=8u l=1u m=1 $ 25 ua copy of the tail diode
XRC vcas vcasd vss rppd w=1u l=40u $ about 10 kohm
XMN26 vcasd vcasd vss vss sg13_lv_nmos w=8u l=0.5u $ half a reference cascode at 25 ua, same density

* scaled bias, 100 ua at code 2
XMP10 pd pd vdd vdd sg13_lv_pmos w=8u l=1u m=4 $ diode of the scaled current
XMP11 sref pd vdd vdd sg13_lv_pmos w=8u l=1u m=4 $ one to one copy
XMP12 pd act vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parks the diode when off
XMN24 sref vdd sd vss sg13_lv_nmos w=1u l=0.13u m=2 $ two pump sink switch units, always on
XMN21 sd vbn vss vss sg13_lv_nmos w=5u l=0.5u m=2 $ sink reference, two 50 ua units
XMN22 vbn hold vss vss sg13_lv_nmos w=0.6u l=0.13u $ turns the sinks off, overrides the sink amplifier

* sink amplifier
* sref is forced to vc so that the sink reference sees the main sink's drain voltage
XA3 sref vc vbna ibias_cp vbt vdd vss cp_ota
* loop-gain probe, 0 v and 0 a
VPRB3 vbn vbna dc 0
IPRB3 vss vbn dc 0
XCC3 vbn vcz3 cap_cmim w=36u l=36u $ 1.9 pf miller capacitor across the sink reference, as in the replica loop
XRZ3 vcz3 sref vss rppd w=2u l=25u $ 3.3 kohm zero resistor, as in the replica loop

* amplifier tail bias
XMN23 vbt ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=1 $ 25 ua for the pmos tails
XMP13 vbt vbt vdd vdd sg13_lv_pmos w=8u l=1u m=1 $ pmos tail diode

* main pump, 400 ua at code 2
XMN30 ns vbn vss vss sg13_lv_nmos w=5u l=0.5u m=8 $ sink, eight units
XMP30 ps vbp vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 $ source, eight units, set by the error amplifier
XMP31 ps upb vc vdd sg13_lv_pmos w=2u l=0.13u m=8 $ source to vc, eight units like the replica
XMP32 ps up vdum vdd sg13_lv_pmos w=2u l=0.13u m=8 $ source to dummy, same as the vc switch
XMN31 ns dn vc vss sg13_lv_nmos w=1u l=0.13u m=8 $ sink from vc, eight units like the replica
XMN32 ns dnb vdum vss sg13_lv_nmos w=1u l=0.13u m=8 $ sink from dummy, same as the vc switch
XMP33 vbp act vdd vdd sg13_lv_pmos w=1u l=0.13u $ turns the source off

* replica, one eighth of the pump
XMP40 rps vbp vdd vdd sg13_lv_pmos w=16u l=0.5u m=1 $ one source unit
XMP41 rps vss vrep vdd sg13_lv_pmos w=2u l=0.13u $ on switch, one pump switch unit
XMN40 rns vdd vrep vss sg13_lv_nmos w=1u l=0.13u $ on switch, one pump switch unit
XMN41 rns vbn vss vss sg13_lv_nmos w=5u l=0.5u m=1 $ one sink unit

* error amplifier
* vrep is forced to vc so that the source copies the sink at the same drain voltage
XA1 vrep vc vbpa ibias_cp vbt vdd vss cp_ota
* loop-gain probe, 0 v and 0 a: the replica loop bench injects here
VPRB vbp vbpa dc 0
IPRB vss vbp dc 0
XCC vbp vcz cap_cmim w=36u l=36u $ 1.9 pf miller capacitor across the replica source, one dominant pole near 20 mhz
XRZ vcz vrep vss rppd w=2u l=25u $ 3.3 kohm, above 1/gm of the replica source, puts the zero in the left half plane

* dummy buffer input select
XMN50 bin holdb vc vss sg13_lv_nmos w=1u l=0.13u $ vc when running
XMP50 bin hold vc vdd sg13_lv_pmos w=2u l=0.13u $ vc when running
XMN51 bin hold vcap vss sg13_lv_nmos w=1u l=0.13u $ c1 top plate in standby
XMP51 bin holdb vcap vdd sg13_lv_pmos w=2u l=0.13u $ c1 top plate in standby

* dummy buffer
* feedback goes to the non-inverting input because the output stage inverts
XA2 vdumi bin bo ibias_cp vbt vdd vss cp_ota
* loop-gain probe of the buffer, 0 v and 0 a
VPRB2 vdum vdumi dc 0
IPRB2 vss vdum dc 0
XMP52 vdum bo vdd vdd sg13_lv_pmos w=20u l=0.25u $ sources the full pump current into the dummy
XMN52 vdum ibias_cp vss vss sg13_lv_nmos w=4u l=1u m=4 $ 100 ua pull-down
XC2 bo bz cap_cmim w=26u l=26u $ 1 pf miller capacitor, crossing 20 to 50 mhz
XRB bz vdum vss rppd w=2u l=15u $ 2 kohm zero resistor, above 1/gm of the output device
XC3 vdum vss cap_cmim w=36.5u l=36.5u $ 2 pf, absorbs the steered pulses

* hold output to vc
XMN53 vdum hold vc vss sg13_lv_nmos w=4u l=0.13u $ low resistance, holds c2 and c3
XMP53 vdum holdb vc vdd sg13_lv_pmos w=8u l=0.13u $ low resistance, holds c2 and c3

* wire
CW1 ps vss 10f
CW2 ns vss 10f
CW3 vc vss 20f
CW4 vdum vss 10f
CW5 vrep vss 5f
CW6 vbp vss 10f
CW7 vbn vss 10f
CW8 pd vss 5f
CW9 sum vss 5f
CW10 bin vss 5f
CW11 bo vss 5f
CW12 rps vss 2f
CW13 rns vss 2f
CW14 vbt vss 3f
CW15 vcz vss 3f
CW16 bz vss 3f
CW17 sref vss 5f
CW18 sd vss 2f
CW19 vcz3 vss 3f
CW20 vcas vss 5f
CW21 lcas vss 3f
CW22 lsw vss 2f
CW23 ldiode vss 2f
.ends cp

* rail-to-rail ota, nmos and pmos pairs summed at the output
.subckt cp_ota inp inn out vbnt vbpt vdd vss

* nmos pair
XMN1 xn inp tn vss sg13_lv_nmos w=4u l=0.5u $ works above mid-rail
XMN2 out inn tn vss sg13_lv_nmos w=4u l=0.5u $ works above mid-rail
XMN3 tn vbnt vss vss sg13_lv_nmos w=4u l=1u m=1 $ 25 ua tail
XMP1 xn xn vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror load
XMP2 out xn vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror load

* pmos pair
XMP3 xp inp tp vdd sg13_lv_pmos w=8u l=0.5u $ works below mid-rail
XMP4 out inn tp vdd sg13_lv_pmos w=8u l=0.5u $ works below mid-rail
XMP5 tp vbpt vdd vdd sg13_lv_pmos w=8u l=1u m=1 $ 25 ua tail
XMN4 xp xp vss vss sg13_lv_nmos w=2u l=0.5u $ mirror load
XMN5 out xp vss vss sg13_lv_nmos w=2u l=0.5u $ mirror load

* wire
CW1 xn vss 2f
CW2 xp vss 2f
CW3 tn vss 2f
CW4 tp vss 2f
CW5 out vss 3f
.ends cp_ota
