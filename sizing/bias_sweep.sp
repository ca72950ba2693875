bias reference and mirror unit currents
.include corner.sp
.include bosc_bias.spice

vq vddq 0 {vddq}
xbias vbp vbn vddq 0 bosc_bias

* one 2u/2u unit from vbp, as in the follower and the vco, into 2.2 v
vunit unit 0 2.2
xunit unit vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1

.control
set num_threads=1
op
let reference_ua = 1e6 * @n.xbias.xpd.nsg13_hv_pmos[ids]
let vbn_ua = 1e6 * @n.xbias.xnd.nsg13_hv_nmos[ids]
let unit_ua = 1e6 * i(vunit)
let vbp_v = v(vddq) - v(vbp)
echo "reference_ua = $&reference_ua"
echo "vbn_ua = $&vbn_ua"
echo "unit_ua = $&unit_ua"
echo "vsg_v = $&vbp_v"
.endc
.end
