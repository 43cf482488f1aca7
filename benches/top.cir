Hogdub whole circuit: start-up calibration, carrier and BPSK
* ---------------------------------------------------------------------------
* top.cir    Whole circuit calibrating, then modulating
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice

.param bb      = 0
.param vtune   = {vdd/2}
.param ib_vco  = 300u
.param ib_spl  = 100u
.param ib_buf  = 200u
.param ib_pre  = 20u

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vvcc     vcc_in 0 pwl(0 0 1n {vcc})
vvdd     vdd_in 0 pwl(0 0 1n {vdd})
rvcc     vcc_in vcc 0.1
rvdd     vdd_in vdd 0.1
ivco     vcc ib_vco  pwl(0 0 1n {ib_vco})
ispl     vcc ib_spl  pwl(0 0 1n {ib_spl})
ibuf     vcc ib_buf  pwl(0 0 1n {ib_buf})
ipre     ib_pre 0    pwl(0 0 1n {ib_pre})
vtune    tune_in 0 {vtune}
rtune    tune_in vtune 1k

* ---------------------------------------------------------------------------
* Clock, reset and baseband
* ---------------------------------------------------------------------------

* The clock also rises once during reset at 10 ns, so that the logic's
* flops leave their unknown power-up state.
vclk     clk_in 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclk     clk_in clk 50
vrst     rst_in 0 pwl(0 0 15n 0 15.05n {vdd})
rrst     rst_in rst_n 50

* BB is static until 80 ns, then toggles at the baseband rate.
.param half = {bb > 0 ? 0.5/bb : 1}
vbbp     bbp_in 0 pulse({vdd} 0 80n 50p 50p {half-50p} {2*half})
vbbn     bbn_in 0 pulse(0 {vdd} 80n 50p 50p {half-50p} {2*half})
rbbp     bbp_in bbp 50
rbbn     bbn_in bbn 50

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

xhog     vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk rst_n bbp bbn outp outn done hogdub
rload    outp outn 50
cdone    done 0 5f

* start kick: stands in for the noise that transient analysis lacks
ikick    0 xhog.tp pwl(0 0 1.5n 0 1.6n 1m 1.7n 0)

.control
set num_threads=1
save v(outp) v(outn) v(xhog.xcore.ip) v(xhog.xcore.in) v(xhog.xcore.qp) v(xhog.xcore.qn)
+ v(xhog.trim4) v(xhog.trim3) v(xhog.trim2) v(xhog.trim1) v(xhog.trim0) v(done)
+ i(vvcc) i(vvdd) v(vcc) v(vdd)
tran 1p 96n 0 2p

* windows
echo "before_from_ns = 12"
echo "before_to_ns = 20"
echo "carrier_from_ns = 72"
echo "carrier_to_ns = 80"
echo "bb_from_ns = 80"
echo "bb_to_ns = 96"
echo "bb_hz = $&bb"

* trim code
meas tran code4 find v(xhog.trim4) at=79n
meas tran code3 find v(xhog.trim3) at=79n
meas tran code2 find v(xhog.trim2) at=79n
meas tran code1 find v(xhog.trim1) at=79n
meas tran code0 find v(xhog.trim0) at=79n
let half_supply = vdd/2
let code_value = 16*(code4 gt half_supply[0]) + 8*(code3 gt half_supply[0]) + 4*(code2 gt half_supply[0]) + 2*(code1 gt half_supply[0]) + (code0 gt half_supply[0])
echo "code = $&code_value"
meas tran done_v find v(done) at=79n

* supply power
let supply_power = -(v(vcc)*i(vvcc) + v(vdd)*i(vvdd))
meas tran power_w avg supply_power from=72n to=80n
let power_value = power_w*1e3
echo "power_mw = $&power_value"

* waveforms for the spectrum script
let ip = v(xhog.xcore.ip)
let in = v(xhog.xcore.in)
let qp = v(xhog.xcore.qp)
let qn = v(xhog.xcore.qn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata top.txt ip in qp qn outp outn
.endc
.end
