# The odd release codes step the wrong way at ss devices with best-case passives

At the crossing corner ss_bcs (ss devices, 1.14 V, 105 C, bcs passives; `make crossings` on 0a9b29c, outside CI) divider_release reads a step error of 516.2 ps against at most 20 ps. From code 0 to 7 the first fb edge comes 9.0065, 9.2723, 8.5065, 8.7725, 8.0066, 8.2726, 7.5066 and 7.7728 ns after the release: every odd code is 266 ps later than the even code below it, where it should be 250 ps earlier. rel0 is the bit that div2_cml takes, through its clear and dump pair, so at this corner div2_cml's one-cycle advance turns into a one-cycle delay. The bench runs div2_cml, cml2cmos and div16_tspc from an ideal tank; div2_cml's block bench at the same corner reads 751 mV of output swing, against 1055 mV at ss.

Cause: not found. The pattern, every odd code one VCO cycle late, fits a first div2_cml cycle that cml2cmos swallows after a rel0 release, like the runt that the fifth design review (J2) traces to the ramp of div2_core's clock pair current through its run switches; no single run has separated it.

Fix, not built: the release redesign of J2 (run switches that follow en, a tail source under each clock pair or a reset of at least twice its peak current, the clear and dump pair as the only release). Listed in `signoff/pending` under crossings.
