# Loop: which servo makes the loop oscillate

The loop bench at ss_125C_1v71 (500 MHz, tap 3, code 0) oscillated after soft fell. To find
the element, the bench's loop deck was copied and rerun with one node at a time held by a
voltage source at its lock value, read from a first copy that saved the servo nodes. These
decks are a diagnostic aid and none of their figures is a sign-off figure. Each held run
stops at 236 ns, before the phase step, so its final window is 196 to 236 ns. Lock was
declared at 147.1 ns in every run.

The runs are listed in the table below. The error columns are the latency error at the
spine; dj is the peak-to-peak latency over the final window.

| Run | Held node | soft error (ps) | largest error after soft falls (ps) | dj (ps) | vctrl in final window (mV) |
|-----|-----------|-----------------|-------------------------------------|---------|----------------------------|
| base, to 306 ns | none | -78.6 | +160.0 | 120.5 | 1203.6 to 1233.1, mean 1220.0 |
| vbp | vbp at 882.9 mV from 0 ns | -98.4 | -95.6 | 1.7 | 1211.9 to 1221.6 |
| vbp2 | pump UP bias at 768.2 mV from 0 ns | -54.5 | -80.6 | 111.9 | 1201.2 to 1236.3 |
| vbn | pump DN bias at 776.8 mV from 0 ns | none | none | none | 1422.9 to 1459.0 |
| vbn late | pump DN bias at 777.2 mV from 147 ns | -78.6 | none | none | 902.0 to 904.3 |

In the base run the replica-bias servo swings hard while the loop oscillates. Over the final
window rep moves between 1114 and 1347 mV and the servo output between 810 and 1131 mV,
while vctrl moves by 30 mV with a period of about 20 ns and does not decay. With vbp held, the
oscillation is gone, rep stays within 4 mV and vctrl within 10 mV, and the error settles to
-28 ps. Holding the pump's UP bias (which removes both the soft switches' kick on the sources
and their tracking of vbp) leaves the oscillation in place and growing. The element is
therefore the replica-bias servo, whose second pole sits near the loop's own time constant.

The pump's trim cannot be held in the old pump. With vbn held from 0 ns the logic never left
SETUP, and with vbn held from the handover the replica node, which integrates I_up - I_dn,
ran to 60 mV within 70 ns and pulled vctrl down to the low rail (903 mV), where lock was lost.
The held vbp run still shows what the pump itself does at the handover: the error goes from
-96 ps in soft mode to -5 ps within 8 ns and then drifts to -28 ps over about 60 ns while the
trim settles again.
