.. ---------------------------------------------------------------------------
.. datasheet.rst    Hogdub 20 GHz carrier generator datasheet
.. ---------------------------------------------------------------------------

=========================================================
Hogdub 20 GHz carrier generator and BPSK modulator
=========================================================

1. Description
==============

Hogdub is a K-band carrier generator and BPSK modulator on IHP SG13G2. An
npn13G2 cross-coupled LC VCO at 10 GHz drives an RC-CR splitter of rppd
and cap_cmim through emitter followers. The splitter's quadrature phases
switch a quad of four sg13_lv NMOS devices in triode, which multiplies them
into a 20 GHz carrier. A second quad commutates the carrier with the
baseband, and a differential npn13G2 CML buffer drives 50 ohm. The
buffer's pre-stage is tuned to 20 GHz by a lumped centre-tapped coil with
a 10 GHz series trap across it, so the chain from the doubler to the load
favours the carrier over the fundamental and its third harmonic.

A splitter phase error leaves a DC term at the doubler output (DP-DN),
about the carrier amplitude times the sine of the error. At power-up that
term is filtered, amplified by an auto-zeroed two-stage preamp and judged
by a StrongARM comparator, and a 5-bit successive-approximation search
sets a binary cap_cmim trim bank on the splitter's I side until the term
changes sign. The search is synthesisable SystemVerilog on sg13g2_stdcell.
The core (splitter, trim bank and both quads) is drawn in Magic from the
kit's device generators. The tank coil and the buffer's load coil are
lumped models with a Q of 10, placed outside the core.

The block diagram is shown below.

.. code-block:: text

    VTUNE --+     +------- core ---------------------------------------+
            v     |                                                     |
     coil =[VCO]=EF=> splitter ==I/Q==> doubler quad ==> modulator quad ==> CML buffer => OUTP/OUTN
            ^     |   ^ TRIM[4:0]            |                ^ BBP/BBN  |        (50 ohm diff)
     IB_VCO-+     +---|----------------------|-------------------------+
                      |                      v DP/DN
                    cal_sar <-- CMP -- StrongARM <-- preamp <-- RC low-pass
                      ^ CLK, RST_N

2. Pins
=======

The macro is the subcircuit ``hogdub`` in ``spice/hogdub.spice``. Its pins
are listed in the following table.

.. list-table:: Pins
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - VCC
     - supply
     - npn13G2 blocks and the splitter's Q-side bias
   * - VDD
     - supply
     - MOS blocks and calibration logic
   * - GND
     - supply
     - ground
   * - VTUNE
     - input
     - VCO tuning voltage, 0.1 V to VDD - 0.1 V
   * - IB_VCO
     - input
     - VCO bias current, sourced from VCC into an on-chip NMOS diode
   * - IB_SPL
     - input
     - splitter bias current, sourced from VCC into the splitter's replica
   * - IB_BUF
     - input
     - buffer bias current, sourced from VCC into an on-chip NMOS diode
   * - IB_PRE
     - output
     - preamp bias current, drawn to ground from an on-chip PMOS diode
   * - CLK
     - input
     - calibration clock; the logic updates on the rising edge and the
       comparator evaluates while CLK is low
   * - RST_N
     - input
     - low holds the trim at 10000 and the preamp in auto-zero; the
       calibration starts on its release
   * - BBP, BBN
     - input
     - baseband, 0 to VDD, on the modulator gates
   * - OUTP, OUTN
     - output
     - 20 GHz carrier, differential into 50 ohm
   * - DONE
     - output
     - high once the fifth decision is taken

3. Operating conditions
=======================

The conditions under which every figure of this datasheet holds are given
in the following table. The bias currents come from the host's reference.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 36 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 1.43
     - 1.50
     - 1.58
     - V
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IB_VCO
     -
     - 250
     -
     - uA
   * - IB_SPL
     -
     - 150
     -
     - uA
   * - IB_BUF
     -
     - 160
     -
     - uA
   * - IB_PRE
     -
     - 40
     -
     - uA
   * - CLK frequency, 50 ps edges
     -
     - 100
     -
     - MHz
   * - Load, OUTP to OUTN
     -
     - 50
     -
     - ohm
   * - VTUNE source resistance
     -
     - 1
     -
     - kohm
   * - Baseband source resistance, 50 ps edges
     -
     - 50
     -
     - ohm

The corners of the specification are listed in the following table.

