# Loop: VERIFY decks and the mux's first tap edge

The DETECT and VERIFY decks on transistors hold sel at the tried tap from the
start and arm the window at 5 ns. With the retimed mux (commit 71c4cc5) the
operating point decides which legs start on, and the tried leg comes on only
at one of its own falling edges after every other leg has dropped. Three
VERIFY decks of bench acquisition, run again with the spine and the enables
saved, showed each case. The operating points and edges are given in the
table below.

| Corner, tap | Leg on at the operating point | Tried leg on | First spine edge of the tried tap | Compared reference edge | d_verify |
|---|---|---|---|---|---|
| tt_027C_1v80, 7 | 10 | 6.87 ns | 7.82 ns | 8.10 ns | 1 |
| ss_125C_1v71, 4 | none | 4.93 ns | 5.83 ns | 8.12 ns | 1 |
| ss_125C_1v71, 5 | 5 | from the start | 4.17 ns | 8.12 ns | 0 |

Every result agreed with the search's choice before the mux had registers
(tap 7 at tt, tap 4 at ss). At tt the compared spine edge was the tried
tap's first, so a leg that came on one period later, as a change of one tap
up can (the spine tap-change note, section 3), would have left the window no edge of its
own.

## Fix

Bench acquisition and bench ripple now arm VERIFY at 9 ns and read DETECT
and VERIFY at 17 ns, which leaves two more periods after the tried leg comes
on. The tt decks with the late arm gave d_verify = 1 on tap 7 (the window on
the reference edge at 12.10 ns, the spine 282 ps ahead) and 0 on tap 8, as
before, and the DETECT deck read d1..d10 = 1111111111, as before. Each try
deck is 4 ns longer, which took the tt tap 7 deck from 138 to 162
CPU-seconds.
