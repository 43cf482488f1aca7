* ---------------------------------------------------------------------------
* core.spice    Splitter, doubler and modulator quads
* ---------------------------------------------------------------------------

.subckt core VCC VDD GND INP INN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BBP BBN DP DN MP MN IB

XSPLITTER GND INP INN IP IN QP QN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB splitter

* doubler, sources on I and gates on Q
XDOUBLER   IP IN QP QN   DP DN GND quad w=10u l=0.13u ng=4   $ Ron about 190 ohm at Vov 0.3 V

* modulator
XMODULATOR DP DN BBP BBN MP MN GND quad w=20u l=0.13u ng=4   $ Ron into the buffer input, 20u gave 1.2 dB more than 12u at slow

.ends core
