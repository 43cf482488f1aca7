Hogdub buffer stability: ringing after a kick at one input, buffer alone
* ---------------------------------------------------------------------------
* stability.cir    Buffer kick response and supply current
* ---------------------------------------------------------------------------

.include bias.inc

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vvcc     vcc    0      {vcc}
ibuf     vcc    ib_buf {ib_buf}

* ---------------------------------------------------------------------------
* Modulator output impedance, passive
* ---------------------------------------------------------------------------
* Each side stands in for the modulator's switch in series with the doubler
* output, about 185 ohm, with its drain and wire capacitance.
xrsp     mp     0      0      rppd      w=2u    l=1.3u
xrsn     mn     0      0      rppd      w=2u    l=1.3u
xcsp     mp     0             cap_cmim  w=3.6u  l=3.6u
xcsn     mn     0             cap_cmim  w=3.6u  l=3.6u

* ---------------------------------------------------------------------------
* Buffer into 50 ohm
* ---------------------------------------------------------------------------
xbuf     vcc 0 ib_buf mp mn outp outn buffer
cwoutp   outp   0      15f
cwoutn   outn   0      15f
rload    outp   outn   50

* A kick of 1.5 fC into one input starts the differential and the common
* mode together, since either may ring.
.param t_kick = 0.2n
.csparam t_kick = {t_kick}
ikick    0      mp     pulse(0 50u {t_kick} 10p 10p 20p 1)

.control
set num_threads=1

* supply current from the operating point
op
let supply_ma = -i(vvcc) * 1e3
let tail1_ma = (@q.xbuf.xq1.qnpn13g2[ic] + @q.xbuf.xq2.qnpn13g2[ic]) * 1e3
let tail2_ma = (@q.xbuf.xq3.qnpn13g2[ic] + @q.xbuf.xq4.qnpn13g2[ic]) * 1e3
let tail1_vds_v = v(xbuf.e1)
let tail2_vds_v = v(xbuf.e2)
let vbc_pre_v = v(xbuf.b1p) - v(xbuf.c1n)
let vbc_out_v = v(xbuf.b2p) - v(outn)
set supply_ma = "$&supply_ma"
set tail1_ma = "$&tail1_ma"
set tail2_ma = "$&tail2_ma"
set tail1_vds_v = "$&tail1_vds_v"
set tail2_vds_v = "$&tail2_vds_v"
set vbc_pre_v = "$&vbc_pre_v"
set vbc_out_v = "$&vbc_out_v"

* ringing over 5 ns after the kick
save v(outp) v(outn)
let tstop = t_kick + 5.2n
tran 1p $&tstop 0 1p

* envelope of the larger output swing from its level before the kick
let rest_to = t_kick - 50p
meas tran outp_rest avg v(outp) from=0 to=$&rest_to
meas tran outn_rest avg v(outn) from=0 to=$&rest_to
let swing_p = abs(v(outp) - outp_rest)
let swing_n = abs(v(outn) - outn_rest)
let vout = (swing_p + swing_n + abs(swing_p - swing_n)) / 2

* The kick must reach the load, so a dead buffer fails here.
meas tran t_seen when vout=1u rise=1
let early_from = t_kick
let early_to = t_kick + 1n
let late_from = t_kick + 4n
let late_to = t_kick + 5n
meas tran early_pk max vout from=$&early_from to=$&early_to
meas tran late_pk max vout from=$&late_from to=$&late_to

* A late window below 1 pV is under the solver's resolution, so it reads 1 pV.
let late_floor = (late_pk + 1e-12 + abs(late_pk - 1e-12)) / 2
let decay_db = 20 * log10(early_pk / late_floor)
let kick_mv = early_pk * 1e3
let seen_ps = (t_seen - t_kick) * 1e12

echo "decay_db = $&decay_db"
echo "kick_mv = $&kick_mv"
echo "seen_ps = $&seen_ps"
echo "supply_ma = $supply_ma"
echo "tail1_ma = $tail1_ma"
echo "tail2_ma = $tail2_ma"
echo "tail1_vds_v = $tail1_vds_v"
echo "tail2_vds_v = $tail2_vds_v"
echo "vbc_pre_v = $vbc_pre_v"
echo "vbc_out_v = $vbc_out_v"
rusage time
.endc

.end
