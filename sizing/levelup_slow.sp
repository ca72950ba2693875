* level shifter sizing at slow_cold
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.08 vddq=3.135
.include levelup_sweep.sp
.end
