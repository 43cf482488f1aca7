Hogdub tuning range: doubled carrier over VTUNE
* ---------------------------------------------------------------------------
* tune.cir    Doubled carrier from 0.1 V to VDD - 0.1 V
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice

* whole macro held in reset, trim at 10000
.include fixture.inc
.include macro.inc
.param release   = 1
.param vtune     = 0.1
.param vtune_end = {vdd-0.1}
.param tune_step = 13n
.csparam vsup = {vdd}

.control
set num_threads=1
save v(xhog.xanalog.tp) v(xhog.xanalog.tn)

* VTUNE levels 0.1, 0.4, 0.7 V and VDD - 0.1 V, each held 6 ns
let vtop = vsup - 0.1
alter @vtune[pwl] = [ 0 0.1 13n 0.1 13.2n 0.4 19n 0.4 19.2n 0.7 25n 0.7 25.2n $&vtop ]
tran 1p 31n 0 2p

* The carrier is the second harmonic of the tank, counted over 20 tank
* periods after each tuning level has settled for 4 ns.
let tank = v(xhog.xanalog.tp) - v(xhog.xanalog.tn)
meas tran low_first  when tank=0 rise=1  from=10n
meas tran low_last   when tank=0 rise=21 from=10n
meas tran mid1_first when tank=0 rise=1  from=17n
meas tran mid1_last  when tank=0 rise=21 from=17n
meas tran mid2_first when tank=0 rise=1  from=23n
meas tran mid2_last  when tank=0 rise=21 from=23n
meas tran high_first when tank=0 rise=1  from=29n
meas tran high_last  when tank=0 rise=21 from=29n
let f_low_ghz  = 2 * 20 / (low_last - low_first) / 1e9
let f_0v4_ghz  = 2 * 20 / (mid1_last - mid1_first) / 1e9
let f_0v7_ghz  = 2 * 20 / (mid2_last - mid2_first) / 1e9
let f_high_ghz = 2 * 20 / (high_last - high_first) / 1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_0v4_ghz = $&f_0v4_ghz"
echo "f_0v7_ghz = $&f_0v7_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "vtune_high_v = $&vtop"
.endc
.end
