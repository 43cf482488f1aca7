Hogdub sense path: trim steps and offset on the whole analog chain
* ---------------------------------------------------------------------------
* sense.cir    Sense path settling, gain and offset
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include fixture.inc
.include chain.inc

.csparam vsup = {vdd}

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* As in the macro up to the first decision at 25 ns. Each judged step
* (rising edges at 30, 49 and 68 ns) keeps its 5 ns to the deciding falling
* edge. The comparator is then reset for 5 ns, so that its kickback has
* decayed when the final level is read, just before the next falling edge.
* The next code is set at that edge and has 7 ns to settle. A mismatch
* sample replaces this clock and the codes with those of its offset search.
vclk     clk_in 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd}
+                    25n {vdd} 25.05n 0 30n 0 30.05n {vdd}
+                    35n {vdd} 35.05n 0 37n 0 37.05n {vdd} 42n {vdd} 42.05n 0 49n 0 49.05n {vdd}
+                    54n {vdd} 54.05n 0 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0 68n 0 68.05n {vdd}
+                    73n {vdd} 73.05n 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0 82n 0)

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------
* Codes change 0.1 ns after the clock edge, as the logic's outputs do:
* 10000, 11000 at 30 ns, 10000 at 42 ns, 01000 at 49 ns, 01111 at 61 ns and
* 10000 at 68 ns.
vcode4   code4_in 0 pwl(0 0 1n {vdd} 49.1n {vdd} 49.18n 0 68.1n 0 68.18n {vdd})
vcode3   code3_in 0 pwl(0 0 30.1n 0 30.18n {vdd} 42.1n {vdd} 42.18n 0
+                       49.1n 0 49.18n {vdd} 68.1n {vdd} 68.18n 0)
vcode2   code2_in 0 pwl(0 0 61.1n 0 61.18n {vdd} 68.1n {vdd} 68.18n 0)
vcode1   code1_in 0 pwl(0 0 61.1n 0 61.18n {vdd} 68.1n {vdd} 68.18n 0)
vcode0   code0_in 0 pwl(0 0 61.1n 0 61.18n {vdd} 68.1n {vdd} 68.18n 0)

* ---------------------------------------------------------------------------
* Offset search stimulus
* ---------------------------------------------------------------------------
* A differential current into DP and out of DN moves the doubler's DC term.
* It is zero until the search sets it.
ioffset  xchain.dn xchain.dp dc 0

* ---------------------------------------------------------------------------
* Mismatch probe
* ---------------------------------------------------------------------------
* Two equal devices apart from the chain carry equal currents on nominal
* models alone, which tells a mismatch sample from a nominal run.
vprobe   probe_g  0       {vdd}
vprobe_a probe_g  probe_a 0
vprobe_b probe_g  probe_b 0
xprobe_a probe_a  probe_g 0 0 sg13_lv_nmos w=1u l=0.13u
xprobe_b probe_b  probe_g 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
save v(xchain.sensep) v(xchain.sensen) v(xchain.xpreamp.fp) v(xchain.xpreamp.fn)
+ v(xchain.xpreamp.outp) v(xchain.xpreamp.outn) v(cmp)
+ v(xchain.xcore.ip) v(xchain.xcore.in) v(xchain.xcore.qp) v(xchain.xcore.qn)

* auto-zero released just after the clock edge at 20 ns, as in the macro
let az_end = 20.15n
let az_low = az_end + 80p
alter @vaz[pwl] = [ 0 0 1n $&vsup $&az_end $&vsup $&az_low 0 ]

* ---------------------------------------------------------------------------
* Nominal run or mismatch sample
* ---------------------------------------------------------------------------
* A nominal run is judged on its settling, so it ends before the offset
* search. A mismatch sample is judged on its offset alone. It first holds
* 11000 and 01000 for 6.5 ns each after a short auto-zero, for the DC
* sensitivity with the carrier, and then runs the offset search in a second
* run with the VCO bias off, because without the carrier the chain
* simulates in a fraction of the time. The preamp is auto-zeroed in that
* run at the DC level that it then judges.
save i(vprobe_a) i(vprobe_b)
op
let probe_gap = abs(i(vprobe_a) - i(vprobe_b)) / abs(i(vprobe_a))
let sample = probe_gap gt 1e-6
set sample_run = $&sample
if sample
  alter @vaz[pwl] = [ 0 0 1n $&vsup 10.15n $&vsup 10.23n 0 ]
  alter @vclk[pwl] = [ 0 0 10n 0 10.05n $&vsup ]
  alter @vcode4[pwl] = [ 0 0 1n $&vsup 17.6n $&vsup 17.68n 0 ]
  alter @vcode3[pwl] = [ 0 0 11.1n 0 11.18n $&vsup ]
  alter @vcode2[pwl] = [ 0 0 1n 0 ]
  alter @vcode1[pwl] = [ 0 0 1n 0 ]
  alter @vcode0[pwl] = [ 0 0 1n 0 ]
  tran 1p 25n 0 2p
