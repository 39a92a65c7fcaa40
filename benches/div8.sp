Colvane div8 testbench: division ratio and power
* ---------------------------------------------------------------
* div8.sp   Division ratio and power of the logic clock divider
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/div8.sp

.param vdd=1.8
.csparam vdd_cs={vdd}

* ---------------------------------------------------------------
* Clock root of the logic
* ---------------------------------------------------------------
.subckt clock_root in vdd vss
Xmp y in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98     ; clock buffer input
Xmn y in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; clock buffer input
cy  y vss 10f
.ends clock_root

* ---------------------------------------------------------------
* Supplies, reference and load
* ---------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

Vin  in_src 0 pulse(0 {vdd} 0.2n 80p 80p 920p 2n)
Rin  in_src in_w 100
Cin  in_w 0 15f
Vpr  in_w in 0

Xdut  in out vdd vss div8
Cout  out 0 10f
Xroot out vdd vss clock_root

.options method=trap

* ---------------------------------------------------------------
* Control
* ---------------------------------------------------------------
* Each frequency runs for 14 output periods; the period is read between
* the 10th and 12th rising output edges, after the divider has settled.
.control
set num_threads=1
set noaskquit

let vsup = $&vdd_cs
let vh   = vsup / 2
let bad  = 0
let freqs  = vector(4)
let freqs[0] = 200e6
let freqs[1] = 250e6
let freqs[2] = 500e6
let freqs[3] = 550e6
let ratio  = vector(4)
let duty   = vector(4)
let power  = vector(4)

let k = 0
while k lt 4
  let per  = 1 / freqs[k]
  let edge = per / 25
  let high = per / 2 - edge
  let tstop = 14 * 8 * per
  let tmax  = per / 200
  alter @vin[pulse] = [ 0 $&vsup 0.2e-9 $&edge $&edge $&high $&per ]
  tran 1p $&tstop 0 $&tmax
  meas tran t_out trig v(out) val=$&vh rise=10 targ v(out) val=$&vh rise=12
  meas tran t_high trig v(out) val=$&vh rise=10 targ v(out) val=$&vh fall=10
  let t_start = 6 * 8 * per
  let t_stop  = 14 * 8 * per - 8 * per
  meas tran i_avg avg i(vdd) from=$&t_start to=$&t_stop
  set run_plot = $curplot
  setplot const
  let ratio[k] = {$run_plot}.t_out / 2 / per
  let duty[k]  = {$run_plot}.t_high / ({$run_plot}.t_out / 2) * 100
  let power[k] = -{$run_plot}.i_avg * vsup * 1e3
  destroy $run_plot
  if abs(ratio[k] - 8) gt 0.01
    let bad = 1
  end
  let k = k + 1
end

* ---------------------------------------------------------------
* Print
* ---------------------------------------------------------------
let ratio_200mhz = ratio[0]
let ratio_250mhz = ratio[1]
let ratio_500mhz = ratio[2]
let ratio_550mhz = ratio[3]
let duty_500mhz_pct = duty[2]
let power_250mhz_mw = power[1]
let power_mw = power[2]
print ratio_200mhz ratio_250mhz ratio_500mhz ratio_550mhz
print duty_500mhz_pct
print power_250mhz_mw power_mw
if bad gt 0
  echo "div8: a measurement failed or the ratio is not eight"
  quit 1
end
quit 0
.endc
.end
