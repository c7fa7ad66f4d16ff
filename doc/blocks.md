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
| div2_cml | inp inn en rstb rel0 ibias q2p q2n vdd vss | CML divide-by-2 (div2_core) released by a CML flop clocked by the tank (div2_retime); rstb low holds one of two states, chosen by rel0 (see Release state and Retimed release) |
| cml2cmos | inp inn en ibias out vdd vss | 2 GHz CML to rail-to-rail CMOS |
| div16_tspc | clk rstb rel1 rel2 fb vdd vss | four TSPC divide-by-2 stages with a retimed output; rel1 and rel2 move the first fb edge after the release one and two clk periods earlier |
| cmlbuf | inp inn en ibias outp outn vdd vss | CML output buffer into 300 fF a side |
| pll | see `analog/pll.sp` | top level of the loop |

The bias outputs are used as follows: ibias_cp by the pump, ibias_vco by the VCO tail, ibias_cml0 by div2_cml, ibias_cml1 by cml2cmos and ibias_cml2 by cmlbuf.

After rstb_div is released, div2_retime passes the release to div2_core at a fixed phase of the tank, and div16_tspc gives its first rising fb edge on the 16th rising clk edge, the first of which samples the release. The release is not synchronous to the VCO, so the first fb edge moves by one VCO period with the release phase. The loop benches measure this delay in a timing run and place the release so that the first comparison starts with the wanted phase error.

## Release state

The release state code c on rel0, rel1 and rel2 (rel0 is bit 0) sets the state in which the dividers wait in reset, and moves the first fb edge after the release earlier by c − 1 VCO cycles. Code 1 is the reset state described above, and benches that do not calibrate tie the code to 1. With rel0 high, div2_cml draws its reset current from mp and q2p, and with rel0 low from mn and q2n, so that its first rising q2p edge, and every later one, comes one input cycle later. In div16_tspc, rel1 lets the second synchroniser flop take rstb beside the first, so that stage 1 leaves reset one clk edge earlier. rel2 releases stages 2 and 3 together with stage 1, while ck2 is still low, instead of on the first rising ck2 edge, which is two clk edges earlier. The code is read only at the release and may change at any other time.

The divider_release bench drives div2_cml, cml2cmos and div16_tspc with the pll's wire loads from an ideal 4.0 GHz tank (0.175 V a side through 100 Ω) and releases rstb once, with the tank at the same phase for every code. It reads the release to the first rising fb edge at each code and requires the next fb period to be 8 ns with one falling edge in it. The release_step row holds each step between adjacent codes to 250 ± 20 ps. The model bench builds its release runs from the same deck, with realign driving rstb from a ref2x source and a wake step. The figures below are from `signoff sim` at each corner on commit 3cae2a7, whose divider circuit is that of commit c0e2a78, at a 4 ps step.

| Code | rel2 rel1 rel0 | First fb edge against code 1 | Release to first fb, tt | ss | ff |
|---|---|---|---|---|---|
| 0 | 0 0 0 | 1 cycle later | 8.842 ns | 9.018 ns | 8.481 ns |
| 1 | 0 0 1 | | 8.597 ns | 8.774 ns | 8.235 ns |
| 2 | 0 1 0 | 1 cycle earlier | 8.342 ns | 8.518 ns | 7.981 ns |
| 3 | 0 1 1 | 2 cycles earlier | 8.097 ns | 8.274 ns | 7.735 ns |
| 4 | 1 0 0 | 3 cycles earlier | 7.842 ns | 8.018 ns | 7.481 ns |
| 5 | 1 0 1 | 4 cycles earlier | 7.597 ns | 7.774 ns | 7.235 ns |
| 6 | 1 1 0 | 5 cycles earlier | 7.342 ns | 7.518 ns | 6.981 ns |
| 7 | 1 1 1 | 6 cycles earlier | 7.097 ns | 7.274 ns | 6.735 ns |

Every step lies between 245.4 and 254.6 ps at tt, 243.6 and 256.5 ps at ss and 246.3 and 253.7 ps at ff, longer and shorter in turn as rel0 changes, and release_step reads 4.6, 6.5 and 3.7 ps. The fb period after the first edge is 8 ns within 0.35 ps with a duty of 50.38, 50.49 and 50.24 %. div2_retime adds about 0.26 ns at code 1 against the CMOS release (8.597 against 8.342 ns at tt).

The phase sweep below was taken on the CMOS release that preceded div2_retime. The divider_release_phases bench repeated code 1 at ss with the tank shifted in 45° steps (`signoff sim`, commit 41c29e4), and the delay fell with the phase from 8.673 to 8.454 ns, 218.7 ps over the eight phases and one VCO cycle over a whole turn, with its step between 90 and 135°. Within about 25° of that step at ss, and a few degrees at tt and ff, the first q2 pulse was too narrow for cml2cmos, and the first fb edge came 500 to 750 ps later (see `doc/failures/`).

