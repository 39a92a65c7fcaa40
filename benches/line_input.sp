* line_input testbench: delay and skew of the complementary outputs
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp

.param vdd=1.8

* ---------------------------------------------------------------
* Supplies, clock, bias
* ---------------------------------------------------------------
* The clock enters through 100 ohm with 100 ps edges in place of
* in_buffer, which is not built yet.
Vdd   vdd  0 {vdd}
Vli   vddl 0 {vdd}
Vclk  clk  0 pulse(0 {vdd} 0.5n 100p 100p 900p 2n)
Rclk  clk  in 100
Cwin  in   0 10f
Xbias vtop vbp vtop vdd 0 replica_bias

* ---------------------------------------------------------------
* Driver under test, loaded by the first cell
* ---------------------------------------------------------------
Xdut   in outp outn vddl 0 line_input
Xcell1 outp outn c1p c1n vtop vbp vdd 0 delay_cell
Xcell2 c1p c1n c2p c2n vtop vbp vdd 0 delay_cell
Cwp outp 0 10f
Cwn outn 0 10f
Cw1p c1p 0 10f
Cw1n c1n 0 10f

.options method=trap

.control
set num_threads=1
set failed = 0
tran 2p 8n 0 2p

let tinr = 0
let tinf = 0
let tpr = 0
let tnf = 0
let tpf = 0
let tnr = 0
meas tran tinr when v(in)=0.9 rise=2
meas tran tinf when v(in)=0.9 fall=2
meas tran tpr when v(outp)=0.9 rise=1 td=$&tinr
meas tran tnf when v(outn)=0.9 fall=1 td=$&tinr
meas tran tpf when v(outp)=0.9 fall=1 td=$&tinf
meas tran tnr when v(outn)=0.9 rise=1 td=$&tinf
meas tran iavg avg i(vli) from=2.5n to=6.5n
if tpr <= tinr
  set failed = 1
end
if tnf <= tinr
  set failed = 1
end
if tpf <= tinf
  set failed = 1
end
if tnr <= tinf
  set failed = 1
end

let delay_rise_ps = (tpr - tinr) * 1e12
let delay_fall_ps = (tpf - tinf) * 1e12
let skew_rise_ps = (tnf - tpr) * 1e12
let skew_fall_ps = (tnr - tpf) * 1e12
let power_uw = -iavg * v(vddl)[0] * 1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "power_uw = $&power_uw"

if $failed = 1
  echo "ERROR: line_input measures failed"
  quit 1
end
quit 0
.endc
.end
