Hogdub transistor calibration up to its last decision
* ---------------------------------------------------------------------------
* agree_macro.cir    Whole macro calibrating, for the model comparison
* ---------------------------------------------------------------------------

* setup.inc holds the corner, the cells, the wiring, the fixture and the
* macro's clock, reset and baseband; model_bench.py writes it.
.include setup.inc

.csparam vsup  = {vdd}
.csparam tstop = 71n

.control
set num_threads=1
save v(xhog.trim4) v(xhog.trim3) v(xhog.trim2) v(xhog.trim1) v(xhog.trim0) v(done) v(xhog.cmp)
tran 1p $&tstop 0 2p

* The fifth decision is taken on the rising edge at 70 ns.
let threshold = vsup/2
meas tran code4 find v(xhog.trim4) at=70.9n
meas tran code3 find v(xhog.trim3) at=70.9n
meas tran code2 find v(xhog.trim2) at=70.9n
meas tran code1 find v(xhog.trim1) at=70.9n
meas tran code0 find v(xhog.trim0) at=70.9n
meas tran done_level find v(done) at=70.9n
let code_value = 16*(code4 gt threshold) + 8*(code3 gt threshold) + 4*(code2 gt threshold) + 2*(code1 gt threshold) + (code0 gt threshold)
let done_value = done_level gt threshold
echo "code_transistor = $&code_value"
echo "done_transistor = $&done_value"

* code under test at each deciding falling edge, and the answer that the
* logic takes on the next rising edge
let decision = 1
while decision < 6
  let t_code = 10n*decision + 14n
  let t_answer = 20n + 10n*decision - 0.1n
  meas tran bit4 find v(xhog.trim4) at=$&t_code
  meas tran bit3 find v(xhog.trim3) at=$&t_code
  meas tran bit2 find v(xhog.trim2) at=$&t_code
  meas tran bit1 find v(xhog.trim1) at=$&t_code
  meas tran bit0 find v(xhog.trim0) at=$&t_code
  meas tran answer find v(xhog.cmp) at=$&t_answer
  let tested = 16*(bit4 gt threshold) + 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
  let kept = answer gt threshold
  echo "decision_$&decision = $&tested $&kept"
  let decision = decision + 1
end
.endc
.end
