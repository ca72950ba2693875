* ss_cold_high crossing for the sizing decks, copied in as corner.sp
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.32 vddq=3.465
