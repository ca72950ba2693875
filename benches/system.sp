* skeleton
.include sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vq vq 0 {vddq}
xb a x vdd 0 sg13g2_buf_1
va a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
.control
set num_threads=1
tran 10p 10n
meas tran vx find v(x) at=5n
.endc
.end
