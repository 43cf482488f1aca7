.. ---------------------------------------------------------------------------
.. operating_point.rst    Doubler operating point and DC null
.. ---------------------------------------------------------------------------

=================================
Hogdub doubler operating point
=================================

The doubler is a quad of four sg13_lv NMOS devices (10/0.13 um, four
fingers each) in triode. The I phases drive the sources through 6.3 ohm
series resistors, and the Q phases drive the gates around VQ, which an
NMOS replica of two doubler fingers sets one Vgs above VI = 0.30 V. With a
source swing a, a gate swing c and an overdrive Vov, each output carries a
20 GHz current near k·a·c, into its own channel conductance of about
2·k·Vov in parallel with the modulator, the buffer input and the sense tap.
Sections 1 to 4 give figures from the schematics before the core was
drawn, with 12 ohm source resistors, 2.3 um trim units and a 9.3 um I
capacitor. Sections 5 and 6 give the drawn core, simulated from its
extraction.

1. Operating point
==================

The following table gives the operating point at code 10000. The tank and
follower amplitudes come from the startup bench (``signoff sim signoff/hogdub.toml startup``), the
swings, overdrive, null and DP/DN amplitude from the trim bench (``trim``), and the gain
to the load from the top bench with a 500 MHz baseband (``top --at
bb=5e8``), each at ``--corner tt``, ``slow`` and ``fast``, and at the slow-hot
crossing with ``--corner slow --at temp=85``. Amplitudes are peak values, differential for the
tank and DP/DN and for each side elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - slow-hot
   * - Tank, differential (V)
     - 0.566
     - 0.507
     - 0.624
     - 0.494
   * - Follower output, each side (V)
     - 0.284
     - 0.255
     - 0.313
     - 0.245
   * - I swing a (V)
     - 0.137
     - 0.116
     - 0.161
     - not run
   * - Q swing c (V)
     - 0.117
     - 0.123
     - 0.110
     - not run
   * - Splitter loss, a and c over the follower output
     - 0.48, 0.41
     - 0.45, 0.48
     - 0.51, 0.35
     - not run
   * - Smallest Vgs - Vt over a cycle (V)
     - 0.098
     - 0.100
     - 0.109
     - not run
   * - Resting overdrive Vov, estimate (V)
     - 0.28
     - 0.27
     - 0.30
     - not run
   * - DC null (deg)
     - -0.16
     - +0.05
     - -0.09
     - not run
   * - Mismatch term, one sigma (deg)
     - 0.41
     - 0.34
     - 0.47
     - not run
   * - DP/DN at 20 GHz, trim bench (mV)
     - 26.9
     - 28.8
     - 25.6
     - not run
   * - DP/DN at 20 GHz, top bench (mV)
     - 25.3
     - 26.5
     - not run
     - 21.2
   * - Gain from DP/DN to the load
     - 3.32
     - 2.16
     - not run
     - 1.68

The splitter loss is the swing at the splitter output over the follower
output. The resting overdrive is estimated as the smallest Vgs - Vt over a
cycle plus the root sum of squares of a and c, because the gate and source
minima fall a quarter period apart. The mismatch term a·σVt/(2·c·Vov) uses
σVt = 3.4 mV, the kit's 3.9 mV·um over the square root of the device area.
The gate swing stays below the overdrive at every corner, so the quad is
not switched and the null holds at fast as well.

2. Raising the doubler output
=============================

The doubler output is bounded by a·c/(2·Vov) on each side when the outside
load vanishes. The first circuit reached about 60 % of that bound, with
a near 0.09 V and c near 0.12 V on 0.29 V of overdrive. The swings were
the cheapest lever, because the splitter lost about two thirds of the
follower amplitude into the quad. The I resistor was lowered from 100 to
58 ohm, the Q coupling capacitor raised from 66 to 85 fF with the Q
resistor lowered from 150 to 123 ohm, and the replica widened to two
fingers, which lowers Vov by about 0.04 V and the quad's load on the I
nodes with it. A wider doubler (14 and 16 um) gave 5 to 20 % more output
in scratch runs at tt, but moved code 10000 by 4 to 10 deg and raised the
Q gate load, so it was not taken. The output stage current was left
unchanged, because the power at tt is close to its 42 mW target.

