bias reference and mirror unit currents
.include corner.sp
.include bosc_bias.spice

vq vddq 0 {vddq}
xbias vbp vbn vddq 0 bosc_bias

* a 2u/2u unit and the 4.3u/4u unit of the follower source and the fixed current, into 2.2 v
vunit unit 0 2.2
xunit unit vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1
vlong long 0 2.2
xlong long vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1

.control
set num_threads=1
op
let reference_ua = 1e6 * @n.xbias.xpd.nsg13_hv_pmos[ids]
let vbn_ua = 1e6 * @n.xbias.xnd.nsg13_hv_nmos[ids]
let unit_ua = 1e6 * i(vunit)
let long_unit_ua = 1e6 * i(vlong)
let vbp_v = v(vddq) - v(vbp)
echo "reference_ua = $&reference_ua"
echo "vbn_ua = $&vbn_ua"
echo "unit_ua = $&unit_ua"
echo "long_unit_ua = $&long_unit_ua"
echo "vsg_v = $&vbp_v"
.endc
.end
