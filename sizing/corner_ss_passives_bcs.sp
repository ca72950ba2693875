* ss_passives_bcs crossing for the sizing decks, copied in as corner.sp
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -20
.param vdd=1.08 vddq=3.135
