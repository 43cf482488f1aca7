.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=======================
Hogdub design review
=======================

1. Findings
===========

The Hogdub architecture was reviewed against the Hogdub specification
before any circuit was designed. Each finding below was shown by a worked
case, fixed in the architecture, and is covered by the bench row or run
named. The status column gives the state of the first whole circuit's
schematics at the tt, slow and fast corners, from the sign-off run that
``make test`` made on it with estimated wire loads. Section 3 gives the
state of the circuit as it now stands, with the core drawn and extracted.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 30 7 26 14 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The doubler's Ron/2 loads each I node, so code 10000 lands 20 to
       31 deg short of quadrature on an unloaded RC design.
     - high
     - The I-side capacitance is sized on the loaded node.
     - trim bench, phase_err_0_deg and phase_err_31_deg; top
       phase_before_deg and code
     - Held at every corner: -10.4 and +6.9 deg at codes 0 and 31 at tt,
       -12.1 and +4.4 deg at slow, -8.4 and +8.6 deg at fast. Code 10000
       is 0.0 deg at tt, and the top bench chooses codes 17, 22 and 14.
   * - R2
     - A bank sized for 15.5 deg at tt spans only 15.2 deg at slow and
       fast.
     - high
     - Span sized for at least 16.6 deg at tt.
     - trim.span_deg, trim.step_max_deg
     - Met at every corner: span 17.3, 16.5 and 17.0 deg, largest step
       0.743, 0.725 and 0.724 deg (tt, slow, fast). The step at tt leaves
       almost no margin, because the step falls from about 0.75 to 0.36 deg
       across the codes.
   * - R3
     - The 0.5 deg LSB is smaller than the smallest drawn cap_cmim.
     - high
     - Whole generator units, switch off capacitance counted.
     - trim.step_max_deg; extracted LSB capacitance once drawn
     - Units of 2.3 x 2.3 um (about 8.3 fF) on a loaded I node. The
       extracted check waits for the drawn core.
   * - R4
     - An .ac phase table misses the large-signal quad load by 2.6 to
       5.9 deg.
     - high
     - The trim bench is a transient driven by the VCO with real loads,
       phase by FFT at the VCO frequency.
     - trim bench; agree.code_diff_lsb
     - Trim bench built as planned. The agree bench runs the macro's
       calibration and the model on its own trim transient at each
       corner. The codes are 15 and 15 at tt, 21 and 22 at slow and 13
       and 13 at fast (transistors and model, sign-off run of commit
       93fd29d), within the 1 LSB row. At slow the fourth decision
       differs at code 10110, whose table error lies 0.15 deg below the
       model's threshold.
   * - R5
     - VQ does not fit under VDD at slow.
     - high
     - Replica and VQ fed from VCC, every bias current into an on-chip
       diode.
     - trim bench, vcc_minus_vq_v and vov_min_v
     - Held: VCC - VQ is 0.47, 0.30 and 0.65 V and the smallest overdrive
       0.17, 0.17 and 0.18 V (tt, slow, fast). The slow-hot crossing is not
       run yet.
   * - R6
     - Followers and core lack headroom at slow.
     - high
     - Bases 0.15 V below VCC, lv NMOS sinks, swing limits.
     - startup bench, sink_vds_min_v, vbc_core_max_v,
       follower_imin_ratio
     - Held: at slow the sink Vds is 0.21 V, the core's peak Vbc 0.29 V and
       the follower's least current 0.36 of its mean, with a 0.50 V tank.
       At fast the peak Vce is 1.18 V.
   * - R7
     - A one-stage preamp at 0.3 V common mode cannot reach a gain of 20.
     - high
     - Two resistor-loaded stages, PMOS first, PMOS-input StrongARM.
     - sense bench, preamp_gain and offset_deg
     - Gain 39.8, 53.7 and 27.3 (tt, slow, fast), output common mode 0.40
       to 0.42 V. Offset 3-sigma 1.9 deg over 10 seeds at tt, with the
       doubler sensitivity taken as 0.9 mV a degree. The fast-hot-low-supply
       crossing is not run yet.
   * - R8
     - Doubler mismatch and 2f common mode are missing from the residual
       budget.
     - medium
     - Budget terms added, c above a, the model takes the null offset
       from a VCO-driven run.
     - sense.offset_deg; model.residual_max_deg
     - The model takes the DC null from its own trim transient and the
       doubler's mismatch offset from 64 VCO-driven copies of the
       extracted core, 0.25, 0.20 and 0.32 mV sigma at the upper 90 %
       bound against 1.21, 1.02 and 1.22 mV a degree (tt, slow, fast).
       The worst residual of 200 draws is 1.83, 1.29 and 2.37 deg, within
       the 3 deg row (sign-off run of commit 93fd29d).
   * - R9
     - The output row has no margin at slow.
     - high
     - Wider modulator, low-capacitance buffer input stage.
     - top.pout_dbm at every corner
     - Met: -13.2, -17.5 and -11.8 dBm (tt, slow, fast). The doubler
       gives about 20 mV peak at DP/DN, under the planned 60 mV, so the
       buffer runs at 14.8 mA and the modulator is 20 um wide. The gain from
       DP/DN to the load is 3.3, 2.1 and 3.9 (tt, slow, fast), above the
       1.32 planned, taken at the carrier from the top run rather than from
       .ac.
   * - R10
     - Sixteen seeds cannot set the model's sigmas.
     - medium
     - 64 fixed seeds for each block sigma, upper 90 % bound.
     - model bench at slow with two seed sets
     - Each sigma comes from 64 fixed-seed draws, at the upper bound of
       its 90 % interval (1.133 times the sample sigma). At slow the worst
       residual is 1.2916 deg with seed set 1 and 1.2919 deg with seed
       set 2 (the model bench outside CI with MODEL_SEED_SET=1 and 2, on
       the working tree that became commit 93fd29d), within 0.2 deg.
   * - R11
     - CI cannot finish in 30 minutes at the planned run lengths.
     - medium
     - Every top row at bb = 500 MHz in one run for each corner, short
       benches, faults on short benches.
     - time of one top run; time of CI
     - On the first circuit one top run took 6.9 minutes of CPU on one
       thread at tt, and CI 11 to 14 minutes on 8 cores. With the core
       drawn and extracted, one top run takes 10.3 minutes and CI 31.7
       minutes on 8 cores and 177 CPU-minutes. With the model, agree,
       logic and flow benches and the sense samples run without the
       carrier, CI on commit 8c2166b took 25.7 minutes on 8 cores and 167
       CPU-minutes. See Hogdub runs outside CI, section 3.

