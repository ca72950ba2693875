* down-shifter sizing at slow_cold, 450 mhz
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.08 vddq=3.135
.include downshift_sweep.sp
.end