.. list-table:: Corners
   :header-rows: 1
   :widths: 10 12 10 10 10 22

   * - Corner
     - MOS
     - VDD (V)
     - VCC (V)
     - Temp (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20
     - 1.50
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 1.43
     - -20
     - wcs
   * - fast
     - ff
     - 1.32
     - 1.58
     - 85
     - bcs

4. Calibration sequence
=======================

The supplies ramp from 0 in 1 ns, and the oscillator reaches 90 % of its
amplitude within 3 ns (2.06 to 2.61 ns in the startup runs of section 5.1). While RST_N is low the trim holds 10000, the
preamp is auto-zeroed with its inputs shorted and its output offset held
on the coupling capacitors, and the comparator is held in reset. CLK must
rise once while RST_N is low, because the flops leave their unknown
power-up state only on an edge. The events after the release of RST_N are
listed in the following table, for the simulated sequence (CLK rising at
10 ns and every 10 ns after, RST_N released at 15 ns).

.. list-table:: Calibration timing
   :header-rows: 1
   :widths: 12 60

   * - Time (ns)
     - Event
   * - 15
     - RST_N released
   * - 20
     - first rising edge: the auto-zero ends, the comparator leaves reset
   * - 25
     - the comparator decides on code 10000
   * - 30
     - bit 4 kept or cleared, bit 3 set; the new code settles for 5 ns
   * - 35, 45, 55, 65
     - the comparator decides on the code under test
   * - 40, 50, 60
     - bits 3, 2 and 1 decided, the next bit set
   * - 70
     - bit 0 decided, DONE rises, and the code holds

Each decision keeps the bit under test when the comparator says that the
DC null lies above the code now applied. The search therefore ends on the
code just below the null or on the null's own code, so the quantization
error reaches one whole step. At 100 MHz the search takes 55 ns from the
release of RST_N. ``make cal CORNER=tt`` runs the same search on the
model at a corner and prints each decision.

5. Electrical characteristics
=============================

The figures in this section come from the sign-off run named under each
table (``make test``, section 8), at the three corners of section 3. Min
and max are taken over tt, slow and fast, and typ is tt. The top bench
runs the whole macro with its logic in Icarus (d_cosim): it calibrates
with the baseband static, measures the carrier from 72 to 80 ns, then
modulates at 500 MHz. The source column says whether the figure comes
from the extracted core (the drawn core's capacitance extraction with
the other blocks as schematics with estimated wire loads), from the
schematics alone, or from the model.

5.1 Carrier and output
----------------------

The carrier and output figures are listed in the following table.

.. generated: electrical

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Carrier and output
   :header-rows: 1
   :widths: 34 14 8 8 8 12 8

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Source
     - Bench
   * - Doubled carrier, VTUNE = 0.1 V (GHz)
     - at most 19.6
     - 18.17
     - 18.73
     - 19.36
     - extracted core
     - tune
   * - Doubled carrier, VTUNE = VDD - 0.1 V (GHz)
     - at least 20.4
     - 20.79
     - 21.52
     - 22.33
     - extracted core
     - tune
   * - Carrier, VTUNE = 0.5 V (GHz)
     - 
     - 19.99
     - 20.12
     - 20.14
     - extracted core
     - top
   * - Output at 20 GHz into 50 ohm (dBm)
     - at least -18
     - -12.3
     - -8.0
     - -6.8
     - extracted core
     - top
   * - 10 GHz feedthrough below carrier (dB)
     - at least 25
     - 59.7
     - 64.4
     - 67.4
     - extracted core
     - top
   * - 30 GHz spur below carrier (dB)
     - at least 25
     - 74.4
     - 76.6
     - 76.7
     - extracted core
     - top
   * - Carrier suppression, 500 MHz baseband (dB)
     - at least 20
     - 53.4
     - 54.7
     - 54.7
     - extracted core
     - top
   * - Doubler output at 20 GHz, DP-DN (mV peak)
     - 
     - 19.3
     - 19.6
     - 19.6
     - extracted core
     - top
   * - Gain from DP-DN to the load at 20 GHz
     - 
     - 3.98
     - 6.40
     - 7.46
     - extracted core
     - top
   * - Chain gain, DP-DN to the load at 20 GHz, small signal
     - 
     - 3.92
     - 6.73
     - 8.13
     - extracted core
     - select
   * - Chain gain at 20 GHz over 10 GHz (dB)
     - at least 15
     - 17.3
     - 21.1
     - 23.0
     - extracted core
     - select
   * - Chain gain at 20 GHz over 30 GHz (dB)
     - at least 8
     - 10.7
     - 11.4
     - 13.0
     - extracted core
     - select
   * - Chain gain ripple, 19.6 to 20.4 GHz (dB)
     - at most 1.5
     - 0.17
     - 0.34
     - 0.62
     - extracted core
     - select
   * - Buffer ringing decay over 5 ns after a kick (dB)
     - at least 40
     - 78.0
     - 81.1
     - 81.2
     - schematic
     - stability
   * - Supply power (mW)
     - at most 44 at tt
     - 34.8
     - 39.7
     - 44.9
     - extracted core
     - top
   * - Oscillator start-up to 90 % (ns)
     - at most 10
     - 2.06
     - 2.37
     - 2.61
     - extracted core
     - startup
   * - Tank amplitude (V peak, differential)
     - 
     - 0.51
     - 0.57
     - 0.62
     - extracted core
     - startup
   * - Phase noise at 1 MHz, Leeson estimate (dBc/Hz)
     - stretch, at most -95
     - -96.5
     - -96.2
     - -96.0
     - extracted core
     - pn
   * - Operating point against the running mean, bias nodes (mV)
     - at most 10
     - 1.5
     - 3.4
     - 7.7
     - extracted core
     - pn

.. end: electrical

5.2 Calibration
---------------

The calibration figures are listed in the following table. The trim
figures come from a transient that holds each of the 32 codes in turn,
driven by the VCO with the real loads. The model rows are the worst, the
mean and the 99th percentile of 200 mismatch draws (section 6).

.. generated: calibration

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Calibration
   :header-rows: 1
   :widths: 34 14 8 8 8 12 8

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Source
     - Bench
   * - Quadrature error before calibration (deg)
     - reported
     - -2.90
     - -0.07
     - +1.53
     - extracted core
     - top
   * - Quadrature error after calibration (deg)
     - at most 3
     - 0.45
     - 0.88
     - 0.88
     - extracted core
     - top
   * - Trim code chosen
     - 
     - 13
     - 15
     - 21
     - extracted core
     - top
   * - Trim span, codes 0 to 31 (deg)
     - at least 16
     - 17.09
     - 19.21
     - 19.21
     - extracted core
     - trim
   * - Largest trim step (deg)
     - at most 0.75
     - 1.017
     - 1.219
     - 1.261
     - extracted core
     - trim
   * - DC null against quadrature (deg)
     - 
     - -0.40
     - -0.40
     - -0.25
     - extracted core
     - trim
   * - DC sensitivity at DP-DN (mV/deg)
     - 
     - 1.01
     - 1.07
     - 1.12
     - extracted core
     - trim
   * - Sense settling after a trim step (ns)
     - at most 5
     - 3.18
     - 3.61
     - 3.92
     - extracted core
     - sense
   * - Preamp gain
     - 
     - 11.6
     - 16.6
     - 21.7
     - extracted core
     - sense
   * - Residual over 200 mismatch draws, worst (deg)
     - at most 3 (1.5 stretch)
     - 1.27
     - 1.82
     - 2.11
     - model
     - model
   * - Residual over 200 mismatch draws, mean (deg)
     - 
     - 0.45
     - 0.73
     - 0.75
     - model
     - model
   * - Residual over 200 mismatch draws, 99th percentile (deg)
     - 
     - 1.27
     - 1.54
     - 2.02
     - model
     - model
   * - Model code against the transistor calibration (LSB)
     - at most 1
     - 0
     - 0
     - 1
     - extracted core
     - agree

.. end: calibration

5.3 Mismatch samples
--------------------

The spurs and the sense offset depend on device mismatch, so they are held
on fixed-seed mismatch samples of the kit's models, as the following
table shows. The spurs bench runs the VCO, core and buffer at code 10000
with a 500 MHz baseband, ten samples at each corner.

.. generated: samples

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Mismatch samples, extracted core (samples in parentheses)
   :header-rows: 1
   :widths: 38 16 12 12 12

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - 10 GHz feedthrough, worst sample (dB)
     - at least 25
     - 38.9 (10)
     - 36.1 (10)
     - 41.0 (10)
   * - 30 GHz spur, worst sample (dB)
     - at least 25
     - 51.3 (10)
     - 49.3 (10)
     - 53.1 (10)
   * - Carrier suppression, worst sample (dB)
     - at least 20
     - 27.3 (10)
     - 28.9 (10)
     - 29.6 (10)
   * - Sense offset, 3 sigma about the mean (deg)
     - within 3
     - 0.58 (10)
     - not in CI
     - not in CI

.. end: samples

5.4 Slow corner at 85 C
-----------------------

The slow corner is cold. Its hot crossing gave the lowest output and the
longest settling of the first circuit, so both are held there as rows of
the project's own, as the following table shows.

.. generated: slow_hot

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Slow corner at 85 C
   :header-rows: 1
   :widths: 40 14 10 14 10

   * - Parameter
     - Limit
     - Value
     - Source
     - Bench
   * - Output at 20 GHz, code 10000 (dBm)
     - at least -18
     - -16.0
     - extracted core
     - spurs
   * - Sense settling after a trim step (ns)
     - at most 5
     - 4.08
     - extracted core
     - sense

.. end: slow_hot

6. Calibration accuracy
=======================

The residual quadrature error after calibration is held over 200 mismatch
draws at each corner by a real-number model of the calibration
(``model/``), around the synthesisable search itself. At each corner the
model bench takes, from its own block runs:

- the I-Q error and the DP-DN DC of every code, from a trim transient,
- the DC sensitivity and the gap between the DC null and quadrature,
- the splitter and trim-bank mismatch (a phase shift and five bit-weight
  errors for each draw) and the doubler's mismatch offset, from 64
  mismatch copies of the extracted core,
- the preamp and comparator offset after auto-zero, from 64 mismatch
  copies of the sense path, and the noise of one decision from .noise,
  which is an estimate.

Each sigma is taken at the upper bound of its 90 % confidence interval
over its 64 draws. The model's code is compared with the transistor
calibration at each corner by the agree bench. Both figures are in the
table of section 5.2.

7. Crossings
============

Each block's shortest bench was run at the crossings of the
specification's ranges, outside CI, with ``make crossings`` on the
extracted core and the tuned buffer, on commit 8d6ad45 (the circuit of
commit 7310a2a). The run exited 2 on the largest trim step, which is open
(section 12), and every other row held at every crossing.

The output chain's figures at the crossings are listed in the following
table. The output, spurs and suppression come from the spurs bench at
code 10000 on nominal devices.

.. list-table:: Output chain at the crossings (extracted core)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - slow, 85 C
     - fast, -20 C
     - fast, 85 C, low supply
     - ss, bcs passives
     - ff, wcs passives
   * - Chain gain at 20 GHz
     - 3.02
     - 10.54
     - 7.09
     - 4.47
     - 8.50
   * - Gain at 20 GHz over 10 GHz (dB)
     - 16.2
     - 23.5
     - 22.4
     - 21.0
     - 20.2
   * - Gain at 20 GHz over 30 GHz (dB)
     - 12.6
     - 10.1
     - 11.3
     - 11.9
     - 11.5
   * - Ripple, 19.6 to 20.4 GHz (dB)
     - 0.95
     - 0.39
     - 0.16
     - 0.51
     - 0.20
   * - Buffer ringing decay over 5 ns (dB)
     - 75.4
     - 78.9
     - 77.3
     - 78.5
     - 80.3
   * - Output at 20 GHz (dBm)
     - -16.0
     - -5.0
     - -9.7
     - -13.9
     - -8.2
   * - 10 GHz feedthrough (dB)
     - 60.9
     - 69.2
     - 66.0
     - 60.4
     - 65.1
   * - Carrier suppression, 500 MHz baseband (dB)
     - 24.7
     - 59.4
     - 46.7
     - 48.8
     - 24.3

The other blocks' figures at the crossings are listed in the following
table.

.. list-table:: Crossings (extracted core)
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Parameter
     - slow, 85 C
     - fast, -20 C
     - fast, 85 C, low supplies
     - ss, bcs passives
     - ff, wcs passives
   * - Start-up to 90 % (ns)
     - 2.84
     - 1.79
     - 2.25
     - 2.63
     - 2.17
   * - Lowest carrier (GHz)
     - 18.20
     - 19.33
     - 19.35
     - 19.40
     - 18.12
   * - Highest carrier (GHz)
     - 20.81
     - 22.33
     - 22.25
     - 22.24
     - 20.87
   * - Trim span (deg)
     - 16.19
     - 20.05
     - 17.62
     - 17.20
     - 19.61
   * - Largest trim step (deg)
     - 0.98
     - 1.30
     - 1.15
     - 1.11
     - 1.21
   * - DC null (deg)
     - -0.36
     - -0.51
     - -0.27
     - -0.02
     - -0.61
   * - Codes 0 and 31 from quadrature (deg)
     - -13.8, +2.4
     - -11.8, +8.3
     - -11.0, +6.6
     - -11.2, +6.0
     - -14.2, +5.4
   * - DP-DN at 20 GHz (mV)
     - 16.0
     - 22.9
     - 17.1
     - 18.6
     - 18.9
   * - Sense settling (ns)
     - 4.08
     - 3.02
     - 3.32
     - 3.16
     - 3.95

8. Phase noise
==============

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate. The pn bench takes the noise factor of the oscillator from
.noise at its operating point (the ratio of the total tank noise to that
of the coil's loss), the tank amplitude from a short transient and the
coil Q of 10, and adds 6 dB for the doubling. No flicker corner is
modelled. The operating point is found by Newton or gmin stepping from
starting guesses on the bias nodes, with ngspice's transient fallback
switched off, and its bias nodes are checked against the running
oscillator's mean over the last 2 ns of the transient. The VCO's tail and
DP-DN move with the carrier's amplitude and are left out of that check.
The figures are the phase noise and operating point rows of section 5.1.

9. Calibration logic
====================

The search (``rtl/cal_sar.sv``) and the auto-zero phase
(``rtl/cal_az.sv``) are synthesisable SystemVerilog, joined in
``rtl/cal_logic.sv``. A self-checking testbench in ``tb/`` runs them
around the model, and a reset test in Icarus fails on any unknown output
after reset. ``flow/`` takes the logic through the kit's stock OpenROAD
flow on sg13g2_stdcell to a routed database, timed at the slow and fast
Liberty corners with a 5 % derate. The figures are listed in the
following table.

.. generated: logic

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Calibration logic
   :header-rows: 1
   :widths: 50 14 10 10

   * - Parameter
     - Limit
     - Value
     - Bench
   * - Failed checks of the logic testbench
     - 0
     - 0
     - logic
   * - Outputs unknown after reset
     - 0
     - 0
     - logic
   * - Worst setup slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.128
     - flow
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.187
     - flow
   * - Routing and antenna violations
     - 0
     - 0
     - flow

.. end: logic

10. Layout
==========

The core is drawn by ``layout/core.tcl`` from the kit's generators
(sg13_lv_nmos, cap_cmim, rppd), with the P and N halves mirrored, each
quad a common-centroid group with dummies, and the trim units in one
array with a ring of dummies. It covers 25,763 um2 (core.area_um2 of the
sign-off run of commit 8c2166b) and passes the kit's
KLayout DRC and netgen LVS in ``signoff/core.toml``. Its own row, the
trim span of the extracted core from a bench that holds codes 0 and 31
alone, is listed in the following table.

.. generated: core

Generated by scripts/datasheet.py from the sign-off run of commit 7310a2a.

.. list-table:: Trim span of the drawn core alone (at least 16 deg)
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - Span (deg)
   * - tt
     - 19.08
   * - slow
     - 16.91
   * - fast
     - 19.08

.. end: core

.. image:: core_layout.png

11. Curves
==========

The curves below are drawn by ``scripts/plot_results.py`` from the
sign-off run of section 5.

.. image:: tuning_curve.png

.. image:: trim_curve.png

.. image:: spectrum.png

.. image:: calibration_trace.png

.. image:: residual_histogram.png

12. Open items
==============

The rows that the design does not yet meet stand in ``signoff/pending``
with their best figures, so the macro's sign-off verdict is SIGNOFF OPEN
and no release is cut. One row of the specification is open, as the
following table shows.

.. list-table:: Rows not met
   :header-rows: 1
   :widths: 22 14 50

   * - Row
     - Limit
     - Best figure and cause
   * - Largest trim step
     - at most 0.75 deg
     - 1.02 to 1.26 deg on the extracted core in the sign-off run of
       section 5.2 (0.743 deg on the schematic). The steps fall threefold
       across the codes along the atan curve of the loaded I node, and
       the small bits lose part of their weight to their wiring. A bank
       with a switch and a bleed resistor under every unit gave 0.63 and
       0.65 deg drawn at tt and slow, but missed the locked span and took
       2.5 times the run time, so it was not kept (Hogdub design
       failures, 5.10 to 5.13).

Items of the project's own are open as well. Codes 0 and 31 do not sit 5
deg either side of quadrature at slow (code 31 at +2.69 deg), and the
carries of the bank's shared switches are 1.1 to 1.9 times their
neighbours' steps. The CI run takes 45 minutes
and 314 CPU-minutes against 30 and 200, because the tuned buffer makes
every bench with the whole chain about 1.5 times slower. The doubler's DC
null sits at -0.40 and -0.31 deg at tt and fast, outside the ±0.3 deg
aimed at, and its own 10 GHz rejection at one sigma is 25.4 dB at fast
against 26 dB. The chain's gain from DP-DN to the load spreads 3.5 to 1
over the corners and crossings against 2 to 1 aimed at. The stretch rows are
printed and gate nothing. The residual stretch of 1.5 deg over 200 draws
is met at slow only (section 5.2), and the phase noise estimate meets its
-95 dBc/Hz stretch at every corner.
