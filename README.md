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
5-bit cap_cmim trim bank until the term changes sign. The preamp is
auto-zeroed while RST_N is low, with its output offset held on coupling
capacitors ahead of the comparator (`rtl/cal_az.sv` ends the auto-zero).
The core (splitter, trim banks and both quads) is drawn in Magic from the
kit's generators by `layout/core.tcl`, and every bench simulates its
extraction.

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
| RST_N | input | low holds the trim at 10000 and the preamp in auto-zero; calibration starts on release |
| BBP, BBN | input | baseband, 0 to VDD, on the modulator gates |
| OUTP, OUTN | output | 20 GHz carrier into 50 ohm differential |
| DONE | output | high once the fifth decision is taken |

The auto-zero ends on the first rising edge of CLK after RST_N is released.
The search takes its five decisions on the second to sixth rising edges,
and the code holds from then on. In
simulation CLK must rise once while RST_N is low, because Icarus resets the
flops only on an edge.

## 1. Results

The figures below come from the `signoff run` of each configuration (the
run that `make test` makes, section 4) on a clean clone of the project, with the core
drawn and extracted (capacitance only) and the other blocks as schematics
with estimated wire loads. The top bench runs with a 500 MHz baseband, and
each corner is one run. Rows marked own are the project's own, beside the
specification's.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Quadrature error after calibration (deg) | at most 3 | 0.92 | 0.82 | 0.48 | top |
| Quadrature error before calibration (deg) | reported | -0.09 | -2.94 | 1.52 | top |
| Trim code chosen | | 15 | 21 | 13 | top |
| Output at 20 GHz into 50 ohm (dBm) | at least -18 | -8.7 | -13.4 | -7.4 | top |
| Output at the slow corner and 85 C, code 10000 (dBm), own | at least -18 | | -18.9 | | spurs |
| 10 GHz feedthrough below carrier (dB) | at least 25 | 39.7 | 35.8 | 41.4 | top |
| 30 GHz spur below carrier (dB) | at least 25 | 58.4 | 62.7 | 57.6 | top |
| Carrier suppression, 500 MHz baseband (dB) | at least 20 | 56.2 | 57.8 | 53.8 | top |
| Supply power (mW) | at most 44 at tt | 41.8 | 36.5 | 48.1 | top |
| Lowest doubled carrier (GHz) | at most 19.6 | 18.70 | 18.14 | 19.34 | tune |
| Highest doubled carrier (GHz) | at least 20.4 | 21.50 | 20.76 | 22.31 | tune |
| Trim span, codes 0 to 31 (deg) | at least 16 | 19.18 | 17.09 | 19.15 | trim |
| Largest trim step (deg) | at most 0.75 | 1.193 | 0.984 | 1.248 | trim |
| DC null against quadrature (deg) | | -0.41 | -0.24 | -0.34 | trim |
| Sense settling after a trim step (ns) | at most 5 | 4.36 | 10 | 3.50 | sense |
| Sense offset, 3-sigma of 10 seeds (deg) | within 3 | 0.72 | | | sense |
| Oscillator start-up to 90 % (ns) | at most 10 | 2.38 | 2.61 | 2.23 | startup |
| Phase noise at 1 MHz, 20 GHz, Leeson estimate (dBc/Hz) | stretch, at most -95 | -96.2 | -96.0 | -96.5 | pn |
| 10 GHz feedthrough, worst of 10 seeds (dB), own | at least 25 | 14.9 | 12.9 | 15.6 | spurs |
| 30 GHz spur, worst of 10 seeds (dB), own | at least 25 | 33.1 | 34.4 | 32.7 | spurs |
| Suppression, worst of 10 seeds (dB), own | at least 20 | 33.4 | 28.3 | 34.4 | spurs |

The spurs rows run their ten seeds at tt in `signoff run`. The same seeds
at slow and fast were run outside CI (`signoff sim signoff/hogdub.toml
spurs --corner slow,fast --samples 10`) and give the slow and fast columns
of those rows.

