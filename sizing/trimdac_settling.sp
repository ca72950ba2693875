* trim dac settling after code changes into channel b's vco diode
.include corner.sp
.include bosc_bias.spice
.include bosc_follower.spice
.include bosc_vco.spice
.include bosc_trimdac.spice
.option method=gear reltol=1e-4

vq vddq 0 {vddq}
xbias vbp vbn vddq 0 bosc_bias

* channel b at the 1.20 v rail level, ring running
vhold hold 0 1.2
xf hold vctl vbp vddq 0 bosc_follower
vrun run 0 pwl(0 0 1n 0 1.1n {vddq})
xv vctl itrim osc run vbp vddq 0 bosc_vco
xwire itrim 0 cparasitic c=15f

* estimated ring wire loads, left out of the cell once its layout is extracted
xw1 xv.n1 0 cparasitic c=2f
xw2 xv.n2 0 cparasitic c=2f
xw3 xv.n3 0 cparasitic c=2f
xw4 xv.n4 0 cparasitic c=2f
xw5 xv.n5 0 cparasitic c=2f
vsense itrim iout 0

* code sequence, one change every 200 ns
* 16, 15, 16, 16 + half, 24, 20, 18 with half, 18, 31, 0, 31, 16
vt0 t0 0 dc 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 1600n 0 1600.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0)
vt1 t1 0 dc 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 1200n 0 1200.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0)
vt2 t2 0 dc 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 1000n 0 1000.2n {vdd} 1200n {vdd} 1200.2n 0 1600n 0 1600.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0)
vt3 t3 0 dc 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 800n 0 800.2n {vdd} 1000n {vdd} 1000.2n 0 1600n 0 1600.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0)
vt4 t4 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0 2000.2n {vdd})
vhalf half 0 dc 0 pwl(0 0 600n 0 600.2n {vdd} 1400n {vdd} 1400.2n 0)
xdac t0 t1 t2 t3 t4 half iout vbp vbn vddq 0 bosc_trimdac

.param vd={vdd} vq={vddq}
.csparam vd={vdd}
.csparam vq={vddq}

.control
set num_threads=1
compose codes values 16 15 16 16 24 20 18 18 31 0 31 16
compose halves values 0 0 0 1 1 1 1 0 0 0 0 0
let count = length(codes)

* static sink at each code, from operating points
let final = vector(count)
let n = 0
while n < count
  let code = codes[n]
  let bit = 0
  while bit < 5
    let level = vd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set source = vt$&bit
    alter $source dc = $&level
    let bit = bit + 1
  end
  let level = vd * halves[n]
  alter vhalf dc = $&level
  op
  set result = $curplot
  setplot const
  let final[n] = {$result}.vsense#branch
  let n = n + 1
end
let step = (final[8] - final[9]) / 31
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vd
alter vhalf dc = 0

save i(vsense) v(osc)
tran 50p 2400n
let middle = vq / 2

* error 50 ns after each edge and worst from 50 to 100 ns
* The sink is averaged over whole ring periods, because the ring's ripple on itrim moves
* the dac's output capacitance by more than a step. The final value is the mean over ten
* periods from 100 ns on. It differs from the operating point by the ring's shift of the
* itrim level, which is printed as offset_steps.
let worst = 0
let n = 1
while n < count
  let edge = n * 200n
  let after = edge + 100n
  meas tran first when v(osc)=$&middle rise=1 td=$&after
  meas tran last when v(osc)=$&middle rise=11 td=$&after
  let period = (last - first) / 10
  meas tran settled avg i(vsense) from=$&first to=$&last
  let offset = (settled - final[n]) / step
  let from = edge + 50n - period
  let to = edge + 50n + period
  meas tran at50 avg i(vsense) from=$&from to=$&to
  let error50 = (at50 - settled) / step
  let late = 0
  let shift = 50n
  while shift < 100n
    let from = edge + shift - period
    let to = edge + shift + period
    meas tran window avg i(vsense) from=$&from to=$&to
    let late = max(late, abs((window - settled) / step))
    let shift = shift + period
  end
  let code = codes[n]
  let half = halves[n]
  echo "edge $&n to code $&code half $&half error_50ns_steps = $&error50 worst_after_steps = $&late offset_steps = $&offset"
  let worst = max(worst, late)
  let n = n + 1
end
let step_na = step * 1e9
let period_ns = period * 1e9
echo "step_na = $&step_na"
echo "ring_period_ns = $&period_ns"
echo "settling_worst_steps = $&worst"
.endc
.end
