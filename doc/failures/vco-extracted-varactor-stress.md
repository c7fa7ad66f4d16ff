# Top varactor group over the stress limit on the extracted core

The first extracted core read 1.322 V across the oxide of the top varactor group at ff, band 15, vtune 0, against 1.275 V on the schematic. The extraction gives each varactor finger its layout parasitics (pre_layout=0), which lowers the fringe capacitance that the schematic model adds, and the estimated 3 fF per gate node is gone, so the coupling cap divides the tank swing onto the gate with less loss.

A smaller coupling cap (8.5 µm square instead of 10.5 µm) brought the gate to 1.286 V, but the group's gain at the top of the window fell with it: the lock voltage of adjacent bands then differed by 0.323 V at ss, over the 0.32 V project row, and the VCO gain at lock fell to 101 MHz/V at ff.

The coupling cap stays at 10.5 µm and the varactor grew from 16 µm to 24 µm (12 fingers of 2 µm at 1 µm length). The larger varactor takes a larger share of the divided swing, so the gate reads 1.284 V at ff, and its wider capacitance range raises the group's gain instead of lowering it (lock step 0.252 V at ss and ff, vco_tune on the extracted core). The worst stress is now a bank switch again.

That fix raised the VCO gain at the top of the window so far that the loop bandwidth at ff passed its limit in the CI run. It was replaced by a lower top ladder tap, as the note "Loop bandwidth over its limit at ff after the top varactor grew" describes.
