* delay_cell testbench: delay and tail current at vtop and mid range
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_convert.sp

.param vdd=1.8

* ---------------------------------------------------------------
* Supplies, clock, bias
* ---------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vcell vddc 0 {vdd}
Vclk  clk  0 pulse(0 {vdd} 0.5n 100p 100p 900p 2n)
Rclk  clk  in 100
Vctrl vctrl 0 1.2
Xbias vctrl vbp vtop vdd 0 replica_bias

* ---------------------------------------------------------------
* Driver cell, cell under test on its own supply, next cell
* ---------------------------------------------------------------
Xinput in a0p a0n vdd 0 line_input
Xdrive a0p a0n a1p a1n vctrl vbp vdd 0 delay_cell
Xdut   a1p a1n a2p a2n vctrl vbp vddc 0 delay_cell
Xnext  a2p a2n a3p a3n vctrl vbp vdd 0 delay_cell
Xconv1 a1p a1n out1 lat1 vbp vdd 0 tap_convert
Cwout1 out1 0 10f
Cwlat1 lat1 0 10f
Xconv2 a2p a2n out2 lat2 vbp vdd 0 tap_convert
Cwout2 out2 0 10f
Cwlat2 lat2 0 10f
Xconv3 a3p a3n out3 lat3 vbp vdd 0 tap_convert
Cwout3 out3 0 10f
Cwlat3 lat3 0 10f
Cw0p a0p 0 10f
Cw0n a0n 0 10f
Cw1p a1p 0 10f
Cw1n a1n 0 10f
Cw2p a2p 0 10f
Cw2n a2n 0 10f
Cw3p a3p 0 10f
Cw3n a3n 0 10f

.options method=trap

.control
set num_threads=1
set failed = 0

op
set base = $curplot
let vtopv = v(vtop)
let vtop_mv = vtopv * 1000
echo "vtop_mv = $&vtop_mv"

* vtop first, then 1.2 V
let vcase = vector(2)
let vcase[0] = vtopv
let vcase[1] = 1.2
let m = 0
while m < 2
  let vnow = vcase[m]
  set vs = "$&vnow"
  set mm = "$&m"
  alter vctrl dc = $vs
  tran 2p 10n 0 2p
  let din = v(a1p) - v(a1n)
  let dout = v(a2p) - v(a2n)
  let tir = 0
  let tor = 0
  let tif = 0
  let tof = 0
  meas tran tir when din=0 rise=3
  meas tran tor when dout=0 rise=1 td=$&tir
  meas tran tif when din=0 fall=3
  meas tran tof when dout=0 fall=1 td=$&tif
  meas tran icell avg i(vcell) from=4n to=10n
  meas tran swing max v(a2p) from=4n to=10n
  if tor <= tir
    echo "ERROR: rising output edge not found"
    set failed = 1
  end
  if tof <= tif
    echo "ERROR: falling output edge not found"
    set failed = 1
  end
  let rise_ps = (tor - tir) * 1e12
  let fall_ps = (tof - tif) * 1e12
  let tail_ua = -icell * 1e6
  let swing_mv = swing * 1000
  if $mm = 0
    echo "delay_rise_vtop_ps = $&rise_ps"
    echo "delay_fall_vtop_ps = $&fall_ps"
    echo "tail_vtop_ua = $&tail_ua"
    echo "swing_vtop_mv = $&swing_mv"
  else
    echo "delay_rise_1p2_ps = $&rise_ps"
    echo "delay_fall_1p2_ps = $&fall_ps"
    echo "tail_1p2_ua = $&tail_ua"
    echo "swing_1p2_mv = $&swing_mv"
  end
  setplot $base
  let m = m + 1
end

if $failed = 1
  echo "ERROR: delay_cell measures failed"
  quit 1
end
quit 0
.endc
.end
