# Far manual trim codes swallow the reference

The trim register accepted any code, and at ss a far code of the wrong sign swallows the trimmed reference. The sampler bench at ss (commit 3ed416f) gave no trimmed pulse for a 40 % reference at code 255, and only a dip that the retime clock does not follow for a 60 % reference at code 127. The SAR never sets such codes, because its sign read picks the side, but a host can write them.

A written magnitude above 64 is now stored as 64, the largest magnitude of the wrong sign that the sampler bench has shown to leave a pulse at ss, and above the 30 to 57 that the SAR reaches for 40 and 60 % references. The logic case manual_trim_limit writes 0xFF and 0x7F, which the old register block used as written and which ended in cal_fail on a plant that needs magnitude 64. With the limit the part locks at 0xC0 and 0x40, and a code of 0x20 is used unchanged.
