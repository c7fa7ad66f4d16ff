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
| div2_cml | inp inn en rstb rel0 ibias q2p q2n vdd vss | CML divide-by-2; rstb low holds one of two states, chosen by rel0 (see Release state) |
| cml2cmos | inp inn en ibias out vdd vss | 2 GHz CML to rail-to-rail CMOS |
| div16_tspc | clk rstb rel1 rel2 fb vdd vss | four TSPC divide-by-2 stages with a retimed output; rel1 and rel2 move the first fb edge after the release one and two clk periods earlier |
| cmlbuf | inp inn en ibias outp outn vdd vss | CML output buffer into 300 fF a side |
| pll | see `analog/pll.sp` | top level of the loop |

The bias outputs are used as follows: ibias_cp by the pump, ibias_vco by the VCO tail, ibias_cml0 by div2_cml, ibias_cml1 by cml2cmos and ibias_cml2 by cmlbuf.

After rstb_div is released, div2_cml leaves reset on the first falling inp edge that comes at least about 0.9 input cycles later, and div16_tspc gives its first rising fb edge on the 16th rising clk edge, the first of which samples the release. The release is not synchronous to the VCO, so the first fb edge moves by one VCO period with the release phase. The loop benches measure this delay in a timing run and place the release so that the first comparison starts with the wanted phase error.

## Release state

The release state code c on rel0, rel1 and rel2 (rel0 is bit 0) sets the state in which the dividers wait in reset, and moves the first fb edge after the release earlier by c − 1 VCO cycles. Code 1 is the reset state described above, and benches that do not calibrate tie the code to 1. With rel0 high, div2_cml draws its reset current from mp and q2p, and with rel0 low from mn and q2n, so that its first rising q2p edge, and every later one, comes one input cycle later. In div16_tspc, rel1 lets the second synchroniser flop take rstb beside the first, so that stage 1 leaves reset one clk edge earlier. rel2 releases stages 2 and 3 together with stage 1, while ck2 is still low, instead of on the first rising ck2 edge, which is two clk edges earlier. The code is read only at the release and may change at any other time.

The divider_release bench drives div2_cml, cml2cmos and div16_tspc with the pll's wire loads from an ideal 4.0 GHz tank (0.175 V a side through 100 Ω) and releases rstb once, with the tank at the same phase for every code. It reads the release to the first rising fb edge at each code and requires the next fb period to be 8 ns with one falling edge in it. The release_step row holds each step between adjacent codes to 250 ± 20 ps. The model bench builds its release runs from the same deck, with realign driving rstb from a ref2x source and a wake step. The figures below are from `signoff sim` at each corner on commit 41c29e4, at a 4 ps step.

| Code | rel2 rel1 rel0 | First fb edge against code 1 | Release to first fb, tt | ss | ff |
|---|---|---|---|---|---|
| 0 | 0 0 0 | 1 cycle later | 8.592 ns | 8.766 ns | 8.481 ns |
| 1 | 0 0 1 | | 8.342 ns | 8.517 ns | 8.231 ns |
| 2 | 0 1 0 | 1 cycle earlier | 8.092 ns | 8.267 ns | 7.981 ns |
| 3 | 0 1 1 | 2 cycles earlier | 7.842 ns | 8.017 ns | 7.731 ns |
| 4 | 1 0 0 | 3 cycles earlier | 7.592 ns | 7.767 ns | 7.481 ns |
| 5 | 1 0 1 | 4 cycles earlier | 7.342 ns | 7.517 ns | 7.231 ns |
| 6 | 1 1 0 | 5 cycles earlier | 7.092 ns | 7.267 ns | 6.981 ns |
| 7 | 1 1 1 | 6 cycles earlier | 6.842 ns | 7.017 ns | 6.731 ns |

Every step lies between 249.9 and 250.0 ps at each corner, and the fb period after the first edge is 8 ns within 0.22 ps with a duty of 50.37, 50.49 and 50.24 % at tt, ss and ff. At code 1 the release-to-fb delay is within 0.2 ps of the dividers without the code inputs in the same deck at the same step, run outside sign-off.

The first fb edge follows the tank phase at the release. The divider_release_phases bench repeats code 1 at ss with the tank shifted in 45° steps (`signoff sim`, commit 41c29e4), and the delay falls with the phase from 8.673 to 8.454 ns, 218.7 ps over the eight phases and one VCO cycle over a whole turn, with its step between 90 and 135°. Within about 25° of that step at ss, and a few degrees at tt and ff, the first q2 pulse is too narrow for cml2cmos, and the first fb edge comes 500 to 750 ps later (see `doc/failures/`). This was measured at code 1, and the dividers without the code inputs behave the same.