The following table compares the first circuit with this one at the top
bench (``top --at bb=5e8``). The first circuit's
figures are those of the README's results at that time, taken with a 300 ohm sense tap.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - slow-hot
   * - Output into 50 ohm (dBm)
     - -11.52
     - -14.84
     - -18.95
   * - Output of the first circuit (dBm)
     - -13.2
     - -17.5
     - -21.36
   * - Supply power (mW)
     - 41.83
     - 36.54
     - 36.69
   * - Quadrature error after calibration (deg)
     - 0.20
     - 0.17
     - 0.15
   * - Trim code chosen
     - 22
     - 25
     - 24
   * - 10 GHz feedthrough below carrier (dB)
     - 77.5
     - 71.7
     - 97.4
   * - 30 GHz spur below carrier (dB)
     - 88.7
     - 84.7
     - 111.9
   * - Carrier suppression (dB)
     - 69.0
     - 68.4
     - 64.1

The output meets -15 dBm at slow but not at the slow-hot crossing, where
the gain to the load falls to 1.68 with the buffer's gm at 85 C. DP/DN
reach 25 to 29 mV against the 40 mV aimed at.

3. DC null
==========

The calibration stops where the DP - DN DC changes sign, so any DC that is
not a·c·sin(error) moves the chosen code. In the first circuit the null sat
at +0.95, +1.02 and +1.07 deg (tt, slow, fast). Scratch decks, derived from
the trim bench with five to seven codes, or with the quad driven by ideal
sine sources at a set I-Q error and its real load on DP/DN, were run at tt
to find the cause. Their results are listed in the following table. Nulls
from a single ideal-drive run use the slope of the matching pair of runs,
so they are estimates within about 0.1 deg.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Run
     - Null (deg)
   * - Whole chain, codes 12 to 24
     - +0.97
   * - Q common mode removed at the gates (ideal copy, 20 GHz filtered)
     - +1.29
   * - I common mode removed at the sources (ideal copy, I load kept)
     - +0.79
   * - Ideal sine drive at 9.92 GHz, real DP/DN load
     - +1.13
   * - Ideal drive, DP and DN held at AC ground by 20 pF
     - +0.57
   * - Ideal drive at 2.5 GHz, real load
     - +0.66
   * - Ideal drive at 2.5 GHz, AC ground
     - +0.06
   * - Ideal drive, AC ground, 0.5 ps largest step
     - +0.58
   * - Ideal drive, AC ground, drain and source swapped, or five fingers
     - +0.57
   * - Ideal drive, c halved / a doubled / 50 fF more on DP / 150 ohm on DP
     - +1.06 / +1.27 / +1.10 / +0.93
   * - Ideal drive, AC ground, 10 ohm / 20 ohm in series with the sources
     - -0.07 / -0.55
   * - Ideal drive, real load, 20 ohm in series with the sources
     - -0.33
   * - Whole chain, 17 ohm / 23 ohm in series with the sources
     - -0.23 / -0.76

The common modes at 20 GHz on the Q nodes (21 mV) and the I nodes (8 mV)
move the null by -0.3 and +0.2 deg and mostly cancel. With pure sine drive
and no common mode, the null stays at +1.1 deg. Half of it remains with DP
and DN at AC ground, where a memoryless quad must null exactly at
quadrature, and it falls tenfold from 9.9 to 2.5 GHz. It is therefore the
lag of the gate-driven Q path inside the devices, and does not come from
the time step or the junction layout. The other half comes with the 20 GHz
voltage on DP and DN, and changes little with the load's angle.

A resistor in series with the sources, against the sources' own
capacitance, gives the I drive a matching lag. It moves the null by about
-0.08 deg an ohm in the whole chain, and 12 ohm puts it on quadrature. The
resistor's effect scales with frequency and device capacitance like the
lag it balances, so it tracks the corners, as the following table shows
(``trim`` at each corner).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - DC null, first circuit (deg)
     - +0.95
     - +1.02
     - +1.07
   * - DC null, 12 ohm series resistors (deg)
     - -0.16
     - +0.05
     - -0.09
   * - DC sensitivity (mV per deg)
     - 1.50
     - 1.49
     - 1.45

