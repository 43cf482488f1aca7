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
