* ---------------------------------------------------------------------------
* buffer.spice    npn13G2 CML output buffer into 50 ohm
* ---------------------------------------------------------------------------

.subckt buffer VCC GND IB INP INN OUTP OUTN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* IB is 160 uA from VCC, raised from 100 uA for -18 dBm out at the slow
* corner. The buffer draws 14.8 mA at tt.
XMREF  IB   IB   GND  GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1   $ reference diode
XMB    VB   IB   GND  GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1   $ 1x, base bias current
XMT1   E1   IB   GND  GND  sg13_lv_nmos  w=120u  l=0.13u  ng=24  $ 30x, pre-stage tail
XMT2   E2   IB   GND  GND  sg13_lv_nmos  w=280u  l=0.13u  ng=56  $ 70x, output tail

* base bias, 0.26 V below VCC at 160 uA
XRB    VCC  VB   GND  rppd          w=1u    l=4.4u
XCB    VB   VCC       cap_cmim      w=20u   l=20u                $ 0.6 pF, AC ground for the bases

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------
XCIP   INP  B1P       cap_cmim      w=10u   l=10u                $ 150 fF, small to spare MP/MN
XCIN   INN  B1N       cap_cmim      w=10u   l=10u
XRIP   VB   B1P  GND  rppd          w=0.5u  l=9u                 $ about 4.7 kohm, light on MP/MN
XRIN   VB   B1N  GND  rppd          w=0.5u  l=9u

* ---------------------------------------------------------------------------
* Pre-stage
* ---------------------------------------------------------------------------
* Collectors sit about 0.20 V below the bases at tt with 160 uA of IB. The
* forward Vbc is accepted to keep the gain, because VCC leaves no room for a
* lower base bias at slow.
XQ1    C1N  B1P  E1   GND  npn13G2  Nx=3                       $ Nx=3 against emitter degeneration
XQ2    C1P  B1N  E1   GND  npn13G2  Nx=3
XRC1N  VCC  C1N  GND  rppd          w=4u    l=3u                 $ 210 ohm, gain against bandwidth
XRC1P  VCC  C1P  GND  rppd          w=4u    l=3u

* Cross-coupled caps take the Miller current of Cbc off MP/MN, which lifts
* the modulator's output at 85 C by about 15 %. More than Cbc lowers the
* pre-stage gain.
XCN1P  B1P  C1P       cap_cmim      w=2.2u  l=2.2u               $ about 8 fF, near Cbc of Nx=3
XCN1N  B1N  C1N       cap_cmim      w=2.2u  l=2.2u

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------
XCCP   C1P  B2P       cap_cmim      w=20u   l=20u                $ 0.6 pF, 13 ohm at 20 GHz
XCCN   C1N  B2N       cap_cmim      w=20u   l=20u
XRBP   VB   B2P  GND  rppd          w=0.5u  l=4u                 $ about 2 kohm, base bias
XRBN   VB   B2N  GND  rppd          w=0.5u  l=4u
XQ3    OUTN B2P  E2   GND  npn13G2  Nx=6                       $ Nx=6 for the 11 mA tail
XQ4    OUTP B2N  E2   GND  npn13G2  Nx=6
XRLN   VCC  OUTN GND  rppd          w=8u    l=2.5u               $ about 90 ohm, 0.2 V of forward Vbc at fast
XRLP   VCC  OUTP GND  rppd          w=8u    l=2.5u

* Cross-coupled caps well above Cbc give positive feedback that restores
* the gain lost at 85 C. Keep them near this size, because the loop gain is
* already about 0.4 at fast and a larger cap moves the pair toward a latch.
XCN2P  B2P  OUTP      cap_cmim      w=6.6u  l=6.6u               $ about 65 fF, peaks the gain near 20 GHz
XCN2N  B2N  OUTN      cap_cmim      w=6.6u  l=6.6u

.ends buffer
