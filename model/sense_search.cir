Hogdub sense offset: threshold search on one sense path
* ---------------------------------------------------------------------------
* sense_search.cir    Threshold search on one sense path
* ---------------------------------------------------------------------------

* model/sense_runs.py fills in the fields between at signs and writes the
* deck to its run folder.
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @BIAS@
.include @PATH@

.csparam vsup = {vdd}

* ---------------------------------------------------------------------------
* Supplies, clock and auto-zero
* ---------------------------------------------------------------------------
* The run starts from the operating point in auto-zero, which is where the
* macro's reset settles, and its time runs 20 ns behind the macro's. The
* auto-zero ends one logic delay after the clock edge at 0, with the
* bridge's 80 ps edge, and the first decision falls at 5 ns.
vvdd     vdd_in 0 {vdd}
vvcc     vcc_in 0 {vcc}
rvcc     vcc_in vcc 0.1
vclk     clk_in 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vazn     az_n 0 pwl(0 0 0.125n 0 0.205n {vdd})

xpath    vdd_in vcc 0 clk_in az_n sp sn vi q                      sense_path
* The search starts from the nominal copy's threshold, applied once the
* auto-zero has ended, because an input held during the auto-zero moves
* the threshold by about 2.5 % of that input.
.param start = @START@
vdp      sp vi pwl(0 0 0.3n 0 0.35n {start/2})
vdn      sn vi pwl(0 0 0.3n 0 0.35n {-start/2})

* The operating point goes straight to source stepping. Direct iteration
* fails on the bias diodes, and after gmin stepping ngspice ends the first
* stretch of the run with an iteration-limit status. The SR latch starts
* set, because the operating point would leave it balanced.
.option noopiter gminsteps=0
.ic v(xpath.xcomp.qs)=0 v(xpath.xcomp.qb)={vdd}

.control
set num_threads=1
save v(q) v(xpath.xpreamp.outp) v(xpath.xpreamp.outn) v(xpath.xpreamp.vref)

* ---------------------------------------------------------------------------
* Search settings
* ---------------------------------------------------------------------------
* Decision n falls at 5 + 10 n ns and is read from the SR latch 0.1 ns
* before the next rising edge. The stimulus then moves in 50 ps from that
* edge, as a trim code does. The search first steps out from zero in
* doubling reaches until the answer changes, then halves its bracket.
let decisions_max = @DECISIONS@
let reach_limit   = 32m
let reach         = @REACH@
let width_max     = @WIDTH@
let ramp          = 50p
let t_end         = 10n * decisions_max

let x       = @START@
let x_start = x
let lo      = -reach_limit
let hi      = reach_limit
let lo_seen = 0
let hi_seen = 0

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------
let decision = 0
let t_read = 9.9n
stop when time > $&t_read
tran @TMAX@ $&t_end 0 @TMAX@

while decision < decisions_max
  let last   = length(time) - 1
  let t_now  = time[last]
  let level  = v(q)[last]
  let decision = decision + 1

  * A latch still undecided after 4.9 ns sits within microvolts of its
  * threshold, so the search ends there, even on its first decision.
  if abs(level - vsup / 2) < 0.3 * vsup
    let lo = x
    let hi = x
    let lo_seen = 1
    let hi_seen = 1
    break
  end

  * bracket
  if level > vsup / 2
    if x < hi
      let hi = x
    end
    let hi_seen = 1
  else
    if x > lo
      let lo = x
    end
    let lo_seen = 1
  end
  if lo_seen * hi_seen > 0
    if hi - lo < 1.001 * width_max
      break
    end
  end
  if decision >= decisions_max
    break
  end

  * next stimulus
  if lo_seen * hi_seen > 0
    let x_next = (lo + hi) / 2
  else
    if hi_seen > 0
      let x_next = x_start - reach
    else
      let x_next = x_start + reach
    end
    let reach = 2 * reach
    if reach > reach_limit
      let reach = reach_limit
    end
  end

  let t_edge = 10n * decision
  let t_ramp = t_edge + ramp
  let from   = x / 2
  let to     = x_next / 2
  alter vdp pwl = [ 0 $&from $&t_edge $&from $&t_ramp $&to ]
  let from = -from
  let to   = -to
  alter vdn pwl = [ 0 $&from $&t_edge $&from $&t_ramp $&to ]
  let x = x_next

  let t_read = t_edge + 9.9n
  delete all
  stop when time > $&t_read
  resume
end

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
* The preamp output common mode and VREF before the first decision are
* printed for the check of the noise deck's operating point.
meas tran level_p find v(xpath.xpreamp.outp) at=4.9n
meas tran level_n find v(xpath.xpreamp.outn) at=4.9n
meas tran level_r find v(xpath.xpreamp.vref) at=4.9n
let outcm     = (level_p + level_n) / 2
let offset    = (lo + hi) / 2
let half      = (hi - lo) / 2
let bracketed = lo_seen * hi_seen
echo "sense_outcm = $&outcm"
echo "sense_vref = $&level_r"
echo "sense_decisions = $&decision"
echo "sense_offset = $&offset"
echo "sense_half = $&half"
echo "sense_bracketed = $&bracketed"
.endc

.end
