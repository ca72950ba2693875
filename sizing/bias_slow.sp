* bias at slow
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp -20
.param vddq=3.135
.include bias_sweep.sp
.end
