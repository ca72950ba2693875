ring frequency and stage delay against starving current
.include corner.sp
.include bosc_vco.spice
.include bosc_downshift.spice
.param istarve=20u

* ring trials on their own diodes: starver w/l 2u/1u, 4u/2u, 8u/2u, then 8u/2u with a 0.5u inverter pmos
.subckt trial itrim osc vddq vss wst=8u lst=2u wip=1u
xpd itrim itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpm nb itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xnd nb nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xps1 ps1 itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpi1 n1 n5 ps1 vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xni1 n1 n5 ns1 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns1 ns1 nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xps2 ps2 itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpi2 n2 n1 ps2 vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xni2 n2 n1 ns2 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns2 ns2 nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xps3 ps3 itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpi3 n3 n2 ps3 vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xni3 n3 n2 ns3 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns3 ns3 nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xps4 ps4 itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpi4 n4 n3 ps4 vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xni4 n4 n3 ns4 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns4 ns4 nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xps5 ps5 itrim vddq vddq sg13_hv_pmos w={wst} l={lst} ng=1
xpi5 n5 n4 ps5 vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xni5 n5 n4 ns5 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns5 ns5 nb vss vss sg13_hv_nmos w={wst/2} l={lst} ng=1
xpb buf n5 vddq vddq sg13_hv_pmos w={wip} l=0.5u ng=1
xnb buf n5 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xpo osc buf vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2
xno osc buf vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xw1 n1 vss cparasitic c=2f
xw2 n2 vss cparasitic c=2f
xw3 n3 vss cparasitic c=2f
xw4 n4 vss cparasitic c=2f
xw5 n5 vss cparasitic c=2f
.ends

vdd vdd 0 {vdd}
vq1 vddq1 0 {vddq}
vq2 vddq2 0 {vddq}
vq3 vddq3 0 {vddq}
vq4 vddq4 0 {vddq}
vq5 vddq5 0 {vddq}
is1 itrim1 0 {istarve}
is2 itrim2 0 {istarve}
is3 itrim3 0 {istarve}
is4 itrim4 0 {istarve}
is5 itrim5 0 {istarve}
x1 itrim1 osc1 vddq1 0 trial wst=2u lst=1u
x2 itrim2 osc2 vddq2 0 trial wst=4u lst=2u
x3 itrim3 osc3 vddq3 0 trial wst=8u lst=2u
x4 itrim4 osc4 vddq4 0 trial wst=8u lst=2u wip=0.5u

* the cell with its v-to-i and fixed current off
vctl vctl 0 0
vrun5 run5 0 pwl(0 0 1n 0 1.1n {vddq})
x5 vctl itrim5 osc5 run5 vddq5 vddq5 0 bosc_vco
* estimated ring wire loads, left out of the cell once its layout is extracted
x5w1 x5.n1 0 cparasitic c=2f
x5w2 x5.n2 0 cparasitic c=2f
x5w3 x5.n3 0 cparasitic c=2f
x5w4 x5.n4 0 cparasitic c=2f
x5w5 x5.n5 0 cparasitic c=2f

* output wire and down-shifter
xl1 osc1 0 cparasitic c=10f
xl2 osc2 0 cparasitic c=10f
xl3 osc3 0 cparasitic c=10f
xl4 osc4 0 cparasitic c=10f
xl5 osc5 0 cparasitic c=10f
xd1 osc1 vco1 vdd 0 bosc_downshift
xd2 osc2 vco2 vdd 0 bosc_downshift
xd3 osc3 vco3 vdd 0 bosc_downshift
xd4 osc4 vco4 vdd 0 bosc_downshift
xd5 osc5 vco5 vdd 0 bosc_downshift

.options method=gear reltol=1e-4
.ic v(x1.n1)=0 v(x2.n1)=0 v(x3.n1)=0 v(x4.n1)=0

.control
set num_threads=1
save osc1 osc2 osc3 osc4 osc5 vq1#branch vq2#branch vq3#branch vq4#branch vq5#branch
foreach current 10u 15u 20u 25u 30u 35u
  alterparam istarve = $current
  reset
  tran 20p 100n
  foreach ring 1 2 3 4 5
    let first = 0
    let last = 0
    meas tran first when v(osc$ring)=1.6 rise=2
    meas tran last when v(osc$ring)=1.6 rise=6
    meas tran supply avg i(vq$ring) from=30n to=100n
    let f_mhz = 0
    if first > 0
      let f_mhz = 4/(last - first)/1e6
    end
    let td_ps = 1e5/(f_mhz + 1e-9)
    let iq_ua = -supply*1e6
    echo "ring $ring istarve $current f_mhz = $&f_mhz td_ps = $&td_ps iq_ua = $&iq_ua"
  end
end
.endc
.end
