.. ---------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

========================
Hogdub design failures
========================

Each failure below was met in simulation of the schematics at the typical
corner unless a corner is named. Each note gives the cause and the fix.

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
