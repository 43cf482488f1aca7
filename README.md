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

## 1. Results

The figures below come from one `signoff run signoff/hogdub.toml` (the run
that `make test` makes) on the schematics, with estimated wire loads, since
no block is drawn yet. The top bench runs with a 500 MHz baseband, and each
corner is one run. The sense offset is the 3-sigma of 10 fixed mismatch
seeds at tt.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Quadrature error after calibration (deg) | at most 3 | 0.76 | 1.04 | 1.25 | top |
| Quadrature error before calibration (deg) | reported | 0.28 | -1.72 | 1.92 | top |
| Trim code chosen | | 17 | 22 | 15 | top |
| Output at 20 GHz into 50 ohm (dBm) | at least -18 | -12.6 | -17.97 | -11.0 | top |
| 10 GHz feedthrough below carrier (dB) | at least 25 | 82.4 | 90.2 | 79.3 | top |
| 30 GHz spur below carrier (dB) | at least 25 | 89.7 | 94.0 | 99.7 | top |
| Carrier suppression, 500 MHz baseband (dB) | at least 20 | 85.3 | 77.4 | 73.7 | top |
| Supply power (mW) | at most 44 at tt | 41.8 | 36.5 | 48.0 | top |
| Lowest doubled carrier (GHz) | at most 19.6 | 18.63 | 18.06 | 19.28 | tune |
| Highest doubled carrier (GHz) | at least 20.4 | 21.39 | 20.64 | 22.21 | tune |
| Trim span, codes 0 to 31 (deg) | at least 16 | 17.38 | 16.60 | 17.02 | trim |
| Largest trim step (deg) | at most 0.75 | 0.741 | 0.729 | 0.728 | trim |
| Sense settling after a trim step (ns) | at most 5 | 3.85 | 3.95 | 4.05 | sense |
| Sense offset, 3-sigma (deg) | within 3 | 1.91 | | | sense |
| Oscillator start-up to 90 % (ns) | at most 10 | 2.49 | 2.62 | 2.26 | startup |
| Phase noise at 1 MHz, 20 GHz, Leeson estimate (dBc/Hz) | stretch, at most -95 | -96.0 | -95.6 | -96.3 | pn |

Every row above is met on the schematic. The output at the slow corner and
the largest trim step at tt have almost no margin. The 10 and 30 GHz spurs
are those of matched devices, where the quads' symmetry cancels both, and
their mismatch run is not built yet. The phase noise is an estimate from
Leeson's formula with the coil's Q of 10 and a noise factor taken from
`.noise` at the operating point, because ngspice has no periodic noise
analysis. The model, the model agreement, the logic bench and the logic flow
are not built yet, so their rows stand in `signoff/pending` and the verdict
is SIGNOFF OPEN.

## 2. Use

The project needs ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off tool
installed on the project's machines. `signoff run` checks every row of the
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
| `scripts/` | `spectrum.py`, tone power, spurs and I-Q phase by FFT |
| `tests/` | tests of the script, generated tone cases, planted faults |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review and design failures |

## 4. Run time

One top run (96 ns of the whole circuit, logic in Icarus through d_cosim)
takes 6.9 minutes of CPU on one thread at tt. The plan allows 5 minutes for
each 100 ns. The run is limited by the 1 ps maximum step that the 30 GHz
spur measurement needs and by the PSP MOS models of about 70 devices.
