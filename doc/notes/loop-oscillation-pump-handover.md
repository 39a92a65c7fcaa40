# Charge pump: handover and quarter-current offset

In the old pump, soft mode switched the gates of three source and three sink units to the
rails, and the idle currents ran into a 1 pF replica node that the trim amplifier held at vctrl
by trimming I_dn. That node integrated I_up - I_dn, which is the mirror image of the charge
put on vctrl, so every move of vctrl was followed by a re-trim of I_dn lasting tens of
nanoseconds, and every pulse shared the charge of the steered drains between vctrl and a
replica node that lagged it. At the handover the six gates were connected to the bias nodes,
which kicked both biases, and the trim then had to settle again. The loop deck with a held vbp
showed the result: -96 ps in soft mode, -5 ps 8 ns after the handover and then a drift to
-28 ps over 60 ns.

The pump now keeps every unit running at all times. In soft mode the drains of units 2 to 4
are parked on vrep by static transmission gates, and at the handover they are joined to the
steered node, so no gate and no drain changes voltage. vrep is held at vctrl by a one-stage
follower and stores no charge of the loop. I_dn is matched by a separate copy of one source
and one sink unit, each behind its share of the switches, whose midpoint the amplifier holds
at vctrl through a 100 fF node. The pulses never reach that copy. Unit 1 passes through a third
of a join switch, so that all units see the same drop.

The charge_pump testbench now also ends soft mode at 6.5 ns with vctrl at 1.2 V and compares
the overlap offset at 12 ns with that of steady full current. Its figures are listed below,
old pump against new.

| Corner | handover shift old / new (ps) | charge of the handover old / new (fC) | overlap offset at 0.7 V, quarter, old / new (ps) | overlap offset at 0.7 V, full, old / new (ps) |
|--------|------|------|------|------|
| tt_027C_1v80 | -55.3 / -4.8 | -0.45 / -0.04 | 75.0 / 59.8 | 31.1 / -3.5 |
| ss_125C_1v71 | -77.8 / -6.4 | -0.26 / -0.06 | 50.9 / 31.1 | 21.7 / 0.0 |
| ff_n40C_1v89 | -1.0 / -2.9 | -0.72 / -0.05 | 72.4 / 59.9 | 13.0 / 0.9 |

From 0.95 to 1.3 V the quarter-current overlap offset is now within 13 ps at every corner, and
the full-current one within 7 ps. Below 0.85 V the quarter-current offset still grows (to
60 ps at 0.7 V at tt and ff), so the pump does not yet balance at quarter current over the
whole range. The match copy is not fast compared with the loop: after a 25 mV step of vctrl in
1 ns at ss, vbn moved by 7 mV and was back within 0.5 mV about 5 ns after the step ended.

In the loop bench at ss with both fixes, handover_excursion_ps fell from +169 to -55.1, but
soft_error_ps stayed at -72.5. The error in soft mode was still drifting by about 1 ps a
cycle when lock was declared at 146.7 ns (-215 ps at 30 ns, -99 ps at 100 ns, -68 ps at
146 ns), so soft mode ends before its acquisition has settled, with a time constant near
90 ns against about 12 ns expected from a quarter of the full-current gain. The soft-mode error
is therefore mostly unsettled acquisition rather than the pump's offset, and is not fixed. At
tt the same bench gave soft_error_ps = -7.671 (against -41) and handover_excursion_ps = 13.692
(against 80).