else
  tran 1p 82n 0 2p
end

* windows of the two runs
let sample = $sample_run
if sample
  let w_11 = 16.5n
  let w_01 = 23n
  let t_search = 41n
else
  let w_11 = 36n
  let w_01 = 55n
  let t_search = 82n
end

let vc = v(xchain.sensep) - v(xchain.sensen)
let vf = v(xchain.xpreamp.fp) - v(xchain.xpreamp.fn)
let vi = v(xchain.xcore.ip) - v(xchain.xcore.in)
let vq = v(xchain.xcore.qp) - v(xchain.xcore.qn)
let vcm = (v(xchain.xpreamp.outp) + v(xchain.xpreamp.outn)) / 2

* ---------------------------------------------------------------------------
* Settled levels of 11000, 01000 and 10000
* ---------------------------------------------------------------------------
* The filtered input and the phase are read while the comparator decides,
* the comparator input at the end of the following reset.
let w_end = w_11 + 1n
meas tran in_11 avg vf  from=$&w_11  to=$&w_end
let w_end = w_01 + 1n
meas tran in_01 avg vf  from=$&w_01  to=$&w_end

* I-Q phase of the fundamental over ten VCO periods
let phase_11 = 0
let phase_01 = 0
let window = 0
while window < 2
  if window eq 0
    let w_start = w_11
  else
    let w_start = w_01
  end
  meas tran t_first when vi=0 rise=1 from=$&w_start
  meas tran t_last when vi=0 rise=11 from=$&w_start
  let omega = 20 * pi / (t_last - t_first)
  let i_cos = vi * cos(omega * time)
  let i_sin = vi * sin(omega * time)
  let q_cos = vq * cos(omega * time)
  let q_sin = vq * sin(omega * time)
  meas tran a_ic integ i_cos from=$&t_first to=$&t_last
  meas tran a_is integ i_sin from=$&t_first to=$&t_last
  meas tran a_qc integ q_cos from=$&t_first to=$&t_last
  meas tran a_qs integ q_sin from=$&t_first to=$&t_last
  let dot   = a_ic * a_qc + a_is * a_qs
  let cross = a_ic * a_qs - a_is * a_qc
  let error_deg = atan(dot / cross) * 180 / pi
  if window eq 0
    let phase_11 = error_deg
  else
    let phase_01 = error_deg
  end
  let window = window + 1
end

let dc_mv_per_deg = abs(in_11 - in_01) / abs(phase_11 - phase_01) * 1e3
echo "dc_mv_per_deg = $&dc_mv_per_deg"
set sensitivity = $&dc_mv_per_deg

if sample eq 0

meas tran cmp_10 avg vc from=79.7n   to=79.95n

meas tran in_10 avg vf  from=74n     to=75n
meas tran cmp_11 avg vc from=41.7n   to=41.95n
meas tran cmp_01 avg vc from=60.7n   to=60.95n
meas tran cm_10 avg vcm from=74n     to=75n
let preamp_gain   = (cmp_11 - cmp_01) / (in_11 - in_01)
let lsb_cmp       = abs(cmp_11 - cmp_01) / 16
let band          = lsb_cmp / 4
let preamp_cm_v   = cm_10

* ---------------------------------------------------------------------------
* Settling
* ---------------------------------------------------------------------------
* Each step is judged from its rising edge up to the deciding falling edge,
* against the level read in the next reset. A step still outside the band
* at that edge reports 10 ns.
let step = 0
let settle_ns = 0
let settle_up_ns = 0
let settle_down_ns = 0
let settle_carry_ns = 0
while step < 3
  if step eq 0
    let t_edge = 30n
    let level = cmp_11
  end
  if step eq 1
    let t_edge = 49n
    let level = cmp_01
  end
  if step eq 2
    let t_edge = 68n
    let level = cmp_10
  end
  let t_decide = t_edge + 5n
  let t_last_in = t_decide - 0.1n
  meas tran at_edge avg vc from=$&t_last_in to=$&t_decide
  let span    = (time gt t_edge) and (time lt t_decide)
  let outside = span * (abs(vc - level) gt band)
  let settle = (vecmax(outside * time) - t_edge) * 1e9
  if settle < 0
    let settle = 0
  end
  if abs(at_edge - level) > band
    let settle = 10
  end
  if step eq 0
    let settle_up_ns = settle
  end
  if step eq 1
    let settle_down_ns = settle
  end
  if step eq 2
    let settle_carry_ns = settle
  end
  if settle > settle_ns
    let settle_ns = settle
  end
  let step = step + 1
