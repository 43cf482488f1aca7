<!-- ---------------------------------------------------------------------------
     runs.md    Runs outside CI and the run time of CI
     --------------------------------------------------------------------------- -->

# Hogdub runs outside CI

The runs below are longer than CI allows, or repeat its figures at other
corners. Each names its commit and says what it ran on.

## 1. Spurs and sense offset samples at slow and fast

The spurs rows name tt, slow and fast, so `signoff run` takes their ten
seeds at each corner in CI (the datasheet, section 5.3). Until commit
824a4fa they named tt alone, and their slow and fast figures came from the
sign-off run of commit 5dd8b79 (worst 10 GHz feedthrough 12.9 and 15.6 dB
at slow and fast, with the untuned buffer). The sense offset row names no
corners, so its seeds run at tt in CI. Its seeds at slow and fast were run
on commit e47e97d (`signoff sim signoff/crossings/crossings.toml settle
--corner slow --samples 10`, and the same at fast). They give -0.10 to
+0.26 deg at slow (0.35 deg at 3 sigma) and -0.95 to +1.14 deg at fast
(1.76 deg at 3 sigma), because the preamp gain there is 11.6 and the
comparator's own offset spreads with 4.7 mV sigma (Hogdub design
failures, 4.19).

## 2. Mismatch over the whole circuit

The runs of this section were made with the untuned buffer. `make mc
SEEDS=20` has not been run with the tuned buffer (commit 824a4fa and
later), whose top run takes about 1.5 times as long, so the spurs rows'
ten samples at each corner in CI are its mismatch record so far (the
datasheet, section 5.3). `make crossings` ran on commit 8d6ad45 in 15
minutes on 8 cores and 103 CPU-minutes (the datasheet, section 7).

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
feedthrough misses are those of the spurs rows (datasheet, section 5.3).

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

## 3. Run time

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

With the calibration model, its agree bench, the logic testbench, the
OpenROAD flow and the comparator fault added, `.ci/run` on a clean clone
of commit 93fd29d (empty HOME, CI=true, a read-only copy of the shared
folder beside it) passed in 41 minutes on 8 cores and 270 CPU-minutes,
over the 30 minutes and 200 CPU-minutes that CI allows (Hogdub design
failures, 7.6), with sense trial runs sharing the machine for about 7
minutes. With the sense samples' offset search run without the carrier,
`.ci/run` on a clean clone of commit 8c2166b, in the same way and with
nothing else on the machine, passed in 25.7 minutes on 8 cores and 167
CPU-minutes.

One top run on the extracted core at tt took 566 CPU-seconds with the
untuned buffer and 802 to 875 with the tuned one
(`signoff sim signoff/hogdub.toml top --corner tt --at bb=5e8 -j 1`,
`/usr/bin/time`, with two or three other simulations on the machine).
`.ci/run` on a clean clone of commit 824a4fa, in the same way as above,
took 45 minutes on 8 cores and 314 CPU-minutes, over the 30 minutes and
200 CPU-minutes that CI allows (Hogdub design failures, 7.7). That run
failed on its comparator fault (9.7 of the same document) and on the two
rows it found met while still listed as pending. On commit 7310a2a, which
mends both, `.ci/run` passed in 37 minutes and 260 CPU-minutes, with a
`make core` on a fresh clone and the crossings of the chain benches
(together 18 CPU-minutes) sharing the machine throughout, so that run's
time is an upper bound.
