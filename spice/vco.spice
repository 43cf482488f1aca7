* ---------------------------------------------------------------------------
* vco.spice    npn13G2 cross-coupled LC oscillator
* ---------------------------------------------------------------------------

.subckt vco VCC GND VTUNE IB TP TN OP ON

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference diode, IB = 0.25 mA
XMREF    IB        IB     GND       GND   sg13_lv_nmos w=10u   l=0.25u ng=4

* core bases 0.15 V below VCC, 0.1 mA
XRB1     VCC       vbase  GND             rppd         w=1u    l=5.5u
XRB2     vbase     GND    GND             rppd         w=1u    l=51.8u

* The varactor gates sit on an NMOS diode rather than a divider. The
* supply ramp pushes about 1 pC through the coupling capacitors, which a
* divider would still be draining 20 ns later, and the diode also tracks
* the varactor threshold over corners.
XRVG     VCC       vgate  GND             rppd         w=1u    l=11.7u
XMVG     vgate     vgate  GND       GND   sg13_lv_nmos w=2.3u  l=0.5u

* ---------------------------------------------------------------------------
* Core pair
* ---------------------------------------------------------------------------

* tail 2.75 mA, 11x the reference
XMTAIL   tail      IB     GND       GND   sg13_lv_nmos w=110u  l=0.25u ng=44

* Nx=2 keeps the 5 mA switching peak near peak fT
XQ1      TP        basep  tail      GND   npn13G2      Nx=2
XQ2      TN        basen  tail      GND   npn13G2      Nx=2

* capacitive cross-coupling, about 0.6 of the swing reaches the bases
XCCP     TN        basep                  cap_cmim     w=6u    l=6u
XCCN     TP        basen                  cap_cmim     w=6u    l=6u
XRBP     vbase     basep  GND             rppd         w=0.5u  l=9u
XRBN     vbase     basen  GND             rppd         w=0.5u  l=9u

* ---------------------------------------------------------------------------
* Tank capacitance
* ---------------------------------------------------------------------------

* fixed part, sets the tuning centre
XCFIX    TP        TN                     cap_cmim     w=10.86u l=10.86u

* inversion-mode NMOS varactors, AC-coupled
XCVP     TP        varp                   cap_cmim     w=22.6u l=22.6u
XCVN     TN        varn                   cap_cmim     w=22.6u l=22.6u
XMVP     vtune_int varp   vtune_int GND   sg13_lv_nmos w=105u  l=0.5u  ng=21
XMVN     vtune_int varn   vtune_int GND   sg13_lv_nmos w=105u  l=0.5u  ng=21
XRVP     vgate     varp   GND             rppd         w=0.5u  l=1.8u
XRVN     vgate     varn   GND             rppd         w=0.5u  l=1.8u

* tuning input filter
XRT      VTUNE     vtune_int GND          rppd         w=1u    l=3.5u
XCT      vtune_int GND                    cap_cmim     w=10u   l=10u

* ---------------------------------------------------------------------------
* Emitter followers
* ---------------------------------------------------------------------------

* Nx=4 for about 10 mA peaks into the splitter
XQ3      VCC       TP     OP        GND   npn13G2      Nx=4
XQ4      VCC       TN     ON        GND   npn13G2      Nx=4

* sinks 4 mA at rest, 16x the reference
XMSP     OP        sinkp  GND       GND   sg13_lv_nmos w=160u  l=0.25u ng=64
XMSN     ON        sinkn  GND       GND   sg13_lv_nmos w=160u  l=0.25u ng=64
XRSP     IB        sinkp  GND             rppd         w=0.5u  l=1.8u
XRSN     IB        sinkn  GND             rppd         w=0.5u  l=1.8u

* The sink gates take about 0.2 of the opposite tank phase, so each sink
* pulls hardest near its own trough, where the capacitive splitter load
* would otherwise cut the follower off.
XCSP     TN        sinkp                  cap_cmim     w=16.3u l=16.3u
XCSN     TP        sinkn                  cap_cmim     w=16.3u l=16.3u

.ends vco
