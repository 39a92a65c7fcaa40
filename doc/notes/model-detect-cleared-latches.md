# Model: DETECT reads the window latches after they have cleared

In a cold start of the model at 500 MHz on the typical parameter set
(tests/cases/model/typical.txt), the window of the DETECT arm captured taps 1
to 8 (d = 0x0ff), yet the logic left DETECT with no_fit and went back to
SETUP, and it did so at every frequency. The logic raises arm in the first
DETECT cycle only. The resynchronised arm falls half a reference cycle after
the second clk_div8 rising edge and clears every latch of the edge detector,
so the second synchroniser stage holds zeros from the third edge on. The
sequencer decides on d_sync at the end of the third cycle (DETECT step 2),
when it reads the cleared latches. VERIFY and the audits decide one cycle
after arm falls, and they read valid data.

Fix: DETECT keeps arm high for its first two cycles, so the decision at the
end of the third reads a capture made while the window was still armed. The
edge detector's clearing on arm is correct and stays as it is. The Icarus
smoke bench holds d constant, which is why it did not show the fault. After
the fix the model's cold starts lock at every corner where the circuits
allow, and cold_start_locks_at_one_period passes.
