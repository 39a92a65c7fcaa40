rtl/colvane_sync.sv
rtl/colvane_sync_fall.sv
rtl/colvane_reset_sync.sv
rtl/colvane_stop_detect.sv
rtl/colvane_regs.sv
rtl/colvane_sequencer.sv
rtl/colvane_logic.sv
