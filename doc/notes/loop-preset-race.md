# Loop: the logic enters RELEASE on its reset tap, not on the presets

In the first co-simulated loop runs the bench wrote TAP, CODE and
CTRL.release_entry within 9 ns of reset, yet the logic entered RELEASE at
82.5 ns on tap 7 and code 4, the reset values. At tt_027C_1v80 (presets tap 6,
code 3) the loop then declared lock on tap 7, which VERIFY had rejected, with
vctrl 52 mV below vtop. At ss_125C_1v71 (tap 3) the first audit on tap 7 lost
lock, and the second SETUP took tap 3, so lock came 96 ns later than it should.

The register block passes TAP and CODE through a two-stage synchroniser and one
more stage, and takes them once the last two agree, four clk_div8 cycles after
the logic leaves reset. SETUP also ends four cycles after reset, so the
sequencer reads the reset values at the same edge.

Fixed in two places. The logic now holds its first SETUP after reset until
the register fields have crossed (fields_ready), and the bench's co-simulation
wrapper writes TAP, CODE and CTRL while rst_n is still held, as the datasheet
asks. The bench still prints the tap and code that the logic's own outputs
held at lock, and counts no lock on any other tap.
