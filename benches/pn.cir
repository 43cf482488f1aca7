Hogdub phase noise: Leeson estimate from coil Q and .noise
* ---------------------------------------------------------------------------
* pn.cir    Leeson phase-noise estimate at 1 MHz offset
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice

* ---------------------------------------------------------------------------
* Supplies and bias, DC for the operating point
* ---------------------------------------------------------------------------

.include bias.inc

VCC      vcc    0      {vcc}
VDD      vdd    0      {vdd}
IVCO     vcc    ib_vco {ib_vco}
ISPL     vcc    ib_spl {ib_spl}
IBUF     vcc    ib_buf {ib_buf}
IPRE     ib_pre 0      {ib_pre}
VTSRC    vtsrc  0      DC {vtune} AC 1
RTUNE    vtsrc  vtune  1k

* circuit temperature for kT
BTEMP    temp_c 0      V=temper

* ---------------------------------------------------------------------------
* Whole analog chain, trim at 10000
* ---------------------------------------------------------------------------

VT4      t4     0      {vdd}
VT0      t0     0      0
VCLK     clk    0      {vdd}
VBBP     bbp    0      {vdd}
VBBN     bbn    0      0
XCHAIN   vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk t0
+        t4 t0 t0 t0 t0 bbp bbn outp outn cmp hogdub_analog
RLOAD    outp   outn   50
CCMP     cmp    0      5f

* Start kick of about 1 mV differential, standing in for the noise that
* transient analysis leaves out.
IKICK    xchain.tn xchain.tp PULSE(0 10u 0.2n 10p 10p 30p 1)

* ---------------------------------------------------------------------------
* Starting guesses for the operating point
* ---------------------------------------------------------------------------
* Without these the slow corner's operating point failed gmin and source
* stepping and converged only by ngspice's transient fallback. The bias
* diodes start at 0 V, which leaves the HBTs' self-heating undefined, and
* the comparator's latch and the preamp sit on a symmetric point. The
* values are the transient's means at tt, rounded, and the deck checks that
* the point found agrees with the transient at its corner.
.nodeset v(ib_vco)=0.55 v(ib_spl)=0.96 v(ib_buf)=0.65 v(ib_pre)=0.62
.nodeset v(cmp)=1.2
.nodeset v(xchain.xpreamp.outp)=0.44 v(xchain.xpreamp.outn)=0.44 v(xchain.xpreamp.s1)=0.77

.control
set num_threads=1

* Newton, gmin or source stepping alone, so that a point not converged
* fails the run rather than falling back to a transient one
optran 1 1 1 0 1n 0
op
let temp_k = v(temp_c) + 273.15
set temp_k = "$&temp_k"

* noise factor from the operating point
noise v(xchain.tp,xchain.tn) vtsrc lin 1 10e9 10e9 1
setplot noise1
let total_power = onoise_spectrum^2
let coil_power = onoise_r.xchain.xcoil.rp^2 + onoise_r.xchain.xcoil.rn^2
let noise_factor = total_power / coil_power
set noise_factor = "$&noise_factor"

* tank amplitude and mean node voltages from a short transient
save v(xchain.tp) v(xchain.tn) v(ib_vco) v(xchain.xvco.vbase) v(xchain.xvco.vgate) v(xchain.op)
+ v(ib_spl) v(xchain.xcore.xsplitter_vi) v(ib_buf) v(ib_pre) v(xchain.xpreamp.vref)
+ v(xchain.xvco.tail) v(xchain.dp)
tran 1p 10n 0 2p
let vd = v(xchain.tp) - v(xchain.tn)
meas tran tank_vpk max vd from=8n to=10n

* Bias nodes that the carrier does not rectify, at the operating point
* against the transient's mean over its last 2 ns. The tail and DP/DN
* shift with the carrier's amplitude and are printed apart, and the
* preamp's outputs follow DP/DN.
let op_tran_mv = 0
foreach node ib_vco xchain.xvco.vbase xchain.xvco.vgate xchain.op ib_spl xchain.xcore.xsplitter_vi ib_buf ib_pre xchain.xpreamp.vref
  let node_mean = -1
  meas tran node_mean avg v($node) from=8n to=10n
  let node_op = op1.v($node)
  let node_diff = 1000 * abs(node_mean - node_op)
  if node_diff > op_tran_mv
    let op_tran_mv = node_diff
  end
end
meas tran tail_mean avg v(xchain.xvco.tail) from=8n to=10n
meas tran dp_mean avg v(xchain.dp) from=8n to=10n
let tail_shift_mv = 1000 * (tail_mean - op1.v(xchain.xvco.tail))
let dp_shift_mv = 1000 * (dp_mean - op1.v(xchain.dp))

* Leeson at 10 GHz, then 6 dB for the doubler
let f0 = 10e9
let offset = 1e6
let coil_q = 10
let coil_l = 0.6e-9
let noise_factor = $noise_factor
let tank_r = coil_q * 2 * pi * f0 * coil_l
let signal_power = tank_vpk^2 / (2 * tank_r)
let kt = 1.380649e-23 * $temp_k
let loaded_term = (f0 / (2 * coil_q * offset))^2
let pn1m_vco = 10 * log10(2 * noise_factor * kt / signal_power * (1 + loaded_term))
let pn1m_dbc = pn1m_vco + 6.02
let noise_factor_db = 10 * log10(noise_factor)

echo "pn1m_dbc is an estimate, from Leeson with coil Q = 10 and F from .noise at the operating point, without a flicker corner"
echo "noise_factor_db = $&noise_factor_db"
echo "tank_vpk_v = $&tank_vpk"
echo "op_tran_mv = $&op_tran_mv"
echo "tail_shift_mv = $&tail_shift_mv"
echo "dp_shift_mv = $&dp_shift_mv"
echo "pn1m_dbc = $&pn1m_dbc"
rusage time
.endc

.end
