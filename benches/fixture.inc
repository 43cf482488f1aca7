* ---------------------------------------------------------------------------
* fixture.inc    Supplies, bias currents and tuning voltage
* ---------------------------------------------------------------------------

.include bias.inc
.param vtune_end = {vtune}
.param tune_step = 1

* supplies, ramped from 0 in 1 ns
vvcc     vcc_in 0 pwl(0 0 1n {vcc})
vvdd     vdd_in 0 pwl(0 0 1n {vdd})
rvcc     vcc_in vcc 0.1
rvdd     vdd_in vdd 0.1

* bias currents
ivco     vcc ib_vco  pwl(0 0 1n {ib_vco})
ispl     vcc ib_spl  pwl(0 0 1n {ib_spl})
ibuf     vcc ib_buf  pwl(0 0 1n {ib_buf})
ipre     ib_pre 0    pwl(0 0 1n {ib_pre})

* tuning voltage through its source resistance
vtune    tune_in 0 pwl(0 {vtune} {tune_step} {vtune} {tune_step+0.2n} {vtune_end})
rtune    tune_in vtune 1k

* output load
rload    outp outn 50
