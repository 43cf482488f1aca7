.. ---------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

========================
Hogdub design failures
========================

Each failure below was met in simulation of the schematics at the typical
corner unless a corner or the drawn core is named. Each note gives the
cause and the fix, or the best figure reached where no fix was found.

1. VCO
======

1.1 Follower cut off by the splitter load
   The splitter's input (about 50 - j50 ohm a side at 10 GHz) draws about
   4 mA at its peak, which cut off a follower with a static 5 mA sink.
   The sink gates now take about 0.2 of the opposite tank phase through a
   cap_cmim, so each sink pulls hardest near its own trough.

1.2 Slow bias after the supply ramp
   Sink and varactor gate bias resistors of 4.8 kohm gave time constants of
   3 to 7 ns after the supply ramp. They were cut to about 1 kohm.

1.3 Frequency drift after start-up
   A resistive divider biasing the varactor gates had to drain about 1 pC
   pushed in by the supply ramp, so the frequency drifted from 9.9 to
   10.7 GHz over 20 ns. The gates now sit on a diode-connected NMOS at
   0.2 mA, which settles within 0.2 % by 10 ns and tracks the varactor
   threshold over corners.

1.4 Unsettled measurement window
   Measurements from 9 to 12 ns looked settled before the fix of 1.3 but
   were not. The startup bench now measures from 17 to 20 ns and the tune
   bench after its own settling time.

1.5 Tank amplitude low at the slow corner
   A 2.5 mA tail gave 0.48 V peak differential at the slow corner, under
   the planned 0.5 V. The tail was raised to 2.75 mA.

1.6 Tuning margin at the fast corner
   The lowest doubled frequency at the fast corner was 19.49 GHz, within
   0.6 % of its limit. The fixed tank capacitor was raised from 10.7 to
   11.1 um square.

1.7 Bench traps
   The .noise analysis needs an ac value on its input source. Device noise
   vectors appear only with pts_per_summary, in the noise1 plot. A .param
   can't be read in .control, so .csparam carries it. A second tran starts
   a new plot, so each figure is printed right after its own run.

1.8 Sink drive capacitors loading the tank
   Sink drive capacitors raised to 20 um square to lift the follower's
   least current did not raise it, and loaded the tank, so the fast corner
   fell to 9.70 GHz. They were left at 16.3 um.

2. Core
=======

2.1 Code 10000 short of quadrature
   A capacitor at wRC = 1 on the loaded I node left code 10000 12 deg short
   of quadrature. The Q lead was raised (Q capacitor from 7.7 to 6.6 um
   square) and the fixed I capacitor was resized on the loaded node.

2.2 Switch loss bending the phase curve
   Trim switches of 1 um a unit added series loss (about 5 mS at code 30)
   that grew with the code, bent the phase curve 2 to 1 and cut the span.
   The switches are now 3 um a unit.

2.3 Non-binary off capacitance
   Bit 0 had one finger and the other bits even finger counts, so the off
   capacitance was not binary. Every bit now has an even finger count with
   the drain on the capacitor side.

2.4 Keeper resistors on the bottom plates
   rhigh keepers on the bottom plates added parasitic capacitance that
   broke the binary weights. They were removed.

2.5 Span short with minimum units
   2 x 2 um units gave only 12.6 to 14 deg of span on the loaded node. The
   units are 2.3 x 2.3 um (about 8.3 fF).

2.6 Trim steps not settled after 1.2 ns
   With the VCO driving the core, a code held for 2 ns and read over its
   last 0.8 ns gave steps from 0.14 to 0.91 deg around code 10000. All five
   switches toggle there, and the kick to the I-side bias settles through
   the 1 kohm and 1 pF input coupling in about 1 ns a time constant. Codes
   are now held for 3.5 ns and read over the last 1 ns, which gives a
   smooth curve (largest step 0.741 deg at tt).

2.7 Largest step on the limit
   The step falls from about 0.75 to 0.36 deg across the codes, because the
   I amplitude falls by about 35 % as the code rises. The largest step is
   0.741 deg at tt against 0.75 deg, which leaves almost no margin. A complementary bank on the Q node
   was not used because the Q node moves about 0.27 deg a femtofarad, which
   needs a unit near 1 fF.

2.8 DC null 1 deg off quadrature
   The DP-DN DC changed sign at +0.95, +1.02 and +1.07 deg of I-Q error
   (tt, slow, fast). Runs with ideal sine drive showed that the common
   modes at 20 GHz on the I and Q nodes move the null by +0.2 and -0.3 deg
   and mostly cancel, while a lag of the gate-driven Q path inside the
   devices gives about half of the gap and the 20 GHz voltage on DP/DN the
   rest. A 12 ohm rppd in series with each doubler source gives the I drive
   a matching lag and puts the null at -0.16, +0.05 and -0.09 deg. The
   runs are listed in the Hogdub doubler operating point, section 3.

