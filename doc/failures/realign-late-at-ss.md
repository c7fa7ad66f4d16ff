# First feedback edge late after wake at ss

realign releases the divider and PFD resets 56 to 105 ps after a rising ref2x edge, so that the PFD's first comparison is the next ref2x edge 8 ns later. The divider then needs 8.16 ns at ff and 8.55 ns at ss from its release to its first fb edge (the div2_cml release, cml2cmos and 16 clk edges of div16_tspc), so the first fb edge lands 272 ps late at ff and 804 ps late at ss, against the ±0.3 ns budget of the wake sequence.

No fix is in yet. ref2x has no earlier edge to release from, so the divider's release latency must come under 8 ns less the release delay at every corner, for example by releasing div16_tspc a stage ahead of the count. The item stays open in `signoff/pending`.

The release state code came next (the note "Release code never applied" and the design review, E9). The wake bench at ss then ran at code 1 and at the calibrated code 4, four start phases each where it finished:

| Corner | Code | First fb error at start phases 0, 90, 180 and 270° | Tank phase at the release | VCO start | vbp settled | CPU a run | Run |
|---|---|---|---|---|---|---|---|
| ss | 1 | +875, +938, +750 ps, fourth not run | 264, 174, 84° | 91 ns | 56 ns | about 20 min | commit 61fe2d3, stopped by its 30 min time-out before the fourth phase |
| ss | 4 | +126.3, +189.8, +0.7, +63.1 ps | 268, 178, 88, 358° | 89 to 91 ns | 56 ns | 24.4 to 27.7 min | commit 5e4b24d |
| ff | 2 | −74.1 to +113.9 ps | | 37 ns | 32 ns | | commit 12102b0 |

The mean error over the phases at code 1 was about +844 ps at ss, so the calibrated code was 4 and not the 5 that the single-phase figure of +922 ps suggested. Three codes moved the first edge by 748.0 to 749.5 ps at the same start phases. These runs used the former waits of 13 and 7 ref_clk cycles, and their errors fed the model through a committed table until the model bench ran its own releases (the note "Relock read from a committed table").
