* ---------------------------------------------------------------------------
* hogdub.spice    Hogdub top level wiring
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Analog chain
* ---------------------------------------------------------------------------

.subckt hogdub_analog VCC VDD GND VTUNE IB_VCO IB_SPL IB_BUF IB_PRE CLK AZ
+                     TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BBP BBN OUTP OUTN CMP

* carrier path
xcoil   TP TN VCC                                                coil
xvco    VCC GND VTUNE IB_VCO TP TN OP ON                         vco
xcore   VCC VDD GND OP ON TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BBP BBN
+       DP DN MP MN IB_SPL                                       core
xbuffer VCC GND IB_BUF MP MN OUTP OUTN                           buffer

* sense path
xpreamp VDD GND IB_PRE DP DN SENSEP SENSEN AZ AZ_IN              preamp
xcomp   VDD GND CLK_CMP SENSEP SENSEN CMP                        comparator

* The input short opens one gate delay after the held caps. The comparator
* stays in reset while AZ is high, so it kicks nothing onto the caps.
xazin   AZ_IN   AZ      VDD GND                                  sg13g2_buf_1
xclkcmp CLK_CMP CLK AZ  VDD GND                                  sg13g2_or2_1

* estimated wire loads between blocks
cwtp    TP     GND 10f
cwtn    TN     GND 10f
cwop    OP     GND 10f
cwon    ON     GND 10f
cwdp    DP     GND 5f
cwdn    DN     GND 5f
cwmp    MP     GND 5f
cwmn    MN     GND 5f
cwoutp  OUTP   GND 15f
cwoutn  OUTN   GND 15f
cwsp    SENSEP GND 3f
cwsn    SENSEN GND 3f

.ends hogdub_analog

* ---------------------------------------------------------------------------
* Whole macro with its calibration logic
* ---------------------------------------------------------------------------

.subckt hogdub VCC VDD GND VTUNE IB_VCO IB_SPL IB_BUF IB_PRE CLK RST_N BBP BBN OUTP OUTN DONE

xanalog VCC VDD GND VTUNE IB_VCO IB_SPL IB_BUF IB_PRE CLK AZ
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BBP BBN OUTP OUTN CMP      hogdub_analog

* The search and the auto-zero phase run in Icarus through d_cosim. The
* bridge thresholds sit at mid-supply with no dead band, because an unknown
* level between them gives the flops a second edge.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"] delay=100p
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p)

alogic_in  [CLK RST_N CMP] [clk_d rst_n_d cmp_d]                 to_logic
alogic     [clk_d rst_n_d cmp_d]
+          [t4_d t3_d t2_d t1_d t0_d done_d az_n_d]              cal_logic
alogic_out [t4_d t3_d t2_d t1_d t0_d done_d az_n_d]
+          [CODE4 CODE3 CODE2 CODE1 CODE0 DONE_L AZ_NL]          to_analog

* trim drivers
* Each driver is scaled with the switch width of its bit, so the five edges
* land together. With buf_1 on every bit, the step from 01111 to 10000
* glitched the filtered DC term by 13 mV at the slow corner, and the preamp
* had not shed it by the decision; with these drivers the glitch is 1.6 mV.
xdrive4 TRIM4 CODE4  VDD GND sg13g2_buf_16                       $ 96 um of switch gate on both banks
xdrive3 TRIM3 CODE3  VDD GND sg13g2_buf_8                        $ 48 um
xdrive2 TRIM2 CODE2  VDD GND sg13g2_buf_4                        $ 24 um
xdrive1 TRIM1 CODE1  VDD GND sg13g2_buf_2                        $ 12 um
xdrive0 TRIM0 CODE0  VDD GND sg13g2_buf_1                        $ 6 um
xdone   DONE  DONE_L VDD GND sg13g2_buf_1
xaz     AZ    AZ_NL  VDD GND sg13g2_inv_1

.ends hogdub