2.9 VI pulled down with the splitter bias
   Lowering the splitter's bias current to lower the quad's overdrive also
   dropped VI to 0.16 V through its 2 kohm resistor. The replica was widened
   to two fingers instead.

2.10 Trim step over the limit with a stiffer splitter
   A 63 ohm I resistor with a 120 fF, 98 ohm Q branch gave a largest trim
   step of 0.751 deg at tt and a follower current ratio of 0.287 at slow.
   The Q branch was eased to 85 fF and 123 ohm, with a 58 ohm I resistor.

3. Whole circuit
================

3.1 Double clock edges into the logic
   An adc_bridge with a dead band between its thresholds gives an unknown
   level on every edge, which Icarus takes as a second rising edge. Both
   thresholds now sit at mid-supply.

3.2 Logic unknown after power-up
   Icarus resets the flops on a falling edge of RST_N, which a reset held
   low from time zero never gives, so the trim stayed unknown. The bench
   clock now rises once during reset, at 10 ns, and the flops take their
   reset state on that edge.

3.3 Carrier off frequency
   VTUNE at half of VDD gave a 20.75 GHz carrier with the real load. The
   bench tunes to 0.5 V, near 20 GHz.

3.4 Output short at the slow corner
   The doubler gives about 25 mV peak at DP/DN, under the planned 60 mV, so
   the output at the slow corner depends on the buffer's current. Three
   runs of the top bench at slow were made. With the buffer bias at
   100 uA the output was -20.1 dBm, at 130 uA -18.8 dBm, and at 160 uA
   -17.97 dBm, which meets the -18 dBm limit with 0.03 dB to spare. The
   bias is now 160 uA (30x and 70x mirrors, 14.8 mA for the whole buffer
   at tt), and the power at tt is 41.7 mW against 44 mW. The higher bias
   also drops the buffer's base bias to 0.26 V below VCC, so the pre-stage
   runs with 0.20 V of forward Vbc at DC.

3.5 Output short again with wire loads
   Estimated wire loads between the blocks (10 fF on the tank and follower
   nets, 5 fF on DP/DN and MP/MN, 15 fF on the outputs) brought the output
   at slow down to -18.67 dBm. The modulator's Ron into the buffer's input
   capacitance was the weak point, so the modulator was widened from 12 to
   20 um. A run at slow gave -17.84 dBm at 16 um and -17.49 dBm at 20 um.
   A larger doubler output would give more margin than either.

3.6 Calibration off under mismatch at fast
   In make mc SEEDS=20 on the extracted core (commit 934838c), seed 20 at
   the fast corner calibrated to code 8 and left 4.03 deg against 3. From
   code 01100 on, the comparator decided down with +8.9 to +34.5 mV at its
   input just before each evaluation, while the comparator alone, driven
   from ideal sources over 20 seeds at fast in a scratch run of its
   schematic, switches
   within -6 to +12 mV. Its inputs float on the coupling caps after the
   auto-zero, and a rerun of the sample showed both kicked up by 0.28 V
   within 0.15 ns of each evaluation, with 20 mV plus two thirds of the
   input lost from their difference before the latch resolved. The
   16 um input pair's gate charge set that kick. A scratch bench of the
   preamp and comparator schematics alone, with a staircase at the preamp input over
   20 seeds at fast, put the threshold between -3.0 and beyond +3 mV at
   the preamp input (1553 uV sigma). With a 4 um pair the kick is 0.14 V,
   two thirds of the difference survive it, and the same bench gives -1.1
   to +0.8 mV (590 uV sigma); at tt it gives 185 uV sigma against 274.
   Seed 20 at fast, rerun with the 4 um pair on commit e47e97d, calibrates
   to code 11 and leaves 1.98 deg, and make mc CORNERS=fast on that commit
   gives codes 11 to 14 and 0.24 to 1.98 deg over its 20 samples, against
   codes 8 to 16 and 0.05 to 4.03 deg before. On the same circuit make mc
   gives 0.53 to 1.31 deg at tt (commit c2893aa) and 0.42 to 1.15 deg at
   slow (commit 1a1a964), where every sample takes the code that it took
   with the 16 um pair. Pairs of the 4 um pair's area but
   shorter (8/0.25 and 12/0.17 um) spread more (1196 and 1527 uV sigma).
   The sense bench's search reached only
   16 mV at the comparator input, which left one sample unread; it now
   reaches 32 mV.

4. Sense path and buffer
========================

4.1 Preamp gain from a strong-inversion pair
   A 40/1 um input pair in strong inversion gave a gain of 6.7. The input
   pairs are now wide and short, in weak inversion.

4.2 Preamp gain at the fast corner
   Pure resistor loads gave a gain of 17 at fast, because gm/ID times the
   load drop is capped at a 0.3 V input common mode. NMOS sinks now carry
   half of the second stage's current, which doubles its load resistors.

