v-to-i current, gm r and input-referred gm against nmos width and rppd length
.include corner.sp
.include bosc_bias.spice
.include bosc_follower.spice
.param vh=1.2

vq vddq 0 {vddq}
vh hold 0 {vh}
xbias vbp vbn vddq 0 bosc_bias
xfol hold vctl vbp vddq 0 bosc_follower

* drains at the itrim level
vd1 d1 0 2.0
vd2 d2 0 2.0
vd3 d3 0 2.0
vd4 d4 0 2.0
vd5 d5 0 2.0
vdf df 0 2.0

* trials: 16u/2u on rppd 2u/140u, nmos 8u, 16u at l=1u on rppd 1u/70u, then 8u on 60u and 80u
xn1 d1 vctl s1 0 sg13_hv_nmos w=16u l=2u ng=4
xr1 s1 0 0 rppd w=2u l=140u b=0
xn2 d2 vctl s2 0 sg13_hv_nmos w=8u l=1u ng=2
xr2 s2 0 0 rppd w=1u l=70u b=0
xn3 d3 vctl s3 0 sg13_hv_nmos w=16u l=1u ng=4
xr3 s3 0 0 rppd w=1u l=70u b=0
xn4 d4 vctl s4 0 sg13_hv_nmos w=8u l=1u ng=2
xr4 s4 0 0 rppd w=1u l=60u b=0
xn5 d5 vctl s5 0 sg13_hv_nmos w=8u l=1u ng=2
xr5 s5 0 0 rppd w=1u l=80u b=0

* three fixed-current units
xf1 df vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1
xf2 df vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1
xf3 df vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1

.control
set num_threads=1
op
let ifix_ua = i(vdf)*1e6
echo "fixed three units ifix_ua = $&ifix_ua"
let gm_id = @n.xn1.nsg13_hv_nmos[gm]/@n.xn1.nsg13_hv_nmos[ids]
let gm_r = @n.xn1.nsg13_hv_nmos[gm]*v(s1)/@n.xn1.nsg13_hv_nmos[ids]
let n = 1 + @n.xn1.nsg13_hv_nmos[gmb]/@n.xn1.nsg13_hv_nmos[gm]
let v_r = v(s1)
echo "vtoi trial 1 hold 1.20 gm_id = $&gm_id gm_r = $&gm_r n = $&n v_r = $&v_r"

let gm_id = @n.xn2.nsg13_hv_nmos[gm]/@n.xn2.nsg13_hv_nmos[ids]
let gm_r = @n.xn2.nsg13_hv_nmos[gm]*v(s2)/@n.xn2.nsg13_hv_nmos[ids]
let n = 1 + @n.xn2.nsg13_hv_nmos[gmb]/@n.xn2.nsg13_hv_nmos[gm]
let v_r = v(s2)
echo "vtoi trial 2 hold 1.20 gm_id = $&gm_id gm_r = $&gm_r n = $&n v_r = $&v_r"

let gm_id = @n.xn3.nsg13_hv_nmos[gm]/@n.xn3.nsg13_hv_nmos[ids]
let gm_r = @n.xn3.nsg13_hv_nmos[gm]*v(s3)/@n.xn3.nsg13_hv_nmos[ids]
let n = 1 + @n.xn3.nsg13_hv_nmos[gmb]/@n.xn3.nsg13_hv_nmos[gm]
let v_r = v(s3)
echo "vtoi trial 3 hold 1.20 gm_id = $&gm_id gm_r = $&gm_r n = $&n v_r = $&v_r"

let gm_id = @n.xn4.nsg13_hv_nmos[gm]/@n.xn4.nsg13_hv_nmos[ids]
let gm_r = @n.xn4.nsg13_hv_nmos[gm]*v(s4)/@n.xn4.nsg13_hv_nmos[ids]
let n = 1 + @n.xn4.nsg13_hv_nmos[gmb]/@n.xn4.nsg13_hv_nmos[gm]
let v_r = v(s4)
echo "vtoi trial 4 hold 1.20 gm_id = $&gm_id gm_r = $&gm_r n = $&n v_r = $&v_r"

let gm_id = @n.xn5.nsg13_hv_nmos[gm]/@n.xn5.nsg13_hv_nmos[ids]
let gm_r = @n.xn5.nsg13_hv_nmos[gm]*v(s5)/@n.xn5.nsg13_hv_nmos[ids]
let n = 1 + @n.xn5.nsg13_hv_nmos[gmb]/@n.xn5.nsg13_hv_nmos[gm]
let v_r = v(s5)
echo "vtoi trial 5 hold 1.20 gm_id = $&gm_id gm_r = $&gm_r n = $&n v_r = $&v_r"

dc vh 1.0 1.4 0.01
foreach trial 1 2 3 4 5
  let current = -i(vd$trial)
  let slope = deriv(current)
  let resistance = v(s$trial)/current
  let control = deriv(v(vctl))
  foreach point 8 20 32
    let input = v(hold)[$point]
    let i_ua = current[$point]*1e6
    let gm_in_us = slope[$point]*1e6
    let gmr_eff = slope[$point]/control[$point]*resistance[$point]
    let idiode_ua = i_ua - i(vdf)[$point]*1e6
    echo "vtoi trial $trial hold $&input i_ua = $&i_ua gm_in_us = $&gm_in_us gmr_eff = $&gmr_eff idiode_ua = $&idiode_ua"
  end
end
.endc
.end
