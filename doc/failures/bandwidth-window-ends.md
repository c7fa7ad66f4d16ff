# Loop bandwidth outside its limits at the vtune window's ends

The bandwidth row is read at the lock point that the band search leaves, but the loop may hold its lock anywhere in the vtune window as the temperature moves, with the band kept. The model bench now also prints bandwidth and phase margin at the window's lowest and highest VCO gain, from the model's own loop equations on the corner's measured pump current and filter. At the pump's reset code (scale 1) the lock points meet the row at every corner and crossing, but the window's ends do not.

| Corner | Gain, lowest / lock / highest (MHz/V) | Bandwidth, lowest gain / lock / highest gain (MHz) | Least phase margin |
|---|---|---|---|
| tt | 103.0 / 184.5 / 185.9 | 1.29 / 2.32 / 2.34 | 59.1° |
| ss | 94.4 / 200.1 / 205.7 | **1.13** / 2.44 / 2.51 | 58.1° |
| ff | 98.9 / 160.9 / 164.2 | 1.33 / 2.10 / 2.15 | 56.9° |
| ss_cold | 73.9 / 114.3 / 212.9 | **1.03** / 1.60 / **3.00** | 55.2° |
| ff_hot_low | 128.4 / 167.6 / 174.2 | 1.58 / 2.06 / 2.14 | 59.1° |
| ss_bcs | 85.1 / 156.0 / 169.4 | **1.13** / 2.00 / 2.18 | 56.8° |
| ff_wcs | 118.9 / 194.2 / 204.5 | 1.53 / 2.55 / 2.69 | 58.0° |

These are `signoff sim` runs of the model bench on commit fa8b88e. Cause: the tuning curve of each band is S-shaped across the window. Its gain peaks inside the window and falls toward both ends, to 0.45 to 0.75 of the peak. The lowest gain lies at the window's top at tt and with ss devices, and at its bottom with ff devices. At slow and cold the peak sits at the window's bottom (213 MHz/V) and the gain falls to 74 MHz/V at its top. The loop table's 120 to 190 MHz/V assumed a linearised varactor over the whole window.

The pump's scale register cannot hold both ends. At ss_cold the gain spans 2.9 to 1 over the window, more than the 2.33 to 1 between the row's limits, so no pump current puts both ends inside 1.2 to 2.8 MHz (scale 0.75 gives 0.79 and 2.27 MHz). Elsewhere the pump current that holds both ends lies within 1.065 to 1.117 of the reset current at ss, 1.076 to 1.269 at ss_bcs and 0.784 to 1.042 at ff_wcs, so no one scale serves every corner, and the register's steps are 0.5, 0.75, 1 and 1.5. A scale chosen per part would need a reading of the gain, and the band search counts the frequency at vpreset alone. The fix lies in the varactor's bias split, which must flatten the gain over the window to less than about 2 to 1 at every corner. It has not been made.
