# Spine: tap changes put short pulses and extra edges on the spine

The sequencer changes sel on clk_div8 at any phase of the taps. Each tap_mux
leg took its select straight to its transmission gate, so a change while the
old tap was high cut its pulse short, and a new tap that was already high
added an edge (Design review, R26).

## 1. Fix

Each leg now has its own enable register, a static master-slave flip-flop
clocked on the falling edge of its own tap, so the enable changes only at the
start of that tap's low phase. The register's next state is sel_k and (en_k or
no leg on), and two 4-input NAND gates over the inverted enables tell whether a
leg is on. The off-going leg drops at its own falling edge, and the new leg can
turn on only at one of its own falling edges after every leg is off. Every high
pulse on the spine is then a whole tap pulse, and every low gap is at least the
tap's low time.

A latch open while its tap is low was not used, because the new leg could then
turn on late in its low phase and leave a gap of the tap's low time less the
tap spacing. A dynamic register was not used, because its state leaks away
while the reference is stopped. Each tap carries one minimum inverter more.

The master holds the next state itself and the slave takes the master's keeper
output, so the nodes behind the pass gates are low for a leg that is off. At the
operating point ngspice then starts the selected leg on and every other leg off,
and the spine is clean from the start (tap_mux block bench, tt_027C_1v80,
delay_max_ps = 79.60 and path_spread_ps = 0.05 on edges after 4 ns). With the
other polarity the operating point set every enable, which shorts the mux output
in a testbench that ties unused taps low.

## 2. Results

The spine_glitch bench drives tap_convert, tap_mux and out_buffer from the
extracted delay line at the corner's lock vctrl (tap 4 at ss, tap 10 at ff, at
500 MHz) and changes sel 32 times among taps 3, 4, 7, 9 and 10 in both
directions, twice at each of 16 phase offsets. Its figures are given in the
table below, with the old mux and with the latch of section 1 in place of the
register (the fault mux_retime_latch) for comparison.

| Mux | Corner | min_pulse_t | min_high_t | min_low_t | extra_edges | spine_edges | sel_changes | CPU min |
|---|---|---|---|---|---|---|---|---|
| retimed | ss_125C_1v71 | 0.4225 | 0.5715 | 0.4225 | 0 | 139 | 32 | 5.8 |
| retimed | ff_n40C_1v89 | 0.4715 | 0.5210 | 0.4715 | 0 | 153 | 32 | 10.2 |
| old | ss_125C_1v71 | 0.1655 | 0.1823 | 0.1655 | 1 | 189 | 32 | 2.4 |
| old | ff_n40C_1v89 | 0.1266 | 0.1724 | 0.1266 | 6 | 203 | 32 | 5.0 |
| latch fault | ss_125C_1v71 | 0.3019 | 0.4797 | 0.3019 | 0 | 167 | 32 | 5.7 |
| latch fault | ff_n40C_1v89 | 0.1009 | 0.1009 | 0.1816 | 1 | 173 | 32 | 8.7 |

With the retimed mux the shortest pulse is the tap's own low time, because the
converter's falling edge is slower than its rising edge.

A register clocked on the tap's rising edge gave the same figures as the
retimed mux at ss_125C_1v71 (min_pulse_t = 0.4225, extra_edges = 0). The
off-going leg then leaves the mux output floating high, and the new leg joins
while its own tap is high, so the spine carries one long high pulse. The fault
kept for the bench is the latch described in section 1.

## 3. Open: time from sel to the new tap

In VERIFY, sel and arm change on the same clk_div8 edge, and the window opens on
the first ref_aux rising edge after arm is resynchronised, so the new tap must
reach the spine within about 1.5 periods of the sel change at 500 MHz. With
break-before-make this holds only at some phases. The old leg drops at its
first falling edge after the change, up to a period later, and the new leg
turns on at its first falling edge after the interlock has settled, up to a
period after that.

The delay from each sel change to the first spine edge of the new tap was read
from the spine_glitch runs above. It is given in the table below.

