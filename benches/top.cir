Hogdub whole circuit: start-up calibration, carrier and BPSK
* ---------------------------------------------------------------------------
* top.cir    Whole circuit calibrating, then modulating
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice

.include fixture.inc
.include macro.inc
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xhog.xanalog.xcore.ip) v(xhog.xanalog.xcore.in) v(xhog.xanalog.xcore.qp) v(xhog.xanalog.xcore.qn)
+ v(xhog.xanalog.dp) v(xhog.xanalog.dn)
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
let threshold = supply_level/2
let code_value = 16*(code4 gt threshold) + 8*(code3 gt threshold) + 4*(code2 gt threshold) + 2*(code1 gt threshold) + (code0 gt threshold)
echo "code = $&code_value"
meas tran done_v find v(done) at=79n

* supply power
let supply_power = -(v(vcc)*i(vvcc) + v(vdd)*i(vvdd))
meas tran power_w avg supply_power from=72n to=80n
let power_value = power_w*1e3
echo "power_mw = $&power_value"

* waveforms for the spectrum script
let ip = v(xhog.xanalog.xcore.ip)
let in = v(xhog.xanalog.xcore.in)
let qp = v(xhog.xanalog.xcore.qp)
let qn = v(xhog.xanalog.xcore.qn)
let dp = v(xhog.xanalog.dp)
let dn = v(xhog.xanalog.dn)
let outp = v(outp)
let outn = v(outn)
let trim4 = v(xhog.trim4)
let trim3 = v(xhog.trim3)
let trim2 = v(xhog.trim2)
let trim1 = v(xhog.trim1)
let trim0 = v(xhog.trim0)
set wr_singlescale
set wr_vecnames
wrdata top.txt ip in qp qn dp dn outp outn trim4 trim3 trim2 trim1 trim0
.endc
.end
