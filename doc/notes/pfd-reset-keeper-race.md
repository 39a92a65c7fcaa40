# PFD: DN side left set after a short reset pulse

After a reset, DN stayed high for most of a period. The reset pulse is self-timed and ends when the faster side has cleared. The DN side's node a discharged through a 0.5 um device and was only half way down when reset fell, and the weak keeper that holds a high while b is low then pulled it back up, so b never recovered.

The reset discharge device is now 3 um and the pull-up that restores b is 4 um, and the reset gate is driven by a stronger NAND without the delay inverters, so both sides clear well inside the reset pulse. The remaining overlap of UP and DN comes from the reset loop itself.
