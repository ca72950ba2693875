down-shifter edges and duty against pmos width at 450 mhz
.include corner.sp
.include sg13g2_stdcell.spice
.csparam vd={vdd}

.subckt trial ring out vdd vddq vss wp=4u wn=1u lenn=0.6u
* vco output inverter as the driver
xdp in ring vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2
xdn in ring vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xwin in vss cparasitic c=10f

xp out in vdd vdd sg13_hv_pmos w={wp} l=0.5u ng=4
xn out in vss vss sg13_hv_nmos w={wn} l={lenn} ng=1
xw out vss cparasitic c=20f
xload buf out vdd vss sg13g2_buf_1
.ends

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* ring node at 450 mhz
vring ring 0 pulse(0 {vddq} 1n 150p 150p 0.961n 2.222n)

x1 ring o1 vdd vddq 0 trial wp=24u wn=1u lenn=1u
x2 ring o2 vdd vddq 0 trial wp=32u wn=1u lenn=1u
x3 ring o3 vdd vddq 0 trial wp=32u wn=0.7u lenn=1u
x4 ring o4 vdd vddq 0 trial wp=32u wn=0.7u lenn=0.6u

.control
set num_threads=1
save o1 o2 o3 o4
tran 5p 12n
let lo = 0.1 * vd
let hi = 0.9 * vd
let mid = 0.5 * vd
foreach k 1 2 3 4
  meas tran r1 when v(o$k)=$&lo rise=3
  meas tran r2 when v(o$k)=$&hi rise=3
  meas tran f1 when v(o$k)=$&hi fall=3
  meas tran f2 when v(o$k)=$&lo fall=3
  meas tran up when v(o$k)=$&mid rise=3
  meas tran dn when v(o$k)=$&mid fall=3
  meas tran up2 when v(o$k)=$&mid rise=4
  let rise_ns = (r2 - r1) * 1e9
  let fall_ns = (f2 - f1) * 1e9
  let duty_pct = 100 * (dn - up) / (up2 - up)
  echo "trial $k rise_ns = $&rise_ns fall_ns = $&fall_ns duty_pct = $&duty_pct"
end
.endc
.end
