sampler switch on-resistance and capacitance versus width, slow_cold, 1.08 V
.lib cornerMOShv.lib mos_ss
.temp -20
.param wsw=20u
.param vin=1.08

* on state, well at in, drain (hold side) 1 mV below in
vin in 0 {vin}
vhold hold 0 {vin-1m}
vgate gate 0 0
xsw hold gate in in sg13_hv_pmos w={wsw} l=0.5u ng=4

* off state, gate at vddq
vin2 in2 0 {vin}
vhold2 hold2 0 {vin}
vgate2 gate2 0 3.135
xoff hold2 gate2 in2 in2 sg13_hv_pmos w={wsw} l=0.5u ng=4

.control
set num_threads=1
foreach w 10u 20u 30u 40u 50u 60u 70u
  alterparam wsw=$w
  reset
  op
  let ron = 1/@n.xsw.nsg13_hv_pmos[gds]
  let cch = @n.xsw.nsg13_hv_pmos[cgg]/2
  let cjon = @n.xsw.nsg13_hv_pmos[cjd]
  let cjoff = @n.xoff.nsg13_hv_pmos[cjd]
  echo "w $w ron $&ron cch_half $&cch cjd_on $&cjon cjd_off $&cjoff"
end
.endc
.end
