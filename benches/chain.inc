* ---------------------------------------------------------------------------
* chain.inc    Analog chain with bench-driven trim code
* ---------------------------------------------------------------------------

* The deck drives code4_in to code0_in and clk_in. The sense path stays in
* auto-zero with its comparator in reset, so that no release disturbs a
* phase reading. A deck that needs the release alters vaz.

* the macro's drivers, scaled with the switch width of each bit
xtrim4   trim4 code4_in vdd 0 sg13g2_buf_16
xtrim3   trim3 code3_in vdd 0 sg13g2_buf_8
xtrim2   trim2 code2_in vdd 0 sg13g2_buf_4
xtrim1   trim1 code1_in vdd 0 sg13g2_buf_2
xtrim0   trim0 code0_in vdd 0 sg13g2_buf_1
rclk     clk_in clk 50
vaz      az_in 0 pwl(0 0 1n {vdd})
xaz      az az_in vdd 0 sg13g2_buf_1

* baseband static
vbbp     bbp_in 0 {vdd}
vbbn     bbn_in 0 0
rbbp     bbp_in bbp 50
rbbn     bbn_in bbn 50

xchain   vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk az
+        trim4 trim3 trim2 trim1 trim0 bbp bbn outp outn cmp hogdub_analog
ccmp     cmp 0 5f

* start kick of about 1 mV: stands in for the noise that transient analysis lacks
ikick    xchain.tn xchain.tp pulse(0 10u 1.5n 10p 10p 30p 1)