4.3 Offset read with no mismatch
   A 20 GHz ripple switched on at full amplitude leaves a decaying DC error
   behind the low-pass, which the offset search read as 0.3 mV. The ripple
   now ramps up over 2 ns.

4.4 Settling read past the decision
   Settling read 6.7 ns because the check ran past the evaluation edge into
   the comparator's kickback. It is judged up to that edge, and reports
   10 ns if still outside the band there. The final level is an operating
   point at the final DC input, not a value after the kickback.

4.5 Comparator offset from an unequal latch load
   The comparator showed 2 to 3 mV of offset with no mismatch, from the Q
   load on one latch node only. Q is buffered by an inverter and the other
   latch node carries an identical dummy.

4.6 Comparator offset sigma
   The latch pairs weigh 0.4 to 0.5 of their threshold spread, which gave a
   3.4 mV sigma. Larger, long-channel latch devices bring it to 3.0 mV, on
   the 3 mV target. Slow decisions with the long latch devices then needed
   3 ns search runs, not 1.5 ns.

4.7 Buffer gain at 20 GHz
   Emitter and base resistance degenerate small devices, so the first
   buffer had a gain of 1.2 at 20 GHz. The pre-stage is now Nx=3 with
   210 ohm loads and the output pair Nx=6.

4.8 Auto-zero residue with an auxiliary pair
   An auxiliary input pair, diode-connected during auto-zero, left
   Vos/(1 + gm·R), 0.16 to 0.62 mV, in scratch runs. The output offset is now
   stored on two 0.36 pF coupling caps between the preamp and the
   comparator.

4.9 Output still drifting at release
   With 11 kohm second-stage loads the output time constant behind the
   coupling caps was about 4 ns, so every trim step read 10 ns of settling.
   The loads are 5.6 kohm, the input pair smaller and the filter cmim
   smaller.

4.10 Input short too weak
   A 2 um input short stored 5 % of the code 10000 input as offset. It is
   20 um wide, which leaves 2.1 to 4.3 % over the corners.

4.11 Comparator reference at the slow corner
   An NMOS diode set the comparator side of the coupling caps too high at
   slow, so the PMOS-input comparator never decided 0 with 2 ns
   evaluations. An rppd sets it at 0.36 V, and the bench evaluates for the
   whole 5 ns.

4.12 Kickback in the settled level
   A final level read 1.5 ns after the comparator's reset still held up to
   5 mV of kickback through the floating comparator inputs, so settling
   read 10 ns at slow. The sense bench reads it 5 ns after reset.

4.13 Release of the auto-zero in the chain benches
   Releasing the auto-zero at 20 ns in the shared chain fixture disturbed
   the trim bench's code 2 reading (largest step 0.86 deg). The chain
   fixture holds the auto-zero, and the sense bench releases it itself.

4.14 Slow coupling-cap switches
   1 um switches on the 0.36 pF coupling caps did not settle at slow and
   left -0.42 deg of offset on nominal devices. They are 4 um wide.

4.15 Offset sigma above its aim
   Ten mismatch samples at tt give 0.96 deg at 3 sigma, taken with the 1 um
   switches of 4.14, against an aim of 0.8 deg. The comparator offset over
   a preamp gain of 16 dominates. More preamp gain costs settling at slow.
   The samples were not run again with the 4 um switches.

4.16 Buffer gain at 85 C
   The gain from DP/DN to the load fell to 1.68 at the slow corner at 85 C,
   which gave -18.95 dBm. Cross-coupled cap_cmim (8 fF) from each
   pre-stage base to its own collector take the Miller current of Cbc off
   MP/MN, and cross-coupled 65 fF from each output base to the output of
   the same phase restore the gain with a loop gain of about 0.4 at fast.
   The output loads are 90 ohm. The schematic then gave -14.6 dBm at
   slow-hot with 41.8 mW at tt. A larger positive-feedback cap moves the
   pair toward a latch.

4.17 Buffer shaped against 10 GHz
   Smaller coupling caps, smaller input caps and RC emitter degeneration
   each lowered the 10 GHz gain against the 20 GHz gain only by giving up
   13 to 30 % of the 20 GHz gain, so none was kept. In a scratch .ac of
   the buffer alone the ratio of the 10 and 20 GHz gains is 1.39 at tt.

4.18 Trim glitch from unequal drivers
   On the extracted core the step from 01111 to 10000 read 10 ns of
   settling at the slow corner and at slow-hot: it ended 6.8 mV from its
   final level at the comparator input against a quarter LSB of 3.3 mV.
   The filtered DC term glitched by 13 mV for about 1 ns after the step,
   and the preamp's output, 230 mV from its final level at the peak, had
   not shed it by the decision. Each bit was driven by a buf_1 into loads
   from 6 to 96 um of switch gate. Drivers scaled with the loads (buf_1 to
   buf_16) cut the glitch to 1.6 mV (scratch run at slow), and the sense
   bench on the extracted core (signoff sim, no samples) then gives
   4.09 ns at slow and 4.22 ns at slow-hot, where the
   step from 10000 to 11000 is the slowest. The row settling_slow_hot
   keeps the crossing.