4. Trim bank
============

The trim figures of the same runs are listed in the following table. The
phase steps fall from about 0.7 to 0.4 deg across the codes, because the
I node follows atan(ωRC). The lower I resistor moves the bank to a flatter
part of that curve.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Span, codes 0 to 31 (deg)
     - 17.45
     - 16.98
     - 16.60
   * - Largest step (deg)
     - 0.747
     - 0.729
     - 0.691
   * - Smallest step (deg)
     - 0.397
     - 0.360
     - 0.396
   * - Error at code 0 / 16 / 31 (deg)
     - -13.7 / -3.4 / +3.7
     - -14.8 / -4.6 / +2.2
     - -12.3 / -2.6 / +4.3

The span meets the specification's 16 deg and the largest step its
0.75 deg at every corner, but neither keeps the 5 % margin aimed at before
the core is drawn (16.8 deg, 0.71 deg). Quadrature falls between codes 21
and 26, so at least 2.2 deg of range remains on either side.

5. Drawn core
=============

The extraction of the drawn core carries loads that the schematic does
not. Each I node has about 18 fF to ground and 2 fF to the other I node,
each trim bit node has 2.6 fF (bit 0) to 17 fF (bit 4) to ground, and each
doubler source node has about 14 fF, 6 fF of it to DP and DN. With the
schematic sizes the span fell to 12.1 to 12.9 deg and the DC null moved to
-0.8 to -0.9 deg. The trim units were raised from 2.3 to 3 um, the I
capacitor lowered from 9.3 to 7.2 um to keep quadrature inside the range,
and the source resistors halved to 6.3 ohm (32/0.5 um, as 0.5 um is the
shortest rppd the rules allow) against the larger source capacitance.

The following table gives the trim figures on the extracted core
(``signoff run signoff/core.toml``).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Span, codes 0 to 31 (deg)
     - 19.22
     - 17.06
     - 19.18
   * - Largest step (deg)
     - 1.212
     - 0.980
     - 1.249
   * - Smallest step (deg)
     - 0.301
     - 0.260
     - 0.312
   * - Error at code 0 / 16 / 31 (deg)
     - -12.8 / -0.3 / +6.4
     - -14.4 / -3.3 / +2.7
     - -11.0 / +1.4 / +8.2
   * - DC null (deg)
     - -0.22
     - -0.19
     - -0.27
   * - DP/DN at 20 GHz (mV)
     - 18.6
     - 20.5
     - 17.6

The span meets 16.8 deg at every corner, but the largest step misses the
0.75 deg limit. The largest step is three to four times the smallest,
against 1.9 in the schematic, so no unit size gives both the span and the
step. Small-signal scratch runs on the extracted netlist at slow kept that
ratio between 3 and 4 over units of 2.3 to 3.6 um, I
capacitors of 4 to 12 um, I resistors of 29 to 58 ohm and switches one to
four times as wide. The largest single step is the change from code 7 to
8, because bits 0 to 2 lose more of their weight to their wiring than
bit 3. The DP/DN amplitude falls by about a quarter from the schematic.
The spurs bench at tt with ten mismatch samples, run with 6.7 ohm source
resistors, gave 17.6 to 38.6 dB of 10 GHz feedthrough below the carrier,
under 25 dB on three samples. The top bench was not run on that version
of the core. The datasheet (section 5) and Hogdub runs outside CI
(section 2) give its runs on the drawn core as it stands.

6. Fundamental rejection at DP/DN
=================================

