# Pump replica loop limit-cycling

The replica loop of the pump (error amplifier, replica source and sink, vbp) had its only capacitor from vbp to VDD, 2 pF. The replica drain vrep is a second high-impedance node, so the loop had two low poles and 51 to 61 dB of gain. Its double-injection loop gain (`cp_loop` bench) crossed 0 dB at 119 to 144 MHz at tt with -3 to +8° of margin, and at 90 to 112 MHz at ss. With the PFD held in reset, vbp swung 22 to 32 mV peak to peak at those frequencies without decay, and in the settle runs the comparisons aliased it onto vtune as a 3.2 mV tone near 10.5 MHz at tt.

The 2 pF capacitor now sits between vbp and vrep as a Miller capacitor, in series with a 3.3 kΩ rppd resistor that moves the right-half-plane zero into the left half plane. The loop crosses at 12 to 34 MHz with 85 to 90° of margin at every corner over vc from 0.35 to 0.65 VDD. The branch carries no direct current, so the DC operating point is unchanged. The static phase error fell from 22.1 to 14.0 ps at tt, 24.2 to 15.4 ps at ss and 18.5 to 10.1 ps at ff (pfd_cp, nominal devices).

In a transient of the pump alone with vc held, after a hold release at ss, vbp undershoots while the amplifier slews the Miller capacitor and is within 1 mV of its final value about 75 ns later, inside the 7 ref_clk cycles of the pump wait. In the wake bench on the whole loop (signoff sim on commit b492272), vbp settled within 5 mV 60 ns after the hold release at ss and 36 ns at ff, and moved by less than 0.05 mV over the last ref2x period before the PFD release, where it had swung 22 mV peak to peak at ss and 30 mV at ff.

The same bench found the dummy buffer, which holds the steering node at vc, with 22 to 39° of margin (0.3 pF Miller capacitor, crossing 47 to 105 MHz). Its Miller capacitor is now 1 pF with a 2 kΩ zero resistor in series, which gives 69 to 77° at crossings of 20 to 51 MHz.

Without a capacitor from vbp to VDD, a held up pulse moves vc 12 % (tt) to 23 % (ff) more in its first 3 ns than a held down pulse (pump_sign bench), against 3 to 7 % before. A 1 pF capacitor from vbp to VDD brought that to 14 % at ff with 71 to 74° of replica margin, and 1.9 pF to 10 % with 62 to 66°. Neither was kept, because in lock the pump pulses last under 0.4 ns and the static phase error already fell with the Miller capacitor alone.

The tone measurement of the loop and settle benches was added while the limit cycle was still in the tree. The settle bench at tt with the uncompensated pump and a 40 ps step (`signoff sim`, commit cc69080) read -29.5 dBc from the fb edges and -29.6 dBc from vtune at 9.8 MHz, 1891 fs of deterministic jitter and 31.2 mV of vbp ripple, the same tone on both paths within 0.2 dB. In the clean-clone CI run of 7c5ed5a the static phase error with the compensation read 12.6, 15.4 and 9.7 ps at tt, ss and ff, and the mismatch worst fell from 38.5 to 28.2 ps. The pump's share of the jitter rose from 248 to 295 fs at tt.