4.19 Comparator offset at the fast corner
   With the kick of 3.6 mended, the comparator's own offset sets the
   sense offset at fast. Alone, from ideal sources over 20 seeds at fast
   in 1 mV steps (scratch run, schematic), it spreads with 4.7 mV sigma against the
   3 mV of the plan, and the preamp gain there is 11.6 against 20. A
   10 mV shift in the gate of the input pair or of the NMOS latch pair
   moves the threshold by 10 to 11 mV, and in the PMOS latch pair by
   4 mV, and in a reset switch or a latch inverter by 1 mV at most
   (nominal devices, scratch runs). Those weights and the kit's Vt sigmas
   account for about 3.4 mV; the rest is not yet placed. Four attempts, each over the same 20 seeds at
   fast in scratch runs of the schematics: four times the input-pair area (8/1 um) gave
   4.3 mV; twice the latch pairs gave 4.3 mV; larger latch pairs (24/0.8
   um NMOS, 24/0.4 um PMOS), reset switches (2/0.26 um) and latch
   inverters gave 3.3 mV, and with the preamp 425 uV sigma at its input
   against 590, but at the slow corner the NMOS latch then outweighs the
   PMOS side, so the latch no longer resolves within its 5 ns and
   decisions are lost on 9 of 20 seeds. A third, resistor-loaded preamp
   stage between the coupling caps and the comparator, which keeps the
   comparator inputs off the floating caps, gave 455 uV sigma at fast:
   its gain there is about 2, and its own offset is not auto-zeroed. The
   sense bench at fast over ten samples (signoff sim
   signoff/crossings/crossings.toml settle --corner fast --samples 10,
   commit e47e97d, extracted core) gives -0.95 to +1.14 deg, within the
   3 deg row but above the 0.8 deg aim. Cancelling the comparator's offset
   in the auto-zero, which needs logic beside cal_sar, is the fix not yet
   built.

5. Drawn core
=============

5.1 Resistors not recognised
   Magic writes the rppd body on 128/0 only, so EXTBlock drawn over the
   resistor heads alone left each resistor as two shorted pieces.
   layout/extblock.py grows EXTBlock over poly and body together.

5.2 Rule faults of the first drawing
   Small via pads broke the minimum metal area on Metal2 to Metal4, the
   quads lay more than 20 um from a substrate tie (LU.b), TopMetal1 pads
   were 1.26 um wide against 1.64 um, and the collector bar left a
   TopMetal1 notch. Via pads are 0.4 um, a tap row runs under the quad
   ground trunk, and the pads and bar were enlarged.

5.3 Series resistors under the rppd minimum
   The 12 ohm source resistors of 2.8 were drawn 0.4 um long, under the
   0.5 um minimum of rppd. They are 32/0.5 um.

5.4 Trim span lost to wiring
   The first drawing of the schematic sizes gave 12.4 deg of span at tt and
   11.5 deg at slow on the extracted core. The trim nodes carry 2.3 to
   15 fF of wiring each and the I nodes about 15 fF. The units were raised
   from 2.3 to 3 um and the I capacitor lowered from 9.3 to 7.2 um, which
   gives 17.1 to 19.2 deg.

5.5 DC null moved by the drawn source trunks
   The drawn source trunks add about 14 fF to each doubler source, which
   moved the null to -0.8 deg. The series resistors were halved to 6.3 ohm,
   which gives -0.19 to -0.27 deg.

5.6 Largest trim step on the extracted core
   The largest step is 0.98 to 1.25 deg against 0.75 deg. The step falls
   threefold across the codes, because the larger bank spans a wider part
   of the loaded I node's atan curve, and bits 0 to 2 lose more of their
   weight to their wiring than bit 3, which raises the step from code 7 to
   8. Three units and resistor sizes were tried (2.9 and 3 um units, 6.5
   and 6.3 ohm), and scratch runs over units of 2.3 to 3.6 um, I capacitors
   of 4 to 12 um, I resistors of 29 to 58 ohm and switches one to four
   times wider kept the ratio of largest to smallest step between 3 and 4.
   A complementary bank on the Q node, switched by the inverted code, is
   the fix, and it is not built.

5.7 Output at 85 C on the extracted core
   The top bench at the slow corner at 85 C gives -20.0 dBm on the
   extracted core, against -14.6 dBm on the schematic. The drawn core's
   loads cut the DP/DN amplitude there from 21 to 14.5 mV, and the gain to
   the load is 2.2. The tuned buffer (10.2) lifts it to -15.99 dBm on the
   spurs bench in the sign-off run of commit 824a4fa, and the row is met.