The quads cancel the 10 GHz drive only as far as their devices match. For
one mismatch sample the 10 GHz term at DP/DN, relative to the carrier, is
about sqrt((δβ·Vov)² + σVt²)/c. The kit draws each instance's gate length
with a 2 nm sigma (1.54 % at 0.13 um) and its mobility factor with
0.5 %·um over the square root of the area, which give δβ = 1.60 % for a
10/0.13 um device, and its threshold with 3.9 mV·um over the square root
of the area, which gives σVt = 3.42 mV. The following table gives the
term at one sigma at each corner, with a, c and the smallest Vgs - Vt
from the trim bench and the chain's gain at 20 GHz over 10 GHz from the
select bench, both from the sign-off run of commit 824a4fa on the
extracted core. The resting overdrive is estimated as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - I swing a (V)
     - 0.110
     - 0.092
     - 0.130
   * - Q swing c (V)
     - 0.110
     - 0.116
     - 0.104
   * - Smallest Vgs - Vt over a cycle (V)
     - 0.100
     - 0.104
     - 0.110
   * - Resting overdrive Vov, estimate (V)
     - 0.256
     - 0.252
     - 0.276
   * - 10 GHz term at one sigma (mV)
     - 5.33
     - 5.29
     - 5.58
   * - Doubler rejection at one sigma (dB)
     - 26.3
     - 26.8
     - 25.4
   * - Chain gain at 20 GHz over 10 GHz (dB)
     - 21.1
     - 17.3
     - 23.0
   * - Expected at the load at one sigma (dB)
     - 47.4
     - 44.1
     - 48.3

The doubler keeps the 26 dB budgeted at tt and slow and is 0.6 dB short
at fast, where the gate swing is smallest and the overdrive largest. The
gate-length term is the larger one at every corner (4.0 to 4.4 mV), so a
wider device would not help much. The output's worst of ten samples at
each corner, 38.9, 36.1 and 41.0 dB, lies 2.3 to 2.7 times the one-sigma
term under the expected figure.

7. Trim bank placement
======================

The placements of the trim bank were worked out against flat steps, span,
swings, DC sensitivity and follower current before any was drawn
(Hogdub design failures, 5.10 to 5.13). The one carried furthest keeps the
bank on the loaded I node, where its steps fall as cos² of the node's lag,
and gives each unit its own switch and its own 3 kohm rppd from its bottom
plate to ground, so an off unit loads the node as a loss that falls as
the code rises, which lifts the upper steps. Its units are 2.6 um, the I
side 62 ohm and 140 fF and the Q side 94 fF and 113 ohm. The following
table gives the node and the swings at tt, slow and fast on that
schematic with the drawn core's estimated wire loads, from scratch runs
of the working tree before commit 824a4fa. Drawn, the bank missed the
locked span and took 2.5 times the run time, so the core keeps its earlier
bank.
The angles and slopes come from an ac analysis of the core alone at
10 GHz for each code, the swings, the DC sensitivity and the steps from
the trim bench, and the follower's least current from the startup bench.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - I node lag behind AP, codes 0, 16 and 31 (deg)
     - 37.5, 48.0, 55.8
     - 38.8, 49.3, 56.7
     - 35.1, 44.7, 52.3
   * - Slope per unit capacitance, codes 0, 16 and 31 (deg/fF)
     - 0.069, 0.055, 0.044
     - 0.065, 0.048, 0.037
     - 0.067, 0.058, 0.049
   * - Unit, 2.6 x 2.6 um cap_cmim (fF)
     - 10.6
     - 11.6
     - 9.5
   * - Span, codes 0 to 31 (deg)
     - 18.27
     - 18.12
     - 16.83
   * - Largest step (deg)
     - 0.698
     - 0.732
     - 0.592
   * - Largest step over mean step
     - 1.18
     - 1.25
     - 1.09
   * - Codes 0 and 31 from quadrature (deg)
     - -8.81, +9.46
     - -11.02, +7.11
     - -6.17, +10.66
   * - DC null (deg)
     - -0.21
     - +0.06
     - -0.09
   * - I swing a at code 10000 (V)
     - 0.106
     - 0.089
     - 0.125
   * - Q swing c at code 10000 (V)
     - 0.114
     - 0.120
     - 0.107
   * - DC sensitivity k (mV/deg)
     - 1.02
     - 1.00
     - 0.98
   * - Follower least current over its mean
     - 0.231
     - 0.295
     - 0.207
