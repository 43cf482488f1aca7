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
| Quadrature error after calibration (deg) | at most 3 | 0.90 | 0.82 | 0.47 | top |
| Quadrature error before calibration (deg) | reported | -0.08 | -2.92 | 1.52 | top |
| Trim code chosen | | 15 | 21 | 13 | top |
| Output at 20 GHz into 50 ohm (dBm) | at least -18 | -8.7 | -13.4 | -7.4 | top |
| Output at the slow corner and 85 C, code 10000 (dBm), own | at least -18 | | -18.9 | | spurs |
| 10 GHz feedthrough below carrier (dB) | at least 25 | 39.5 | 36.0 | 41.4 | top |
| 30 GHz spur below carrier (dB) | at least 25 | 58.7 | 63.7 | 57.3 | top |
| Carrier suppression, 500 MHz baseband (dB) | at least 20 | 56.4 | 58.0 | 52.8 | top |
| Supply power (mW) | at most 44 at tt | 41.8 | 36.5 | 48.1 | top |
| Lowest doubled carrier (GHz) | at most 19.6 | 18.70 | 18.14 | 19.34 | tune |
| Highest doubled carrier (GHz) | at least 20.4 | 21.50 | 20.76 | 22.31 | tune |
| Trim span, codes 0 to 31 (deg) | at least 16 | 19.21 | 17.10 | 19.15 | trim |
| Largest trim step (deg) | at most 0.75 | 1.198 | 1.011 | 1.256 | trim |
| DC null against quadrature (deg) | | -0.43 | -0.24 | -0.35 | trim |
| Sense settling after a trim step (ns) | at most 5 | 3.59 | 3.90 | 3.17 | sense |
| Sense settling at the slow corner and 85 C (ns), own | at most 5 | | 4.05 | | sense |
| Sense offset, 3-sigma of 10 seeds (deg) | within 3 | 0.69 | 0.35 | 1.76 | sense |
| Oscillator start-up to 90 % (ns) | at most 10 | 2.37 | 2.61 | 2.06 | startup |
| Phase noise at 1 MHz, 20 GHz, Leeson estimate (dBc/Hz) | stretch, at most -95 | -96.2 | -96.0 | -96.5 | pn |
| 10 GHz feedthrough, worst of 10 seeds (dB), own | at least 25 | 14.9 | 12.9 | 15.6 | spurs |
| 30 GHz spur, worst of 10 seeds (dB), own | at least 25 | 33.1 | 34.4 | 32.7 | spurs |
| Suppression, worst of 10 seeds (dB), own | at least 20 | 34.1 | 27.9 | 33.9 | spurs |

The spurs rows name no corner, so `signoff run` takes their ten seeds at
tt alone. Their slow and fast columns come from the sign-off run of
commit 5dd8b79, in which the rows named the three corners; that run took
`.ci/run` over its 200 CPU-minutes, so the rows name tt alone again and
`signoff/pending` says so (spurs_corners). The sense offset row of the
specification names no corners either, so `signoff run` takes its ten
seeds at tt alone; its slow and fast
columns come from the same seeds run outside CI on commit e47e97d
(`signoff sim signoff/crossings/crossings.toml settle --corner slow
--samples 10`, and the same at fast). The seeds give -0.10 to +0.26 deg
at slow and -0.95 to +1.14 deg at fast, because the preamp gain there is 11.6 and the comparator's own
offset spreads with 4.7 mV sigma (Hogdub design failures, 4.19).

Three rows are missed and stand in `signoff/pending`, so the verdict of
`signoff/hogdub.toml` is SIGNOFF OPEN. The output at the slow corner at
85 C is -18.9 dBm at code 10000 and -20.0 dBm after calibration on the
extracted core, against -14.6 dBm on the schematic, because the drawn
core's loads cut the doubler output there from 21 to 14.5 mV. The largest trim step is 1.0 to
1.25 deg on the extracted core against 0.75 deg: the step falls threefold
across the codes along the atan curve of the loaded I node, and the small
bits lose part of their weight to their wiring. Under mismatch the 10 GHz
feedthrough falls below 25 dB on most seeds, because the kit's 2 nm spread
of each device's gate length leaks the 10 GHz drive through the doubler.
The Hogdub design failures (sections 4 to 6) give each with its attempts.
The sense settling once read 10 ns at slow, because a buf_1 driver on every
trim bit let the step from 01111 to 10000 glitch the DC term, and it is met
since the drivers scale with their switch loads (failures, 4.18). The
figures above come from the sign-off run of commit 613bcd4, after the
comparator's input pair was cut from 16 to 4 um (failures, 3.6).

