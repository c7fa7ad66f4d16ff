# A manual release code is never put in use

The sequencer drives rel[2:0] from its code register only while wake has been low for a cycle, so the dividers never see the code change while they run or as realign releases them. The code register took the manual code, or the calibration's start code, when start ended and band settle began. wake rises in band settle and stays high through the band search, acquisition, trim and lock, so rel kept its reset value of 1 until the first standby. The logic case release_manual, with code 3 written and manual release set before a restart, locked with rel at 1 and released the first wake with code 1.

The code register is now loaded at the end of the bias wait, while wake is still low for the whole start wait, so rel carries the code from the first divider release on. The same case locks with rel at 3 and wakes with code 3.