| Corner | Shortest | Longest | Changes within 1.5 T |
|---|---|---|---|
| ss_125C_1v71 | 2120 ps | 5453 ps (2.73 T) | 4 of 32 |
| ff_n40C_1v89 | 1944 ps | 5142 ps (2.57 T) | 10 of 32 |

The same spine_glitch deck at ss_125C_1v71, run again with the enables saved,
gave a longest delay of 4590 ps (2.29 T, tap 9 to tap 3) from sel to the new
leg's enable, and of 2327 ps from sel to the old leg's enable falling. The
interlock itself was timed on the mux with stand-in converters at
vctrl = 1.263 V at ss_125C_1v71. From the old tap's falling crossing, the old
enable falls after 283 ps, the any-leg-on NAND after 341 ps and the new leg's
next state rises after 510 ps. A new leg whose tap falls less than about
0.4 ns after the old one (a step up by one tap, about 300 ps at ss) misses that
edge and waits one more period.

A faster interlock would shorten only the steps up by one tap. Even with no
interlock delay, a change can wait a period for the old leg and nearly a period
for the new one. VERIFY therefore needs the logic to arm its window one clk_div8
cycle after the sel change rather than on the same edge, which is a change in
the sequencer.

## 4. Sequencer: each try armed one cycle after its tap

The sequencer now sets a VERIFY try's tap and code on one clk_div8 edge and
raises arm on the next (a fourth step in VERIFY), so the mux has a whole
clk_div8 cycle (eight periods) to change legs before the window opens,
against the 2.73 T measured above. A try now takes three clk_div8 cycles
instead of two. The logic bench's try length was changed to match. Its
register_tap_override case then missed once, because a search began while
the write clearing the override was still crossing into clk_div8, and the
bench's rule took the register's new value where the logic had read the old
one. The bench now leaves out of its rule any search that begins within the
crossing time (six clk_div8 cycles) of a register write, as it already did
for a search that a write lands in. `signoff sim signoff/colvane.toml logic`
then gave failures = 0.

## 5. Withdrawn for the loop benches' time

The retimed mux of section 1 was in the .ci/run started on commit fd9a4d1
(clean clone, empty HOME, 8 cores), and that run was stopped after 80
minutes. Its loop decks ran far slower than before: at 07:37 UTC the ss and
tt loop decks had run 70 and 69 minutes and the ff one 55 minutes without
finishing, against whole loop benches of 54 and 68 minutes (ff 93, its deck
67) in the run of daaee7c, and against about 35 minutes a deck for the kept
decks of daaee7c rerun with only the spine load moved. The eight enable
registers toggle on every tap edge, and the whole loop at ff would not have
ended with its faults inside CI's 120 minutes. The same run also showed the
jitter bench's lock search losing the spine edge it reads: its decks measure
an early edge, and the registers can leave the operating point with another
leg on (the characterisation's path deck had needed its third edge for the
same reason at ff). In the same run spine_glitch gave 0.4225 T at ss and
0.4715 T at ff with no extra edge, the logic bench failures = 0, and the
model rows held at every corner except relock_steps_model at ss (36, on
signoff/pending).

The mux was then taken out again, and R26 went back on the open items. The
sequencer kept the try armed one cycle after its tap, which any mux with a
delay from sel to the spine needs.

## 6. Back in the tree, and its cost