The drawn core's own configuration, `signoff/core.toml`, passes: DRC with
the kit's KLayout deck, netgen LVS, extraction and its trim span on the
extracted core (19.07, 16.91 and 19.09 deg at tt, slow and fast, from a
short bench that holds codes 0 and 31 alone). Of its planted faults, the
layout slip is caught by LVS and the MSB with half its units by that span. The core covers 25,763 um2.

![Drawn core](doc/core_layout.png)

The DC null sits within 0.3 deg of quadrature on the schematic at every
corner and within 0.43 deg on the extracted core, after a 6.3 ohm resistor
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
code static while they measure. Both runs were made before the
comparator's input pair was cut to 4 um, which shortened the sense
settling at the sign-off corners by 0.09 to 0.19 ns.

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

`make mc SEEDS=20` ran the top bench with a static baseband on the nominal
devices and on 20 fixed-seed mismatch samples at each of tt, slow and fast,
with the core drawn and extracted (commit 934838c). It took 2 h 32 min on six
jobs and 638 CPU-minutes (`/usr/bin/time`). One sample missed the
quadrature limit: at fast, seed 20 calibrated to code 8 and left 4.03 deg,
because each evaluation of the comparator kicked its inputs, which float on
the coupling caps after the auto-zero, and took two thirds of their
difference away before the latch resolved (Hogdub design failures, 3.6).
The comparator's input pair is 4 um wide since, and `make mc CORNERS=fast
JOBS=4` ran the fast corner again on commit e47e97d (1 h 16 min and 196
CPU-minutes, with the sign-off run and other simulations sharing the
machine). `make mc CORNERS=tt JOBS=8` ran the tt corner on commit c2893aa
(26 min and 182 CPU-minutes), and `make mc CORNERS=slow JOBS=8` the slow
corner on commit 1a1a964 (26 min and 170 CPU-minutes, with a `make core`
on another clone sharing the machine for its first 3 minutes); the
circuit of both commits is that of e47e97d. The figures are summarised in
the following table, taken over the 20 samples of each corner.

| Figure | Limit | tt (c2893aa) | slow (1a1a964) | fast (e47e97d) |
|---|---|---|---|---|
| Trim code | | 14 to 16 | 20 to 23 | 11 to 14 |
| Quadrature error after calibration (deg) | at most 3 | 0.53 to 1.31 | 0.42 to 1.15 | 0.24 to 1.98 |
| Output (dBm) | at least -18 | -10.1 to -7.8 | -15.3 to -12.5 | -8.5 to -6.5 |
| 10 GHz feedthrough (dB) | at least 25 | 17.2 to 55.3 | 15.1 to 41.9 | 18.3 to 42.6 |
| Samples under 25 dB of feedthrough | | 8 | 10 | 7 |
| 30 GHz spur (dB) | at least 25 | 38.6 or more | 43.6 or more | 37.2 or more |
| Power (mW) | at most 44 at tt | 39.9 to 43.6 | 34.8 to 38.0 | 46.1 to 49.9 |

With the old pair the fast corner gave codes 8 to 16 and 0.05 to 4.03 deg;
with the new one the codes gather at 11 to 14 and every sample stays
within 1.98 deg, which seed 20 leaves. At tt the residual moves from 0.56
to 1.72 deg with the old pair to 0.53 to 1.31 deg. At slow every sample
takes the code that it took with the old pair, and the residuals agree
within 0.01 deg, so at slow the old pair's kick turned no decision. The
feedthrough misses are those of the spurs rows (section 1).

Each run is listed in the following table, which `make mc-table`
(`scripts/mc_table.py`) wrote from the runs' logs: the tt rows from the
run of commit c2893aa, the slow rows from that of commit 1a1a964, the fast
rows from that of commit e47e97d.
Misses names each figure outside its limit.

| Corner | Seed | Code | Residual (deg) | Output (dBm) | 10 GHz (dBc) | 30 GHz (dBc) | Power (mW) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | 15 | 0.90 | -8.72 | 39.51 | 58.66 | 41.82 | none |
| tt | 1 | 15 | 1.31 | -8.54 | 20.65 | 39.52 | 42.14 | feed10_dbc |
| tt | 2 | 15 | 1.01 | -10.12 | 17.25 | 38.61 | 39.93 | feed10_dbc |
| tt | 3 | 14 | 1.25 | -8.69 | 20.21 | 38.81 | 41.99 | feed10_dbc |
| tt | 4 | 15 | 0.78 | -7.82 | 28.01 | 45.39 | 43.58 | none |
| tt | 5 | 14 | 1.28 | -8.03 | 31.02 | 52.94 | 42.87 | none |
| tt | 6 | 15 | 1.04 | -8.69 | 35.02 | 46.08 | 41.63 | none |
| tt | 7 | 15 | 0.56 | -8.94 | 27.91 | 48.25 | 41.74 | none |
| tt | 8 | 16 | 0.71 | -8.46 | 55.32 | 50.17 | 42.34 | none |
| tt | 9 | 15 | 0.95 | -9.79 | 27.97 | 45.84 | 40.85 | none |
| tt | 10 | 15 | 0.87 | -8.14 | 33.89 | 61.53 | 42.76 | none |
| tt | 11 | 14 | 0.92 | -10.09 | 37.34 | 54.78 | 40.29 | none |
| tt | 12 | 15 | 0.53 | -8.64 | 23.30 | 41.63 | 41.85 | feed10_dbc |
| tt | 13 | 15 | 0.72 | -9.19 | 22.28 | 46.18 | 41.24 | feed10_dbc |
| tt | 14 | 15 | 1.06 | -8.40 | 29.07 | 41.33 | 43.40 | none |
| tt | 15 | 15 | 0.62 | -8.67 | 34.81 | 47.67 | 41.95 | none |
| tt | 16 | 14 | 1.01 | -8.78 | 31.53 | 55.21 | 42.04 | none |
| tt | 17 | 15 | 0.80 | -9.86 | 23.56 | 43.42 | 40.72 | feed10_dbc |
| tt | 18 | 15 | 1.05 | -9.08 | 26.01 | 43.55 | 41.81 | none |
| tt | 19 | 15 | 0.62 | -9.83 | 17.38 | 46.29 | 41.42 | feed10_dbc |
| tt | 20 | 15 | 1.22 | -9.08 | 23.07 | 41.44 | 41.17 | feed10_dbc |
| slow | nominal | 21 | 0.82 | -13.44 | 35.96 | 63.71 | 36.54 | none |
| slow | 1 | 22 | 0.84 | -13.73 | 17.75 | 45.32 | 36.74 | feed10_dbc |
| slow | 2 | 22 | 0.59 | -15.31 | 15.14 | 46.59 | 34.79 | feed10_dbc |
| slow | 3 | 20 | 1.00 | -13.45 | 17.67 | 45.87 | 36.64 | feed10_dbc |
| slow | 4 | 21 | 0.70 | -12.47 | 24.96 | 51.72 | 38.00 | feed10_dbc |
| slow | 5 | 20 | 1.05 | -12.99 | 26.97 | 63.52 | 37.23 | none |
| slow | 6 | 21 | 0.96 | -13.53 | 30.82 | 51.64 | 36.23 | none |
| slow | 7 | 21 | 0.48 | -13.89 | 25.23 | 57.74 | 36.31 | none |
| slow | 8 | 23 | 0.69 | -13.28 | 41.93 | 49.52 | 36.93 | none |
| slow | 9 | 22 | 0.44 | -15.09 | 25.57 | 52.88 | 35.58 | none |
| slow | 10 | 22 | 0.42 | -12.86 | 30.06 | 58.92 | 37.31 | none |
| slow | 11 | 20 | 0.66 | -14.96 | 36.83 | 58.15 | 35.14 | none |
| slow | 12 | 21 | 0.53 | -13.37 | 21.61 | 48.23 | 36.49 | feed10_dbc |
| slow | 13 | 21 | 0.66 | -13.90 | 20.05 | 56.66 | 35.99 | feed10_dbc |
| slow | 14 | 22 | 0.59 | -13.82 | 26.11 | 43.63 | 37.77 | none |
| slow | 15 | 21 | 0.53 | -13.39 | 33.25 | 50.49 | 36.53 | none |
| slow | 16 | 20 | 0.76 | -13.69 | 30.41 | 66.82 | 36.71 | none |
| slow | 17 | 21 | 0.79 | -14.76 | 21.99 | 48.23 | 35.54 | feed10_dbc |
| slow | 18 | 22 | 0.59 | -14.14 | 23.81 | 50.92 | 36.50 | feed10_dbc |
| slow | 19 | 21 | 0.56 | -14.88 | 15.55 | 72.37 | 36.08 | feed10_dbc |
| slow | 20 | 21 | 1.15 | -13.96 | 20.38 | 46.03 | 35.81 | feed10_dbc |
| fast | nominal | 13 | 0.47 | -7.37 | 41.37 | 57.34 | 48.08 | none |
| fast | 1 | 13 | 0.79 | -7.11 | 22.79 | 39.37 | 48.46 | feed10_dbc |
| fast | 2 | 13 | 0.54 | -8.52 | 18.29 | 37.18 | 46.12 | feed10_dbc |
| fast | 3 | 12 | 0.95 | -7.19 | 21.80 | 37.73 | 48.28 | feed10_dbc |
| fast | 4 | 12 | 0.92 | -6.48 | 32.26 | 46.59 | 49.88 | none |
| fast | 5 | 12 | 0.94 | -6.63 | 33.44 | 52.37 | 49.22 | none |
| fast | 6 | 13 | 0.56 | -7.22 | 34.28 | 43.69 | 47.92 | none |
| fast | 7 | 12 | 0.73 | -7.35 | 27.71 | 45.10 | 48.12 | none |
| fast | 8 | 14 | 0.43 | -7.10 | 42.55 | 53.99 | 48.53 | none |
| fast | 9 | 13 | 0.51 | -8.19 | 29.30 | 44.04 | 47.17 | none |
| fast | 10 | 13 | 0.43 | -6.96 | 30.24 | 50.66 | 49.05 | none |
| fast | 11 | 12 | 0.63 | -8.49 | 39.73 | 50.94 | 46.40 | none |
| fast | 12 | 12 | 0.69 | -7.12 | 26.09 | 42.48 | 48.23 | none |
| fast | 13 | 14 | 0.31 | -7.85 | 22.78 | 43.37 | 47.52 | feed10_dbc |
| fast | 14 | 13 | 0.58 | -6.94 | 29.29 | 40.98 | 49.73 | none |
| fast | 15 | 13 | 0.24 | -7.38 | 32.89 | 46.06 | 48.24 | none |
| fast | 16 | 12 | 0.69 | -7.22 | 36.41 | 55.41 | 48.30 | none |
| fast | 17 | 12 | 0.94 | -8.16 | 24.84 | 43.00 | 47.04 | feed10_dbc |
| fast | 18 | 12 | 1.17 | -7.55 | 27.02 | 41.87 | 48.13 | none |
| fast | 19 | 12 | 0.80 | -8.17 | 20.21 | 44.36 | 47.66 | feed10_dbc |
| fast | 20 | 11 | 1.98 | -7.44 | 24.54 | 41.10 | 47.48 | feed10_dbc |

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

`.ci/run` on a clean clone of commit c0c83c8 with an empty HOME and
CI=true, with a copy of the shared folder beside it and nothing else on
the machine, took 25.0 minutes on 8 cores and 179 CPU-minutes
(`/usr/bin/time`). On commits d1dd01b and 6e52f2c, whose circuits,
benches and rows are the same, it took 22.5 minutes and 155 CPU-minutes,
and 25.0 minutes and 171 CPU-minutes. With the spurs samples at slow and
fast as well (commit 5dd8b79) it took 28.5 minutes and 213 CPU-minutes,
with a `make typ` on another clone sharing the machine from its 12th
minute on (Hogdub design failures, 8.2). The sense bench is the
largest share: 14 runs of 138 ns of the whole chain at 6 to 9 minutes
each on a full machine. Its offset search took six decisions and 130 ns
until the comparator's threshold at fast needed a 32 mV reach (Hogdub
design failures, 3.6); the run before that, on commit 9e3361b, took 22.6
minutes and 157 CPU-minutes. The two
configurations run side by side, and the MSB fault runs the core's short
span bench, so the macro's sign-off run is its spec check alone (22
minutes). Earlier runs took 209 and then 177 CPU-minutes and 32 minutes,
before the drawn core's span row moved to a bench that holds codes 0 and
31 alone, the slow-hot output row to the spurs bench and the MSB fault to
the core's configuration.