2. Second review
================

A second reading of the Hogdub architecture found two further cases. They are entered here
with their state.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Status
   * - S1
     - The 10 and 30 GHz spur rows run on matched quads, where symmetry
       cancels both spurs. Threshold mismatch sets the real feedthrough
       near sigma(Vt)/c below the carrier, which the planned doubler
       mismatch allowance lets reach 23 dB.
     - A short fixed-seed mismatch run of VCO, core and buffer at the
       calibrated code at every corner, with both spurs held to 25 dB,
       and the doubler sized to meet them.
     - Holds for the plan. Not built yet, listed in signoff/pending. The
       matched schematic gives 79 dB or more of 10 GHz rejection, which
       says nothing about mismatch.
   * - S2
     - The model's 200 draws share one set of 32 code phases, so splitter
       mismatch is never drawn.
     - Splitter and trim banks run over fixed mismatch seeds at each
       corner, with each model draw taking a phase shift and trim-bit
       errors from those runs.
     - Built. Each draw takes a phase shift and five bit-weight errors,
       with sigmas from 64 copies of the extracted core held at codes 16,
       0, 1, 3, 7 and 15. The bounds are 0.31, 0.35 and 0.27 deg for the
       shift and 0.031, 0.046 and 0.035 deg for the largest bit weight
       (tt, slow, fast, sign-off run of commit 93fd29d).

3. Review of the first whole circuit
====================================