The retimed mux of section 1 is in circuits/tap_mux.sp again, unchanged,
with its block bench, the characterisation decks that read an early spine
edge (the path deck's third edge, the edge deck's tap loaded by the
register's clock inverter), the spine rows and the latch fault.

Its cost was measured on a 20 ns deck of the whole transistor macro at
ff_n40C_1v89 (circuits/colvane.sp with the corner's header, the cells
netlist of `signoff sim` with its schematic cells and extracted line, the
supply network and the held pins of the DETECT deck that the ripple bench
writes: SETUP, tap 10, a 500 MHz reference, 10 ps maximum step), once with
each mux, two runs side by side on a shared machine. ngspice's `rusage` gave
the figures in the table below.

| Mux | Transistors in tap_mux | Transient CPU s | Time points | Iterations |
|---|---|---|---|---|
| one-hot, no registers | 32 | 70.4 | 2134 | 8510 |
| retimed (section 1) | 304 | 99.1 | 2138 | 8685 |

A rerun of the retimed deck with the enables saved showed leg 10 on and
leg 3 off after the first tap edges and the spine's fifth rising edge at
13.56 ns. It shared the machine with more runs (158.9 CPU s), so its time
is not compared.

The retimed mux costs 41 % more transient CPU time with the same number of
time points and 2 % more iterations. The cost therefore follows the number
of transistors evaluated at every iteration (272 more against about 1010),
not extra steps from the registers' clock edges, so clock gating (a clock
only while a change is pending) cannot help, because it adds transistors.
A mux within 15 % of the old one may add only about 100 transistors, about
12 a leg with the interlock.

The following attempts were made. None is in the tree.

1. A single-phase register without local clock inverters: an nmos from the
   tap lets the master in while the tap is high, a pmos lets the slave in
   while it is low, each stage is held by a weak keeper, and the interlock
   is two nmos in series with the master's access (15 transistors a leg and
   108 in all). At ff_n40C_1v89 in a block deck with eight driven taps it
   did not work: the nmos pair lifted the master only to 0.74 to 0.92 V,
   and the pmos pulled the slave down only to about 0.9 V, so the enables
   stayed off or hung near mid-rail. A version with the keepers weakened
   and the master's inverter skewed came out of the operating point with
   every leg on, which shorted the taps together. In this form the ratioed
   writes had too little margin at -40 C.
2. The same 20 ns deck with the held pins of the locked-start deck (setupb
   and startb held for a locked loop, tap 10) gave 167.2 CPU s and 2128
   points with the old mux. With the retimed mux the operating point left
   vctrl at 0.41 V, where the line passes no edge, so the taps stayed high,
   no register was clocked and the spine made no edge (`meas` failed). The
   deck lacks the locked-start deck's vctrl preset, so that run gives no
   cost figure, and it says nothing against the mux.

The retimed mux is kept as it is, at 41 % more CPU time on the macro deck,
and the loop benches' time stays open.

## 7. Results of the mux in the tree

The benches were run with `signoff sim signoff/colvane.toml BENCH --corner
CORNER` on the mux of commit 71c4cc5 (schematic mux and converters, the
extracted line where the bench uses it), with up to three runs side by side
on a shared machine. Their figures are given in the table below.

| Bench | Corner | Figures | Wall / CPU min |
|---|---|---|---|
| spine_glitch | ss_125C_1v71 | min_pulse_t = 0.4225, extra_edges = 0, spine_edges = 139 | 11.4 / 6.1 |
| spine_glitch | ff_n40C_1v89 | min_pulse_t = 0.4715, extra_edges = 0, spine_edges = 153 | 14.5 / 9.0 |
| spine_glitch, latch fault | ss_125C_1v71 | min_pulse_t = 0.3019, extra_edges = 0, spine_edges = 167 | 7.7 / 6.4 |
| spine_glitch, latch fault | ff_n40C_1v89 | min_pulse_t = 0.1009, extra_edges = 1, spine_edges = 173 | 16.5 / 8.9 |
| tap_mux | tt_027C_1v80 | delay_max_ps = 79.601, path_spread_ps = 0.053 | 7.1 / 5.4 |
| characterise | tt_027C_1v80 | completed, t_in_ps = 154.4, t_post_ps = 476.3, t_gv_ps = 104.0, t_ga_ps = 213.9 | 11.5 / 8.6 |

The latch fault was applied with patch -p1 to a copy of the tree, and it
turns spine_min_pulse from met to missed at both corners and
spine_extra_edges at ff_n40C_1v89. The spine_glitch bench's time limit is
three times its longest run (16.5 minutes, the fault at ff).
