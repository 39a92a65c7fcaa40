* replica_bias testbench: regulation, vtop, headroom and settling
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp

.param vdd=1.8

* ---------------------------------------------------------------
* Supplies and control
* ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vctrl vctrl 0 dc 1.2 pulse(1.2 1.2 5n 100p 100p 100n 200n)
Vsw   swg   0 pulse(0 {vdd} 40n 100p 100p 60n 200n)
Vswb  swgb  0 pulse({vdd} 0 40n 100p 100p 60n 200n)

Xdut vctrl vbp vtop vdd 0 replica_bias

* ---------------------------------------------------------------
* Loads: eleven cells on vbp, the setup switch on vtop
* ---------------------------------------------------------------
* The cells stand still (one input low), which loads vbp with the
* same gate area as the running line.
Xc1  0 vctrl c1p  c1n  vctrl vbp vdd 0 delay_cell
Xc2  0 vctrl c2p  c2n  vctrl vbp vdd 0 delay_cell
Xc3  0 vctrl c3p  c3n  vctrl vbp vdd 0 delay_cell
Xc4  0 vctrl c4p  c4n  vctrl vbp vdd 0 delay_cell
Xc5  0 vctrl c5p  c5n  vctrl vbp vdd 0 delay_cell
Xc6  0 vctrl c6p  c6n  vctrl vbp vdd 0 delay_cell
Xc7  0 vctrl c7p  c7n  vctrl vbp vdd 0 delay_cell
Xc8  0 vctrl c8p  c8n  vctrl vbp vdd 0 delay_cell
Xc9  0 vctrl c9p  c9n  vctrl vbp vdd 0 delay_cell
Xc10 0 vctrl c10p c10n vctrl vbp vdd 0 delay_cell
Xc11 0 vctrl c11p c11n vctrl vbp vdd 0 delay_cell
Cwvbp  vbp  0 30f
Cwvtop vtop 0 30f

* Stand-in for the pump's setup switch: a PMOS that connects 1 pF,
* precharged to 0.9 V, to vtop when swg falls.
Xsw  vtop swgb cload vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswn vtop swg  cload 0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload cload 0 1p
.ic v(cload)=0.9

.options method=trap

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------
* Regulation from 0.9 V to 50 mV above vtop
* ---------------------------------------------------------------
op
set base = $curplot
let vtopv = v(vtop)
let vtop_mv = vtopv * 1000
echo "vtop_mv = $&vtop_mv"
let vtop_below_vdd_mv = (v(vdd) - vtopv) * 1000
echo "vtop_below_vdd_mv = $&vtop_below_vdd_mv"

let vcase = vector(4)
let vcase[0] = 0.9
let vcase[1] = 1.2
let vcase[2] = vtopv
let vcase[3] = vtopv + 0.05
let m = 0
while m < 4
  let vnow = vcase[m]
  set vs = "$&vnow"
  set mm = "$&m"
  alter vctrl dc = $vs
  op
  let err_mv = (v(xdut.rep) - v(vctrl)) * 1000
  let vbp_mv = v(vbp) * 1000
  let tail_vsd_mv = (v(vdd) - v(xdut.reptail)) * 1000
  echo "rep_error_mv_c$mm = $&err_mv"
  echo "vbp_mv_c$mm = $&vbp_mv"
  echo "tail_vsd_mv_c$mm = $&tail_vsd_mv"
  if abs(err_mv) > 30
    echo "ERROR: replica does not regulate at vctrl = $vs V"
    set failed = 1
  end
  setplot $base
  let m = m + 1
end

* ---------------------------------------------------------------
* Settling: vctrl step of 50 mV, then the setup switch on vtop
* ---------------------------------------------------------------
let vstep = vtopv - 0.05
set vlow = "$&vstep"
set vhigh = "$&vtopv"
alter @vctrl[pulse] = [ $vlow $vhigh 5n 100p 100p 100n 200n ]
tran 50p 100n 0 50p
let vbpend = v(vbp)[length(v(vbp)) - 1]
let vbperr = abs(v(vbp) - vbpend)
let tsb = 0
meas tran vbpstart find v(vbp) at=4.9n
meas tran tsb when vbperr=0.002 cross=last from=5n to=39n
let vbp_settle_ns = (tsb - 5n) * 1e9
echo "vbp_settle_ns = $&vbp_settle_ns"
if tsb <= 5n
  echo "ERROR: vbp settling not found"
  set failed = 1
end

meas tran vtopfinal avg v(vtop) from=95n to=100n
meas tran vtopdip min v(vtop) from=40n to=100n
let vterr = abs(v(vtop) - vtopfinal)
let tst = 0
meas tran tst when vterr=0.01 cross=last from=40n to=100n
let vtop_settle_ns = (tst - 40n) * 1e9
let vtop_dip_mv = (vtopfinal - vtopdip) * 1000
echo "vtop_settle_ns = $&vtop_settle_ns"
echo "vtop_dip_mv = $&vtop_dip_mv"
if tst <= 40n
  echo "ERROR: vtop settling not found"
  set failed = 1
end

* ---------------------------------------------------------------
* Start-up from every node at 0 V, vctrl held at vtop
* ---------------------------------------------------------------
setplot $base
alter @vctrl[pulse] = [ $vhigh $vhigh 5n 100p 100p 100n 200n ]
alter @vsw[pulse] = [ 0 0 40n 100p 100p 60n 200n ]
tran 50p 60n 0 50p uic
meas tran vbpup avg v(vbp) from=55n to=60n
meas tran repup avg v(xdut.rep) from=55n to=60n
let startup_error_mv = (repup - $vhigh) * 1000
echo "startup_error_mv = $&startup_error_mv"
if abs(startup_error_mv) > 30
  echo "ERROR: replica does not start up"
  set failed = 1
end

if $failed = 1
  echo "ERROR: replica_bias measures failed"
  quit 1
end
quit 0
.endc
.end
