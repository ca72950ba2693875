pulling between the two rings, channel b moved against channel a near 1.20 V
.csparam vq={vddq}
.csparam vd={vdd}

* nine input pairs, one every 70 ns after the first
* both at 1.195 V; b against a at -5, -2.5, -1.25, 0, +1.25, +2.5 and +5 mV; both at 1.205 V
* The order keeps each step small, because a channel takes about 50 ns to settle to 0.1 % of a step.
vsrca srca 0 pwl(0 1.195 110n 1.195 111n 1.2 600n 1.2 601n 1.205)
rsrca srca in_a 5
vsrcb srcb 0 pwl(0 1.195 180n 1.195 181n 1.1975 250n 1.1975 251n 1.19875 320n 1.19875 321n 1.2
+ 390n 1.2 391n 1.20125 460n 1.20125 461n 1.2025 530n 1.2025 531n 1.205)
rsrcb srcb in_b 5
vdd vdd 0 {vdd}
vq vddq 0 {vddq}

* Both samplers stay in track. A sample taken while the rings run freezes their
* ripple on hold, which moved the held level by about 0.06 mV from one sample to the next.
vsamp sampsrc 0 {vddq}
rsampa sampsrc samp_a 50
rsampb sampsrc samp_b 50

* rings start at 1 ns
vrun runsrc 0 pwl(0 0 1n 0 1.1n {vddq})
rrun runsrc run 50

* trim code 16 with half low
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0

xdut in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddq 0 bosc_follower
xfolb hold_b vctl_b vbp vddq 0 bosc_follower
xdac t0 t1 t2 t3 t4 half itrim_b vbp vbn vddq 0 bosc_trimdac
xbias vbp vbn vddq 0 bosc_bias
xdsa osc_a vco_a vdd 0 bosc_downshift
xdsb osc_b vco_b vdd 0 bosc_downshift

xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=20f
xwvbn vbn 0 cparasitic c=10f
xwitrim itrim_b 0 cparasitic c=15f
xwosca osc_a 0 cparasitic c=10f
xwoscb osc_b 0 cparasitic c=10f
xwvcoa vco_a 0 cparasitic c=20f
xwvcob vco_b 0 cparasitic c=20f

* Starting from zero, ngspice's gmin and source stepping do not reach the operating point with
* the rings stopped at slow_cold, and the transient fallback that follows leaves it unproven.
* 100 Tohm from every node to ground (0.01 pA at 1 V) lets gmin stepping finish.
.options rshunt=1e14

.control
set num_threads=1
* osc swings to the buffer's own supply, so the down-shifted output is timed
save vco_a vco_b

* The step is fixed at 10 ps. Under step control, or at 20 ps, the shared time points
* alone pull the two rings into lock within about 50 ns.
tran 10p 670n 0 10p
let mid = vd/2

* windows of 28 ns, the first 77 ns after the rings start, the others 39 ns after each step
* Negative values are bracketed because compose reads "1.25 -1.25" as a difference.
compose offsets values 0 (-5) (-2.5) (-1.25) 0 1.25 2.5 5 0
compose starts values 78n 150n 220n 290n 360n 430n 500n 570n 640n
let freq = vector(18)
let failed = 0
let slot = 0
let point = 0
while point < 9
  let start = starts[point]
  let stop = start + 28n

  * whole periods, crossings interpolated
  foreach channel a b
    let first = 0
    let second = 0
    let last = 0
    let periods = 0
    meas tran first when v(vco_$channel)=$&mid rise=1 td=$&start
    meas tran second when v(vco_$channel)=$&mid rise=2 td=$&start
    if second > first
      let periods = floor((stop - first)/(second - first))
      let count = periods + 1
      meas tran last when v(vco_$channel)=$&mid rise=$&count td=$&start
    end
    if last > second
      let freq[slot] = periods/(last - first)
    else
      let failed = failed + 1
      echo "no periods of vco_$channel, point $&point"
    end
    let slot = slot + 1
  end
  let point = point + 1
end

let freq_a = vector(9)
let freq_b = vector(9)
let point = 0
while point < 9
  let freq_a[point] = freq[2*point]
  let freq_b[point] = freq[2*point + 1]
  let point = point + 1
end

* lock: the two channels within 0.01 % of each other
let lock_mv = 0
let split = abs(freq_b - freq_a)/freq_a
let point = 1
while point < 8
  if split[point] < 1e-4 and abs(offsets[point]) > lock_mv
    let lock_mv = abs(offsets[point])
  end
  let point = point + 1
end

* split: the difference against the mean slope of both channels, less the one at 0 mV
let slope = (freq_a[8] - freq_a[0] + freq_b[8] - freq_b[0])/2/0.01
let difference = freq_b - freq_a - (freq_b[4] - freq_a[4])
let split_error_pct = 0
let point = 1
while point < 8
  if point eq 4
    let point = 5
  end
  let expected = slope*offsets[point]/1000
  let error = 100*abs(difference[point] - expected)/abs(expected)
  if error > split_error_pct
    let split_error_pct = error
  end
  let point = point + 1
end

if failed eq 0
  let f_a_mhz = freq_a[4]/1e6
  let kvco_mhz_per_v = slope/1e6
  let split_0_ppm = 1e6*(freq_b[4] - freq_a[4])/freq_a[4]
  let point = 0
  while point < 9
    let f_a = freq_a[point]/1e6
    let f_b = freq_b[point]/1e6
    echo "point $&point: f_a $&f_a MHz f_b $&f_b MHz"
    let point = point + 1
  end
  echo "f_a_mhz = $&f_a_mhz"
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "split_0_ppm = $&split_0_ppm"
  echo "lock_mv = $&lock_mv"
  echo "split_error_pct = $&split_error_pct"
end
.endc
.end
