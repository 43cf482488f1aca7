Hogdub spurs: VCO, core and buffer at code 10000 with a 500 MHz baseband
* ---------------------------------------------------------------------------
* spurs.cir    Feedthrough, 30 GHz spur and suppression under mismatch
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include fixture.inc

.param bb       = 500e6
.param bb_start = 14n
.param half     = {0.5/bb}
.csparam bb       = {bb}
.csparam bb_start = {bb_start}

* ---------------------------------------------------------------------------
* Trim 10000 through kit cells, sense path held in auto-zero
* ---------------------------------------------------------------------------
vcode_hi code_hi 0 pwl(0 0 1n {vdd})
xtrim4   trim4 code_hi vdd 0 sg13g2_buf_16
xtrim3   trim3 0       vdd 0 sg13g2_buf_8
xtrim2   trim2 0       vdd 0 sg13g2_buf_4
xtrim1   trim1 0       vdd 0 sg13g2_buf_2
xtrim0   trim0 0       vdd 0 sg13g2_buf_1
vclk     clk_in 0 pwl(0 0 1n {vdd})
rclk     clk_in clk 50
vaz      az_in 0 pwl(0 0 1n {vdd})
xaz      az az_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Baseband through 50 ohm, static until bb_start
* ---------------------------------------------------------------------------
vbbp     bbp_in 0 pulse({vdd} 0 {bb_start} 50p 50p {half-50p} {2*half})
vbbn     bbn_in 0 pulse(0 {vdd} {bb_start} 50p 50p {half-50p} {2*half})
rbbp     bbp_in bbp 50
rbbn     bbn_in bbn 50

xchain   vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk az
+        trim4 trim3 trim2 trim1 trim0 bbp bbn outp outn cmp hogdub_analog
ccmp     cmp 0 5f

* start kick of about 1 mV: stands in for the noise that transient analysis lacks
ikick    xchain.tn xchain.tp pulse(0 10u 1.5n 10p 10p 30p 1)

.control
set num_threads=1
save v(outp) v(outn)
let tstop = bb_start + 8n
tran 1p $&tstop 0 2p

* windows
let carrier_from_ns = bb_start*1e9 - 4
let carrier_to_ns = bb_start*1e9
let bb_from_ns = bb_start*1e9
let bb_to_ns = tstop*1e9
echo "carrier_from_ns = $&carrier_from_ns"
echo "carrier_to_ns = $&carrier_to_ns"
echo "bb_from_ns = $&bb_from_ns"
echo "bb_to_ns = $&bb_to_ns"
echo "bb_hz = $&bb"

set wr_singlescale
set wr_vecnames
let outp = v(outp)
let outn = v(outn)
wrdata spurs.txt outp outn
.endc
.end
