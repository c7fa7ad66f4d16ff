# Relock read from a committed table

The relock row read met at ss although a wake whose tank restarts inside div2_cml's runt window puts the first fb edge 500 to 750 ps late, which would give 1.98 to 2.36 µs of relock at ss. The model took its realignment error from `model/realign_errors.csv`, a table written by the wake bench in runs made outside CI. That table held four start phases at ss and ff, none of which fell in the runt window or at the wrap of the cycle, and tt had no rows, so it took the worst of each sign over ss and ff. The wake bench could also write four rows at each of two codes, and the model's rule for the calibrated code then failed on the tie.

The model bench now runs realign and the dividers itself at each corner, at four tank phases a quarter cycle apart, picks the release code from those runs by the search of `pll_seq`, and settles relock from the bounds over the whole tank cycle. The table, its reader and its writer in the wake bench are removed. The runt window itself is not fixed in this tree, and a tank phase inside it would spread the four errors over more than one VCO cycle, in which case the bench leaves relock unmeasured and its row fails.