The first whole circuit was reviewed from its netlists and from the
waveforms of one sign-off run, and its top and tune benches were run at
five crossings of the corners. The findings and the runs that now cover
them are listed in the following table. Figures marked extracted come from
the drawn core's extraction with the other blocks as schematics, and
figures marked schematic from the schematics alone. The crossing figures
come from ``make crossings`` (``signoff sim signoff/crossings/crossings.toml``),
outside CI, on the extracted core.

.. list-table:: Findings on the first whole circuit
   :header-rows: 1
   :widths: 5 30 7 26 14 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The doubler's DC null sat at +0.95 to +1.07 deg of I-Q error.
     - high
     - A lag of the gate-driven Q path inside the devices gives about half
       of the gap and the 20 GHz voltage on DP/DN the rest, while the
       common modes cancel. 6.3 ohm rppd in series with each doubler
       source gives the I drive a matching lag.
     - trim.dc_null_deg
     - Met at the corners: -0.22, -0.19 and -0.27 deg (tt, slow, fast,
       extracted). At the crossings -0.33 (slow-hot), -0.54 (fast-cold),
       -0.24 (fast-hot, low supply), +0.10 (ss, bcs passives) and -0.64 deg
       (ff, wcs passives), so three crossings miss the ±0.3 deg aim. The
       model carries the gap of its own trim transient (-0.38, -0.20 and
       -0.33 deg at tt, slow and fast) into each draw's residual. With
       the tuned buffer on MP/MN (sign-off run of commit 824a4fa) the
       trim bench reads -0.40, -0.25 and -0.31 deg, so tt and fast now
       miss the aim as well (signoff/pending, dc_null).
   * - W2
     - The doubler ran as a small-signal multiplier with 20 mV at DP/DN.
     - high
     - Operating point worked out in the Hogdub doubler operating point.
       Stiffer splitter and replica for larger swings, and buffer gain.
     - trim.dp_20g_mv, top.pout_dbm
     - DP/DN at 25.6 to 28.8 mV (schematic) and 17.6 to 20.5 mV
       (extracted) against the 40 mV aimed at, missed after three recorded
       attempts. The output at slow is in the datasheet, section 5.1.
   * - W3
     - The sense low-pass put about 300 ohm on DP and DN at 20 GHz.
     - medium
     - 1.12 kohm series rppd, 0.19 pF cmim, input pair cut to 40/0.2 um.
     - trim.dp_20g_mv with and without the preamp; sense .noise
     - Tap 1.12, 1.22 and 1.02 kohm at 20 GHz (tt, slow, fast). DP/DN
       22.22 mV with the preamp and 22.91 mV without it at tt (schematic,
       the run without it from a scratch copy). Noise at fast 0.216 mV rms
       input-referred from .noise, 0.90 deg at 3 sigma with the auto-zero's
       hold time, against 0.5 deg budgeted. That figure is an estimate
       without the comparator's own noise.
   * - W4
     - The output missed -18 dBm at the slow-hot crossing.
     - high
     - Buffer with cross-coupled caps on both stages and 90 ohm loads.
     - row output_power_slow_hot (spurs at slow, 85 C), top at slow-hot
     - -14.6 dBm on the schematic (top), but -20.0 dBm from the top bench
       and -18.9 dBm from the spurs bench on the extracted core, where
       DP/DN fall to 14.5 mV. Missed, and listed in signoff/pending.
   * - W5
     - Thin margins ahead of extraction.
     - high
     - Larger trim units, smaller fixed I capacitor, tuning centre moved.
     - trim and tune
     - Span 17.1 to 19.2 deg on the extracted core, met. Largest step
       0.98 to 1.25 deg, missed after three recorded attempts (Hogdub design
       failures, 5.6). tune_high 20.78 GHz at slow-hot. Power 41.8 mW at
       tt.
   * - W6
     - Settling was judged on a one-LSB step from a stand-in.
     - medium
     - The sense bench runs VCO, core and sense path, steps 10000 to 11000,
       10000 to 01000 and 01111 to 10000 through kit cells, and judges a
       quarter LSB at the comparator input with the LSB and k of the same
       run.
     - sense.settle_ns
     - Met after a second fix: with one buf_1 driver on every bit, the
       step from 01111 to 10000 glitched the filtered DC term by 13 mV at
       slow, and settling read 10 ns at slow and slow-hot (extracted). The
       drivers now scale with their switch loads (Hogdub design failures,
       4.18). 3.59, 3.90 and 3.17 ns at tt, slow and fast, and 4.05 ns at
       slow-hot, which the row settling_slow_hot keeps (extracted, sign-off
       run of commit 613bcd4, with the 4 um comparator pair of 3.6).
   * - W7
     - Spurs and suppression were only known on matched devices.
     - high
     - Bench spurs with ten fixed-seed samples at each corner, rows
       spurs_feed10, spurs_spur30 and spurs_suppression.
     - the rows above
     - Suppression (27.9 dB at worst) and the 30 GHz spur (32.7 dB at
       worst) are met on every seed at tt, slow and fast (extracted). The
       10 GHz feedthrough falls to 12.9 to 34.6 dB, under 25 dB on 27 of
       30 samples, after three recorded attempts (Hogdub design failures,
       6.1). signoff run takes the samples at tt alone, because the rows
       name no other corner; the slow and fast samples come from the
       sign-off run of commit 5dd8b79, in which the rows named them and
       which took CI over its CPU budget (Hogdub design failures, 8.2).
       Listed in signoff/pending.
   * - W8
     - The README put the 500 MHz lines down to the modulator's gate
       capacitance.
     - low
     - A spurs run with the VCO stopped (IB_VCO = 0) at tt.
     - that run
     - With the carrier stopped the lines are at -64 dBm at 0.5 GHz and
       below -94 dBm near 20 GHz, against -26 to -45 dBm with it, so they
       come with the carrier. The claim is dropped.
   * - W9
     - The sense offset broke the residual budget.
     - high
     - Output-stored auto-zero of the preamp while RST_N is low, released
       by rtl/cal_az.sv on the first rising clock edge after reset.
     - sense.offset_deg over ten samples at tt
     - 0.69 deg at 3 sigma over ten samples at tt (extracted, sign-off
       run of commit 613bcd4), within the 0.8 deg aim and the 3 deg row.
       make mc SEEDS=20 found one sample at fast whose comparator inputs,
       floating on the coupling caps, were kicked by its own evaluation,
       which left 4.03 deg after calibration. A 4 um comparator input
       pair halves the kick, and make mc at fast on commit e47e97d then
       leaves 0.24 to 1.98 deg over its 20 samples, at tt on commit
       c2893aa 0.53 to 1.31 deg and at slow on commit 1a1a964 0.42 to
       1.15 deg (Hogdub design failures, 3.6; Hogdub runs outside CI, section 2). Ten
       sense samples at fast outside CI then give
       -0.95 to +1.14 deg, 1.76 deg at 3 sigma (extracted, commit
       e47e97d), within the 3 deg row and over the 0.8 deg aim. The
       comparator's own offset, 4.7 mV sigma at fast against the plan's
       3 mV, sets it; four sizing attempts are recorded in 4.19 of the
       same document. Met against the row; the aim at fast is open. The
       model takes the offset after auto-zero from 64 copies of the sense
       path: 0.30, 0.15 and 0.81 mV sigma at the upper 90 % bound, or
       0.25, 0.14 and 0.66 deg (tt, slow, fast, sign-off run of commit
       93fd29d), and the worst residual of its 200 draws stays within
       2.37 deg.

