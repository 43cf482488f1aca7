# Hogdub

Hogdub is a K-band carrier generator and BPSK modulator for IHP SG13G2. A
10 GHz npn13G2 LC VCO drives an RC-CR splitter, whose four quadrature phases
switch a quad of sg13_lv NMOS devices in triode. The quad multiplies them into
a 20 GHz carrier. A second quad commutates the carrier with the baseband, and
an npn13G2 CML buffer drives 50 ohm.

A splitter phase error leaves a DC term at the doubler output, equal to the
20 GHz amplitude times the sine of the error. At power-up that term is
filtered, amplified by a two-stage preamp and judged by a StrongARM
comparator, and a successive-approximation search (`rtl/cal_sar.sv`) sets a
5-bit cap_cmim trim bank until the term changes sign.

```
 VTUNE --+     +------- core ---------------------------------------+
         v     |                                                     |
  coil =[VCO]=EF=> splitter ==I/Q==> doubler quad ==> modulator quad ==> CML buffer => OUTP/OUTN
         ^     |   ^ TRIM[4:0]            |                ^ BBP/BBN  |        (50 ohm diff)
  IB_VCO-+     +---|----------------------|-------------------------+
                   |                      v DP/DN
                 cal_sar <-- CMP -- StrongARM <-- preamp <-- RC low-pass
                   ^ CLK, RST_N
```

The macro is the subcircuit `hogdub` in `spice/hogdub.spice`. Its ports are
listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VCC | supply | 1.50 V (1.43 to 1.58 V), npn13G2 blocks and the Q-side bias |
| VDD | supply | 1.20 V (1.08 to 1.32 V), MOS blocks and logic |
| GND | supply | ground |
| VTUNE | input | tuning voltage, 0.1 V to VDD - 0.1 V; 0.5 V gives about 20 GHz at tt |
| IB_VCO | input | 250 uA from VCC into an on-chip NMOS diode |
| IB_SPL | input | 150 uA from VCC into the splitter's replica |
| IB_BUF | input | 160 uA from VCC into an on-chip NMOS diode |
| IB_PRE | output | 40 uA drawn from an on-chip PMOS diode to ground |
| CLK | input | 100 MHz calibration clock; the comparator decides on its falling edge |
| RST_N | input | low holds the trim at 10000; calibration starts on release |
| BBP, BBN | input | baseband, 0 to VDD, on the modulator gates |
| OUTP, OUTN | output | 20 GHz carrier into 50 ohm differential |
| DONE | output | high once the fifth decision is taken |

The search takes its five decisions on the second to sixth rising edges of
CLK after RST_N is released, and the code holds from then on. In
simulation CLK must rise once while RST_N is low, because Icarus resets the
flops only on an edge.

## 1. Results

The figures below come from one `signoff run signoff/hogdub.toml` (the run
that `make test` makes) on the schematics, with estimated wire loads, since
no block is drawn yet. The top bench runs with a 500 MHz baseband, and each
corner is one run. The sense offset is the 3-sigma of 10 fixed mismatch
seeds at tt.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Quadrature error after calibration (deg) | at most 3 | 0.71 | 0.96 | 0.70 | top |
| Quadrature error before calibration (deg) | reported | 0.30 | -1.74 | 1.90 | top |
| Trim code chosen | | 17 | 22 | 14 | top |
| Output at 20 GHz into 50 ohm (dBm) | at least -18 | -13.2 | -17.5 | -11.8 | top |
| 10 GHz feedthrough below carrier (dB) | at least 25 | 88.1 | 85.5 | 74.7 | top |
| 30 GHz spur below carrier (dB) | at least 25 | 91.6 | 99.1 | 84.9 | top |
| Carrier suppression, 500 MHz baseband (dB) | at least 20 | 86.3 | 71.8 | 53.9 | top |
| Supply power (mW) | at most 44 at tt | 41.7 | | | top |
| Lowest doubled carrier (GHz) | at most 19.6 | 18.54 | 17.98 | 19.17 | tune |
| Highest doubled carrier (GHz) | at least 20.4 | 21.24 | 20.51 | 22.06 | tune |
| Trim span, codes 0 to 31 (deg) | at least 16 | 17.31 | 16.54 | 16.98 | trim |
| Largest trim step (deg) | at most 0.75 | 0.743 | 0.725 | 0.724 | trim |
| Sense settling after a trim step (ns) | at most 5 | 3.85 | 3.95 | 4.05 | sense |
| Sense offset, 3-sigma of 10 seeds (deg) | within 3 | 1.91 | | | sense |
| Oscillator start-up to 90 % (ns) | at most 10 | 2.49 | 2.62 | 2.36 | startup |
| Phase noise at 1 MHz, 20 GHz, Leeson estimate (dBc/Hz) | stretch, at most -95 | -96.1 | -95.9 | -96.4 | pn |

