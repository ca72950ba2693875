mux transmission gate on-resistance versus nmos width, slow_cold, vddq 3.135 V
.lib cornerMOShv.lib mos_ss
.temp -20
.param wn=20u
.param vin=1.08

* nmos, body at vss, gate at vddq
vin in 0 {vin}
vout out 0 {vin-1m}
vgate gate 0 3.135
xn out gate in 0 sg13_hv_nmos w={wn} l=0.6u ng=4

* pmos with its well at vddq, gate at 0
vin2 in2 0 {vin}
vout2 out2 0 {vin-1m}
vgate2 gate2 0 0
vwell well 0 3.135
xp out2 gate2 in2 well sg13_hv_pmos w=4u l=0.5u ng=2

.control
set num_threads=1
foreach v 1.08 1.32
  foreach w 10u 20u 30u 40u 48u 50u
    alterparam vin=$v
    alterparam wn=$w
    reset
    op
    let ron = 1/@n.xn.nsg13_hv_nmos[gds]
    let cout = @n.xn.nsg13_hv_nmos[cgg]/2 + @n.xn.nsg13_hv_nmos[cjd]
    let rp = 1/@n.xp.nsg13_hv_pmos[gds]
    echo "vin $v wn $w ron_n $&ron cout_n $&cout ron_p4u $&rp"
  end
end
.endc
.end
