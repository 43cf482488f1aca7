* ---------------------------------------------------------------------------
* preamp.spice    Sense low-pass and auto-zeroed two-stage preamp
* ---------------------------------------------------------------------------

.subckt preamp VDD GND IB INP INN CP CN AZ AZ_IN

* ---------------------------------------------------------------------------
* Input low-pass
* ---------------------------------------------------------------------------
* The series resistors keep the tap above 1 kohm at 20 GHz, so DP and DN
* carry the doubler output to the modulator. The stage 1 gates and their
* Miller capacitance add about 0.15 pF to each cmim.
XRFP   INP  FP   GND  rppd          w=1u    l=4.1u               $ 1.12 kohm, 1.02 kohm at the fast corner
XRFN   INN  FN   GND  rppd          w=1u    l=4.1u
XCFP   FP   GND       cap_cmim      w=11u   l=11u                $ 0.19 pF, tau 0.45 ns with the gates
XCFN   FN   GND       cap_cmim      w=11u   l=11u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
XMREF  IB   IB   VDD  VDD  sg13_lv_pmos  w=10u   l=0.5u   ng=2   $ 40 uA from the pin
XMT1   S1   IB   VDD  VDD  sg13_lv_pmos  w=50u   l=0.5u   ng=10  $ 200 uA
XMT2   S2   IB   VDD  VDD  sg13_lv_pmos  w=40u   l=0.5u   ng=8   $ 160 uA

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
XM1A   N1M  FP   S1   S1   sg13_lv_pmos  w=40u   l=0.2u   ng=8   $ small gate load, offset is auto-zeroed
XM1B   N1P  FN   S1   S1   sg13_lv_pmos  w=40u   l=0.2u   ng=8
XRL1A  N1M  GND  GND  rppd          w=2u    l=22.4u              $ 2.9 kohm, 0.29 V drop
XRL1B  N1P  GND  GND  rppd          w=2u    l=22.4u

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* Low loads keep the second stage fast enough for a trim step to settle
* within the 5 ns before its decision.
XM2A   OUTN N1P  S2   S2   sg13_lv_pmos  w=30u   l=0.2u   ng=6   $ small, little Miller load on stage 1
XM2B   OUTP N1M  S2   S2   sg13_lv_pmos  w=30u   l=0.2u   ng=6
XRL2A  OUTN GND  GND  rppd          w=2u    l=43u                $ 5.6 kohm, 0.45 V output level
XRL2B  OUTP GND  GND  rppd          w=2u    l=43u

* ---------------------------------------------------------------------------
* Auto-zero
* ---------------------------------------------------------------------------
* While AZ is high the coupling caps take the output offset, with their
* comparator side held at VREF. AZ_IN shorts the filtered inputs and must
* fall after AZ, so that the caps never take part of the input signal. The
* short works against the filter resistors, so the held offset still keeps
* 2 to 4 % of the DC input at code 10000.
XCCP   CP   OUTP      cap_cmim      w=15u   l=15u                $ 0.36 pF, large against the comparator gates
XCCN   CN   OUTN      cap_cmim      w=15u   l=15u
XSWP   CP   AZ   VREF GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1   $ caps follow the output before release at slow
XSWN   CN   AZ   VREF GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1
XSWI   FP   AZ_IN FN  GND  sg13_lv_nmos  w=20u   l=0.13u  ng=4   $ 60 ohm against 2.2 kohm, charge decays in the filter

* comparator common mode
* A resistor rather than a diode sets VREF, because an NMOS diode at the slow
* corner sits too high for the PMOS-input comparator.
XMT3   VREF IB   VDD  VDD  sg13_lv_pmos  w=5u    l=0.5u   ng=1   $ 20 uA
XRVR   VREF GND  GND  rppd          w=1u    l=68u                $ 18 kohm, 0.36 V, quick decisions at the slow corner

.ends preamp
