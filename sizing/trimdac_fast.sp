* fast_hot corner for the trim dac decks
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 105
.param vdd=1.32 vddq=3.465
