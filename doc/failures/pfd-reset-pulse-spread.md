# PFD reset pulse spread over the corners

The reset pulse read 267, 367 and 194 ps at tt, ss and ff in the pfd_cp bench and 282, 386 and 203 ps in the pfd bench, against the design target of 150 to 250 ps. The corners span a ratio of 1.9, and the target allows 1.67.

Almost all of the pulse was gate delay. In a scratch copy of the pfd bench's circuit at tt, the loop took 109 ps from b falling to the "both set" node rising and 140 ps from the reset node rising to b rising again, and the rppd and MIM network added only 25 ps. A larger rppd and MIM delay does not help enough, because the ss corner pairs slow devices with wcs passives and the ff corner fast devices with bcs passives. rppd and cap_cmim both move by 10 % between them, so a network of the two spreads by 1.53 times from ss to ff before the gates add theirs. In a scratch deck, an rppd of 5.3 kΩ into 37.5 fF of cap_cmim took 230, 199 and 169 ps at ss, tt and ff to fall from VDD to 0.45 V. The same rppd into the gate of a 4 µm by 2 µm NMOS took 497, 499 and 498 ps. The gate oxide is 4 % thicker at ss and 4 % thinner at ff, and in that deck the oxide capacitance offsets the resistor's spread.

## Fix

The reset now starts from a NAND of the two flop states, one inverter ahead of b, so the ramp starts as b falls. The NAND pulls its output down through a 5.6 kΩ rppd into a 1 µm by 1 µm NMOS oxide capacitor on dly. One inverter with a high threshold reads the ramp where it is still steep, and a second inverter pulls rdn low. rdn enters each flop's output stage, now a NAND of q and rdn, and forces b high directly, so the output pulse ends without waiting for the state to clear. A third inverter drives the old reset devices from rdn and clears the states behind the outputs. rdn rises again only after a state has cleared and the ramp has recovered through the same resistor, which leaves the other state ample time to clear. The standby reset rstb acts as before, and the pfd port list is unchanged.

The ramp's part of the pulse stays nearly level over the corners, and only the gates after it (two inverters and b's rise, less b's fall) follow the devices. In the pfd bench the pulse spreads 1.49 times over the three corners and the four crossings. The figures below are from commit 079ddb3, with `signoff sim` and no mismatch samples unless stated. The pfd_cp reset pulse is the one at vc = VDD/2. The model column repeats the model bench's pump deck at each corner in a scratch run, which gives 266, 362 and 192 ps on the earlier PFD.

| corner | pfd bench, ps | pfd_cp, ps | static phase error, ps | model pump deck, ps |
|---|---|---|---|---|
| tt | 198.3 | 184.3 | 10.6 | 196.2 |
| ss | 236.4 | 222.1 | 7.4 | 232.6 |
| ff | 163.6 | 156.9 | 6.6 | 162.8 |
| ss_cold | 243.0 | | | |
| ff_hot_low | 167.5 | | | |
| ss_bcs | 208.1 | | | |
| ff_wcs | 186.7 | | | |

The static phase error was 13.2, 16.0 and 17.2 ps in the last clean-clone CI run. The 20 mismatch samples read at most 23.5 ps at tt (28.0 ps in that run) and 21.0 ps at ss, with the reset pulse between 174.6 and 192.4 ps at tt. In the pfd bench the up and dn edges come 12 ps later at tt and the three PFDs draw 0.223 mA against 0.151 mA on the parent commit 97602fd.

No bench reads the dead zone itself. A transient of the pfd_cp deck at vc = VDD/2, at its settled offset at ff and at zero offset at ss, shows each of up, dn, qref, qfb, bothb, dly, rd, rdn, rst and both b nodes crossing 20, 50 and 80 % of the supply once each way in each of the last two cycles, so there is no runt or double pulse, and up and dn reach the full supply at both corners. At ss, b crosses half the supply 180 ps before its state does, and rdn rises again 0.5 ns after both states are low. The reset devices then stay on until about 1.5 ns after the clock edge at ss and 0.9 ns at ff, because the ramp recovers through the same resistor and the inverters that follow it are small. The same deck gave 0.7 ns at ss on the earlier PFD, so an edge that comes within that longer time after a reset is lost, near the ends of the comparison range.

The spur bench reads as follows, each pair at a reference duty of 40 and 60 %, beside the last clean-clone CI run.

| corner | spur_125m, dBc | before, dBc | spur_62m5, dBc | before, dBc |
|---|---|---|---|---|
| tt | −87.3 / −89.2 | −81.0 / −84.9 | −72.2 / −73.5 | −73.0 / −74.8 |
| ss | −84.2 / −89.6 | −81.7 / −89.6 | −63.4 / −67.8 | −64.9 / −68.9 |
| ff | −82.1 / −93.9 | −83.6 / −89.2 | −80.8 / −68.5 | −82.5 / −69.2 |
