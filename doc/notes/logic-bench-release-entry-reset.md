# Logic bench: release_entry written during reset is missed by the first SETUP

CTRL, TAP and CODE reach the sequencer as one word through the field synchroniser, which is reset with the clk_div8 side and takes a new value only once its copy has held for two cycles. After a reset that is the fourth clk_div8 edge after the reset synchroniser lets go, the same edge on which the first SETUP ends. SETUP therefore still sees release_entry low and goes on to DETECT and VERIFY, and the loop starts from the searched tap and code instead of the preset ones. The datasheet says that registers written while rst_n is held take effect in the first SETUP after its release, and the start of the loop_250_ff run (registers written, then the reset released) relies on it.

The logic bench's scenario release_entry_after_reset (TAP 9, CODE 5 and release_entry written during reset, 375 MHz, typical parameter set) went from SETUP to DETECT 46 reference cycles after the release and entered RELEASE on tap 10 with cap 7. Before the register fields crossed as one word, the same run entered RELEASE on tap 7 with cap 4, the reset values. After a restart the fields have long settled, and RELEASE takes tap 9 and code 5 (scenario register_release_entry).

Fixed: the first SETUP after a reset waits until the field synchroniser has filled (fields_ready from the register block), so it lasts five cycles. release_entry_after_reset passes.
