* ---------------------------------------------------------------------------
* preamp.spice    Sense low-pass and two-stage PMOS preamplifier
* ---------------------------------------------------------------------------

.subckt preamp VDD GND IB INP INN OUTP OUTN

* ---------------------------------------------------------------------------
* Input low-pass
* ---------------------------------------------------------------------------
* The series resistors keep the tap near 1 kohm at 20 GHz, so DP and DN
* carry the doubler output to the modulator. The stage 1 gates (about
* 0.8 pF) add to the cmim.
XRFP   INP  FP   GND  rppd          w=1u    l=3.6u               $ 1 kohm
XRFN   INN  FN   GND  rppd          w=1u    l=3.6u
XCFP   FP   GND       cap_cmim      w=10u   l=10u                $ 150 fF
XCFN   FN   GND       cap_cmim      w=10u   l=10u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
XMREF  IB   IB   VDD  VDD  sg13_lv_pmos  w=10u   l=0.5u   ng=2   $ 40 uA from the pin
XMT1   S1   IB   VDD  VDD  sg13_lv_pmos  w=50u   l=0.5u   ng=10  $ 200 uA
XMT2   S2   IB   VDD  VDD  sg13_lv_pmos  w=40u   l=0.5u   ng=8   $ 160 uA
XMNB   NB   IB   VDD  VDD  sg13_lv_pmos  w=5u    l=0.5u   ng=1   $ 20 uA
XMND   NB   NB   GND  GND  sg13_lv_nmos  w=5u    l=2u     ng=1

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
XM1A   N1M  FP   S1   S1   sg13_lv_pmos  w=160u  l=0.3u   ng=32  $ weak inversion, 0.32 mV Vt sigma
XM1B   N1P  FN   S1   S1   sg13_lv_pmos  w=160u  l=0.3u   ng=32
XRL1A  N1M  GND  GND  rppd          w=2u    l=22.4u              $ 2.9 kohm, 0.29 V drop
XRL1B  N1P  GND  GND  rppd          w=2u    l=22.4u

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* The sinks take half of each branch current, so the loads can be twice as
* large for the same 0.42 V output common mode.
XM2A   OUTN N1P  S2   S2   sg13_lv_pmos  w=30u   l=0.2u   ng=6   $ small, offset divided by stage 1
XM2B   OUTP N1M  S2   S2   sg13_lv_pmos  w=30u   l=0.2u   ng=6
XRL2A  OUTN GND  GND  rppd          w=2u    l=86u                $ 11 kohm
XRL2B  OUTP GND  GND  rppd          w=2u    l=86u
XMSA   OUTN NB   GND  GND  sg13_lv_nmos  w=10u   l=2u     ng=2   $ 40 uA, long for matching
XMSB   OUTP NB   GND  GND  sg13_lv_nmos  w=10u   l=2u     ng=2

.ends preamp
