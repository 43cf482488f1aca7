* ---------------------------------------------------------------------------
* comparator.spice    PMOS-input StrongARM with SR latch
* ---------------------------------------------------------------------------

.subckt comparator VDD GND CLK INP INN Q

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* Evaluates while CLK is low. Q goes high when INP is above INN.
XMT    T    CLK  VDD  VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=2   $ tail switch, short for speed
* The inputs float on the preamp's coupling caps, so the pair's gate charge
* sets the kick of each evaluation. A 16 um pair lifted the inputs by 0.28 V
* and lost 70 % of their difference at the fast corner; this pair lifts
* them by 0.14 V and keeps two thirds. The latch's mismatch, not the
* pair's, sets the offset at either size.
XM1    X    INP  T    VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1   $ 1.6 mV Vt sigma, small gate charge
XM2    Y    INN  T    VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1
XM3    OA   OB   X    VDD  sg13_lv_pmos  w=12u   l=0.4u   ng=2   $ large latch pair, 3.0 mV sigma in all
XM4    OB   OA   Y    VDD  sg13_lv_pmos  w=12u   l=0.4u   ng=2
XM5    OA   OB   GND  GND  sg13_lv_nmos  w=6u    l=0.8u   ng=2   $ long for matching
XM6    OB   OA   GND  GND  sg13_lv_nmos  w=6u    l=0.8u   ng=2

* reset to ground
XMRX   X    CLK  GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ minimum, reset has 5 ns
XMRY   Y    CLK  GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMRA   OA   CLK  GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMRB   OB   CLK  GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
* OA and OB see only an inverter each, so the latch state puts no unequal
* load on them and the previous decision leaves no hysteresis.
XPIA   RB   OA   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNIA   RB   OA   GND  GND  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XPIB   SB   OB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNIB   SB   OB   GND  GND  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* QS = NAND(SB, QB)
XPQ1   QS   SB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XPQ2   QS   QB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNQ1   QS   SB   NQ   GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNQ2   NQ   QB   GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* QB = NAND(RB, QS)
XPB1   QB   RB   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XPB2   QB   QS   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNB1   QB   RB   NB   GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNB2   NB   QS   GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
* QB drives the output inverter and QS an identical dummy. Unequal loads on
* the two latch nodes showed up as a 0.5 mV offset at nominal.
XPO    Q    QB   VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XNO    Q    QB   GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPD    QD   QS   VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XND    QD   QS   GND  GND  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends comparator
