.. ===========================================================================
.. datasheet.rst   Colvane datasheet
.. ===========================================================================

=================
Colvane datasheet
=================

1. Registers
============

The register port is a 32-bit APB slave with five word registers. It
answers every access without wait states (pready = 1), sets pslverr on an
access to an unmapped or unaligned address, and ignores writes to STATUS.
Bits not listed read as 0. The registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 9 17 9 11 9 45

   * - Address
     - Register
     - Access
     - Bits
     - Reset
     - Function
   * - 0x00
     - CTRL
     - rw
     - [0]
     - 0
     - tap_override: VERIFY tries only the TAP register
   * -
     -
     - rw
     - [1]
     - 0
     - code_override: CODE replaces the capacitor code of each tap
   * -
     -
     - rw
     - [2]
     - 0
     - soft_override: soft follows soft_value
   * -
     -
     - rw
     - [3]
     - 0
     - soft_value
   * -
     -
     - rw
     - [4]
     - 0
     - hold: the sequencer stays in its state
   * -
     -
     - rw
     - [5]
     - 0
     - release_entry: SETUP goes straight to RELEASE with TAP and CODE
   * -
     -
     - w
     - [8]
     - 0
     - restart: writing 1 starts a new sequence from SETUP (reads 0)
   * - 0x04
     - TAP
     - rw
     - [3:0]
     - 7
     - Preset tap, taken as 3 below 3 and as 10 above 10
   * - 0x08
     - CODE
     - rw
     - [2:0]
     - 4
     - Preset capacitor code
   * - 0x0C
     - VERIFY_OFFSET
     - rw
     - [3:0]
     - 3
     - First VERIFY try below the DETECT result, in taps
   * - 0x10
     - STATUS
     - ro
     - [2:0]
     - 0
     - State: 0 SETUP, 1 DETECT, 2 VERIFY, 3 RELEASE, 4 LOCKED
   * -
     -
     - ro
     - [7:4]
     - 7
     - Selected tap
   * -
     -
     - ro
     - [10:8]
     - 4
     - Capacitor code
   * -
     -
     - ro
     - [12]
     - 0
     - locked
   * -
     -
     - ro
     - [13]
     - 0
     - no_fit
   * -
     -
     - ro
     - [23:16]
     - 0
     - Loss-of-lock count, saturating at 255

The register port runs on pclk, which is asynchronous to clk_div8. CTRL,
TAP, CODE and VERIFY_OFFSET cross together and reach the sequencer four to
five clk_div8 cycles after their write, so a preset written before the bit
that uses it arrives with it or earlier. Registers written while rst_n is
held take effect in the first SETUP after its release. STATUS
follows the sequencer by up to one clk_div8 cycle and five pclk cycles, and a
field that changes during a read returns either its old or its new value.
rst_n and presetn are independent. The loss-of-lock count clears only on
rst_n. Resetting the register port alone after an odd number of restart
writes requests one more restart.
