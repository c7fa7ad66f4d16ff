# Wake bench first edge late against the block runs

The wake bench ran the whole pll with the reference path's duty code at 0. Its first fb edges after the realign release came about 160 ps later at ss and 75 ps later at ff than the model bench's release trials at the same release code. Over four start phases it read +56.4 to +245.3 ps at ss at code 5 and −104.2 to +84.1 ps at ff at code 3 (`signoff sim` on commit 7bca034), against −103.9 to +83.8 and −179.5 to +8.0 ps from the release trials (clean-clone CI run of 299004f).

## Cause

Untrimmed, the rising and falling edges of the reference reach ref2x through refbuf_trim and the doubler with different delays, so successive ref2x periods alternate. In every run below realign released on a ref2x edge made from a rising ref_t edge, and the first fb edge was compared with the next ref2x edge, made from a falling one. At duty code 0 that period was 147.0 ps short of 8 ns at ss and 59.8 ps short at ff. The release trials drive realign from an ideal ref2x whose edges are exactly 8 ns apart, so the first fb edge of the wake bench read late by that much. In the product a wake follows cal_done with the trimmed duty code, and the release code is calibrated at that code, so this part of the offset is an artefact of the bench.

The rest of the offset is part of the product. realign released 14.0 ps later after its ref2x edge at ss than in the release trials (107.8 and 108.5 ps against 93.8 to 94.4 ps), and the dividers took about 11 ps longer from the release to the first fb edge. At ff the two added 0.6 to 0.9 ps and 6.3 to 6.4 ps. The release trials see an ideal 60 ps ref2x edge through 200 Ω and a tank of 0.175 V a side through 100 Ω, while the wake bench sees the doubler's edge and the drawn tank, which swung 312 mV a side at ss and 428 mV at ff, with its common mode 2.5 and 5.2 mV below VDD. How the 11 ps divides between the tank's swing and load, the bias block and the load on rstb_div was not separated. The release trials and the realign_phases sweep do not carry this part, which puts the first fb edge about 25 ps later at ss and 7 ps later at ff than they read.

## Runs

Each run was made with `signoff sim` in a scratch copy of commit 136752d. The scratch change was a reduced wake bench that ran one start phase (the kick train delayed by a quarter VCO period, 90°) at one release code, once at duty code 0 and once at the code that the trim search of the spur and loop benches reaches at the corner, with everything else as in the wake bench. The per-phase figures of the 7bca034 runs were not kept, so the phase is the one that gave the latest error (+189.8 ps) in the last run whose phases are recorded (code 4 at ss, commit 5e4b24d). A second scratch bench ran the model bench's release trials at the same code at the tank phases that the wake runs had at their releases, and at 0, 90, 180 and 270°. The first error follows the tank phase at the release over one VCO cycle in both benches, and the trimmed code moves the release edge against the tank, so each wake run is compared with the release trial at its own tank phase.

| Corner | Release code | Duty code | Tank phase at the release | First fb error | Release edge to compared edge, less 8 ns | First fb edge against 8 ns after the release edge | Release trial at that tank phase | Wake run less release trial | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss | 5 | 0 | 286.0° | +119.6 ps | −147.0 ps | −27.3 ps | −52.5 ps | +172.1 ps | 5.8 min |
| ss | 5 | 4 | 151.2° | +23.3 ps | +43.1 ps | +66.4 ps | +41.1 ps | −17.8 ps | 6.0 min |
| ff | 3 | 0 | 257.9° | −41.4 ps | −59.8 ps | −101.2 ps | −108.5 ps | +67.1 ps | 7.5 min |
| ff | 3 | 2 | 215.1° | −71.1 ps | −0.8 ps | −71.9 ps | −78.8 ps | +7.7 ps | 7.2 min |

In all four runs the release edge came from a rising ref_t edge and the compared edge from the falling one after it. At duty code 0 successive ref2x periods differed by 306.1 ps at ss and 123.2 ps at ff on average from en to the end of the run. The release trials at 0, 90, 180 and 270° gave −103.9, +83.8, +21.1 and −41.4 ps at ss and −179.5, +8.0, −54.4 and −117.0 ps at ff, the same ranges as in the CI run. At duty code 0 the period accounts for 147.0 of the 172.1 ps at ss and 59.8 of the 67.1 ps at ff. The trimmed runs leave +25.3 and +6.9 ps once their own ref2x period is taken out.

