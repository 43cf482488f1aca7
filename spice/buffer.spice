* ---------------------------------------------------------------------------
* buffer.spice    Tuned npn13G2 CML output buffer into 50 ohm
* ---------------------------------------------------------------------------

.subckt buffer VCC GND IB INP INN OUTP OUTN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* IB is 160 uA from VCC. The mirrors are 0.5 um long, because at 0.13 um
* the tails lost 13 to 25 % of their ratio at their 0.2 to 0.4 V of Vds.
XMREF  IB   IB   GND  GND  sg13_lv_nmos  w=16u   l=0.5u   ng=4   $ reference diode
XMB    VB   IB   GND  GND  sg13_lv_nmos  w=8u    l=0.5u   ng=2   $ base bias current
XMT1   T1   IB   GND  GND  sg13_lv_nmos  w=480u  l=0.5u   ng=96  $ 30x, pre-stage tail
XMT2   E2   IB   GND  GND  sg13_lv_nmos  w=800u  l=0.5u   ng=160 $ 50x, output tail

* base bias, about 0.15 V below VCC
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
* Pre-stage, tuned to 20 GHz
* ---------------------------------------------------------------------------
XQ1    C1N  B1P  E1P  GND  npn13G2  Nx=2                       $ 2.4 mA a side, light on MP/MN
XQ2    C1P  B1N  E1N  GND  npn13G2  Nx=2
XRE1P  E1P  E1   GND  rppd          w=12u   l=0.5u               $ 17 ohm, holds the gain over temperature
XRE1N  E1N  E1   GND  rppd          w=12u   l=0.5u

* The centre tap reaches VCC through 12 ohm, which carries the tank's
* common mode and no differential current. Without it the common mode
* rang with the coil's Q of 10 and oscillated near 19 GHz (see Tail nodes).
XLOAD  C1P  C1N  CT1  S1P  S1N      load_coil
XRCT   VCC  CT1  GND  rppd          w=16u   l=0.5u               $ 12 ohm, collectors 60 mV below VCC
XRQ    C1P  C1N  GND  rppd          w=1u    l=11.3u              $ 3 kohm across, loaded Q near 4

* 10 GHz series trap across the load
XCSP   C1P  S1P       cap_cmim      w=5.8u  l=5.8u               $ 51 fF, 10 GHz with 5 nH
XCSN   C1N  S1N       cap_cmim      w=5.8u  l=5.8u

* Neutralization by the base-collector junction of a cross-coupled dummy
* at the same Vbc, which takes the Miller current of Cbc off MP/MN and
* tracks Cbc over process and temperature. A cmim here over-neutralized at
* ff with wcs caps and oscillated.
XQN1   C1P  B1P  B1P  GND  npn13G2  Nx=2                       $ same size as XQ2, so its junction matches Cbc
XQN2   C1N  B1N  B1N  GND  npn13G2  Nx=2

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------
XCCP   C1P  B2P       cap_cmim      w=20u   l=20u                $ 0.6 pF, 13 ohm at 20 GHz
XCCN   C1N  B2N       cap_cmim      w=20u   l=20u
XRBP   VB   B2P  GND  rppd          w=0.5u  l=9u                 $ about 4.7 kohm, light on the tank
XRBN   VB   B2N  GND  rppd          w=0.5u  l=9u
XQ3    OUTN B2P  E2P  GND  npn13G2  Nx=4                       $ 4 mA a side into 80 ohm and the load
XQ4    OUTP B2N  E2N  GND  npn13G2  Nx=4
XRE2P  E2P  E2   GND  rppd          w=28u   l=0.5u               $ 7 ohm
XRE2N  E2N  E2   GND  rppd          w=28u   l=0.5u

XRLN   VCC  OUTN GND  rppd          w=4u    l=1u                 $ about 80 ohm
XRLP   VCC  OUTP GND  rppd          w=4u    l=1u

* ---------------------------------------------------------------------------
* Tail nodes
* ---------------------------------------------------------------------------
* The pre-stage tail is kept off AC ground, so the pair rejects the
* modulator's 20 GHz common mode. Its mirror sits behind 9 ohm, because
* its drain capacitance alone gave a common-mode gain of 3.6, and mismatch
* in the pair turned that into carrier at the load.
XRT1   E1   T1   GND  rppd          w=24u   l=0.5u               $ 9 ohm, 40 mV

* The output tail is held at AC ground. With only the mirror's drain
* capacitance there, the pair acted in common mode as a follower with a
* capacitive emitter load, whose negative input resistance sustained the
* tank's common-mode resonance near 19 GHz.
XCE2   E2   GND       cap_cmim      w=52u   l=52u                $ 4 pF

.ends buffer
