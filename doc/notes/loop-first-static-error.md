# Loop: 318 ps static phase error in the first closed loop

The first transistor loop at tt, 500 MHz, tap 6 settled at one period with a
static phase error of 318 ps and never met the audit window. Each cycle carried
an UP pulse of 650 ps and a DOWN pulse of 920 ps.

Cause: the first PFD had a reset path of about 650 ps, so both pump switches
were on together for most of a nanosecond every cycle, and the pump's sink was
about 1.5 times its source at the lock voltage (1.16 V). The net charge of the
overlap had to be cancelled by a standing phase error of roughly
(I_dn / I_up - 1) x 650 ps.

Fix: the PFD's reset path was shortened to about 205 ps at tt, and the pump
gained a replica amplifier that trims its sink until an idle replica node sits
at vctrl. The next loop run settled with 21.6 ps of static phase error.
