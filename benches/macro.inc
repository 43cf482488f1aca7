* ---------------------------------------------------------------------------
* macro.inc    Whole macro with clock, reset and baseband
* ---------------------------------------------------------------------------

.param bb      = 0
.csparam bb    = {bb}
.param release = 15n

* The clock also rises once during reset, at 10 ns, so that the logic's
* flops leave their unknown power-up state.
vclk     clk_in 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclk     clk_in clk 50
vrst     rst_in 0 pwl(0 0 {release} 0 {release+50p} {vdd})
rrst     rst_in rst_n 50

* BB is static until 80 ns, then toggles at the baseband rate.
.param half = {bb > 0 ? 0.5/bb : 1}
vbbp     bbp_in 0 pulse({vdd} 0 80n 50p 50p {half-50p} {2*half})
vbbn     bbn_in 0 pulse(0 {vdd} 80n 50p 50p {half-50p} {2*half})
rbbp     bbp_in bbp 50
rbbn     bbn_in bbn 50

xhog     vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk rst_n bbp bbn outp outn done hogdub
cdone    done 0 5f

* start kick of about 1 mV: stands in for the noise that transient analysis lacks
ikick    xhog.xanalog.tn xhog.xanalog.tp pulse(0 10u 1.5n 10p 10p 30p 1)
