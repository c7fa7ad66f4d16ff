# Pump current off 400 µA at ss and ff

With the cp bench's ideal 50 µA bias, the pump current at code 2 and vc 0.6 V was 392.9 µA at tt, 361.4 µA at ss and 430.5 µA at ff (source, the sink within 0.7 µA), so the mirror chain alone missed the ±5 % of the pump current at ss and ff. At vc 0.3 V it fell to 362, 337 and 389 µA. The cp bench gives these currents on 0dadafb as well.

Each copy in the chain sat at another drain voltage than its diode, and the error added up from stage to stage. At ss the input legs ran at 0.33 V against 0.46 V on the 50 µA diode and gave 47.8 µA, and the main sink ran at 0.33 V against 0.46 V on its diode and gave 361 µA where four times its diode's 95.7 µA is 383 µA. At ff the same drain voltage differences pointed the other way (legs 52.0 µA, main sink 430 µA against 4 × 105.7 µA). These figures are from operating points of the cp bench deck at each corner on commit 348127f, and the cp bench gives the same currents on 16ec5cd, after the pump's compensation changed.

Longer devices alone do not close the gap. A 40 µm by 2 µm copy of a 100 µA diode at ss still changes its current by about 0.3 % for each 10 mV of drain voltage between 0.3 and 0.45 V, so the 0.13 V at ss would leave about 4 % in each stage.

## Attempts

Each attempt was run with the cp bench (code 2, ideal 50 µA bias) and the cp_loop bench at tt, ss and ff. Mismatch is the largest of vc 0.3 V, 0.6 V and VDD − 0.3 V, and each margin is the smallest of vc 0.35, 0.5 and 0.65 VDD. The sink margin is the phase margin of the sink amplifier's loop, which cp_loop measures from attempt 1 on.

1. Sink amplifier, commit 4654613. The sink diode XMN21 became a sink reference behind two sink switch units, and a third cp_ota drives vbn so that the switch units' top node sits at vc, with the replica loop's Miller capacitor and zero resistor. The main sink and its reference then see the same drain voltage at any vc, and the ratio of 4 holds to 0.1 %. The input legs and the PMOS copy keep their errors, and ss misses by 0.2 µA. At vc 0.3 V the pump now gives 406, 387 and 429 µA, as the reference follows the main sink into triode.

| corner | iup µA | idn µA | mismatch % | replica margin ° | dummy margin ° | sink margin ° | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 397.68 | 397.40 | 0.43 | 86.7 | 70.8 | 115.2 | 0.903 |
| ss | 379.98 | 379.82 | 0.25 | 84.9 | 72.7 | 108.8 | 0.853 |
| ff | 419.82 | 419.17 | 0.84 | 86.6 | 68.8 | 124.3 | 0.963 |

2. Cascoded input legs on top of attempt 1, commit 62ff1a4. One cascode XMN25 between the switched legs and the pump enable holds the sum node at a fixed voltage instead of following pd, and the 50 µA reference XMN10 gets a cascode XMN9 of the same density and one always-on leg switch XMN8, so that its drain sits at the legs' voltage. The cascode gate vcas is a cascode gate voltage plus 25 µA in a 10 kΩ resistor, which puts the legs near 0.25 V, below pd at ss. XMN20 was widened to 8 µm for the cascode's headroom. In operating points of the cp bench deck the legs and the reference now agree within 4 mV at tt and ss and 9 mV at ff, and each leg is within 0.5 % of 50 µA. The largest remaining error is the PMOS copy XMP11, whose drain sits at vc and whose diode sits at pd (−0.8 % at ss, +0.7 % at ff). This attempt meets every pump figure at the three corners.

| corner | iup µA | idn µA | mismatch % | replica margin ° | dummy margin ° | sink margin ° | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 400.80 | 400.52 | 0.42 | 86.8 | 71.7 | 116.2 | 0.953 |
| ss | 396.25 | 396.08 | 0.22 | 85.2 | 73.8 | 110.0 | 0.924 |
| ff | 405.80 | 405.14 | 0.87 | 85.8 | 69.6 | 124.7 | 0.988 |

In the same cp runs the source current at vc 0.3 V and VDD − 0.3 V is 409 and 392 µA at tt, 404 and 384 µA at ss, and 415 and 400 µA at ff. The supply rises by 96 µA at tt (the sink amplifier and the cascode bias), about 0.12 mW against the 36 mW power limit. Both keep running in standby, as the dummy buffer does.

The pfd_cp bench without samples gives a static phase error of 13.2, 16.0 and 17.2 ps at tt, ss and ff (12.6, 15.4 and 9.7 ps on 0dadafb, all within 50 ps). The ff figure comes from vc 0.65 VDD, where the bench's secant search ends with 4.3 fC of residual charge. Transients of the same deck at that point with the fb offset stepped from −30 to 30 ps put the zero of the net charge near −16 ps both on this attempt and on 0dadafb, so the rise at ff is the search's scatter and not the pump. In a transient of the cp bench's circuit on 62ff1a4 with both switches steered to the dummy, vc at 0.6 V and hold released at 50 ns, vbn settles within 5 mV in 16, 13 and 6 ns at tt, ss and ff (4 to 5 ns before) and vbp in 43, 55 and 32 ns as before, so the replica loop still sets the pump's restart.

The pfd_cp mismatch run on 62ff1a4 (20 samples at tt, fixed seed) gives 28.0 ps at worst, against 28.2 ps in the CI run of 7c5ed5a. The settle bench at ss and ff and the model bench at ss and ff were run on the merged tree with `signoff sim` before it went to CI, and met their rows (lock_held 6.43 and 8.44 ps, phase margin 56.6 and 59.6°). Attempt 2 is the design now. pump_current_up and pump_current_down judge all three corners, and the clean-clone CI run of 9a84f6c met them (400.8, 396.2 and 405.8 µA source) with every other row. The wake bench has not been run on it.
