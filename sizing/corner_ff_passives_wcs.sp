* ff_passives_wcs crossing for the sizing decks, copied in as corner.sp
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 105
.param vdd=1.32 vddq=3.465