Every row above is met on the schematic. The output at the slow corner has
0.5 dB of margin, the largest trim step at tt 0.007 deg and the highest
carrier at slow 0.11 GHz. The 10 and 30 GHz spurs
are those of matched devices, where the quads' symmetry cancels both, and
their mismatch run is not built yet. The phase noise is an estimate from
Leeson's formula with the coil's Q of 10 and a noise factor taken from
`.noise` at the operating point, because ngspice has no periodic noise
analysis. The model, the model agreement, the logic bench and the logic flow
are not built yet, so their rows stand in `signoff/pending` and the verdict
is SIGNOFF OPEN.

The trim sweep of the same run is shown below. Code 10000 sits on
quadrature at tt, and the corners move the curve by about 2 deg each way.

![Quadrature error against trim code](doc/trim_curve.png)

The output spectrum at tt is shown below, first with the baseband static and
then at 500 MHz. Note that the baseband's own edges reach the output as odd
harmonics of 500 MHz at about -40 dBm, through the modulator's gate
capacitance. The specification sets no limit on them. Both plots are drawn
by `scripts/plot_results.py` from the sign-off run.

![Output spectrum at tt](doc/spectrum.png)

## 2. Use

The project needs ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off tool installed
on the project's machines. `make test` installs Debian's python3-numpy and
python3-pytest for the system Python when they are missing. `signoff run` checks every row of the
specification at every corner and ends with one verdict line. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every miss is listed in
`signoff/pending`.

On a fresh machine two commands do all:

```
make typ        # whole circuit at typical (BB=500M adds the baseband)
make test       # script tests, then signoff run on every configuration
```

The make targets are listed in the following table.

| Target | Action |
|---|---|
| `make typ` | whole circuit at tt, calibration then carrier; `BB=500M` modulates from 80 ns |
| `make corners` | top and tune benches at tt, slow and fast |
| `make mc SEEDS=20` | top bench over that many mismatch seeds at each corner |
| `make test` | `pytest` on `tests/`, then `signoff run` on each configuration in `signoff/` |
| `make core`, `make cal`, `make sta` | not built yet; each fails and says so |

Runs land in `build/`, one folder a target, with each deck, log and figure.

## 3. Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, and `hogdub.spice`, which wires them |
| `benches/` | ngspice decks, one a bench, with shared fixtures |
| `rtl/` | the calibration search |
| `scripts/` | `spectrum.py` (tone power, spurs and I-Q phase by FFT) and `plot_results.py` |
| `tests/` | tests of the script, generated tone cases, planted faults |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design failures and the plots |

## 4. Run time

One top run (96 ns of the whole circuit, with the logic in Icarus through
d_cosim) took 6.9 minutes of CPU on one thread at tt (`signoff sim
signoff/hogdub.toml top --corner tt --at bb=5e8 -j 1`, measured with the
shell's `time`). That is 7.2 minutes for each 100 ns, 44 % over the
5 minutes that the Hogdub architecture (section 6) allows. The run is bound by the 2 ps largest step,
which the 30 GHz spur and the I-Q phase at 10 GHz need, and by its
100 or so transistors, most of them PSP MOS devices. `.ci/run` on a clean clone took
11 to 14 minutes on 8 cores over three runs, against the 30 minutes aimed
at. Of that, the sign-off's spec check took about 8 minutes, the planted
fault's three trim runs 4 to 5 minutes, and the script tests 4 seconds.
