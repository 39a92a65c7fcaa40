# Random jitter at 500 MHz, typical corner (estimate)

## 1. Bench

Bench jitter estimates the random jitter that the macro adds to the spine at 500 MHz, tt_027C_1v80,
tap 7 and capacitor code 4. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from simulated edge sensitivities and `.noise` spectra. No
noisy transient is run, and the jitter of a noiseless run is never used.

The path is open. The reference pin is driven through 100 ohm with 100 ps edges into in_buffer,
the drawn line's extracted netlist, ten tap_convert, tap_mux with tap 7 selected, out_buffer and the
200 fF spine pi, with the feedback receiver and the receivers' loads as in the macro and the
macro's wire estimates. vctrl sits on the idle charge pump, the loop capacitor at code 4 and
rail_detect. Its lock value is found in the same bench by a secant step from 1.30 and 1.34 V with
vctrl held, checked by a third run in which the pin-to-spine_fb delay must lie within 2 ps of
2000 ps.

### 1.1 Sensitivities

A charge kick is a triangular current pulse of 2 fC and 10 ps base into one node. Each kick aims at
one spine edge at a time tau before it, and each node's window of tau (300 to 1150 ps around its own
crossing, with the phases crowded towards the crossing) is shorter than a period, so no other edge feels the kick. Twelve nodes take 20 phases
each, two nodes a run, in six runs on one timeline. The sensitivity h(tau) is the shift of the
spine edge against a reference run divided by the charge. The reference run holds every kick
source at zero charge, so that all runs share their breakpoints.

vbp takes eight kicks, each followed over three spine edges, which gives h over 0 to 6 ns. vctrl
takes four kicks of 0.5 fC with alternating signs, four cycles apart. Two and three edges after a
kick the line has settled on the new vctrl, which gives the shift per unit charge (h_dc). The step
of vctrl that the same kick leaves gives the node's capacitance, and the two give the line's gain
K = d(delay)/d(vctrl).

### 1.2 Sources

A zero current source at each kicked node is the input of its `.noise` run (with `.options
sparse`), so inoise_spectrum is the node's Norton noise current S_v / |Z|^2, flicker included. The
path is held static with the pin low and with it high, and vctrl and vbp are held at their lock
values so that their own noise stays out of the path's nodes. vbp is taken with its replica free.
The noise current of everything on vctrl is the short-circuit current into a source that holds
vctrl at lock, read through a unit-gain sense, once with the pump idle and once with both of its
switches on.

### 1.3 Arithmetic

`colvane-measure jitter` shapes and integrates the sources. For a node of the path, with weight w
(the number of equal nodes that it stands for), the density of the spine edges' timing error at
offset f is

    S_x(f) = w |1 - H(f)|^2 sum_k |h^(f + k f_ref)|^2 S_i(|f + k f_ref|)

where h^ is the Fourier transform of h taken linear between its samples, and the sum folds every
alias within the spectrum's range (1 kHz to 100 GHz) onto f, since the edges sample the node once a
period. For vctrl, whose charge stays,

    S_x(f) = w h_dc^2 S_i(f) / (2 pi f)^2 |1 - H(f)|^2 = w (T / I_cp)^2 |H(f)|^2 S_i(f)

so the loop's low pass shapes it. H is a first-order loop of bandwidth f_bw = beta f_ref / 2 pi,
with beta = I_cp |h_dc| from the pump current and h_dc simulated in the same bench. The jitter of
each source is the root of S_x integrated from 10 kHz to 250 MHz, and the sources add in power. The
same densities give the phase-noise table, L(f) = (2 pi f_ref)^2 S_x(f) / 2, which
scripts/phase_noise_png.py draws as doc/plots/phase_noise.png (`make phase-noise-plot`).

## 2. Assumptions

The assumptions of the estimate are listed in the table below.