3.1 Review of the revised budgets
---------------------------------

The revised budgets were read once more, and the five faults found are
listed in the following table with their state.

.. list-table:: Findings on the revised budgets
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Status
   * - V1
     - Switching drive does not fit the slow tank.
     - The operating point is set from a worked table.
     - The table is in the Hogdub doubler operating point. The gate swing
       stays under the overdrive at every corner (c 0.11 to 0.12 V).
   * - V2
     - Switching moves the DC null at fast.
     - Null held at fast, or c/Vov levelled.
     - The quad is not switched, and the null is -0.27 deg at fast on the
       extracted core.
   * - V3
     - A 1 kohm tap against noise and settling.
     - Filter sized for both.
     - The filter time constant is 0.45 ns with the gates. Settling is met
       at every corner and at slow-hot (see W6). The noise estimate is 0.90 deg at 3 sigma at fast,
       over the 0.5 deg budgeted.
   * - V4
     - The output floors did not multiply to the limit.
     - The product is stated, -15 dBm at slow and slow-hot on the
       schematic.
     - -14.6 dBm at slow-hot and -8.7 dBm at slow on the schematic.
       On the extracted core -13.4 dBm at slow and -20.0 dBm at slow-hot.
   * - V5
     - Swapped decisions do not cancel an offset.
     - Auto-zero while RST_N is low.
     - Built, see W9.

