Hogdub tuning range: doubled carrier at both ends of VTUNE
* ---------------------------------------------------------------------------
* tune.cir    Doubled carrier at the VTUNE extremes
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice

* whole macro held in reset, trim at 10000
.include fixture.inc
.include macro.inc
.param release   = 1
.param vtune     = 0.1
.param vtune_end = {vdd-0.1}
.param tune_step = 13n

.control
set num_threads=1
save v(xhog.xanalog.tp) v(xhog.xanalog.tn)
tran 1p 21n 0 2p

* The carrier is the second harmonic of the tank, counted over 20 tank
* periods after each tuning level has settled.
let tank = v(xhog.xanalog.tp) - v(xhog.xanalog.tn)
meas tran low_first  when tank=0 rise=1  from=10n
meas tran low_last   when tank=0 rise=21 from=10n
meas tran high_first when tank=0 rise=1  from=17n
meas tran high_last  when tank=0 rise=21 from=17n
let f_low_ghz  = 2 * 20 / (low_last - low_first) / 1e9
let f_high_ghz = 2 * 20 / (high_last - high_first) / 1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
.endc
.end
