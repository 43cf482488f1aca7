# Hogdub

Hogdub is a K-band carrier generator and BPSK modulator for IHP SG13G2. A
10 GHz npn13G2 LC VCO drives an RC-CR splitter, whose four quadrature phases
switch a quad of sg13_lv NMOS devices in triode. The quad multiplies them into
a 20 GHz carrier. A second quad commutates the carrier with the baseband, and
an npn13G2 CML buffer drives 50 ohm.

A splitter phase error leaves a DC term at the doubler output. At power-up
that term is filtered, amplified by an auto-zeroed preamp and judged by a
StrongARM comparator, and a successive-approximation search
(`rtl/cal_sar.sv`) sets a 5-bit cap_cmim trim bank until the term changes
sign. The core (splitter, trim bank and both quads) is drawn in Magic from
the kit's generators by `layout/core.tcl`, and every bench simulates its
extraction. The datasheet is `doc/datasheet.rst`.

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

The main figures are listed in the following table, from the sign-off run
named under it, with the core drawn and extracted (capacitance only) and
the other blocks as schematics with estimated wire loads. The residual
over 200 draws is a figure of the model. The datasheet gives every figure
with its conditions, the mismatch samples and the crossings.

<!-- generated: results -->
<!-- end: results -->

The rows that are not met stand in `signoff/pending` with their best
figures and reasons, so the verdict of `signoff/hogdub.toml` is SIGNOFF
OPEN. The drawn core's own configuration, `signoff/core.toml`, passes DRC,
LVS and its trim span row. Runs outside CI (`make mc`, `make crossings`)
and the run time of CI are recorded in `doc/runs.md`.

## 2. Use

The project needs ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout
with its Python module in `$PYTHON_EXE`, OpenROAD-flow-scripts in
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy,
and `signoff`, the sign-off tool installed on the project's machines.
`signoff run` checks every row of the specification at every corner and
ends with one verdict line. Only SIGNOFF PASS is signed off. `make test`
installs Debian's python3-numpy and python3-pytest for the system Python
when they are missing. `make plots` also needs matplotlib.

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
| `make cal CORNER=tt` | the start-up search on the model at that corner, each decision and the final code |
| `make sta` | the calibration logic through the stock OpenROAD flow, with its slack and violations |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make extract` | extracts the drawn core and merges its identical fingers into `build/layout/core.spice` |
| `make core` | draws and extracts the core, then `signoff run signoff/core.toml` |
| `make test` | `pytest` on `tests/`, then `signoff run` on each configuration in `signoff/` |
| `make datasheet` | the datasheet's and this file's tables from the last `make test` |
| `make plots` | the datasheet's curves and the layout picture from the last `make test` |

Runs land in `build/`, one folder a target, with each deck, log and figure.

## 3. Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, and `hogdub.spice`, which wires them |
| `benches/` | ngspice decks, one a bench, with shared fixtures |
| `rtl/` | the calibration search and the auto-zero phase |
| `model/` | the real-number model of the calibration, its bench and its block runs |
| `tb/` | the logic's self-checking testbench and reset test |
| `flow/` | the OpenROAD flow script of the calibration logic |
| `layout/` | the Magic script of the core, the EXTBlock step, the finger merge and the picture |
| `scripts/` | `spectrum.py` (tone power, spurs, DC null and I-Q phase by FFT), the datasheet tables and plots |
| `tests/` | tests of the scripts, generated tone cases, planted faults |
| `signoff/` | the configurations, the locked limits, the crossings and the open items |
| `doc/` | datasheet, design review, operating point, design failures, runs outside CI and the plots |
