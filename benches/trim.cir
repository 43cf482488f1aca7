Hogdub trim sweep: I-Q phase of all 32 codes, VCO driven
* ---------------------------------------------------------------------------
* trim.cir    Trim code sweep at the VCO frequency
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include blocks.inc
.include fixture.inc
.include chain.inc

* Code k is held from start + k*hold; the last window of each code is read.
.param start  = 12n
.param hold   = 3.5n
.param window = 1n

vcode0   code0_in 0 pulse(0 {vdd} {start+hold-25p}    50p 50p {hold-50p}    {2*hold})
vcode1   code1_in 0 pulse(0 {vdd} {start+2*hold-25p}  50p 50p {2*hold-50p}  {4*hold})
vcode2   code2_in 0 pulse(0 {vdd} {start+4*hold-25p}  50p 50p {4*hold-50p}  {8*hold})
vcode3   code3_in 0 pulse(0 {vdd} {start+8*hold-25p}  50p 50p {8*hold-50p}  {16*hold})
vcode4   code4_in 0 pulse(0 {vdd} {start+16*hold-25p} 50p 50p {16*hold-50p} {32*hold})

* comparator idle in reset
vclk     clk_in 0 pwl(0 0 1n {vdd})

.csparam start  = {start}
.csparam hold   = {hold}
.csparam window = {window}
.csparam vcc    = {vcc}

* Threshold probe: one doubler device, apart from the chain, biased at the
* doubler's operating point. An extracted core renumbers its devices, so
* the doubler's own device can't be probed by name.
vvth_d   vth_d 0 0
vvth_g   vth_g 0 0
vvth_s   vth_s 0 0
xvth     vth_d vth_g vth_s 0 sg13_lv_nmos w=10u l=0.13u ng=4

.control
set num_threads=1
save v(xchain.xcore.ip) v(xchain.xcore.in) v(xchain.xcore.qp) v(xchain.xcore.qn)
+ v(xchain.xcore.ipd) v(xchain.xcore.ind) v(xchain.dp) v(xchain.dn) v(ib_spl)

* doubler threshold at the operating point
op
let vg_op = v(xchain.xcore.qp)
let vd_op = v(xchain.dp)
let vs_op = v(xchain.xcore.ip)
alter vvth_g dc = $&vg_op
alter vvth_d dc = $&vd_op
alter vvth_s dc = $&vs_op
op
let vth = @n.xvth.nsg13_lv_nmos[vth]
set vth_op = $&vth

let tstop = start + 32*hold
tran 1p $&tstop 0 2p
let vth = $vth_op

let code_from_ns = start*1e9
let code_hold_ns = hold*1e9
let window_ns = window*1e9
echo "code_from_ns = $&code_from_ns"
echo "code_hold_ns = $&code_hold_ns"
echo "window_ns = $&window_ns"

let vd = v(xchain.dp) - v(xchain.dn)

* ---------------------------------------------------------------------------
* Bias and overdrive at code 10000
* ---------------------------------------------------------------------------

let ws = start + 17*hold - window
let we = ws + window
meas tran vq_v avg v(ib_spl) from=$&ws to=$&we
let vcc_minus_vq_v = vcc - vq_v
echo "vcc_minus_vq_v = $&vcc_minus_vq_v"

* smallest Vgs - Vt of the four doubler devices, source taken as the lower terminal
let ip = v(xchain.xcore.ip)
let in = v(xchain.xcore.in)
let ipd = v(xchain.xcore.ipd)
let ind = v(xchain.xcore.ind)
let qp = v(xchain.xcore.qp)
let qn = v(xchain.xcore.qn)
let dp = v(xchain.dp)
let dn = v(xchain.dn)
let vgs1 = qp - (ipd + dp - abs(ipd - dp))/2
let vgs2 = qn - (ind + dp - abs(ind - dp))/2
let vgs3 = qn - (ipd + dn - abs(ipd - dn))/2
let vgs4 = qp - (ind + dn - abs(ind - dn))/2
meas tran g1 min vgs1 from=$&ws to=$&we
meas tran g2 min vgs2 from=$&ws to=$&we
meas tran g3 min vgs3 from=$&ws to=$&we
meas tran g4 min vgs4 from=$&ws to=$&we
let vov_min_v = g1 - vth
if g2 - vth < vov_min_v
  let vov_min_v = g2 - vth
end
if g3 - vth < vov_min_v
  let vov_min_v = g3 - vth
end
if g4 - vth < vov_min_v
  let vov_min_v = g4 - vth
end
echo "vov_min_v = $&vov_min_v"

* swings at code 10000
let vi = ip - in
let vq = qp - qn
meas tran imax max vi from=$&ws to=$&we
meas tran qmax max vq from=$&ws to=$&we
meas tran dmax max vd from=$&ws to=$&we
meas tran dmin min vd from=$&ws to=$&we
let i_swing_v = imax/2
let q_swing_v = qmax/2
let dp_20g_mv = 1000*(dmax - dmin)/2
echo "i_swing_v = $&i_swing_v"
echo "q_swing_v = $&q_swing_v"
echo "dp_20g_mv = $&dp_20g_mv"

* waveforms for the phase script
set wr_singlescale
set wr_vecnames
wrdata trim.txt ip in qp qn dp dn
.endc
.end
