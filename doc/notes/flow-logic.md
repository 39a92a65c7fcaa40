# Logic: the stock OpenROAD flow on sky130hd

The logic is taken from rtl/ to a routed block by OpenROAD-flow-scripts' own flow on sky130hd (`make flow`, which runs flow/run.sh, and bench flow under signoff). Synthesis reads the SystemVerilog through the flow's slang front end (SYNTH_HDL_FRONTEND = slang, Yosys 0.69 with read_slang built in). Floorplan, placement, clock tree, routing and the final report are the flow's own, with CORNERS = slow fast, NUM_CORES = 2 and the seed fixed (OR_SEED = 1). The flow's `make lvs` is not run, because its deck cannot read a resistor of the cells' CDL as installed, and its KLayout DRC (`make drc`) is not run either.

## Constraints

The constraints in flow/constraints.sdc are listed below.

| Item | Value |
|---|---|
| clk_div8 | 16 ns (62.5 MHz, the 500 MHz reference divided by eight) |
| pclk | 10 ns (100 MHz) |
| Crossings | clk_div8 and pclk in asynchronous clock groups |
| Derate | 0.95 early, 1.05 late, on every cell and net delay |
| Input and output delays | 20 % of the period of the port's clock |
| Output load | 10 fF |
| Slow corner | sky130_fd_sc_hd ss_n40C_1v60 |
| Fast corner | sky130_fd_sc_hd ff_n40C_1v95 |

The kit has no ss view at 1.71 V or at 125 C. Its nearest ss views below the macro's 1.71 V minimum are at 1.60 V, at -40 and at 100 C, and at that supply the cold one is the slower: on the routed block of the first run, timed one corner at a time, the worst setup slack was 1.32 ns with ss_n40C_1v60 and 1.91 ns with ss_100C_1v60, so the hot view, tried first, was replaced by the cold one. The fast view at -40 C and 1.95 V lies above the 1.89 V maximum, and left less hold slack on the same block than ff_100C_1v95 (0.149 against 0.165 ns).

OpenSTA has no `set_max_delay -datapath_only`, and with the clock groups in place a `set_max_delay -ignore_clock_latency` between the registers of the two clocks reached no path: removing the groups made it apply (9.85 ns required at the register word's first stage), so the groups take priority. The crossings therefore carry no bound of their own. Every multi-bit crossing is a word taken only once two samples in a row agree, or the Gray loss count, so a skew below one pclk period is enough. In the routed block the longest crossing path, clock latency included, was 2.15 ns at the slow corner (pclk into the register word's first stage on clk_div8), and 3.80 ns for the reset into the stop detector's pclk side.

The flow's own reports give the worst slack over both corners together. The final report therefore also writes each corner's worst setup and hold slack of every path group (flow/corner_slack.tcl, hooked in as POST_FINAL_REPORT_TCL) into reports/.../6_corner_slack.rpt, with the routed block's extracted parasitics and the derate loaded. The copy of the SDC that the flow writes at each stage keeps both derate lines.

## Results

The results of `make flow` on the tree of this note are given below. `signoff sim signoff/colvane.toml flow` gave the same figures.

| Figure | Value |
|---|---|
| Cells after synthesis (Yosys) | 904, 11 270 um2 |
| Cells in the routed block | 1045 and 378 taps: 269 registers, 572 multi-input gates, 37 inverters, 118 repair buffers, 26 clock buffers, 22 clock inverters, 1 antenna diode |
| Cell area, taps included | 13 596 um2 |
| Die and core | 169.85 um x 169.85 um, core 27 782 um2, 49 % used |
| Slow corner, worst setup slack | 1.6472 ns (pclk, paddr to prdata, a port-to-port path) |
| Slow corner, worst hold slack | 0.5885 ns (clk_div8, the stop detector's falling-edge toggle) |
| Fast corner, worst setup slack | 4.7181 ns (pclk, the same port path) |
| Fast corner, worst hold slack | 0.1827 ns (clk_div8, the same toggle) |
| slack_slow_ns, slack_fast_ns | 0.5885, 0.1827 (the lower of setup and hold at each corner) |
| Routing violations | 0 (detailed route: 376 after its first iteration, 0 after its seventh, and 0 again after one antenna diode and a second pass) |
| Antenna violations | 0 (check_antennas after detailed route) |

The whole flow took 5 min 42 s of wall time and 551 CPU-seconds (user and system, /usr/bin/time -v) in `make flow`, and 6 min 9 s and 532 CPU-seconds under `signoff sim`, on a machine with 8 cores and a load average of 14 to 24 from other simulations. With the hot slow view the same runs took 5 min 42 s to 6 min 43 s. Detailed routing takes 4 minutes of it. The bench's limit is 20 minutes, three times the longest run.

## Layout

doc/plots/flow_layout.png shows the routed block, metal 1 to metal 5 only (`make flow-plot`, scripts/flow_layout_png.py on the flow's 6_final.gds).
