* ---------------------------------------------------------------------------
* sense_path.inc    Sense path fed like the doubler output
* ---------------------------------------------------------------------------

* SP and SN are the far ends of the doubler's on resistance. The deck puts
* its stimulus between them and VI, so DP and DN sit on the splitter's
* own common mode at the corner.

.subckt sense_path VDD_IN VCC GND CLK_IN AZ_N SP SN VI Q

* supply and bench bias currents
rvdd     VDD_IN VDD 0.1
ipre     IB GND dc {ib_pre}
ispl     VCC VQ dc {ib_spl}

* ---------------------------------------------------------------------------
* Splitter bias
* ---------------------------------------------------------------------------
* The splitter's own replica and VI resistor set the common mode of DP and
* DN, which have no DC path of their own. It lies within 10 mV of the
* whole chain's at every corner.
XMR      VQ   VQ   VI   GND  sg13_lv_nmos  w=5u    l=0.13u  ng=2
XRVI     VI   GND  GND  rppd          w=1u    l=7.5u
XCVI     VI   GND       cap_cmim      w=20u   l=20u
XCVQ     VQ   GND       cap_cmim      w=20u   l=20u

* ---------------------------------------------------------------------------
* Doubler output
* ---------------------------------------------------------------------------
* Each output sees two doubler devices to the source nodes, Ron/2 in all.
* Their gates sit at VQ, the mean of the 10 GHz gate swing.
XMDP     SP   VQ   DP   GND  sg13_lv_nmos  w=20u   l=0.13u  ng=8
XMDN     SN   VQ   DN   GND  sg13_lv_nmos  w=20u   l=0.13u  ng=8

* The modulator quad with BB static and the buffer input behind it load
* each output with about 0.11 pF at every corner.
cmodp    DP   GND  110f
cmodn    DN   GND  110f

* ---------------------------------------------------------------------------
* Preamp and comparator, wired as in the macro
* ---------------------------------------------------------------------------
xpreamp  VDD  GND  IB   DP   DN   SENSEP SENSEN AZ AZ_IN           preamp
xcomp    VDD  GND  CLK_CMP SENSEP SENSEN Q                        comparator
xazin    AZ_IN   AZ      VDD  GND                                 sg13g2_buf_1
xclkcmp  CLK_CMP CLK AZ  VDD  GND                                 sg13g2_or2_1
xaz      AZ      AZ_N    VDD  GND                                 sg13g2_inv_1
rclk     CLK_IN  CLK  50

* wire loads of the macro
cwdp     DP      GND  5f
cwdn     DN      GND  5f
cwsp     SENSEP  GND  3f
cwsn     SENSEN  GND  3f
ccmp     Q       GND  5f

.ends sense_path
