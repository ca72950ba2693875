channel gain and offset against one device at a time moved by its pelgrom sigma
.include corner.sp
.include bosc_bias.spice
.include bosc_follower.spice
.include bosc_vco.spice
.include bosc_downshift.spice
* one-device list of the follower and vco cells, written by the make rule
.include devices.sp

vq vddq 0 {vddq}
vd vdd 0 {vdd}
xbias vbp vbn vddq 0 bosc_bias

* one channel from hold to the down-shifter
* Hold rises through 1.08, 1.12, 1.20 and 1.32 V (step = 0) or 20 mV above each (step = 0.02) for
* 80 ns each. The V-to-I settles through the 0.6 pf on itrim with a time constant near 7 ns, so
* each level is measured over its last 30 ns only.
.param step=0
vhold hold 0 pwl(0 {1.08 + step} 80n {1.08 + step} 80.1n {1.12 + step} 160n {1.12 + step}
+ 160.1n {1.20 + step} 240n {1.20 + step} 240.1n {1.32 + step})
xf hold vctl vbp vddq 0 bosc_follower
xv vctl itrim osc run vbp vddq 0 bosc_vco
xwosc osc 0 cparasitic c=10f

* estimated ring wire loads, left out of the cell once its layout is extracted
xw1 xv.n1 0 cparasitic c=2f
xw2 xv.n2 0 cparasitic c=2f
xw3 xv.n3 0 cparasitic c=2f
xw4 xv.n4 0 cparasitic c=2f
xw5 xv.n5 0 cparasitic c=2f
xds osc vco vdd 0 bosc_downshift

* ring starts at 1 ns
vrun runsrc 0 pwl(0 0 1n 0 1.1n {vddq})
rrun runsrc run 50

.options method=gear reltol=1e-4
.csparam vq={vddq}
.csparam vd={vdd}

.control
set num_threads=1
save vco vq#branch

* kit mismatch data: avt and the current factor from sg13g2_moshv_mismatch.lib (per um of
* sqrt(w l)), 3 nm on w and l each; rppd sheet 1.5 % per um and 0.01 um on w (resistors_mod_mismatch.lib)
set avt_n = 7m
set avt_p = 4.5m
set abeta_n = 5m
set abeta_p = 4m
set dwl = 3n

* gm/id of the static devices at 1.08 v on hold
op
let gm_id_follower = @n.xf.xsf.nsg13_hv_pmos[gm] / @n.xf.xsf.nsg13_hv_pmos[ids]
let gm_id_source = @n.xf.xcs.nsg13_hv_pmos[gm] / @n.xf.xcs.nsg13_hv_pmos[ids]
let gm_id_vtoi = @n.xv.xvi.nsg13_hv_nmos[gm] / @n.xv.xvi.nsg13_hv_nmos[ids]
let gm_id_fixed = @n.xv.xf1.nsg13_hv_pmos[gm] / @n.xv.xf1.nsg13_hv_pmos[ids]
let gm_id_pdiode = @n.xv.xpd.nsg13_hv_pmos[gm] / @n.xv.xpd.nsg13_hv_pmos[ids]
let i_vtoi_ua = @n.xv.xvi.nsg13_hv_nmos[ids] * 1e6
let i_diode_ua = -@n.xv.xpd.nsg13_hv_pmos[ids] * 1e6
echo "point gm_id follower $&gm_id_follower source $&gm_id_source vtoi $&gm_id_vtoi fixed $&gm_id_fixed pdiode $&gm_id_pdiode"
echo "point i_vtoi_ua $&i_vtoi_ua i_diode_ua $&i_diode_ua"

set total_offset = 0
set total_gain = 0
set total_rail = 0

