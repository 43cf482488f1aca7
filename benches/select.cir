Hogdub output chain selectivity: DP/DN to the 50 ohm load, VCO held off
* ---------------------------------------------------------------------------
* select.cir    Output chain gain at 10, 20 and 30 GHz
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include bias.inc

* ---------------------------------------------------------------------------
* Supplies and bias, DC for the operating point
* ---------------------------------------------------------------------------
* The VCO's bias is held at zero, so its tank and the splitter rest at DC and
* the doubler and modulator quads sit at their own DC operating point. Its
* reference node keeps a 100 kohm bench resistor to ground, which defines the
* node that the zero current leaves floating.
vvcc     vcc    0      {vcc}
vvdd     vdd    0      {vdd}
ispl     vcc    ib_spl {ib_spl}
ibuf     vcc    ib_buf {ib_buf}
ipre     ib_pre 0      {ib_pre}
rvco     ib_vco 0      100k
vtsrc    vtsrc  0      {vtune}
rtune    vtsrc  vtune  1k

* ---------------------------------------------------------------------------
* Trim 10000 through kit cells, sense path in auto-zero, baseband static
* ---------------------------------------------------------------------------
vcode    code_hi 0     {vdd}
xtrim4   trim4 code_hi vdd 0 sg13g2_buf_16
xtrim3   trim3 0       vdd 0 sg13g2_buf_8
xtrim2   trim2 0       vdd 0 sg13g2_buf_4
xtrim1   trim1 0       vdd 0 sg13g2_buf_2
xtrim0   trim0 0       vdd 0 sg13g2_buf_1
vclk     clk_in 0      {vdd}
rclk     clk_in clk    50
vaz      az_in  0      {vdd}
xaz      az az_in vdd 0 sg13g2_buf_1
vbbp     bbp_in 0      {vdd}
vbbn     bbn_in 0      0
rbbp     bbp_in bbp    50
rbbn     bbn_in bbn    50

xchain   vcc vdd 0 vtune ib_vco ib_spl ib_buf ib_pre clk az
+        trim4 trim3 trim2 trim1 trim0 bbp bbn outp outn cmp hogdub_analog
ccmp     cmp    0      5f
rload    outp   outn   50

* Differential test current into the core's own DP/DN ports, so that the
* doubler, the sense tap and the modulator load them as in operation.
iinj     xchain.dn xchain.dp dc 0 ac 100u

.control
set num_threads=1

* Operating point by Newton, gmin or source stepping alone. The transient
* fallback is switched off because it leaves the quads at an unsettled point.
optran 1 1 1 0 1n 0
op

ac lin 601 5e9 35e9
let gain = abs(v(outp) - v(outn)) / abs(v(xchain.dp) - v(xchain.dn))
let gain_db = db(gain)
meas ac gain10_db find gain_db at=10e9
meas ac gain20_db find gain_db at=20e9
meas ac gain30_db find gain_db at=30e9
meas ac band_max max gain_db from=19.6e9 to=20.4e9
meas ac band_min min gain_db from=19.6e9 to=20.4e9

let gain20 = 10^(gain20_db/20)
let rej10_db = gain20_db - gain10_db
let rej30_db = gain20_db - gain30_db
let flat_db = band_max - band_min
echo "gain20 = $&gain20"
echo "rej10_db = $&rej10_db"
echo "rej30_db = $&rej30_db"
echo "flat_db = $&flat_db"
rusage time
.endc

.end
