Hogdub sense path: preamp and comparator on a stand-in doubler output
* ---------------------------------------------------------------------------
* sense.cir    Sense path settling, gain and offset
* ---------------------------------------------------------------------------

* Doubler DC sensitivity, the smallest that the trim bench gives over the
* corners (0.92 mV a degree at slow), so the offset in degrees is not
* understated at any corner.
.param dc_mv_per_deg = 0.9
.param lsb_v         = {0.5e-3 * dc_mv_per_deg}
.csparam kdeg = {dc_mv_per_deg}
.csparam lsb  = {lsb_v}
.csparam vsup = {vdd}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
VDD    VDD   0      {vdd}
IIB    IBP   0      40u

* ---------------------------------------------------------------------------
* Doubler stand-in
* ---------------------------------------------------------------------------
* DC term and trim step
VOFS   TA    0      dc 0
VSTEP  TERM  TA     pwl(0 0 5.6n 0 5.65n {lsb_v})

* 20 GHz ripple in antiphase
* The ripple amplitude ramps up over 2 ns. A sine switched on at full
* amplitude leaves a decaying DC error behind the low-pass, which the search
* would read as offset.
VRIP   RIP   0      sin(0 40m 20G)
VENV   ENV   0      pwl(0 0 2n 1)
BSP    SP    0      v = 0.3 + 0.5*v(TERM) + v(RIP)*v(ENV)
BSN    SN    0      v = 0.3 - 0.5*v(TERM) - v(RIP)*v(ENV)
RSP    SP    DP     150
RSN    SN    DN     150

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* The first falling edge is at 0.5 ns, so each short search run decides once
* from its operating point. Rising edges follow at 5.6 ns and every 10 ns.
VCLK   CKS   0      pulse({vdd} 0 0.5n 50p 50p 5n 10n)
RCLK   CKS   CLK    50

* ---------------------------------------------------------------------------
* Sense path
* ---------------------------------------------------------------------------
XPRE   VDD   0      IBP   DP    DN    PP    PN    preamp
XCMP   VDD   0      CLK   PP    PN    Q     comparator
CQ     Q     0      5f

.control
set num_threads=1
option noinit
save v(PP) v(PN) v(Q) i(VDD)

* Every result vector is created before the first analysis, so that it lives
* in the const plot and survives the destroy of each search run.
let lo          = -10m
let hi          = 10m
let step        = 0
let mid         = 0
let qend        = 0
let offset_v    = 0
let vin         = 0
let vd_low      = 0
let vd_high     = 0
let preamp_cm_v = 0
let preamp_gain = 0
let settle_ns   = 0
let isense_ma   = 0

* offset search over +-10 mV
while step < 11
  let mid = (lo + hi) / 2
  alter vofs dc = $&mid
  tran 2p 3n
  let qend = v(q)[length(v(q)) - 1]
  if qend > vsup / 2
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let step = step + 1
end
let offset_v = (lo + hi) / 2

* gain and the two DC levels of the step
let vin = offset_v - lsb / 2
alter vofs dc = $&vin
op
let vd_low = v(pp) - v(pn)
let vin = offset_v + lsb / 2
alter vofs dc = $&vin
op
let vd_high     = v(pp) - v(pn)
let preamp_cm_v = (v(pp) + v(pn)) / 2
let preamp_gain = (vd_high - vd_low) / lsb
destroy

* trim step across the threshold
* The step comes with the rising edge at 5.6 ns and is judged against its DC
* level up to the evaluation edge at 10.5 ns. A step still outside the band
* at that edge reports 10 ns.
let vin = offset_v - lsb / 2
alter vofs dc = $&vin
tran 2p 16n
let vd = v(pp) - v(pn)
meas tran vd_edge   avg vd      from=10.35n to=10.45n
meas tran isense    avg i(vdd)  from=5.6n   to=15.6n
let band      = 0.1 * abs(vd_high - vd_low)
let window    = (time gt 5.6n) and (time lt 10.45n)
let outside   = window * (abs(vd - vd_high) gt band)
let settle_ns = (vecmax(outside * time) - 5.6n) * 1e9
if abs(vd_edge - vd_high) > band
  let settle_ns = 10
end
let isense_ma = -isense * 1e3

* figures
let offset_mv  = offset_v * 1e3
let offset_deg = offset_mv / kdeg
echo "settle_ns = $&settle_ns"
echo "preamp_gain = $&preamp_gain"
echo "preamp_cm_v = $&preamp_cm_v"
echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"
echo "isense_ma = $&isense_ma"
.endc

.end
