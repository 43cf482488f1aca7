Hogdub model table: I-Q error and DP-DN DC of every trim code, VCO driven
* ---------------------------------------------------------------------------
* trim_table.cir    Trim code table for the calibration model
* ---------------------------------------------------------------------------

* setup.inc holds the corner, the cells and the wiring, codes.inc the code
* drivers; model_bench.py writes both into the run folder.
.include setup.inc
.include codes.inc

* comparator idle in reset
vclk     clk_in 0 pwl(0 0 1n {vdd})

.csparam vsup = {vdd}

.control
set num_threads=1
save v(xchain.xcore.ip) v(xchain.xcore.in) v(xchain.xcore.qp) v(xchain.xcore.qn)
+ v(xchain.dp) v(xchain.dn) v(xchain.op) v(xchain.on)

* The preamp leaves auto-zero before the first code, as in a calibration,
* so DP and DN see its filter open at DC rather than its input short.
let az_end = release
let az_low = az_end + 80p
alter @vaz[pwl] = [ 0 0 1n $&vsup $&az_end $&vsup $&az_low 0 ]

let tstop = start + codes*hold
tran 1p $&tstop 0 $&max_step

let code_from_ns = start*1e9
let code_hold_ns = hold*1e9
let window_ns = window*1e9
echo "code_from_ns = $&code_from_ns"
echo "code_hold_ns = $&code_hold_ns"
echo "window_ns = $&window_ns"

let ip = v(xchain.xcore.ip)
let in = v(xchain.xcore.in)
let qp = v(xchain.xcore.qp)
let qn = v(xchain.xcore.qn)
let dp = v(xchain.dp)
let dn = v(xchain.dn)
let op = v(xchain.op)
let on = v(xchain.on)
set wr_singlescale
set wr_vecnames
wrdata trim.txt ip in qp qn dp dn op on
.endc
.end
