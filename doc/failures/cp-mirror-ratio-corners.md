# Pump current off 400 µA at ss and ff

With the cp bench's ideal 50 µA bias, the pump current at code 2 and vc 0.6 V is 392.9 µA at tt, 361.4 µA at ss and 430.5 µA at ff (source, the sink within 0.7 µA), so the mirror chain alone misses the ±5 % of the pump current at ss and ff. At vc 0.3 V it falls to 362, 337 and 389 µA.

Each copy in the chain sits at another drain voltage than its diode, and the error adds up from stage to stage. At ss the input legs run at 0.33 V against 0.46 V on the 50 µA diode and give 47.8 µA, and the main sink runs at 0.33 V against 0.46 V on its diode and gives 361 µA where four times its diode's 95.7 µA is 383 µA. At ff the same drain voltage differences point the other way (legs 52.0 µA, main sink 430 µA against 4 × 105.7 µA). These figures are from operating points of the cp bench deck at each corner on commit 348127f, and the cp bench gives the same currents on 16ec5cd, after the pump's compensation changed.

## Attempts

Each attempt was run with the cp bench (code 2, ideal 50 µA bias) and the cp_loop bench at tt, ss and ff. Mismatch is the largest of vc 0.3 V, 0.6 V and VDD − 0.3 V, and each margin is the smallest of vc 0.35, 0.5 and 0.65 VDD. The sink margin is the phase margin of the sink amplifier's loop, which cp_loop measures from attempt 1 on.

1. Sink amplifier (commit that adds the sink amplifier). The sink diode XMN21 became a sink reference behind two sink switch units, and a third cp_ota drives vbn so that the switch units' top node sits at vc, with the replica loop's Miller capacitor and zero resistor. The main sink and its reference then see the same drain voltage at any vc, and the ratio of 4 holds to 0.1 %. The input legs and the PMOS copy keep their errors, and ss misses by 0.2 µA. At vc 0.3 V the pump now gives 406, 387 and 429 µA, as the reference follows the main sink into triode.

| corner | iup µA | idn µA | mismatch % | replica margin ° | dummy margin ° | sink margin ° | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 397.68 | 397.40 | 0.43 | 86.7 | 70.8 | 115.2 | 0.903 |
| ss | 379.98 | 379.82 | 0.25 | 84.9 | 72.7 | 108.8 | 0.853 |
| ff | 419.82 | 419.17 | 0.84 | 86.6 | 68.8 | 124.3 | 0.963 |