## Trim read before the reference path settles

The trimmed ss run still had a period of 8 ns + 43.1 ps at the release. The trim search reads the duty difference in the second reference period, about 20 ns after the run starts, and the reference path keeps moving after that. Its deck alone (refbuf_trim, the doubler and the PFD held in reset), run to 250 ns in the same scratch copy, read the following differences. The second period starts 21 to 24 ns into the run and the fifteenth 229 to 232 ns.

| Corner | Duty code | Second period | Fifteenth period |
|---|---|---|---|
| ss | 0 | −189.8 ps | −150.3 ps |
| ss | 4 | −1.0 ps | +39.8 ps |
| ff | 0 | −71.7 ps | −61.1 ps |
| ff | 2 | −12.9 ps | −2.2 ps |

The node that still moves is the bottom plate of the fixed 127-unit capacitor of refbuf_trim's rising-edge bank. Its switch is off while duty7 is 0, so the plate floats, and at ss and code 0 it sat at −0.17 V 22 ns into the run and at +0.06 V 208 ns later, at the same point of the reference cycle. The spur bench's untrimmed readings are taken the same way, so the settled untrimmed difference at 50 % duty is about 150 ps at ss and 61 ps at ff, not the 209 and 74 ps that its readings at 40 and 60 % interpolate to. The code that the search reaches leaves the settled path about 40 ps off at ss. Whether the logic's own search reads the path after that node has settled was not examined. The failure note "The trim bank's off capacitors floated" takes this up, and its fix removes the floating plate.

## Fix

The wake bench now runs the trim search at its corner beside the lock search and presets the code it reaches, as the loop bench does. It prints that code as `duty_code`, and for each phase the period from the release edge to the compared edge less 8 ns (`compared_edge_less_8ns_ps`). The changed bench ran at ss with `signoff sim` in the same scratch copy, with two start phases at a time in place of four and the first set at code 5. It reached duty code 4 and read the figures below, 24.0 CPU minutes in all. Each first error lies 17.8 to 18.5 ps earlier than the release trial at its own tank phase, which is the 43.1 ps left by the trim less the 25 ps of the product.

| Start phase | Tank phase at the release | First fb error | Release edge to compared edge, less 8 ns | Release trial at that tank phase |
|---|---|---|---|---|
| 0° | 239.8° | −38.9 ps | +43.1 ps | −20.4 ps |
| 90° | 151.2° | +23.3 ps | +43.1 ps | +41.1 ps |
| 180° | 61.5° | +85.8 ps | +43.1 ps | +103.9 ps |
| 270° | 330.4° | −101.3 ps | +43.1 ps | −83.3 ps |

The product needs no change for the alternation. The 25 ps at ss was then split by single release runs of the realign_phases deck at ss, code 5, with the tank at 151.2° at the release (scratch bench, `signoff sim` in a scratch copy of commit 3976a37). Driving realign's ref2x from the doubler on a trimmed ideal reference, with the pll's loads on ref2x, delayed the release by 16.3 ps, because the doubler's edge rises in 59.3 ps against the ideal edge's 30.4 ps. An ideal edge of the same rise time gave only 11.5 ps of it. Loading fb as the pll does (the PFD, 15 fF of wire and 3 fF of sampler input, against 20 fF alone) delayed the first fb edge by 11.0 ps after the release. The tank's swing (0.312 V a side) and the bias cell in place of the ideal 50 µA sources added 3.7 and 2.0 ps alone and 1.5 ps together, and the wake run's own tank waveform as a stiff source changed the tank's zero crossings by 0.03 ps. With the doubler and the fb load together the deck read the wake run's first error within 3.3 ps, and within 1.5 ps with the tank swing and the bias cell as well. realign_phases now measures this delay at its corner with a pair of runs at 0 and 180° of tank phase, its own deck against one with the doubler and the pll's loads, and adds it to every first error of its sweep. Its figures are given in the datasheet (Wake and realignment). The tank swing and the bias cell are not carried.

Not run: the pair at the other three start phases, any run at tt, a wake run with the path settled before the trim search, and runs that separate the 11 ps of the dividers' added delay.
