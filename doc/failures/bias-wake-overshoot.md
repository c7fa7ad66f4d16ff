# bias: current overshoot on wake

When en was raised with the supply already up, the output currents overshot their final value by 35 % at ff for about 20 ns. The start-up kick (XMS3) pulled the mirror gate line down faster than the error amplifier could take over, because the amplifier tail only builds up once the mirrors already conduct.

XMS3 was made weaker (w=0.3u l=2u instead of w=0.5u l=1u). The overshoot is now 8 % at tt, 5 % at ss and 12 % at ff, and the outputs reach 90 % within 75 to 165 ns of en rising. Without XMS3 the block stays off after en rises, so the kick must not be removed.