* trial -1 holds the levels 20 mv up (tran1), trial 0 is the nominal channel (tran2), and
* every device then gets a threshold and a current-factor move, on rppd the sheet and then w and l
set index = -1
while $index <= $#devices
  set terms = ( threshold factor )
  if $index < 1
    set terms = ( none )
    let raise = -0.02 * $index
    alterparam step = $&raise
    reset
  else
    set device = $devices[$index]
    set kind = $kinds[$index]
    strcmp is_r $kind r
    strcmp is_n $kind n
    let width = @{$device}[w]
    let length = @{$device}[l]
    let area = width * length * 1e12
    if $is_n = 0
      let sigma_vt = $avt_n / sqrt(area)
      let sigma_beta = sqrt(($abeta_n / sqrt(area))^2 + ($dwl / width)^2 + ($dwl / length)^2)
    else
      let sigma_vt = $avt_p / sqrt(area)
      let sigma_beta = sqrt(($abeta_p / sqrt(area))^2 + ($dwl / width)^2 + ($dwl / length)^2)
    end
    let factor = 1 + sigma_beta
    set sigma_vt = "$&sigma_vt"
    set factor = "$&factor"
  end

  foreach term $terms
    strcmp is_vt $term threshold
    if $index > 0
      if $is_r = 0
        alter $device sw_mman = 1
        if $is_vt = 0
          alter $device nsmm_rsh = 1
          alter $device nsmm_w = 0
          alter $device nsmm_l = 0
        else
          alter $device nsmm_rsh = 0
          alter $device nsmm_w = 1
          alter $device nsmm_l = 1
        end
      else
        if $is_vt = 0
          alter $device delvto = $sigma_vt
        else
          alter $device factuo = $factor
        end
      end
    end

    * whole periods of the down-shifter's output over the last 30 ns of each level
    tran 20p 320n
    let freq = vector(4)
    let window = 0
    while window < 4
      let start = 50n + 80n * window
      let end = start + 30n
      let first = 0
      let second = 0
      let last = 0
      meas tran first when v(vco)=$&vd/2 rise=1 td=$&start
      meas tran second when v(vco)=$&vd/2 rise=2 td=$&start
      if second > first
        let periods = floor((end - first) / (second - first))
        meas tran last when v(vco)=$&vd/2 rise=$&periods td=$&start
        * a first period far from the mean one means a glitch or a ring in a harmonic mode
        if last > second
          let spread = abs((last - first) / (periods - 1) / (second - first) - 1)
          if spread < 0.05
            let freq[window] = (periods - 1) / (last - first)
          end
        end
      end
      if freq[window] = 0
        echo "failed: no periods of vco at level $&window, trial $index $term"
      end
      let window = window + 1
    end

    if $index = 0
      let slope = (tran1.freq - freq) / 0.02
      let f_mid_mhz = freq[2] / 1e6
      let chord_mhz_per_v = (freq[3] - freq[0]) / 0.24e6
      meas tran supply avg i(vq) from=210n to=240n
      let iq_ua = -supply * 1e6
      echo "nominal iq_ua = $&iq_ua at 1.20 v, bias included"
      let kvco_low = slope[0] / 1e6
      let kvco_cal = slope[1] / 1e6
      let kvco_mid = slope[2] / 1e6
      let kvco_high = slope[3] / 1e6
      echo "nominal f_mid_mhz = $&f_mid_mhz chord_mhz_per_v = $&chord_mhz_per_v"
      meas tran high_start when v(vco)=$&vd/2 rise=1 td=210n
      meas tran high_end when v(vco)=$&vd/2 fall=1 td=$&high_start
      let duty_pct = (high_end - high_start) * freq[2] * 100
      echo "nominal duty_pct = $&duty_pct at 1.20 v"
      echo "nominal kvco_mhz_per_v 1.08 $&kvco_low 1.12 $&kvco_cal 1.20 $&kvco_mid 1.32 $&kvco_high"
    end

    * Input-referred shift at each level, offset at cal_lo, and what a trim at cal_lo leaves.
    * The gain change is the shift's slope from 1.08 to 1.32 V, so a pure input offset, which
    * the trim removes, moves no gain through the curvature of f(v).
    if $index > 0
      let shift = (freq - tran2.freq) / tran2.slope
      let offset_mv = shift[1] * 1e3
      let gain_pct = (shift[3] - shift[0]) / 0.24 * 100
      let rail = (shift - shift[1]) * 1e3
      let rail_mv = rail[0]
      if abs(rail[2]) > abs(rail_mv)
        let rail_mv = rail[2]
      end
      if abs(rail[3]) > abs(rail_mv)
        let rail_mv = rail[3]
      end
      echo "device $device $term offset_mv = $&offset_mv gain_pct = $&gain_pct rail_mv = $&rail_mv"
      let sum = $total_offset + offset_mv^2
      set total_offset = "$&sum"
      let sum = $total_gain + gain_pct^2
      set total_gain = "$&sum"
      let sum = $total_rail + rail_mv^2
      set total_rail = "$&sum"
      destroy $curplot
      setplot tran2
      if $is_r = 0
        alter $device sw_mman = 0
      else
        alter $device delvto = 0
        alter $device factuo = 1
      end
    end
  end
  let next = $index + 1
  set index = "$&next"
end

* one channel, then the difference of two channels
let channel_offset_mv = sqrt($total_offset)
let channel_gain_pct = sqrt($total_gain)
let channel_rail_mv = sqrt($total_rail)
let pair_offset_mv = channel_offset_mv * sqrt(2)
let pair_gain_pct = channel_gain_pct * sqrt(2)
let pair_rail_mv = channel_rail_mv * sqrt(2)
echo "sigma channel offset_mv = $&channel_offset_mv gain_pct = $&channel_gain_pct rail_mv = $&channel_rail_mv"
echo "sigma pair offset_mv = $&pair_offset_mv gain_pct = $&pair_gain_pct rail_mv = $&pair_rail_mv"
.endc
.end
