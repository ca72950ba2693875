level shifter edges and idle current against pull-down width
.include corner.sp
* trials: wn 1u, 2u, 4u with a 0.5u/1u pull-up, 2u with 0.5u/2u, 4u with 1u/0.5u

.subckt trial in out out_b vdd vddq vss wn=4u wp=0.5u lp=1u
xinvn in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinvp in_b in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xpdn nx in vss vss sg13_hv_nmos w={wn} l=0.45u ng=2
xpdp px in_b vss vss sg13_hv_nmos w={wn} l=0.45u ng=2
xpun nx px vddq vddq sg13_hv_pmos w={wp} l={lp} ng=1
xpup px nx vddq vddq sg13_hv_pmos w={wp} l={lp} ng=1
xcn nx vddq cap_cmim w=2u l=2u
xcp px vss cap_cmim w=2u l=2u
xbon out nx vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xbop out nx vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2
xbbn out_b px vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xbbp out_b px vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2
.ends

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vin src 0 pulse(0 {vdd} 2n 200p 200p 20n 40n)
rin src in 1k

* mux gate load on each output
x1 in o1 ob1 vdd vddq 0 trial wn=1u
x2 in o2 ob2 vdd vddq 0 trial wn=2u
x3 in o3 ob3 vdd vddq 0 trial wn=4u
x4 in o4 ob4 vdd vddq 0 trial wn=2u wp=0.5u lp=2u
x5 in o5 ob5 vdd vddq 0 trial wn=4u wp=1u lp=0.5u
c1 o1 0 100f
c2 o2 0 100f
c3 o3 0 100f
c4 o4 0 100f
c5 o5 0 100f
cb1 ob1 0 100f
cb2 ob2 0 100f
cb3 ob3 0 100f
cb4 ob4 0 100f
cb5 ob5 0 100f

.csparam vq={vddq}
.csparam vd={vdd}

.control
set num_threads=1
save in o1 o2 o3 o4 o5 ob1 ob2 ob3 ob4 ob5 i(vddq)
tran 5p 44n
let half = vd / 2
let halfq = vq / 2
meas tran rise_1 trig v(in) val=$&half rise=1 targ v(o1) val=$&halfq rise=1
meas tran fall_1 trig v(in) val=$&half fall=1 targ v(o1) val=$&halfq fall=1
meas tran brise_1 trig v(in) val=$&half fall=1 targ v(ob1) val=$&halfq rise=1
meas tran bfall_1 trig v(in) val=$&half rise=1 targ v(ob1) val=$&halfq fall=1
meas tran rise_2 trig v(in) val=$&half rise=1 targ v(o2) val=$&halfq rise=1
meas tran fall_2 trig v(in) val=$&half fall=1 targ v(o2) val=$&halfq fall=1
meas tran brise_2 trig v(in) val=$&half fall=1 targ v(ob2) val=$&halfq rise=1
meas tran bfall_2 trig v(in) val=$&half rise=1 targ v(ob2) val=$&halfq fall=1
meas tran rise_3 trig v(in) val=$&half rise=1 targ v(o3) val=$&halfq rise=1
meas tran fall_3 trig v(in) val=$&half fall=1 targ v(o3) val=$&halfq fall=1
meas tran brise_3 trig v(in) val=$&half fall=1 targ v(ob3) val=$&halfq rise=1
meas tran bfall_3 trig v(in) val=$&half rise=1 targ v(ob3) val=$&halfq fall=1
meas tran rise_4 trig v(in) val=$&half rise=1 targ v(o4) val=$&halfq rise=1
meas tran fall_4 trig v(in) val=$&half fall=1 targ v(o4) val=$&halfq fall=1
meas tran brise_4 trig v(in) val=$&half fall=1 targ v(ob4) val=$&halfq rise=1
meas tran bfall_4 trig v(in) val=$&half rise=1 targ v(ob4) val=$&halfq fall=1
meas tran rise_5 trig v(in) val=$&half rise=1 targ v(o5) val=$&halfq rise=1
meas tran fall_5 trig v(in) val=$&half fall=1 targ v(o5) val=$&halfq fall=1
meas tran brise_5 trig v(in) val=$&half fall=1 targ v(ob5) val=$&halfq rise=1
meas tran bfall_5 trig v(in) val=$&half rise=1 targ v(ob5) val=$&halfq fall=1
meas tran idle avg i(vddq) from=17n to=22n
.endc
.end
