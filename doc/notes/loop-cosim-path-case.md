# Loop: d_cosim could not open the logic in a corner's run folder

The first co-simulated loop run at ss_125C_1v71 ran its 460 ns with the logic's
outputs held at zero, so the macro never left SETUP. The log held one line,
"…/ss_125c_1v71/colvane_loop_cosim.vvp: Unable to open input file". ngspice
lower-cases the string parameters of a .model card, and the run folder's name
holds a capital C. The bench stopped only at its check for the wrapper's
"presets written" line, after the whole run.

The loop deck now runs from its own folder and names the logic by its file
name alone, which is lower case. "Unable to open" is one of the log lines on
which the bench fails.