## Retimed release

div2_cml contains div2_core, the divide-by-2 itself, and div2_retime, which passes rstb to div2_core on a fixed phase of the tank. div2_retime is a master-slave pair of CML latches of div2_core's own kind, with rppd loads, mirror-biased clock pairs and the same ac coupling to inp and inn. The master follows rstb while ckp is high, and the slave passes it on while ckn is high, so runp rises about 100° after the falling ckp crossing, which is the point where div2_core's master closes. A single latch would pass rstb straight through its open half and release anywhere in it.

div2_retime adds an estimated 13 fF to each tank node. With it, vco_tune gives tune_high 4.1314 GHz at ss and 4.4098 GHz at ff, tune_low 3.5425 and 3.8402 GHz, band_overlap 49.44 and 61.87 %, vco_stress 1.1564 and 1.2859 V and band_lock_step 0.3052 and 0.2518 V (`signoff sim` on commit 7ac76a2, whose divider circuit is that of c0e2a78). tt was not run.

runp and runn drive div2_core without a logic gate between. Each latch of div2_core has its reset current steered by a differential pair, into mp or q2p (mn or q2n with rel0 low) while runn is high and into vdd once runp is high. The run switches under the clock pairs need a gate below their threshold in reset, which CML levels do not reach, so runl is taken from runp through an NMOS source follower and lifted to VDD by a PMOS driven by runn. div16_tspc keeps its CMOS release.

| Net | In reset | Running |
|---|---|---|
| runp, runn | VDD − 0.6 V, VDD | VDD, VDD − 0.6 V |
| runl | about 0.15 V | VDD less the follower sink's drop |
| reset current (0.8 mA a latch) | into mp and q2p, or mn and q2n | into vdd |

The realign_phases bench runs realign, div2_cml (or div2_retime and div2_core apart), cml2cmos and div16_tspc with the pll's wire loads. The tank is modelled on each side as a sine source of 0.175 V around VDD through the coil's parallel loss resistance (151 Ω, from 0.6 nH and a Q of 10 at 4 GHz) into the coil and the capacitance that resonates it at 4 GHz (2.64 pF less the divider's own input load), so the source sees the tank's impedance at the fundamental and at its harmonics. ref2x is an ideal 125 MHz source and wake rises once, and realign releases on the rising ref2x edge after the second falling one.

The bench makes two sweeps. In the first, div2_retime is driven from its own copy of the tank while div2_core's tank is advanced by an added delay, in 16 steps over one VCO cycle and in steps down to 1 ps wherever the first fb edge jumps by more than 100 ps. The retime clock keeps its phase against ref2x, so rstb meets the retime master at the same point in every run. A runt window is where the first fb edge is later than a neighbour by more than one VCO cycle plus 100 ps, and release_margin is the tank phase from zero added delay to the last point outside it, the short way round. In the second sweep the tank phase at the release edge is stepped in 45° steps and refined wherever neighbours differ by more than 50 ps from zero and from one VCO cycle. From the logic's first code, CAL_START_CODE (3), the mean sign of the errors moves the code one step until the sign flips, the logic's rule picks between the last two codes, and realign_error is the largest magnitude at that code. To save runs, the bench reads the codes on the way at 0 and 180° only, reads the last two at every 45° step and repeats the search from the code before the last, and refines the phase at the calibrated code alone; each run ends at its first fb edge.

The figures below are from `signoff sim` runs of the realign_phases bench. ss was run on commit c6b5f5e at a 4 ps largest step, and tt and ff on commits 3cae2a7 and 70e80a0 at 3 ps, after a first ff run had stopped on too small a time step at 4 ps. Both ff runs gave the same release_margin.

| Corner | Runt window, added delay | release_margin | First fb error at code 1 | Calibrated code | realign_error | CPU |
|---|---|---|---|---|---|---|
| tt | 183 to 191 ps | 83.0° | +651.3 to +870.1 ps | 4 | 116.5 ps | 3168 s |
| ss | 103 to 166 ps | 119.5° | +872.7 to +1109.1 ps, and +1367.9 to +1610.1 ps from 253 to 270° | not reached | missed | stopped after code 1 |
| ff | 29 to 31 ps | 40.8° | +289.2 to +507.9 ps | 3 | 210.9 ps | 1951 s |

The window moves round the cycle against the release over corners, so release_margin is met at ss only. realign_error is met at tt and ff. At ss a late capture in div2_retime's master also puts the release into the window over about 18° of tank phase (see `doc/failures/`). Away from the window the first fb error falls by 31 ps for every 45° of tank phase and steps back by one VCO cycle once a turn, so the 45° grid can miss the worst error of the cycle by up to 31 ps.