4. Review of the drawn core
===========================

The circuit with its core drawn and extracted was reviewed from its
netlists, its layout and a clean clone's sign-off run at tt, slow and fast,
with the top bench at the five crossings. Nine findings followed, listed in
the following table with the runs that now cover them. Figures marked
extracted come from the drawn core's extraction with the other blocks as
schematics. The CI figures come from the sign-off run of commit 824a4fa,
whose circuit is that of the current commit.

.. list-table:: Findings on the drawn core
   :header-rows: 1
   :widths: 5 30 7 26 14 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - X1
     - The 10 GHz feedthrough was 12.9 to 34.6 dB over 30 spurs samples,
       set by the doubler's mismatch, with nothing selective after it.
     - high
     - The buffer's pre-stage is tuned to 20 GHz with a 10 GHz trap across
       its load (X9), and the doubler's own ratio is worked out in the
       Hogdub doubler operating point, section 6.
     - spurs_feed10 on ten samples at tt, slow and fast
     - Met, extracted: worst samples 38.9, 36.1 and 41.0 dB at tt, slow
       and fast, with the 30 GHz spur at 49.3 dB or more and the
       suppression at 27.3 dB or more. The doubler's own ratio at one
       sigma is 26.3, 26.8 and 25.4 dB, so fast is 0.6 dB short of the
       26 dB budget, and the chain's 17 to 23 dB carry the row.
   * - X2
     - The largest trim step, 0.743 deg on the schematic, was 1.01 to
       1.26 deg on the extracted core.
     - high
     - A switch for every unit, a bleed rppd for every unit and other
       placements were tried (Hogdub design failures, 5.10 to 5.13). The
       drawn bleed bank gave 0.63 to 0.65 deg but missed the locked span
       and took 2.5 times the CPU time, so it was not kept.
     - trim.step_max_deg at tt, slow and fast
     - Open, in signoff/pending with its best figures.
   * - X3
     - At slow, code 31 reached only +2.68 deg past quadrature.
     - medium
     - Centring the range is part of the trim redesign of X2, which was
       not kept.
     - trim err_code_00_deg and err_code_31_deg; the model's draws
     - Open. Codes 0 and 31 sit at -12.84 and +6.37 deg at tt, -14.40
       and +2.69 at slow and -10.98 and +8.19 at fast (extracted). The
       model's worst residual over 200 draws stays at 1.27 deg at slow.
   * - X4
     - The output at slow and 85 C was -20.0 dBm on the top bench and
       -18.9 dBm on the spurs bench, and the buffer's gain spread from 2.2
       to 9.4.
     - high
     - The tuned pre-stage gives its gain at the carrier with its
       collectors at VCC and no positive feedback.
     - output_power_slow_hot; select.gain20 at the corners and crossings
     - Row met: -15.99 dBm at slow and 85 C (spurs bench, code 10000,
       extracted), against -18. The chain's gain at 20 GHz spreads from
       3.02 (slow-hot) to 10.54 (fast-cold), 3.5 to 1 against the 2 to 1
       aimed at, after four recorded attempts (Hogdub design failures,
       10.7), so that aim is open. Power at tt is 39.7 mW.
   * - X5
     - The buffer's stability was not shown.
     - medium
     - A bench kicks the buffer alone on a passive stand-in for the
       modulator's output impedance, at one input so that the common mode
       rings too, and reads the decay over 5 ns.
     - buffer_stability (decay >= 40 dB) at tt, slow and fast
     - Met: 81.2, 78.0 and 81.1 dB. At the five crossings (commit
       7310a2a, outside CI) 75.4 to 80.3 dB, 78.9 dB at fast-cold. The
       version before the common-mode fix read -0.3 dB, so the row fails
       a buffer that rings on.
   * - X6
     - make core failed on a fresh clone, because the span deck loads the
       compiled logic.
     - medium
     - make core builds the logic first (Hogdub design failures, 8.1).
     - make core alone on a fresh clone
     - Met: on a fresh clone of commit 7310a2a, make core alone ended in
       SIGNOFF PASS (12 CPU-minutes, run at low priority beside CI).
   * - X7
     - The pending line that put the spurs rows' tt-only samples down to
       the tool was not true.
     - medium
     - The three spurs rows name tt, slow and fast, and the line is gone.
     - the spurs rows in the sign-off run
     - Done. Ten samples run at each corner in CI.
   * - X8
     - The pn bench's operating point converged only by ngspice's
       transient fallback.
     - medium
     - Starting guesses on the bias nodes, the fallback switched off, and
       a check of the bias nodes against the transient's mean (Hogdub
       design failures, 11.1).
     - pn_operating_point (10 mV) at tt, slow and fast
     - Met: 3.4, 1.5 and 7.7 mV, and the sign-off log carries no
       fallback note.
   * - X9
     - The buffer gave 8 to 9 dB more gain at 10 GHz than at 20 GHz.
     - high
     - The pre-stage load is a lumped 1.58 nH centre-tapped coil with 3
       kohm across it and a 10 GHz series trap (5 nH, 51 fF), the output
       pair's cross-coupled capacitors are gone, and a cross-coupled dummy
       junction neutralizes the pre-stage.
     - select_rej10, select_rej30 and select_flat at tt, slow and fast;
       make crossings
     - Met at the corners: 21.1, 17.3 and 23.0 dB against 10 GHz, 11.4,
       13.0 and 10.7 dB against 30 GHz, ripple 0.34, 0.62 and 0.17 dB.
       At the five crossings (make crossings on commit 8d6ad45, outside
       CI) 16.2 to 23.5 dB, 10.1 to 13.0 dB and at most 0.95 dB.

