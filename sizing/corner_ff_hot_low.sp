* ff_hot_low crossing for the sizing decks, copied in as corner.sp
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 105
.param vdd=1.08 vddq=3.135