Four rows are missed and stand in `signoff/pending`, so the verdict of
`signoff/hogdub.toml` is SIGNOFF OPEN. The output at the slow corner at
85 C is -18.9 dBm at code 10000 and -20.0 dBm after calibration on the
extracted core, against -14.6 dBm on the schematic, because the drawn
core's loads cut the doubler output there from 21 to 14.5 mV. The largest trim step is 1.0 to
1.25 deg on the extracted core against 0.75 deg: the step falls threefold
across the codes along the atan curve of the loaded I node, and the small
bits lose part of their weight to their wiring. The sense path settles the
step from 01111 to 10000 only to 6.8 mV of its final level at the slow
corner, against a quarter LSB of 3.3 mV. Under mismatch the 10 GHz
feedthrough falls below 25 dB on most seeds, because the kit's 2 nm spread
of each device's gate length leaks the 10 GHz drive through the doubler.
The Hogdub design failures (sections 4 to 6) give each with its attempts.

The drawn core's own configuration, `signoff/core.toml`, passes: DRC with
the kit's KLayout deck, netgen LVS, extraction and its trim span on the
extracted core (19.07, 16.88 and 19.08 deg at tt, slow and fast, from a
short bench that holds codes 0 and 31 alone), and its planted layout fault
is caught by LVS. The core covers 25,763 um2.

![Drawn core](doc/core_layout.png)

The DC null sits within 0.3 deg of quadrature on the schematic at every
corner and within 0.41 deg on the extracted core, after a 6.3 ohm resistor
in series with each doubler source balanced the lag of the gate-driven
path inside the devices. The Hogdub doubler operating point gives the
operating point (section 1), the null runs (section 3) and the drawn
core's loads (section 5).

The trim sweep of the same run is shown below.

![Quadrature error against trim code](doc/trim_curve.png)

The output spectrum at tt is shown below, first with the baseband static
and then at 500 MHz. The lines at odd multiples of 500 MHz across the band
come with the carrier: a spurs run with the VCO stopped (IB_VCO = 0) at tt
put them at -64 dBm at 0.5 GHz and below -94 dBm near 20 GHz, against -26
to -45 dBm with the carrier running. Both plots are drawn by
`scripts/plot_results.py` from the sign-off run.

![Output spectrum at tt](doc/spectrum.png)

### 1.1 Crossings

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, with `make crossings` on the
extracted core. The crossings are the slow corner at 85 C (slow-hot), the
fast corner at -20 C (fast-cold), the fast corner at 85 C with both
supplies at their minimum (fast-hot-low), ss devices with bcs passives and
slow supplies and temperature, and ff devices with wcs passives and fast
supplies and temperature. The output and spurs are those of the spurs bench
at code 10000 on nominal devices. The settling row was run again after the
trim drivers were scaled with their loads (the sense deck at the five
crossings, `signoff sim signoff/crossings/crossings.toml sense --samples 0`,
which `make crossings` now runs as its settle bench), and the
other rows come from the run before that change, whose benches hold each
code static while they measure.

| Figure | slow-hot | fast-cold | fast-hot-low | ss, bcs | ff, wcs |
|---|---|---|---|---|---|
| Start-up to 90 % (ns) | 2.84 | 1.88 | 2.36 | 2.63 | 2.28 |
| Lowest / highest carrier (GHz) | 18.18 / 20.78 | 19.33 / 22.32 | 19.32 / 22.19 | 19.37 / 22.21 | 18.10 / 20.85 |
| Trim span (deg) | 16.16 | 20.04 | 17.62 | 17.18 | 19.62 |
| Largest trim step (deg) | 0.95 | 1.29 | 1.15 | 1.10 | 1.20 |
| DC null (deg) | -0.33 | -0.54 | -0.24 | +0.10 | -0.64 |
| DP/DN at 20 GHz (mV) | 15.8 | 22.1 | 16.5 | 18.4 | 17.9 |
| Output at code 10000 (dBm) | -19.2 | -3.6 | -10.3 | -15.3 | -5.8 |
| 10 GHz / 30 GHz spur below carrier (dB) | 34.8 / 70.1 | 43.9 / 49.4 | 39.6 / 60.5 | 38.1 / 67.3 | 39.9 / 51.2 |
| Carrier suppression (dB) | 30.0 | 44.5 | 55.0 | 53.3 | 23.2 |
| Sense settling (ns) | 4.22 | 3.14 | 3.36 | 3.29 | 4.09 |
| Follower least current over its mean | 0.29 | 0.15 | 0.15 | 0.14 | 0.30 |