5.8 Run time of the extracted core
   Magic extracts every finger and every dummy as a device, 165 in all,
   which made the trim bench 2.5 times slower. layout/merge.py folds
   identical parallel fingers into one device with m. Summing them into one
   device of ng fingers was tried first, and cut a 32-finger switch's off
   capacitance from 32.2 to 25.5 fF, because the model then treats the
   gate-edge junctions differently. With m the capacitance is unchanged.

5.9 Diode split in two
   The replica diode was drawn as two devices because the script passed
   the total width as the finger width. Spare units in the top row were
   left floating, which the MSB fault exposed. Both were fixed in the
   script.

The notes 5.10 to 5.13 come from scratch runs of the working tree before
commit 824a4fa: the schematic figures with the drawn core's estimated
wire loads, and the drawn figures from the extraction of each trial
drawing.

5.10 Steps still falling with a switch for every unit
   With a switch of two 1.5 um fingers under every 3 x 3 um unit, the
   schematic gave 24.6 to 26.1 deg of span and a largest step of 1.33 to
   1.38 deg at tt and slow. The carry was gone, but the first step was 1.57
   to 1.73 times the mean, because the steps fall as cos² of the I node's
   lag. The same bank drawn with the old splitter (3 um units, no bleed)
   passed DRC, LVS and the span row (19.15, 16.97 and 19.16 deg) but gave
   largest steps of 1.04, 0.96 and 0.95 deg at tt, slow and fast, and the
   15 to 16 carry read 0.44 of its neighbours at slow, because the opened
   bottom plates floated. Neither was kept.

5.11 Bank placements compared
   An ac sweep of the core at 10 GHz and an R-C model with the doubler's
   load compared placements. rppd and cap_cmim move ±10 % each and together
   at the corners, so any R-C product moves about ±21 %. A bank on one RC
   node keeps its span against that only with its angles near 45 deg,
   where the first step is 1.33 times the mean even with lossless
   switches. A two-section ladder with the bank on its middle node gave the
   same optimum, because its span holds only with R1/R2 of 8 or more,
   which cuts a threefold. A complementary Q-side bank (PMOS switches to
   VDD, which invert the code without inverters) reached 0.67 deg only with
   c halved and the range 25 deg off centre, and with c >= 0.11 V and the
   range centred it gave 0.76 to 0.80 deg even with 2 fF units, which can't
   be drawn. None was built.

5.12 Bleed resistors on the bottom plates
   An rppd of 2 to 3 kohm from each unit's bottom plate to ground, in
   parallel with its switch, makes an off unit a loss rather than a small
   capacitor, and the loss falls as the code rises. On the schematic
   (2.6 um units, 62 ohm and 140 fF on the I side, 94 fF and 113 ohm on the
   Q side) it gave largest steps of 0.698, 0.732 and 0.592 deg at tt, slow
   and fast and 0.740 at ff with wcs passives, with spans of 16.8 to 18.3
   deg. A 2.5 kohm bleed and a 2 kohm bleed were also run. The span still
   grows with the R-C product, so the product of span spread and curvature
   stayed near 1.35 against the 1.25 that 0.68 deg allows, and DC
   sensitivity and follower current sat on their limits (1.00 mV per degree
   and 0.295 of the mean at slow).

