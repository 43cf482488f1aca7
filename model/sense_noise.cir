Hogdub sense noise: preamp, filter and held caps at the operating point
* ---------------------------------------------------------------------------
* sense_noise.cir    Sense path noise per decision
* ---------------------------------------------------------------------------

* model/sense_runs.py fills in the fields between at signs and writes the
* deck to its run folder.
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @BIAS@
.include @PATH@

vvdd     vdd_in 0 {vdd}
vvcc     vcc_in 0 {vcc}
rvcc     vcc_in vcc 0.1

* The comparator stays in reset, as it does between decisions.
vclk     clk_in 0 {vdd}
vazn     az_n 0 {vdd}

xpath0   vdd_in vcc 0 clk_in az_n sp0 sn0 vi0 q0                  sense_path
vdp0     sp0 vi0 dc 0 ac 0.5
vdn0     sn0 vi0 dc 0 ac 0.5 180

* After auto-zero the held nodes float on the switches' leakage, and the
* operating point then falls back to a transient at some corners. These
* 1 Gohm paths hold them at VREF, where the auto-zero leaves them. Their
* corner near 400 Hz lies far below the band of a decision.
rholdp   xpath0.sensep xpath0.xpreamp.vref 1g
rholdn   xpath0.sensen xpath0.xpreamp.vref 1g

.control
set num_threads=1

* ---------------------------------------------------------------------------
* After auto-zero
* ---------------------------------------------------------------------------
* Noise slower than the 45 ns from the release to the last decision is
* taken as cancelled by the auto-zero.
let f_low = 1 / (2 * pi * 45n)

op
let outcm = (v(xpath0.xpreamp.outp) + v(xpath0.xpreamp.outn)) / 2
let vref  = v(xpath0.xpreamp.vref)
echo "noise_outcm = $&outcm"
echo "noise_vref = $&vref"

noise v(xpath0.xpreamp.outp, xpath0.xpreamp.outn) vdp0 dec 20 $&f_low 100g
set out_after = $&onoise_total

ac lin 1 10meg 10meg
let gain = mag(v(xpath0.xpreamp.outp) - v(xpath0.xpreamp.outn))
set gain_out = $&gain
let gain = mag(v(xpath0.sensep) - v(xpath0.sensen))
set gain_held = $&gain

* ---------------------------------------------------------------------------
* During auto-zero
* ---------------------------------------------------------------------------
* The release freezes the preamp output noise and the switches' kT/C on the
* held caps. Both stay for the whole search, and are counted with the noise
* of every decision.
alter vazn dc = 0
noise v(xpath0.xpreamp.outp, xpath0.xpreamp.outn) vdp0 dec 20 $&f_low 100g
set out_az = $&onoise_total
noise v(xpath0.sensep, xpath0.sensen) vdp0 dec 20 $&f_low 100g
set held_az = $&onoise_total

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The three terms are added as if uncorrelated, which overstates the sum a
* little, because the held nodes follow the preamp output above the
* switches' corner.
let after_mv = $out_after / $gain_out * 1e3
let az_mv    = $out_az / $gain_out * 1e3
let held_mv  = $held_az / $gain_held * 1e3
let noise_mv = sqrt(after_mv^2 + az_mv^2 + held_mv^2)
echo "noise_gain_out = $gain_out"
echo "noise_gain_held = $gain_held"
echo "noise_after_mv = $&after_mv"
echo "noise_az_mv = $&az_mv"
echo "noise_held_mv = $&held_mv"
echo "noise_total_mv = $&noise_mv"
.endc

.end