The slow-hot crossing is kept as the project's own output row on the
spurs bench (the slow corner at 85 C, code 10000), which gives -18.9 dBm
in the sign-off run. The crossing run gives -19.2 dBm there, and the top
bench -20.0 dBm after calibration. The sense path once missed its 5 ns
there, and the project's own row settling_slow_hot keeps that crossing.
The trim step is missed at every crossing, as at the corners.

### 1.2 Mismatch over the whole circuit

`make mc SEEDS=20` (60 top runs, about 480 CPU minutes) has not been run on
this circuit, which stands in `signoff/pending`.

## 2. Use

The project needs ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout
with its Python module in `$PYTHON_EXE`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off tool installed
on the project's machines. `make test` installs Debian's python3-numpy and
python3-pytest for the system Python when they are missing. `signoff run`
checks every row of the specification at every corner and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is listed in `signoff/pending`. `scripts/plot_results.py` also needs
matplotlib.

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
| `make mc-table` | each seed's code, residual, output and spurs from the last `make mc`, into `build/mc.md` |
| `make crossings` | each block's shortest bench at the five crossings |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make extract` | extracts the drawn core and merges its identical fingers into `build/layout/core.spice` |
| `make core` | draws and extracts the core, then `signoff run signoff/core.toml` |
| `make test` | `pytest` on `tests/`, then `signoff run` on each configuration in `signoff/` |
| `make cal`, `make sta` | not built yet; each fails and says so |

Runs land in `build/`, one folder a target, with each deck, log and figure.

## 3. Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, and `hogdub.spice`, which wires them |
| `benches/` | ngspice decks, one a bench, with shared fixtures |
| `rtl/` | the calibration search and the auto-zero phase |
| `layout/` | the Magic script of the core, the EXTBlock step and the finger merge |
| `scripts/` | `spectrum.py` (tone power, spurs, DC null and I-Q phase by FFT) and `plot_results.py` |
| `tests/` | tests of the script, generated tone cases, planted faults |
| `signoff/` | the configurations, the locked limits, the crossings and the open items |
| `doc/` | design review, operating point, design failures and the plots |

## 4. Run time

One top run (96 ns of the whole circuit on the extracted core, with the
logic in Icarus through d_cosim) took 10.3 minutes of CPU on one thread at
tt (`signoff sim signoff/hogdub.toml top --corner tt --at bb=5e8 -j 1`,
measured with the shell's `time` while CI ran beside it on the same
machine). That is over the 5 minutes for 100 ns aimed at. The run is bound
by the 2 ps largest step, which the 30 GHz spur and the I-Q phase at
10 GHz need, by its 130 or so devices, most of them PSP MOS devices, and
by the 240 wiring capacitors of the extraction. Magic's own extraction,
with every finger and dummy a device, ran the trim bench 2.5 times slower
than the schematic, which `layout/merge.py` undoes.

`.ci/run` on a clean clone with an empty HOME and CI=true, with a copy of
the shared folder beside it, took 31.7 minutes on 8 cores and 177
CPU-minutes (`/usr/bin/time`), with one more top run sharing the machine
for its first 14 minutes. The sense bench is the largest share: 13 runs of
130 ns of the whole chain at 6 to 7 CPU-minutes each. An earlier run took
209 CPU-minutes, before the drawn core's span row moved to a bench that
holds codes 0 and 31 alone and the slow-hot output row to the spurs bench.
