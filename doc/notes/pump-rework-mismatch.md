# Charge pump: a reworked pump moved the handover but lost its mismatch trim

To leave the pump's balance undisturbed at the handover from soft mode, a reworked pump kept all four unit pairs running, parked the drains of units 2 to 4 on vrep in soft mode, held vrep at vctrl with a follower, and trimmed I_dn from a separate one-unit copy on a node that the pulses never reach. In the charge_pump bench the handover shift fell from -55.3 to -4.8 ps at tt and from -77.8 to -6.4 ps at ss, and with the one-stage replica servo the loop bench gave a handover excursion of -55 ps at ss against +93 ps with the old pump.

The pfd_cp bench with 20 mismatch samples at tt then gave a worst static phase error of 108.7 ps (sample 17) against the 100 ps limit, where the old pump gives 40.3 ps. The old pump trims I_dn against the charge of its own units, so it corrects their mismatch; the copy does not see that mismatch. Its full-current match near vtop also fell to -4.7 % at tt and -7.6 % at ss. The rework was not taken, the old pump stays, and the soft-mode offset (R14) stays open. The next try keeps the trim on the units' own charge and removes only the gate kick at the handover.
