* down-shifter sizing at fast_hot, 450 mhz
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 105
.param vdd=1.32 vddq=3.465
.include downshift_sweep.sp
.end
