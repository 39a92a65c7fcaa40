loop_cap testbench
* ---------------------------------------------------------------
* loop_cap.sp   Capacitance of each code and section RC
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/loop_cap.sp

.param vdd=1.8
.param vc=1.1
.param b2=0
.param b1=0
.param b0=0

* ---------------------------------------------------------------
* Supplies and code
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vtop vtop 0 {vdd-0.35}
Vc2  cap2 0 {b2*vdd}
Vc1  cap1 0 {b1*vdd}
Vc0  cap0 0 {b0*vdd}

* ---------------------------------------------------------------
* Capacitor under test, probed at vctrl
* ---------------------------------------------------------------
Vprobe vctrl 0 dc {vc} ac 1
Xdut vctrl cap2 cap1 cap0 vtop vdd vss loop_cap

.control
set num_threads=1
set ff = _ff
set psu = _ps
op
let vdd_op = v(vdd)
setplot const
let failures = 0
let vdd_v = op1.vdd_op
let f0 = 100e6
let c_code = vector(8)
let rc_worst = vector(3)
let vpts = vector(3)
let vpts[0] = 0.7
let vpts[1] = 1.1
let vpts[2] = vdd_v - 0.35
let ybase_re = 0
let ybase_im = 0
let c_base = 0
let idx = 0
let code = 0
let rc_max = 0
let vv = 0

* capacitance of every code at mid-range vctrl
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam vc = 1.1
  reset
  ac lin 1 $&f0 $&f0
  let yv = -i(Vprobe)
  let cval = imag(yv)/(2*pi*f0)*1e15
  if cval < 1
    echo "capacitance of code $&code not measured"
    let const.failures = failures + 1
  end
  let const.c_code[code] = cval
  echo c_code_$&code$ff = $&cval
  let const.code = code + 1
end

* section RC at the low rail, mid range and vtop: the admittance of each
* section alone is the code's admittance less the base's
let idx = 0
while idx < 3
  let const.vv = vpts[idx]
  alterparam vc = $&vv
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  reset
  ac lin 1 $&f0 $&f0
  let const.ybase_re = real(-i(Vprobe))
  let const.ybase_im = imag(-i(Vprobe))
  foreach sec 0 1 2
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
    alterparam b$sec = 1
    reset
    ac lin 1 $&f0 $&f0
    let ys_re = real(-i(Vprobe)) - ybase_re
    let ys_im = imag(-i(Vprobe)) - ybase_im
    let mag2 = ys_re*ys_re + ys_im*ys_im
    let zr = ys_re/mag2
    let zi = -ys_im/mag2
    let csec = -1/(2*pi*f0*zi)
    let rc_ps = zr*csec*1e12
    let csec_ff = csec*1e15
    echo "vctrl $&vv section $sec  C $&csec_ff fF  R $&zr ohm  RC $&rc_ps ps"
    let const.rc_max = max(rc_max, rc_ps)
  end
  let const.idx = idx + 1
end

echo section_rc_max$psu = $&rc_max
if rc_max > 20
  echo "section RC over 20 ps"
end
if failures > 0
  echo "loop_cap bench failed"
  quit 1
end
.endc
.end
