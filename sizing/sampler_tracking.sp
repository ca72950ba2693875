tracking bandwidth versus switch, gate driver and mux widths, slow_cold
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp -20
.param vddq=3.135
.param wswitch=52u wdriver=32u wmux=48u vin=1.08
.include bosc_follower.spice
.include bosc_bias.spice

* mux and sampler as in the cells, widths swept
.subckt mux rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b out vddq vss
xnr out sel_rail rail vss sg13_hv_nmos w={wmux} l=0.6u ng=4
xpr out sel_rail_b rail vddq sg13_hv_pmos w=2u l=0.5u ng=1
xnl out sel_lo cal_lo vss sg13_hv_nmos w={wmux} l=0.6u ng=4
xpl out sel_lo_b cal_lo vddq sg13_hv_pmos w=2u l=0.5u ng=1
xnh out sel_hi cal_hi vss sg13_hv_nmos w={wmux} l=0.6u ng=4
xph out sel_hi_b cal_hi vddq sg13_hv_pmos w=2u l=0.5u ng=1
.ends

* dummy scaled with the switch, 8u at 52u
.subckt sampler in samp hold vddq vss
xp1 gate samp vddq vddq sg13_hv_pmos w=2u l=0.5u ng=1
xn1 gate samp vss vss sg13_hv_nmos w={wdriver} l=0.6u ng=4
xp2 dgate gate vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2
xn2 dgate gate vss vss sg13_hv_nmos w=4u l=0.6u ng=2
xsw hold gate in in sg13_hv_pmos w={wswitch} l=0.5u ng=4
xdm hold dgate hold hold sg13_hv_pmos w={wswitch*8/52} l=0.5u ng=1
xch hold vss cap_cmim w=8.16u l=8.16u
xcwi in vss cparasitic c={8f*wswitch/52u}
xcwh hold vss cparasitic c=10f
.ends

vsrc src 0 dc {vin} ac 1
rsrc src rail 5
vcal cal 0 1.2
vq vddq 0 {vddq}
vsel sel 0 {vddq}
vsamp sampsrc 0 {vddq}
rsamp sampsrc samp 50

xmux rail cal cal sel 0 0 vddq 0 vddq in vddq 0 mux
xsampler in samp hold vddq 0 sampler
xfollower hold out vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias
xwrail rail 0 cparasitic c=30f
xwin in 0 cparasitic c=10f
xwout out 0 cparasitic c=10f

.control
set num_threads=1
save hold
foreach driver 8u 32u
  foreach mux 36u 48u
    foreach switch 44u 52u 64u
      foreach level 1.08 1.32
        alterparam wdriver=$driver
        alterparam wmux=$mux
        alterparam wswitch=$switch
        alterparam vin=$level
        reset
        ac dec 40 1meg 20g
        let gain = db(v(hold))
        let target = gain[0] - 3
        meas ac f3db when gain=$&target fall=1
        let bandwidth = f3db/1e9
        echo "wdriver $driver wmux $mux wswitch $switch vin $level bw_ghz $&bandwidth"
      end
    end
  end
end
.endc
.end
