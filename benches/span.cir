Hogdub trim span: I-Q phase at codes 0 and 31, VCO driven
* ---------------------------------------------------------------------------
* span.cir    Trim span of the drawn core
* ---------------------------------------------------------------------------

.include ../spice/hogdub.spice
.include blocks.inc
.include fixture.inc
.include chain.inc

* Code 00000 is held from start, code 11111 from start + hold, and the last
* window of each is read. All five switches toggle at once, so the hold is
* longer than the trim sweep's.
.param start  = 12n
.param hold   = 5n
.param window = 1n

vcode_all code_all 0 pwl(0 0 {start+hold-25p} 0 {start+hold+25p} {vdd})
rcode0   code_all code0_in 1
rcode1   code_all code1_in 1
rcode2   code_all code2_in 1
rcode3   code_all code3_in 1
rcode4   code_all code4_in 1

* comparator idle in reset
vclk     clk_in 0 pwl(0 0 1n {vdd})

.csparam start  = {start}
.csparam hold   = {hold}
.csparam window = {window}

.control
set num_threads=1
save v(xchain.xcore.ip) v(xchain.xcore.in) v(xchain.xcore.qp) v(xchain.xcore.qn)
let tstop = start + 2*hold
tran 1p $&tstop 0 2p

let code_from_ns = start*1e9
let code_hold_ns = hold*1e9
let window_ns = window*1e9
echo "code_from_ns = $&code_from_ns"
echo "code_hold_ns = $&code_hold_ns"
echo "window_ns = $&window_ns"

set wr_singlescale
set wr_vecnames
let ip = v(xchain.xcore.ip)
let in = v(xchain.xcore.in)
let qp = v(xchain.xcore.qp)
let qn = v(xchain.xcore.qn)
wrdata trim.txt ip in qp qn
.endc
.end
