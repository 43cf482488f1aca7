* ---------------------------------------------------------------------------
* splitter.spice    RC-CR quadrature splitter with trim and bias
* ---------------------------------------------------------------------------

.subckt splitter GND INP INN IP IN QP QN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VQ

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------
XCAP  INP AP  cap_cmim w=26u l=26u      $ 1 pF, 16 ohm at 10 GHz
XCAN  INN AN  cap_cmim w=26u l=26u
XRBP  AP  VI  GND rppd w=1u l=3.6u      $ 1 kohm, keeps the input time constant near 1 ns
XRBN  AN  VI  GND rppd w=1u l=3.6u

* ---------------------------------------------------------------------------
* I side, RC low-pass
* ---------------------------------------------------------------------------
* The doubler loads each I node with about Ron/2 to DP/DN, so the fixed
* capacitor is sized on the loaded node to keep quadrature inside the
* trim range at every corner.
XRIP  AP  IP  GND rppd w=7u   l=1.3u    $ 58 ohm, low enough to flatten the trim steps
XRIN  AN  IN  GND rppd w=7u   l=1.3u
XCIP  IP  GND cap_cmim w=7.2u l=7.2u    $ 80 fF, with the drawn bank's wiring on the node
XCIN  IN  GND cap_cmim w=7.2u l=7.2u
XBP   IP  GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_bank
XBN   IN  GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_bank

* ---------------------------------------------------------------------------
* Q side, CR high-pass
* ---------------------------------------------------------------------------
XCQP  AP  QP  cap_cmim w=7.5u l=7.5u    $ 85 fF, more Q swing within the follower's current
XCQN  AN  QN  cap_cmim w=7.5u l=7.5u
XRQP  QP  VQ  GND rppd w=5u   l=2.1u    $ 123 ohm, keeps the Q lead with the larger capacitor
XRQN  QN  VQ  GND rppd w=5u   l=2.1u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The bias current enters VQ from VCC, because VI + Vgs does not fit under
* VDD at the slow corner.
XMR   VQ  VQ  VI  GND sg13_lv_nmos w=5u   l=0.13u ng=2   $ two doubler fingers, Vov near 0.28 V at tt
XRVI  VI  GND GND rppd w=1u l=7.5u      $ 2 kohm, VI = 0.30 V at 150 uA
XCVI  VI  GND cap_cmim w=20u l=20u      $ 0.6 pF
XCVQ  VQ  GND cap_cmim w=20u l=20u
.ends splitter
