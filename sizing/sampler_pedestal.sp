sampler pedestal and rail feedthrough versus dummy width
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vddq=3.3
.param wdummy=7.5u wopen=2u wswitch=52u vin=1.2
.include bosc_mux.spice
.include bosc_follower.spice
.include bosc_bias.spice

* sampler as in the cell, dummy, opening driver and switch widths swept
.subckt sampler in samp hold vddq vss
xp1 gate samp vddq vddq sg13_hv_pmos w={wopen} l=0.5u ng=1
xn1 gate samp vss vss sg13_hv_nmos w=32u l=0.6u ng=4
xp2 dgate gate vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2
xn2 dgate gate vss vss sg13_hv_nmos w=4u l=0.6u ng=2
xsw hold gate in in sg13_hv_pmos w={wswitch} l=0.5u ng=4
xdm hold dgate hold hold sg13_hv_pmos w={wdummy} l=0.5u ng=1
xch hold vss cap_cmim w=8.16u l=8.16u
.ends

* rail steps down 100 mV at 20 ns, during hold
vrail src 0 pwl(0 {vin} 20n {vin} 21n {vin-0.1})
rsrc src rail 5
vcal cal 0 {vin}
vq vddq 0 {vddq}
vsel sel 0 {vddq}
vsamp sampsrc 0 pwl(0 {vddq} 5n {vddq} 5.1n 0)
rsamp sampsrc samp 50

xmux rail cal cal sel 0 0 vddq 0 vddq in vddq 0 bosc_mux
xsampler in samp hold vddq 0 sampler
xfollower hold out vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias
xwin in 0 cparasitic c=10f
xwout out 0 cparasitic c=10f

.control
set num_threads=1
save in hold
foreach width 6u 7u 7.5u 8u 9u
  foreach level 1.08 1.20 1.32
    alterparam wdummy=$width
    alterparam vin=$level
    reset
    tran 10p 30n
    meas tran tracked find v(in) at=4.9n
    meas tran held find v(hold) at=15n
    meas tran stepped find v(hold) at=29n
    meas tran moved find v(in) at=29n
    let pedestal = 1000*(held - tracked)
    let feedthrough = 100*(stepped - held)/(moved - tracked)
    echo "wdummy $width vin $level pedestal_mv $&pedestal feedthrough_pct $&feedthrough"
  end
end

* spread of the pedestal over the rail against the opening edge
alterparam wdummy=7.5u
foreach width 16u 8u 4u 2u 1u
  foreach level 1.08 1.32
    alterparam wopen=$width
    alterparam vin=$level
    reset
    tran 10p 30n
    meas tran tracked find v(in) at=4.9n
    meas tran held find v(hold) at=15n
    let pedestal = 1000*(held - tracked)
    echo "wopen $width vin $level pedestal_mv $&pedestal"
  end
end

* feedthrough against the switch width, dummy scaled with it
alterparam wopen=2u
alterparam vin=1.2
foreach width 44u 52u 64u
  let dummy = $width*7.5/52
  alterparam wswitch=$width
  alterparam wdummy=$&dummy
  reset
  tran 10p 30n
  meas tran tracked find v(in) at=4.9n
  meas tran held find v(hold) at=15n
  meas tran stepped find v(hold) at=29n
  meas tran moved find v(in) at=29n
  let feedthrough = 100*(stepped - held)/(moved - tracked)
  echo "wswitch $width feedthrough_pct $&feedthrough"
end
.endc
.end
