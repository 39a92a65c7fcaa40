# Charge pump: match copy out of range near vtop

The first pump with a separate match copy gave -9.1 % mismatch at full current at vtop
(1.36 V) at ss_125C_1v71, against -0.1 % before. An operating point at 1.36 V showed the copy's
midpoint at 1.30 V with the trim amplifier at its limit: the fixed part of the DN bias (Xpf,
3 um) alone gave more sink current than a source unit carries with 0.2 V across it, so the trim
could not reduce I_dn far enough. Quarter-width switches in the copy also dropped about 20 %
more than a quarter of the unit's current through the full switches, from narrow-width effects.

Xpf is now 2 um and the trim device 2.5 um, so that the trim holds most of the DN bias, and
the copy's switches are 1.2 times a quarter wide. The mismatch at vtop at full current is now
-7.6 % at ss, -4.7 % at tt and -3.1 % at ff, with overlap offsets of -16, -16 and -18 ps there.
This is not yet fixed: the copy needs more headroom or the sources need less overdrive near
vtop.