end

let lsb_cmp_mv = lsb_cmp * 1e3
echo "settle_ns = $&settle_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_carry_ns = $&settle_carry_ns"
echo "lsb_cmp_mv = $&lsb_cmp_mv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_cm_v = $&preamp_cm_v"

else

* ---------------------------------------------------------------------------
* Offset search
* ---------------------------------------------------------------------------
* The threshold is bracketed on the comparator input, and the offset is
* the filtered preamp input seen with the two closest answers, so the
* injected current needs no calibration. The first guess of its effect
* (8 mV a microamp at the comparator) is refined from each answer. The
* search assumes the threshold within 32 mV of zero and fails if an end of
* that range is never confirmed by a decision. Each decision falls 3 ns
* after a change of the current and keeps the full 5 ns of evaluation,
* which the slow corner needs.
alter @ivco[pwl] = [ 0 0 1n 0 ]
alter @vaz[pwl] = [ 0 0 1n $&vsup 20.15n $&vsup 20.23n 0 ]
alter @vclk[pwl] = [ 0 0 10n 0 10.05n $&vsup 15n $&vsup 15.05n 0 20n 0 20.05n $&vsup
+   44n $&vsup 44.05n 0 49n 0 49.05n $&vsup 52n $&vsup 52.05n 0 57n 0 57.05n $&vsup
+   60n $&vsup 60.05n 0 65n 0 65.05n $&vsup 68n $&vsup 68.05n 0 73n 0 73.05n $&vsup
+   76n $&vsup 76.05n 0 81n 0 81.05n $&vsup 84n $&vsup 84.05n 0 89n 0 89.05n $&vsup
+   92n $&vsup 92.05n 0 97n 0 ]
alter @vcode3[pwl] = [ 0 0 1n 0 ]
alter @vcode4[pwl] = [ 0 0 1n $&vsup ]
stop when time > 41n
tran 1p 97n 0 20p
let dc_mv_per_deg = $sensitivity
let t_search = 41n
let vc = v(xchain.sensep) - v(xchain.sensen)
meas tran cmp_10 avg vc from=38.7n to=38.95n

let lo_v = -32m
let hi_v = 32m
let lo_f = 0
let hi_f = 0
let lo_seen = 0
let hi_seen = 0
let i_now = 0
let c_now = cmp_10
let slope = 8e3
let decision = 0
while decision < 7
  let t_alter  = t_search + 8n * decision
  let t_decide = t_alter + 3n
  let t_read   = t_alter + 7.95n
  let target = (lo_v + hi_v) / 2
  let i_next = i_now + (target - c_now) / slope
  alter ioffset dc = $&i_next
  delete all
  let t_stop = t_alter + 8n
  if decision < 6
    stop when time > $&t_stop
  end
  resume
  let vc = v(xchain.sensep) - v(xchain.sensen)
  let vf = v(xchain.xpreamp.fp) - v(xchain.xpreamp.fn)
  let t_from = t_decide - 0.1n
  meas tran c_seen avg vc from=$&t_from to=$&t_decide
  let t_from = t_decide - 0.2n
  meas tran f_seen avg vf from=$&t_from to=$&t_decide
  meas tran q_seen find v(cmp) at=$&t_read
  if abs(i_next - i_now) > 1e-9
    let slope_seen = (c_seen - c_now) / (i_next - i_now)
    if slope_seen > 0
      let slope = slope_seen
    end
  end
  if q_seen > vsup / 2
    if c_seen < hi_v
      let hi_v = c_seen
      let hi_f = f_seen
    end
    let hi_seen = 1
  else
    if c_seen > lo_v
      let lo_v = c_seen
      let lo_f = f_seen
    end
    let lo_seen = 1
  end
  let i_now = i_next
  let c_now = c_seen
  let decision = decision + 1
end

let offset_mv  = (lo_f + hi_f) / 2 * 1e3
let offset_deg = offset_mv / dc_mv_per_deg
let search_mv  = abs(hi_f - lo_f) / 2 * 1e3
if lo_seen * hi_seen eq 0
  echo "sense: the threshold was not bracketed by the search"
  let offset_mv  = 1e3
  let offset_deg = 1e3
end

echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"
echo "search_mv = $&search_mv"

end
.endc

.end
