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
named. The status column gives the state of the schematics at the tt, slow
and fast corners. Figures come from the sign-off run that ``make test``
makes, on the schematics with estimated wire loads.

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
     - Trim bench built as planned. The agree bench is not built yet.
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
     - The model bench is not built yet.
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
     - Not built yet.
   * - R11
     - CI cannot finish in 30 minutes at the planned run lengths.
     - medium
     - Every top row at bb = 500 MHz in one run for each corner, short
       benches, faults on short benches.
     - time of one top run; time of CI
     - One top run takes 6.9 minutes of CPU on one thread at tt, 44 %
       over the 5 minutes planned for 100 ns. CI takes 11 to 14 minutes
       on 8 cores. See README.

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
     - Holds for the plan. The model bench is not built yet, and its
       entry in signoff/pending carries this rule.