| Item | Assumption |
|---|---|
| Bias points | Each node's spectrum is the larger of its pin-low and pin-high static points at each frequency. The crossing was not set. In the static states the stage before a node is switched hard, so a node's Norton current holds mostly its own devices' noise |
| Switching noise | During an edge both devices of a stage conduct in saturation, whose channel noise can exceed either static figure. The estimate does not hold that part |
| Cyclostationary weighting, path | The static spectrum acts over the whole window of h. h is non-zero only while the edge passes the node |
| Cyclostationary weighting, pump | The pump's sources reach vctrl only in the compare's reset overlap, a share d = t_reset / T of the period (t_reset from the PFD deck of the model's characterisation at the lock vctrl). A window passes d^2 of noise that is slow against it, such as flicker, and d (1 - d) more of the white floor, whose aliases fold down. The pump-on spectrum S therefore enters as d^2 S + d (1 - d) S_white, with S_white its least value above 100 MHz, and the idle spectrum takes 1 - d the same way |
| Representative nodes | Cell 4's true output stands for both outputs of the seven cells that tap 7 passes (weight 14). The converter's mirror node a is seen through its output b, and the internal nodes of line_input are not kicked |
| Not included | The feedback receiver, start gate and PFD enter through the loop's low pass and are not kicked. The supply and the reference source are noiseless |
| Loop | First order, beta from the simulated pump current and h_dc, at 500 MHz and tap 7 only |
| Linearity | Kicks of 2 fC are about a tenth of the charge that a cell output swings and a few per cent of a CMOS node's. Linearity was not checked with a second kick size. The default ngspice tolerances leave about 0.01 to 0.05 ps of difference between runs, checked against a run at reltol 1e-4 (agreement within 5 % on every shift above 0.5 ps, and within 0.05 ps below it) |

## 3. Result

The bench ran at tt_027C_1v80 with the extracted line (`signoff sim signoff/colvane.toml jitter
--corner tt_027C_1v80`). The result by source is given in the table below against the random
jitter budget of the architecture (section 4).

| Source | Estimate (ps rms) | Budget (ps rms) |
|---|---|---|
| receiver (in_buffer, ref) | 0.048 | 0.4 |
| line_input | 0.026 | part of the cells' 1.3 |
| cells (seven, both outputs) | 0.843 | 1.3 |
| vbp (replica bias) | 0.316 | part of the cells' 1.3 |
| tap_convert (tap 7) | 0.236 | 0.5 |
| tap_mux | 0.067 | 0.4 |
| out_buffer | 0.048 | 0.5 |
| vctrl (pump, loop capacitor) | 0.338 | 0.6 |
| Total, 10 kHz to 250 MHz | 0.995 | 1.8 (specification 4, stretch 2.5) |

The line's three sources together come to 0.90 ps against 1.3 ps. The figures of the loop that the
estimate used are given in the table below.

| Figure | Value |
|---|---|
| Lock vctrl, tap 7, code 4 | 1.3322 V (path 1999.0 ps) |
| Line gain K at lock | -2.24 ps/mV |
| Capacitance on vctrl | 889 fF |
| Pump current I_cp | 123.4 uA |
| Reset overlap t_reset, share d | 229.5 ps, 0.115 |
| beta, bandwidth | 0.311, 4.95 % of the reference (24.8 MHz) |
| Largest window-end value of h | 5 % of the node's peak (tp4), 28 % on spine_out, whose share is 0.05 ps |
| Bench time | 28.4 CPU-minutes, 16 minutes on two threads, on a machine shared with other runs |

Below about 20 MHz the phase noise is the pump's flicker on vctrl, which the loop passes with its
low pass. Above the loop's bandwidth the cells set it at about -138 dBc/Hz. The plot of the table is
doc/plots/phase_noise.png.

The bench's time is twice the 15 CPU-minutes aimed at. Eight transient runs of 92 ns take 190 to
230 s each with the machine loaded. Fewer phases a node (20 is the least that was planned) or fewer
kicked nodes would shorten it.

## 4. Levers

The estimate meets the stretch row (2.5 ps) with 1.5 ps to spare, so no lever was taken. Should a
change of the line or the pump move it past 2.5 ps, the levers below act in order of their share:

1. Cells. Longer channels in the cell's loads and pair, where the 500 MHz swing limit allows, cut
   the flicker that the loop does not remove near its bandwidth. Lighter starving (more tail
   current at lock) gives a larger swing and faster edges, and so a smaller h.
2. Loop bandwidth. A wider loop removes more of the line's noise and passes more of the pump's,
   whose flicker sets the phase noise below 20 MHz. At 5 % the two cross near the bandwidth.
3. Pump. A shorter reset overlap cuts the pump's share as d^2 for its flicker. Longer current
   sources lower the flicker itself.
4. vbp. The replica's amplifier reaches the cells through vbp with 0.32 ps. More gate area in its
   input pair lowers its flicker, and a larger capacitance on vbp its wideband noise, within the
   servo speed that the architecture (section 4) requires.
