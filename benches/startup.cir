Hogdub VCO start-up and margins, whole analog chain as its load
* ---------------------------------------------------------------------------
* startup.cir    VCO start-up from the supply ramp
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include fixture.inc
.include chain.inc

* trim at 10000, comparator idle in reset
vcode4   code4_in 0 pwl(0 0 1n {vdd})
vcode3   code3_in 0 0
vcode2   code2_in 0 0
vcode1   code1_in 0 0
vcode0   code0_in 0 0
vclk     clk_in 0 pwl(0 0 1n {vdd})

.control
set num_threads=1
save v(xchain.tp) v(xchain.tn) v(xchain.op) v(xchain.on) v(vcc) v(xchain.xvco.basep) v(xchain.xvco.basen) v(xchain.xvco.tail)
+ v(xchain.xvco.varp) v(xchain.xvco.varn) v(xchain.xvco.vtune_int)
+ @q.xchain.xvco.xq3.qnpn13g2[ic] @q.xchain.xvco.xq4.qnpn13g2[ic]
tran 1p 20n 0 2p

* final amplitude and start-up
let vd = v(xchain.tp) - v(xchain.tn)
meas tran tank_vpk max vd from=17n to=20n
let level90 = 0.9 * tank_vpk
meas tran t90 when vd=$&level90 rise=1
let startup_ns = t90 * 1e9
let tank_vpk_v = tank_vpk

* frequency over ten periods
meas tran tfirst when vd=0 rise=1 from=17n
meas tran tlast when vd=0 rise=11 from=17n
let f_vco_ghz = 10 / (tlast - tfirst) / 1e9

* follower output swing, each side
let vfo = (v(xchain.op) - v(xchain.on))/2
meas tran vfo_max max vfo from=17n to=20n
let follower_vpk_v = vfo_max

* sink headroom
meas tran vop_min min v(xchain.op) from=17n to=20n
meas tran von_min min v(xchain.on) from=17n to=20n
let sink_vds_min_v = min(vop_min, von_min)

* core pair forward Vbc
let vbc_p = v(xchain.xvco.basep) - v(xchain.tp)
let vbc_n = v(xchain.xvco.basen) - v(xchain.tn)
meas tran vbcp_max max vbc_p from=17n to=20n
meas tran vbcn_max max vbc_n from=17n to=20n
let vbc_core_max_v = max(vbcp_max, vbcn_max)

* peak Vce, core pair and followers
let vce_p = v(xchain.tp) - v(xchain.xvco.tail)
let vce_n = v(xchain.tn) - v(xchain.xvco.tail)
let vce_fp = v(vcc) - v(xchain.op)
let vce_fn = v(vcc) - v(xchain.on)
meas tran vcep_max max vce_p from=17n to=20n
meas tran vcen_max max vce_n from=17n to=20n
meas tran vcefp_max max vce_fp from=17n to=20n
meas tran vcefn_max max vce_fn from=17n to=20n
let vce_max_v = max(max(vcep_max, vcen_max), max(vcefp_max, vcefn_max))

* varactor oxide, gate to channel
let vox_p = abs(v(xchain.xvco.varp) - v(xchain.xvco.vtune_int))
let vox_n = abs(v(xchain.xvco.varn) - v(xchain.xvco.vtune_int))
meas tran voxp_max max vox_p from=17n to=20n
meas tran voxn_max max vox_n from=17n to=20n
let varactor_vox_max_v = max(voxp_max, voxn_max)

* follower current over a cycle
let icp = @q.xchain.xvco.xq3.qnpn13g2[ic]
let icn = @q.xchain.xvco.xq4.qnpn13g2[ic]
meas tran icp_min min icp from=17n to=20n
meas tran icp_avg avg icp from=17n to=20n
meas tran icn_min min icn from=17n to=20n
meas tran icn_avg avg icn from=17n to=20n
let follower_imin_ratio = min(icp_min / icp_avg, icn_min / icn_avg)


echo "startup_ns = $&startup_ns"
echo "tank_vpk_v = $&tank_vpk_v"
echo "follower_vpk_v = $&follower_vpk_v"
echo "f_vco_ghz = $&f_vco_ghz"
echo "sink_vds_min_v = $&sink_vds_min_v"
echo "vbc_core_max_v = $&vbc_core_max_v"
echo "vce_max_v = $&vce_max_v"
echo "varactor_vox_max_v = $&varactor_vox_max_v"
echo "follower_imin_ratio = $&follower_imin_ratio"
rusage time
.endc

.end
