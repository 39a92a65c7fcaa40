* ----------------------------------------------------------------------------
* supply_network.sp   Macro supply from the board, as the cluster sees it
* ----------------------------------------------------------------------------
* Bench environment, not part of the IP, so the decap is a stated ideal C with
* its ESR. board_vdd and board_vss are the far (board) side, where a ripple
* source goes. Loop L is 4 nH and the loop R is 2.7 ohm with the ESR, so the
* package resonance sits at 113 MHz with Q near 1.05 (Z0 = 2.8 ohm) and does
* not ring at 250 to 500 MHz. No mutual inductance between the two bond wires
* is taken, which is the pessimistic case.

.subckt supply_network board_vdd board_vss vdd vss

* package, VDD
lpkg_vdd  board_vdd  pin_vdd   2n      $ 1.5 mm bond wire and QFN pin
rpkg_vdd  pin_vdd    pad_vdd   0.1     $ wire and pin DC resistance

* package, VSS
lpkg_vss  board_vss  pin_vss   2n      $ same as VDD, own pin pair
rpkg_vss  pin_vss    pad_vss   0.1

* on-chip grid, pad to macro
rgrid_vdd pad_vdd    vdd       0.5     $ met4/met5 straps, about 1.7 mV at 3.4 mA
rgrid_vss pad_vss    vss       0.5

* decoupling at the macro
cdecap    vdd        decap     500p    $ about 0.06 mm2 of thin-oxide MOS decap
resr      decap      vss       1.5     $ ESR chosen for Q near 1 against the package L

.ends supply_network
