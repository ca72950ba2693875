* bias at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vddq=3.3
.include bias_sweep.sp
.end
