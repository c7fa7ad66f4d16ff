# Blocks

Every analog block is one hand-written SPICE subcircuit in `analog/`, named as its file. Supplies are `vdd` and `vss` and come last on every block. Buses are written bit by bit with bit 0 first (`band0` is the LSB). Digital controls are rail-to-rail CMOS levels from the control logic. Until a block is drawn, every internal net carries an estimated wire capacitance and the transistors take the kit's junction areas.

| Block | Ports | Function |
|---|---|---|
| bias | bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd vss | each `ibias_*` sources 50 µA, proportional to VDD over an rppd resistor, into the diode-connected NMOS of its load; vpreset is VDD/2, vwin_lo 0.35·VDD, vwin_hi 0.65·VDD. bias_en is its own enable and stays high in standby, because the pump buffer, the preset switch and the window comparators need their bias while the VCO is off |
| refbuf_trim | ref_in duty0 … duty7 ref_t ref_clk vdd vss | duty7 is the sign and duty[6:0] the magnitude. duty7 = 1 delays the rising edges of ref_t and advances the falling edges by the same amount (a shorter high time), and duty7 = 0 does the reverse. ref_clk is the untrimmed buffered reference |
| doubler | ref_t ref2x vdd vss | delay-and-XOR, a rising ref2x edge for every edge of ref_t |
| pfd | ref2x fb rstb up upb dn dnb vdd vss | tri-state PFD of custom TSPC flops; rstb low holds both flops reset |
| cp | up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd vss | current-steering pump into vc; icp[1:0] scales the current by 0.5, 0.75, 1 (code 2, the default) and 1.5. hold is the only off switch: high turns the source and sink off and the dummy buffer parks vc at vcap |
| lpf | vc vtune vcap hold preset vpreset vdd vss | R1 and C1 from vc to ground with C1's top plate on vcap, C2 from vc, R3 and C3 to vtune; hold opens C1, preset ties C1 to vpreset |
| vco | outp outn vtune band0 … band3 en ibias_vco vpreset vdd vss | NMOS cross-coupled LC oscillator; band 0 has every bank capacitor on and is the lowest frequency; frequency rises with vtune. The drawn core (`layout/vco_core.py`); the loop simulates its extracted netlist |
| coil | lp ln tap vss | pi model of the 1.2 nH differential coil, Q of 10 at 4 GHz, outside the drawn core; the loop joins lp and ln to outp and outn and the centre tap to vdd |
| div2_cml | inp inn en rstb ibias q2p q2n vdd vss | CML divide-by-2; rstb low holds a known state |
| cml2cmos | inp inn en ibias out vdd vss | 2 GHz CML to rail-to-rail CMOS |
| div16_tspc | clk rstb fb vdd vss | four TSPC divide-by-2 stages with a retimed output |
| cmlbuf | inp inn en ibias outp outn vdd vss | CML output buffer into 300 fF a side |
| pll | see `analog/pll.sp` | top level of the loop |

The bias outputs are used as follows: ibias_cp by the pump, ibias_vco by the VCO tail, ibias_cml0 by div2_cml, ibias_cml1 by cml2cmos and ibias_cml2 by cmlbuf.

After rstb_div is released, div2_cml leaves reset on the first falling inp edge that comes at least about 0.9 input cycles later, and div16_tspc gives its first rising fb edge on the 16th rising clk edge, the first of which samples the release. The release is not synchronous to the VCO, so the first fb edge moves by one VCO period with the release phase. The loop benches measure this delay in a timing run and place the release so that the first comparison starts with the wanted phase error.
