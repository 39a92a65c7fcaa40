Colvane behavioural loop at 500 MHz
* ---------------------------------------------------------------------------
* behavioural_loop.sp   Behavioural closed loop, never a sign-off figure
* ---------------------------------------------------------------------------
* Each block is an ideal stand-in: RC delay stages with sharp slicers, XSPICE
* flip-flops for the start gate and PFD, and a current source for the pump.

.param vdd=1.8 fref=500e6 tstep=300n
.param tpre=150p tpost=450p trecv=70p
.param icp=128u cloop=680f vtop=1.45
.param acell=171p vth=0.5

* ---------------------------------------------------------------------------
* Stand-ins
* ---------------------------------------------------------------------------
* delay of 0.693 RC to mid swing, then a slicer
.subckt fixed_delay in out vdd td=100p
bcharge 0 x i = (v(in)-v(x))*0.693*1f/{td}
cx x 0 1f
bslice out 0 v = v(vdd)*0.5*(1+tanh(30*(v(x)/v(vdd)-0.5)))
.ends

* cell delay acell/(vctrl-vth), falling as vctrl rises
.subckt cell in out vctrl vdd
bcharge 0 x i = (v(in)-v(x))*0.693*1f*max(v(vctrl)-{vth},0.05)/{acell}
cx x 0 1f
bslice out 0 v = v(vdd)*0.5*(1+tanh(30*(v(x)/v(vdd)-0.5)))
.ends

.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model flop       d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model reset_and  d_and(rise_delay=60p fall_delay=10p)
.model gate_or    d_or(rise_delay=10p fall_delay=10p)
.model gate_not   d_inverter(rise_delay=10p fall_delay=10p)

* ---------------------------------------------------------------------------
* Reference with a 100 ps phase step, starting low
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
bref ref_in 0 v = {vdd}*0.5*(1+tanh(5*sin(2*pi*fref*(time - 0.5n - 100p*(time > tstep)))))

* ---------------------------------------------------------------------------
* Loop at tap 7
* ---------------------------------------------------------------------------
xrecv_ref ref_in ref_g vdd fixed_delay td={trecv}
xpre ref_in t0 vdd fixed_delay td={tpre}
xcell1 t0 t1 vctrl vdd cell
xcell2 t1 t2 vctrl vdd cell
xcell3 t2 t3 vctrl vdd cell
xcell4 t3 t4 vctrl vdd cell
xcell5 t4 t5 vctrl vdd cell
xcell6 t5 t6 vctrl vdd cell
xcell7 t6 t7 vctrl vdd cell
xpost t7 spine_fb vdd fixed_delay td={tpost}
xrecv_fb spine_fb fb_g vdd fixed_delay td={trecv}

* mode signals
vsetupb setupb 0 pwl(0 0 20n 0 20.1n {vdd})
vstartb startb 0 pwl(0 0 20n 0 20.1n {vdd})
vsoft soft 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

* start gate and PFD
abridge [ref_g fb_g startb vdd 0] [dref dfb dstartb dhigh dlow] to_digital
areset dstartb drst gate_not
ahold dhigh dfb dlow drst dheld dhold flop
aup_reset [drst dhold dboth] dup_reset gate_or
adn_reset [drst dboth] ddn_reset gate_or
aup dhigh dref dlow dup_reset dup dupb flop
adn dhigh dfb dlow ddn_reset ddn ddnb flop
aboth [dup ddn] dboth reset_and
aback [dup ddn] [up dn] to_analog

* pump, setup switch and loop capacitor
bpump 0 vctrl i = {icp}*(1-0.75*v(soft)/{vdd})*(v(up)-v(dn))/{vdd} + (1-v(setupb)/{vdd})*({vtop}-v(vctrl))*1m
cloop vctrl 0 {cloop}
.ic v(vctrl)={vtop}

.options method=trap
.control
set num_threads=1
tran 2p 400n uic
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt v(ref_in) v(spine_fb) v(vctrl) v(up) v(dn)
.endc
.end
