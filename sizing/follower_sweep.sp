follower gain and output level against source-follower size, 10 ua from vbp
.include corner.sp
.include bosc_bias.spice
.param vh=1.2

vq vddq 0 {vddq}
vh hold 0 {vh}
xbias vbp vbn vddq 0 bosc_bias

* trials: 4u/1u on a 2u/2u source (first cut), 8u/2u and 16u/4u on a 4.3u/4u source
xcs1 out1 vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1
xsf1 0 hold out1 out1 sg13_hv_pmos w=4u l=1u ng=2
xcs2 out2 vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1
xsf2 0 hold out2 out2 sg13_hv_pmos w=8u l=2u ng=2
xcs3 out3 vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1
xsf3 0 hold out3 out3 sg13_hv_pmos w=16u l=4u ng=4

.control
set num_threads=1
op
let ids_ua = @n.xsf2.nsg13_hv_pmos[ids]*1e6
let gm_id = @n.xsf2.nsg13_hv_pmos[gm]/@n.xsf2.nsg13_hv_pmos[ids]
echo "follower 8u/2u hold 1.20 ids_ua = $&ids_ua gm_id = $&gm_id"

dc vh 1.0 1.4 0.01
let gain1 = deriv(v(out1))
let gain2 = deriv(v(out2))
let gain3 = deriv(v(out3))
foreach point 8 20 32
  let input = v(hold)[$point]
  let level1 = v(out1)[$point]
  let level2 = v(out2)[$point]
  let level3 = v(out3)[$point]
  let a1 = gain1[$point]
  let a2 = gain2[$point]
  let a3 = gain3[$point]
  echo "follower hold $&input 4u/1u out = $&level1 gain = $&a1"
  echo "follower hold $&input 8u/2u out = $&level2 gain = $&a2"
  echo "follower hold $&input 16u/4u out = $&level3 gain = $&a3"
end
.endc
.end
