* ---------------------------------------------------------------------------
* core.spice    Splitter, doubler and modulator quads
* ---------------------------------------------------------------------------

.subckt core VCC VDD GND INP INN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BBP BBN DP DN MP MN IB

XSPLITTER GND INP INN IP IN QP QN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB splitter

* doubler, sources on I and gates on Q
* The gate drive reaches the channel about 0.6 deg late at 10 GHz, which put
* the DC null 1 deg off quadrature. A series resistor against the sources' own
* capacitance gives the I drive the same lag, and scales with it over corners.
* The drawn source trunks add about 14 fF to each source node, so the resistor
* is half the 12 ohm that the schematic alone needs.
XRSIP      IP IPD GND rppd w=32u l=0.5u                      $ 6.3 ohm, sets the null on quadrature; 0.5 um is the shortest rppd
XRSIN      IN IND GND rppd w=32u l=0.5u
XDOUBLER   IPD IND QP QN DP DN GND quad w=10u l=0.13u ng=4   $ Ron about 200 ohm at Vov 0.28 V

* modulator
XMODULATOR DP DN BBP BBN MP MN GND quad w=20u l=0.13u ng=4   $ Ron into the buffer input, 20u gave 1.2 dB more than 12u at slow

.ends core