4.1 Review of the revision
--------------------------

The revision of the plan was read once more from the specification, the
plan and the circuit by working cases with the kit's numbers. The five
faults found are listed in the following table with their state.

.. list-table:: Findings on the revision
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Status
   * - Y1
     - A complementary Q-side bank costs gate swing and DC sensitivity.
     - Only under a budget that keeps c >= 0.11 V and k >= 1 mV per
       degree at slow.
     - Worked out and not built (Hogdub design failures, 5.11).
   * - Y2
     - The largest step is a carry, which a second bank repeats.
     - A switch for every unit at its bottom plate.
     - Drawn with bleed resistors, its carries came within 7 % of their
       neighbours, but that drawing was not kept (5.13). The core as
       drawn keeps its shared switches.
   * - Y3
     - One resonator at loaded Q 4 gives about 12 dB, not 15.
     - Selectivity budgeted from DP/DN to the load, with a second
       selective element.
     - The 10 GHz trap is the second element. The chain gives 17.3 dB
       at slow and 16.2 dB at slow-hot, so the 15 dB limit holds and the
       19 dB aim is missed there.
   * - Y4
     - The doubler's 30 dB allowance has no lever.
     - Doubler budgeted at 26 dB, the chain at 15 dB or more.
     - The doubler gives 26.3, 26.8 and 25.4 dB at one sigma (Hogdub
       doubler operating point, section 6), and the chain 17.3 dB or more
       at the corners.
   * - Y5
     - CI's CPU budget does not close with the spurs samples at three
       corners.
     - Shorter sense samples.
     - Open. The sense samples run without the carrier in their search,
       but the tuned buffer makes every bench with the whole chain about
       1.5 times slower, and .ci/run took 45 minutes and 314 CPU-minutes
       on commit 824a4fa (signoff/pending, ci_budget).
