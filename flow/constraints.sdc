# ============================================================================
# constraints.sdc   Clocks, crossings and port delays of colvane_logic
# ============================================================================

current_design colvane_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set div8_period 16.0
set pclk_period 10.0

create_clock -name clk_div8 -period $div8_period [get_ports clk_div8]
create_clock -name pclk     -period $pclk_period [get_ports pclk]

# clk_div8 comes from the reference and pclk from the register bus, with no
# phase relation between them. Every path between them passes a two-stage
# synchroniser, a Gray count or a word held stable for two cycles.
set_clock_groups -asynchronous -group [get_clocks clk_div8] -group [get_clocks pclk]

# OpenSTA has no -datapath_only and gives the clock groups priority over
# set_max_delay, so the crossings carry no bound of their own. The register
# and status words are taken only once two samples in a row agree, and the
# Gray loss count steps at most once a clk_div8 cycle, so any skew between
# bits below one pclk period is enough.

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set io_fraction 0.2

set div8_inputs  [get_ports {rst_n d[*] d_verify d_audit rail_hi rail_lo}]
set div8_outputs [get_ports {setupb startb soft arm sel[*] cap[*] locked no_fit state[*] tap[*]}]
set bus_inputs   [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs  [get_ports {prdata[*] pready pslverr}]

set_input_delay  [expr {$div8_period * $io_fraction}] -clock clk_div8 $div8_inputs
set_output_delay [expr {$div8_period * $io_fraction}] -clock clk_div8 $div8_outputs
set_input_delay  [expr {$pclk_period * $io_fraction}] -clock pclk     $bus_inputs
set_output_delay [expr {$pclk_period * $io_fraction}] -clock pclk     $bus_outputs

set_load 0.01 [all_outputs]
