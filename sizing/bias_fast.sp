* bias at fast
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp 105
.param vddq=3.465
.include bias_sweep.sp
.end
