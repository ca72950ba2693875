* slow_cold corner for the trim dac decks
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.08 vddq=3.135
