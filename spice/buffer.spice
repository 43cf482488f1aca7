* ---------------------------------------------------------------------------
* buffer.spice    npn13G2 CML output buffer into 50 ohm
* ---------------------------------------------------------------------------

.subckt buffer VCC GND IB INP INN OUTP OUTN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* IB (160 uA from VCC) sets 4.8 mA in the pre-stage and 11.2 mA in the
* output pair, for -18 dBm out at the slow corner.
XMREF  IB   IB   GND  GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1
XMB    VB   IB   GND  GND  sg13_lv_nmos  w=4u    l=0.13u  ng=1
XMT1   E1   IB   GND  GND  sg13_lv_nmos  w=120u  l=0.13u  ng=24
XMT2   E2   IB   GND  GND  sg13_lv_nmos  w=280u  l=0.13u  ng=56

* base bias about 0.18 V below VCC
XRB    VCC  VB   GND  rppd          w=1u    l=4.4u
XCB    VB   VCC       cap_cmim      w=20u   l=20u

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------
XCIP   INP  B1P       cap_cmim      w=10u   l=10u
XCIN   INN  B1N       cap_cmim      w=10u   l=10u
XRIP   VB   B1P  GND  rppd          w=0.5u  l=9u
XRIN   VB   B1N  GND  rppd          w=0.5u  l=9u

* ---------------------------------------------------------------------------
* Pre-stage
* ---------------------------------------------------------------------------
* Collectors sit about 0.13 V below the bases. The forward Vbc is accepted
* to keep the gain, because VCC leaves no room for a lower base bias at slow.
XQ1    C1N  B1P  E1   GND  npn13G2  Nx=3
XQ2    C1P  B1N  E1   GND  npn13G2  Nx=3
XRC1N  VCC  C1N  GND  rppd          w=4u    l=3u
XRC1P  VCC  C1P  GND  rppd          w=4u    l=3u

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------
XCCP   C1P  B2P       cap_cmim      w=20u   l=20u
XCCN   C1N  B2N       cap_cmim      w=20u   l=20u
XRBP   VB   B2P  GND  rppd          w=0.5u  l=4u
XRBN   VB   B2N  GND  rppd          w=0.5u  l=4u
XQ3    OUTN B2P  E2   GND  npn13G2  Nx=6
XQ4    OUTP B2N  E2   GND  npn13G2  Nx=6
XRLN   VCC  OUTN GND  rppd          w=8u    l=1.5u
XRLP   VCC  OUTP GND  rppd          w=8u    l=1.5u

.ends buffer