5.13 Drawn bleed bank short of span and slow to simulate
   The bleed bank was drawn (each unit with its switch under the plate and
   its rppd, one array with a ring of dummies, plates 1.5 um apart, each
   bit spread over edge and inner slots) and passed DRC and LVS. Its
   carries came within 7 % of their neighbours and its largest step was
   0.633 and 0.647 deg at tt and slow. Its span was 15.9, 15.2 and 15.1 deg
   against the locked 16, because the drawn bottom-plate wiring (the
   switch's contacts and the gate lines under the plate) is about 2.5 fF
   a unit against the 0.5 fF budgeted, the DC null was -0.50 deg at tt,
   and code 0 sat only 4.1 deg below quadrature at fast. Its extraction
   holds 1378 capacitors against 291, and the trim bench took 2.5 times
   the CPU time, which the CI budget cannot carry. On the way, plates
   0.6 um apart coupled by 1.4 to 1.8 fF and put the carries at 0.87 to
   1.06 of their neighbours, which the 1.5 um spacing mended, a grounded
   Metal5 mesh between the plates made the carries binary but cost 2.2 fF
   a plate and the span, and the rppd generator's head pads broke the
   Metal2 minimum area 124 times, so each bleed is drawn without its own
   vias and one via stack is added at a head. The drawing and the
   bleed splitter were not kept, and the core stays as drawn before. The
   row trim_step stays open with these attempts recorded.

6. Spurs under mismatch
=======================

6.1 10 GHz feedthrough with mismatch
   On nominal devices the quads' symmetry puts the 10 GHz feedthrough 72 to
   89 dB under the carrier on the schematic and 36 to 41 dB on the
   extracted core. With mismatch it falls to 18 to 36 dB on the schematic,
   under 25 dB on three of ten samples at tt, and to 15 to 35 dB on the
   extracted core, under 25 dB on nine of ten. Runs with mismatch on the quads
   alone gave 27 to 35 dB and with every mismatch but the quads 39 to
   56 dB, so the doubler dominates. The kit draws an absolute sigma of
   2 nm on each instance's gate length, 1.5 % at 0.13 um, besides
   3.9 mV·um of threshold spread. A 20/0.26 um doubler gave 21 to 28 dB on
   three samples with 7 dB less output, and a 15/0.2 um doubler 21.5 to
   36 dB on ten samples with two under 25 dB and carrier suppression down
   to 17.8 dB, so neither was kept. The buffer shaping of 4.17 gained
   little. The tuned buffer (10.2) gives the chain 17 to 23 dB more gain
   at 20 GHz than at 10 GHz, and the sign-off run of commit 824a4fa reads
   36.1 dB or more over ten samples at each of tt, slow and fast, so the
   row is met.

7. Run time
===========

7.1 CI over its CPU budget
   The first whole sign-off run with the core drawn took 209 CPU-minutes
   against 200. The drawn core's span row now runs a bench that holds
   codes 0 and 31 alone (about 1 CPU-minute a corner, against 5 for the
   sweep), and the slow-hot output row the spurs bench (about 1 minute,
   against 10 for a top run). The next run took 177 CPU-minutes.

7.2 Longer time step in the sense bench
   A 4 ps largest step in the sense bench, tried to shorten its 6 to 7
   CPU-minutes a run, made it no faster, because the step is set by the
   truncation error there. It was not kept.

7.3 Multi-corner top targets failing on the power row
   The power row holds at tt alone, but signoff sim judges it at every
   corner given, so make mc and make corners exited 2 on the 48 mW at
   fast. The targets now pass the power row when tt's power is within the
   locked bound, which they read from the limits file.

7.4 Settling rows doubling the crossing runs
   With the slow-hot settling row on the sense bench, make crossings ran
   each crossing's sense deck a second time at 85 C. The crossings run
   the same deck as a bench named settle, which carries no row.

7.5 Sense samples running the settling steps
   Every sense run, nominal or mismatch sample, ran the settling steps and
   the offset search, 138 ns of the whole chain. A mismatch sample is
   judged on its offset alone and a nominal run on its settling alone. A
   pair of equal probe devices beside the chain now tells the two apart
   (their currents differ only on mismatch models). A nominal run ends at
   82 ns, before the search. A sample first held 11000 and 01000 once each
   and then searched from 41 ns, 97 ns in all, which cut a signoff sim of
   one nominal run and two samples at tt from 1948 to 1123 CPU-seconds.
   In the sign-off run of commit 93fd29d the ten samples still took about
   58 of the 80 minutes that the sense runs held eight cores. A sample now
   measures the DC sensitivity with the carrier in a 25 ns run and then
   searches in a second run with the VCO bias off, after an auto-zero at
   that DC level, and takes about 2 minutes on a loaded machine. At tt its
   offsets are -0.235 and +0.110 deg for seeds 1 and 2, against -0.253 and
   +0.119 deg from the 138 ns deck, within the search's resolution.

7.6 CI over its budget with the model
   With the model and agree benches, the logic and flow benches and the
   comparator fault, .ci/run on a clean clone of commit 93fd29d passed in
   41 minutes on 8 cores and 270 CPU-minutes, against 30 minutes and 200.
   Summed over their runs on the loaded machine, the model runs took 25
   minutes, the agree runs 30, the sense runs 80, the top runs 41, the
   trim runs 25 and the tune runs 14, and the faults 10 minutes of wall
   time, and about 7 minutes of it shared the machine with sense trial
   runs. The sense samples were shortened again (7.5), and the comparator
   fault's copies start from the nominal threshold (9.5). On commit
   8c2166b, with nothing else on the machine, .ci/run passed in 25.7
   minutes and 167 CPU-minutes (/usr/bin/time), and the sense runs took 28
   minutes of the eight cores' time instead of 80.

7.7 CI over its budget with the tuned buffer
   .ci/run on a clean clone of commit 824a4fa took 45 minutes on 8 cores
   and 314 CPU-minutes against 30 and 200. Summed over their runs on the
   loaded machine, the spurs runs took 55 minutes (31 runs, against 10
   minutes for 11 runs before), the sense runs 53 (31), the agree runs 51
   (26), the top runs 49 (30), the trim runs 31 (15), the model runs 27
   (18) and the tune runs 17 (11). The tuned buffer makes every bench
   that carries the whole chain about 1.5 times slower: one spurs run at
   tt took 88 CPU-seconds against 59 with the untuned buffer, and one top
   run 802 to 875 against 566. Most of it comes from the 10 GHz trap: in
   one set of runs side by side, a spurs run took 65 CPU-seconds without
   the trap and 81 with it. Taking out the winding
   capacitors or the neutralizing junctions made it no faster. No cut has
   been made, and signoff/pending lists the budget (ci_budget).

8. Make targets
===============

8.1 make core failing on a fresh clone
   The core's span deck includes spice/hogdub.spice, whose d_cosim model
   loads build/rtl/cal_logic.vvp, and make core did not build the logic.
   On a fresh clone of commit 1a1a964 the span runs gave no value ("there
   is no file ... cal_logic.vvp"), and make core ended in SIGNOFF FAIL,
   with the MSB fault uncaught for the same reason. make core now builds
   the logic first. On a fresh clone of commit c2962da, make core
   alone ended in SIGNOFF PASS in 3.2 minutes and 9.1 CPU-minutes.

8.2 Spurs samples at tt alone
   The three spurs rows named no corners, so signoff run took their ten
   samples at the typical corner alone, as 'signoff help spec' says of a
   row with samples, and a pending line had put that down to the tool.
   With tt, slow and fast named (commit 5dd8b79), .ci/run took 213
   CPU-minutes against 200, so the slow and fast samples ran outside CI
   for a while. The sense bench's offset samples were shortened since
   (7.5), and the rows now name all three corners in CI.

9. Model
========

9.1 DC term read low in auto-zero
   The preamp's input short loads DP-DN with 2.3 kohm, so a trim table
   taken while the preamp was in auto-zero read the DC term 13 % low. The
   table's run releases the auto-zero at 8 ns, as a calibration does.

9.2 First turn-on of a trim bit
   A bit whose switch node had floated since power-up took about 3 ns to
   settle on its first turn-on, against 0.5 ns after that. The model's
   table holds code 31 during start-up. In the macro each bit under test
   turns on for the first time, so at slow the transistors and the model
   differ at the fourth decision (code 10110, 0.15 deg below the model's
   threshold) and their codes by one LSB.

9.3 Many copies in one deck
   Sixteen core copies in one deck took three times as long as eight, and
   64 sense copies in one deck 2.7 times the CPU time of 64 single decks,
   because every copy pays for the others' small time steps. Each copy
   runs in a deck of its own.

9.4 vvp crash on automatic tasks
   vvp 13 crashed on automatic tasks that pass wide keys or call
   $dist_normal. The model's tasks are static.

9.5 Sense search from zero under a large offset
   With the comparator's INN device at 2 um (the planted fault), the
   threshold at fast moved to 18.8 mV, and each copy's search from zero
   took about 16 decisions. The copies now start from the nominal copy's
   threshold, which four faulted copies at fast found at 17.4 to 20.2 mV.

9.6 A copy undecided on its first decision
   In the CI run of commit 4c3c299 the model bench failed at slow: copy
   46 of the sense path sat within microvolts of its threshold on its
   first decision, because its search started at the nominal threshold
   (+0.02 mV), and the search took an undecided latch before any bracket
   as an error. An undecided latch after 4.9 ns now ends the search at the
   input it was given, on any decision. Copy 46 then reads +0.02 mV.

9.7 A repeated time in the trim table
   In the CI run of commit 824a4fa the comparator fault's model bench
   failed at slow, before it could judge the residual: its trim table
   held six rows at 24.975 ns, because ngspice took steps shorter than
   wrdata prints near a code edge, and the waveform reader took any time
   that did not rise as a garbled file. The reader now keeps the last row
   of a repeated time and still fails on a time that falls.

10. Tuned buffer
================

The notes of this section come from scratch runs of the working tree
before commit 824a4fa on the extracted core, with the buffer and the
other blocks as schematics, unless a commit is named.

10.1 Trap winding floating at DC
   The first 10 GHz trap, a winding between two series cmim, left its two
   ends without a DC path, and the operating point stopped on a singular
   matrix. The trap winding now has its centre on the load coil's tap.

10.2 Tank tuned high
   With 0.6 nH a side the pre-stage load peaked above 35 GHz, and with
   1.2 nH at 28 GHz. The devices and windings give only about 45 fF a
   side, far under the 105 fF that 0.6 nH needs at 20 GHz, and the trap
   winding above its own resonance lowers the tank's inductance. The coil
   is 1.58 nH a side with a 5 nH trap winding on 51 fF, which puts the
   peak at 18.8 to 20.4 GHz over the corners and crossings.

10.3 Tail mirrors short of their ratio
   Mirrors of 0.13 um length gave tails 13 to 25 % under their ratio at tt
   and slow, because the reference diode sat at 0.5 V of Vds and the tails
   at 0.2 to 0.4 V. A rppd in the reference's drain centred tt but pulled
   the base bias to 0.34 V below VCC, since the base-bias device at 1.2 V
   of Vds drew 1.8 times IB. Mirrors of 0.5 um hold the tails within 9 %
   of their ratio over the corners.

10.4 Degeneration bypassed by the tails
   With a separate tail under each emitter and the degeneration resistor
   between the emitters, the tails' drain capacitance bypassed the
   resistor at 20 GHz, so the gain still followed gm. Each pair now has one
   tail, with the degeneration split into a resistor from each emitter to
   it, and the tail node is a differential ground.

10.5 Over-neutralized pre-stage
   Cross-coupled cmim of 2.2 um against Cbc of the Nx=2 pre-stage gave
   ringing that grew at 18 to 20 GHz at fast once the tank's Q rose, and
   2.0 um oscillated at fast-cold and at ff with wcs passives, where the
   cmim is 10 % large and Cbc small. Smaller cmim let the Miller current
   back onto MP/MN and cut the gain at slow-hot from 3.3 to 2.6. The
   neutralizing capacitance is now the base-collector junction of a
   cross-coupled dummy npn at the same Vbc, which tracks Cbc.

10.6 Common-mode oscillation near 19 GHz
   With every differential test passing, the spurs deck gave -22.2 dBm at
   slow-hot with 141 mV peak to peak at the load: a common-mode tone of
   0.3 V at 18.2 GHz (19.3 GHz at fast). The tank's resistor sits across
   it and carries no common mode, so the common mode rang with the coil's
   Q of 10, and in common mode each pair acted as a follower loaded by its
   tail node's capacitance, whose negative input resistance sustained it.
   A differential kick in a symmetric circuit never excites that mode. The
   stability deck now kicks one input, and read a sustained 0.37 V at all
   eight corners before the fix. The 4 pF cmim now holds the output tail
   at AC ground, and a 12 ohm rppd from the centre tap to VCC damps the
   common mode alone. The pre-stage tail lost its 2 pF later (10.8), once
   the coupled load coil had moved the common-mode resonance away from
   19 GHz. The kick then decays by more than 75 dB in 5 ns at every corner
   and crossing. A 24 ohm tap resistor put the pre-stage collectors 17 to
   32 mV below their bases at fast and fast-cold.

10.7 Gain spread over corners
   The gain from DP/DN to the load at 20 GHz runs from 3.0 at slow-hot to
   10.5 at fast-cold (3.5:1 against an aim of 2:1). Temperature accounts
   for 1.3:1 at either process, and ss with wcs passives against ff with
   bcs passives for 2.7:1 at 85 C, so a bias that cancelled the
   temperature term would still leave about 2.7:1. The modulator's Ron
   gives 0.60 at ss against 0.93 at ff, and it works mostly against the
   modulator's own output capacitance, so a smaller input coupling cap
   did not change it. Heavier output degeneration (14 ohm with a 60x
   tail) reached 2.8:1, mostly by tuning the tank above 20 GHz, at the
   cost of 9 % gain at slow-hot, 2.4 mW and rej30 at 8.1 dB at fast-cold,
   and was not kept. A Widlar bias earlier moved the spread only from 2.75
   to 2.63.

10.8 Carrier from the modulator's common mode
   With the 500 MHz baseband the carrier suppression fell to 21.9 dB on
   the worst fast sample, against 27.9 dB before the tuned buffer. The
   modulator's output still held 34 dB, and the pre-stage lost 14 dB of
   it. The doubler leaves a 20 GHz common mode on DP/DN, which the BPSK
   quad passes to MP/MN whatever the baseband's sign. The pre-stage
   amplified it by 5.6, because its tail node was at AC ground and the
   load coil's common mode resonated near 19 GHz, and the pair's mismatch
   near that resonance turned about a quarter of it into differential
   carrier. The load coil is now one centre-tapped winding with coupled
   halves (k = 0.5), which moves its common-mode resonance to about
   34 GHz, and the pre-stage tail has no capacitor and reaches its mirror
   through 9 ohm. The common-mode gain to the pre-stage load is then 1.05
   to 1.27 over the corners and crossings, and the differential gain is
   unchanged. The output tail keeps its 4 pF (section 10.6).

11. Phase-noise operating point
===============================

11.1 Operating point by the transient fallback
   At the slow corner the pn deck's operating point failed gmin and
   source stepping, and ngspice found it only by its transient fallback,
   so the .noise behind the Leeson estimate was taken at a point that may
   not be settled. Newton from zero fails because the bias diodes start
   at 0 V, which leaves the HBTs' self-heating undefined, and the
   comparator's latch sits on its symmetric point. The deck now gives
   starting guesses for the four bias nodes, the comparator output and the
   preamp's outputs, switches the fallback off (optran), and compares the
   bias nodes with the running oscillator's mean over its last 2 ns. The
   gap is 3.4, 1.5 and 7.7 mV at tt, slow and fast in the sign-off run of
   commit 824a4fa (project row pn_operating_point, 10 mV). In scratch runs
   before that commit the VCO's tail moved 78 to 103 mV and DP/DN -11 to
   -22 mV with the carrier's amplitude, so both are printed apart, and the
   preamp's outputs, which follow DP/DN, moved 35 mV at slow.
