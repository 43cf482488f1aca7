#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py    Block runs and draws of the calibration model
# ---------------------------------------------------------------------------

"""Block runs of the calibration model at one corner, and the model on them.

    python3 model/model_bench.py model    residual over the mismatch draws
    python3 model/model_bench.py agree    model code against the transistor calibration
    python3 model/model_bench.py cal      the model's search at nominal, decision by decision

Each is a signoff command bench: it reads SIGNOFF_HEADER and SIGNOFF_NETLIST
and works in SIGNOFF_DIR. MODEL_SEED_SET (default 1) picks the seed set.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from spectrum import (WaveformError, blackman_harris, code_errors, dc_null, peak_frequency,  # noqa: E402
                      phasor, quadrature_error, read_waveforms, signal, window_samples)

MODEL_SOURCES = [ROOT / "model" / "model_top.sv", ROOT / "model" / "sense_model.sv", ROOT / "rtl" / "cal_sar.sv"]
SENSE_RUNS = ROOT / "model" / "sense_runs.py"
LOGIC = ROOT / "build" / "rtl" / "cal_logic.vvp"
MISMATCH_SECTIONS = ("mos_", "res_", "cap_", "hbt_")

# The comparator keeps the bit under test when DP sits above DN, so the
# model's DC term, negative below the null, is DN - DP.
POLARITY = -1

COPIES = 64
DRAWS = 200
CONFIDENCE = 0.90

# trim table: codes 0 to 31 in turn after code 31 during start-up
TRIM_START = 10e-9
TRIM_HOLD = 1.0e-9
TRIM_WINDOW = 0.5e-9
TRIM_RELEASE = 8e-9
TRIM_STEP = 2e-12

# core copies: code 16 from the operating point, then one bit at a time
COPY_START = 1.0e-9
COPY_HOLD = 0.8e-9
COPY_WINDOW = 0.5e-9
COPY_STEP = 4e-12
COPY_DRIVE_OHM = 10
COPY_CODE_OHM = 200


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit and simulator
# ---------------------------------------------------------------------------

def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root, "ihp-sg13g2", *parts)
    if not path.is_file():
        raise BenchError(f"{path}: no such kit file")
    return path


def mismatch_header(header, seed):
    """The corner header with the kit's mismatch sections and a fixed seed."""
    lines = []
    sections = 0
    seeded = False
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().startswith(MISMATCH_SECTIONS):
            line = f"{words[0]} {words[1]} {words[2].removesuffix('_mismatch')}_mismatch"
            sections += 1
        elif words and words[0].lower() == ".option":
            line = " ".join(re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE).split() + [f"seed={seed}"])
            seeded = True
        lines.append(line)
    if sections < len(MISMATCH_SECTIONS) or not seeded:
        raise BenchError(f"{header}: no mos, res, cap and hbt sections and option line to give mismatch")
    return "\n".join(lines) + "\n"


def write_setup(folder, header, netlist, includes=(), wiring=True):
    """setup.inc: corner, cells, the kit's standard cells, the wiring and bench fixtures."""
    lines = [f".include {header}", f".include {netlist}",
             f".include {kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}"]
    if wiring:
        if not LOGIC.is_file():
            raise BenchError(f"{LOGIC} is missing, and spice/hogdub.spice loads it: build the logic (make rtl)")

        # ngspice expands no $ROOT, so the wiring is copied with the path resolved
        text = (ROOT / "spice" / "hogdub.spice").read_text().replace("$ROOT", str(ROOT))
        (folder / "wiring.spice").write_text(text)
        lines.append(".include wiring.spice")
    lines += [f".include {ROOT / 'benches' / name}" for name in includes]
    (folder / "setup.inc").write_text("* written by model/model_bench.py\n" + "\n".join(lines) + "\n")


# The title line is echoed after "Circuit:" and may hold any word. A first
# operating point that meets a singular matrix, or a gmin stepping that
# fails, is followed by the next method, and only the transient fallback
# after all of them leaves a bad operating point.
ERROR_LINE = re.compile(r"(?im)^(?!circuit:)(?!.*gmin stepping failed).*\b(error|fatal|timestep too small|"
                        r"singular matrix|no such vector|failed|cannot|can't|unknown subckt|not found|"
                        r"transient op)\b.*$")
RECOVERED = re.compile(r"(?i)(gmin|source) stepping completed")


def log_problems(text):
    """Error lines of an ngspice log."""
    return [match.group(0).strip() for match in ERROR_LINE.finditer(text)
            if not ("singular matrix" in match.group(0).lower() and RECOVERED.search(text, match.end()))]


def ngspice(folder, deck):
    """Runs a deck in its folder with the kit's .spiceinit. Any error line fails the run."""
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    problems = log_problems(text)
    if done.returncode != 0 or problems:
        raise BenchError(f"{folder / 'run.log'}: " + ("; ".join(problems[:3]) or f"exit status {done.returncode}"))
    return text


def printed(text, names, source):
    """The 'name = number' values of a log, each required and finite."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{source} prints no finite {', '.join(missing)}")
    return [values[name] for name in names]


def deck_parameters(values):
    lines = []
    for name, value in values.items():
        lines += [f".param {name} = {value:.9g}", f".csparam {name} = {{{name}}}"]
    return lines


def code_drivers(order, start, hold, initial, edge=50e-12):
    """PWL drivers of code4_in to code0_in: initial until start, then order[k] from start + k*hold."""
    lines = []
    for bit_index in range(5):
        levels = ["{vdd}" if (code >> bit_index) & 1 else "0" for code in [initial] + list(order)]
        points = [f"0 {levels[0]}"]
        for step in range(1, len(levels)):
            if levels[step] != levels[step - 1]:
                switch = start + (step - 1) * hold
                points.append(f"{(switch - edge / 2) * 1e12:.1f}p {levels[step - 1]}")
                points.append(f"{(switch + edge / 2) * 1e12:.1f}p {levels[step]}")
        lines.append(f"vcode{bit_index} code{bit_index}_in 0 pwl({' '.join(points)})")
    return lines


def window_level(time, values, stop, window):
    """Blackman-Harris weighted mean of the window that ends at stop."""
    grid, samples = window_samples(time, values, stop - window, stop, 11e9)
    weights = blackman_harris(len(samples))
    return float(np.sum(weights * samples) / np.sum(weights))


# ---------------------------------------------------------------------------
# Trim table, VCO driven
# ---------------------------------------------------------------------------

# Codes rise one step at a time, so the filtered DC moves by about 1 mV a
# step and settles within the hold. Every switch conducts during start-up,
# because a bit whose node floated from power-up took 3 ns to settle on its
# first turn-on, against 0.5 ns once it had conducted.
TRIM_ORDER = list(range(32))


def harmonics(time, values, stop, window, frequency, count=3):
    """DC and the first harmonics (peak volts, sine phase in degrees) of the window that ends at stop."""
    grid, samples = window_samples(time, values, stop - window, stop, 1.1 * count * frequency)
    weights = blackman_harris(len(samples))
    dc = float(np.sum(weights * samples) / np.sum(weights))
    tones = []
    for order in range(1, count + 1):
        amplitude = phasor(grid, samples, order * frequency)
        tones.append((float(abs(amplitude)), float(np.angle(amplitude, deg=True) + 90)))
    return dc, tones


def trim_run(folder, header, netlist):
    """Error and model DC of every code, the DC null and sensitivity, and the follower drive."""
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist, ["fixture.inc", "chain.inc"])
    values = {"start": TRIM_START, "hold": TRIM_HOLD, "window": TRIM_WINDOW, "codes": 32,
              "release": TRIM_RELEASE, "max_step": TRIM_STEP}
    lines = ["* written by model/model_bench.py"] + deck_parameters(values)
    lines += code_drivers(TRIM_ORDER, TRIM_START, TRIM_HOLD, initial=31)
    (folder / "codes.inc").write_text("\n".join(lines) + "\n")
    shutil.copy(ROOT / "model" / "trim_table.cir", folder)
    ngspice(folder, "trim_table.cir")
    return read_trim_table(folder, TRIM_ORDER)


def read_trim_table(folder, order):
    in_order = code_errors(folder, len(order))
    start, hold, window = (value * 1e-9 for value in printed(
        (folder / "run.log").read_text(errors="replace"), ["code_from_ns", "code_hold_ns", "window_ns"],
        folder / "run.log"))
    columns = read_waveforms(folder / "trim.txt")
    time = columns["time"]
    difference = signal(columns, "dp-dn")
    errors, levels = [math.nan] * 32, [math.nan] * 32
    for step, code in enumerate(order):
        errors[code] = in_order[step]
        levels[code] = POLARITY * 1e3 * window_level(time, difference, start + (step + 1) * hold, window)
    if any(math.isnan(value) for value in errors):
        raise BenchError(f"{folder}: the run did not hold every code")

    null = dc_null(errors, levels)
    near = [code for code in range(32) if abs(errors[code] - null) <= 3.0]
    if len(near) < 4:
        raise BenchError(f"{folder}: fewer than four codes lie within 3 deg of the DC null at {null:.2f} deg")
    slope = float(np.polyfit([errors[code] for code in near], [levels[code] for code in near], 1)[0])

    # follower outputs and doubler output at the code nearest the null
    nearest = min(range(32), key=lambda code: abs(errors[code] - null))
    stop = start + (order.index(nearest) + 1) * hold
    grid, samples = window_samples(time, signal(columns, "op-on"), stop - window, stop, 11e9)
    frequency = peak_frequency(grid, samples, 9e9, 11e9)
    drive = {"frequency": frequency,
             "p": harmonics(time, columns["op"], stop, window, frequency),
             "n": harmonics(time, columns["on"], stop, window, frequency)}
    grid, samples = window_samples(time, difference, stop - window, stop, 44e9)
    return {"errors": errors, "levels": levels, "null_deg": null, "k_mv_per_deg": slope, "drive": drive,
            "dp_20g_mv": 1e3 * abs(phasor(grid, samples, 2 * frequency)), "f_vco_ghz": frequency / 1e9}


# ---------------------------------------------------------------------------
# Mismatch copies of the core
# ---------------------------------------------------------------------------

# Code 16 is held from the operating point, and each later code turns one
# bit on: 16 to 0 gives bit 4, then 0, 1, 3, 7 and 15 bits 0 to 3 in the
# lower half, where the search turns near the null.
COPY_ORDER = [16, 0, 1, 3, 7, 15]
COPY_NODES = ("ip", "in", "qp", "qn", "dp", "dn")


def drive_lines(drive):
    """Follower outputs of the VCO run as a source on each side: DC and three harmonics in series."""
    lines = []
    for side in ("p", "n"):
        dc, tones = drive[side]
        node = f"drive_{side}"
        for order, (amplitude, phase_deg) in enumerate(tones, start=1):
            following = f"drive_{side}{order}" if order < len(tones) else "0"
            offset = dc if order == 1 else 0.0
            lines.append(f"vdrive_{side}{order} {node} {following} sin({offset:.6g} {amplitude:.6g} "
                         f"{order * drive['frequency']:.6g} 0 0 {phase_deg:.4f})")
            node = following
    return lines


def copy_run(folder, header, netlist, seed, drive):
    """One mismatch draw of the core, driven like the VCO run, at the codes of COPY_ORDER."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(header, seed))
    write_setup(folder, folder / "header.spice", netlist, ["bias.inc"], wiring=False)
    values = {"start": COPY_START, "hold": COPY_HOLD, "max_step": COPY_STEP,
              "tstop": COPY_START + len(COPY_ORDER) * COPY_HOLD + 10e-12}
    lines = ["Hogdub model mismatch: one draw of the extracted core",
             "* written by model/model_bench.py", ".include setup.inc"]
    lines += deck_parameters(values)

    # supplies, static baseband, and the bench's drive through the followers' resistance
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ispl vcc ib {ib_spl}",
              "vbbp bbp_in 0 {vdd}", "vbbn bbn_in 0 0", "rbbp bbp_in bbp 50", "rbbn bbn_in bbn 50",
              f"rinp drive_p inp {COPY_DRIVE_OHM}", f"rinn drive_n inn {COPY_DRIVE_OHM}"]
    lines += drive_lines(drive)
    lines += code_drivers(COPY_ORDER, COPY_START, COPY_HOLD, initial=COPY_ORDER[0])
    lines += [f"rtrim{bit} code{bit}_in trim{bit} {COPY_CODE_OHM}" for bit in range(5)]
    lines += ["xcore vcc vdd 0 inp inn trim4 trim3 trim2 trim1 trim0 bbp bbn dp dn mp mn ib core",
              "cwop inp 0 10f", "cwon inn 0 10f", "cwdp dp 0 5f", "cwdn dn 0 5f", "cwmp mp 0 5f", "cwmn mn 0 5f"]

    vectors = [f"v(xcore.{node})" for node in COPY_NODES[:4]] + ["v(dp)", "v(dn)"]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors), "tran 1p $&tstop 0 $&max_step"]
    lines += [f"let {node} = {vector}" for node, vector in zip(COPY_NODES, vectors)]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata copy.txt " + " ".join(COPY_NODES), ".endc", ".end"]
    (folder / "copy.cir").write_text("\n".join(lines) + "\n")
    ngspice(folder, "copy.cir")
    return read_copy(folder)


def read_copy(folder):
    """Quadrature error and model DC (mV) of one draw, by code."""
    columns = read_waveforms(folder / "copy.txt")
    time = columns["time"]
    in_phase, quadrature = signal(columns, "ip-in"), signal(columns, "qp-qn")
    difference = signal(columns, "dp-dn")
    errors, levels = {}, {}
    for step, code in enumerate(COPY_ORDER):
        stop = COPY_START + (step + 1) * COPY_HOLD
        errors[code] = quadrature_error(time, in_phase, quadrature, stop - COPY_WINDOW, stop, 9e9,
                                        11e9)["phase_error_deg"]
        levels[code] = POLARITY * 1e3 * window_level(time, difference, stop, COPY_WINDOW)
    return errors, levels


def mismatch_terms(errors, levels, k_mv_per_deg):
    """Each draw's phase shift, five bit-weight errors and doubler offset, about the draws' mean.

    errors and levels hold one row a draw, indexed by code.
    """
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    deviation = errors - errors.mean(axis=0)
    shift = deviation[:, 0]
    weights = np.stack([deviation[:, 1] - deviation[:, 0], deviation[:, 3] - deviation[:, 1],
                        deviation[:, 7] - deviation[:, 3], deviation[:, 15] - deviation[:, 7],
                        deviation[:, 16] - deviation[:, 0]], axis=1)

    # the DC at code 16 that the draw's own phase error does not explain
    doubler = levels[:, 16] - k_mv_per_deg * errors[:, 16]
    return shift, weights, doubler - doubler.mean()


# ---------------------------------------------------------------------------
# Sense path
# ---------------------------------------------------------------------------

def sense_run(folder, header, netlist, seed_set, copies):
    """Offsets (mV at DP-DN, positive when DP must sit above DN) and noise of the sense path.

    sense_runs.py draws copy k of seed set N with seed 1000 N + k, apart from
    the core's draws at 1000 N + 201 to 264.
    """
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(SENSE_RUNS), "--header", str(header), "--netlist", str(netlist),
               "--dir", str(folder), "--seed", str(seed_set), "--copies", str(copies)]
    with open(folder / "sense_runs.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{SENSE_RUNS.name} failed, see {folder / 'sense_runs.log'}")
    return read_sense(folder / "sense_offsets.txt", copies)


def read_sense(path, copies):
    offsets, noise = [], []
    if not Path(path).is_file():
        raise BenchError(f"{path}: no such file")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if words[0] not in ("offset_mv", "noise_mv") or not math.isfinite(value):
            raise BenchError(f"{path}: unreadable line '{line}'")
        (offsets if words[0] == "offset_mv" else noise).append(value)
    if len(offsets) != copies or len(noise) != 1 or noise[0] < 0:
        raise BenchError(f"{path}: {len(offsets)} offsets and {len(noise)} noise lines, "
                         f"{copies} and one expected")
    return offsets, noise[0]


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def regularized_gamma(shape, x):
    """Lower regularized incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    log_front = shape * math.log(x) - x - math.lgamma(shape)
    if x < shape + 1:
        term = total = 1.0 / shape
        for count in range(1, 1000):
            term *= x / (shape + count)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * math.exp(log_front)

    # Lentz's continued fraction for the upper tail
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for count in range(1, 1000):
        a = -count * (count - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - math.exp(log_front) * fraction


def chi2_quantile(probability, freedom):
    """x at which the chi-square distribution with the given degrees of freedom reaches probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise ValueError("probability must lie between 0 and 1, and freedom be at least 1")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if regularized_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound(values, confidence=CONFIDENCE):
    """Sample sigma and its upper confidence bound, from chi-square with n - 1 degrees of freedom."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("a sigma needs at least two finite values")
    sigma = float(np.std(values, ddof=1))
    freedom = values.size - 1
    return sigma, sigma * math.sqrt(freedom / chi2_quantile(1 - confidence, freedom))


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def write_parameters(path, table, draws, seed, trace, noise_mv=0.0, shift_sigma=0.0, weight_sigmas=(0.0,) * 5,
                     doubler=(0.0, 0.0), sense=(0.0, 0.0), decide_ns=0.3):
    """The parameter file that model_top.sv reads, in its order."""
    lines = ["written_by model/model_bench.py", f"draws {draws}", f"seed {seed}", f"trace {int(trace)}"]
    lines += [f"error_deg {code} {error:.6f}" for code, error in enumerate(table["errors"])]
    lines += [f"k_mv_per_deg {table['k_mv_per_deg']:.6f}", f"null_deg {table['null_deg']:.6f}",
              f"decide_ns {decide_ns:.6f}", f"noise_mv {noise_mv:.6f}", f"shift_sigma_deg {shift_sigma:.6f}"]
    lines += [f"weight_sigma_deg {bit_index} {sigma:.6f}" for bit_index, sigma in enumerate(weight_sigmas)]
    lines += [f"doubler_mean_mv {doubler[0]:.6f}", f"doubler_sigma_mv {doubler[1]:.6f}",
              f"sense_mean_mv {sense[0]:.6f}", f"sense_sigma_mv {sense[1]:.6f}", "end"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameters):
    """Compiles and runs the model's top in Icarus; returns its output."""
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_top", "-o", str(image)]
                              + [str(source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+residuals={folder / 'residuals.txt'}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() or "error" in done.stderr.lower():
        raise BenchError(f"the model failed, see {folder / 'model.log'}")
    return done.stdout


# ---------------------------------------------------------------------------
# Transistor calibration
# ---------------------------------------------------------------------------

def macro_run(folder, header, netlist):
    """Code that the whole macro chooses, and its five decisions as (code, answer)."""
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist, ["fixture.inc", "macro.inc"])
    shutil.copy(ROOT / "model" / "agree_macro.cir", folder)
    text = ngspice(folder, "agree_macro.cir")
    code, done = printed(text, ["code_transistor", "done_transistor"], folder / "run.log")
    if done != 1:
        raise BenchError(f"{folder / 'run.log'}: the search had not ended by 71 ns")
    decisions = [(int(float(tested)), int(float(kept)))
                 for tested, kept in re.findall(r"(?m)^decision_\d = (\S+) (\S+)\s*$", text)]
    if len(decisions) != 5:
        raise BenchError(f"{folder / 'run.log'}: five decisions expected, {len(decisions)} read")
    return int(code), decisions


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    found = {key: Path(os.environ[variable]).resolve() for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise BenchError(f"{found[key]}: no such file")
    found["folder"].mkdir(parents=True, exist_ok=True)
    seed_set = os.environ.get("MODEL_SEED_SET", "1")
    if not seed_set.isdigit() or int(seed_set) < 1:
        raise BenchError(f"MODEL_SEED_SET must be a whole number from 1, not '{seed_set}'")
    found["seed_set"] = int(seed_set)
    return found


def log_cpu(folder, stage):
    """Appends the CPU time that the bench's simulators have taken so far, in seconds."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "cpu.txt", "a") as log:
        log.write(f"{stage} {used.ru_utime + used.ru_stime:.1f}\n")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def table_figures(table):
    return {"k_mv_per_deg": table["k_mv_per_deg"], "null_deg": table["null_deg"],
            "dp_20g_mv": table["dp_20g_mv"], "error_0_deg": table["errors"][0],
            "error_31_deg": table["errors"][31]}


def command_model(setting):
    folder, header, netlist = setting["folder"], setting["header"], setting["netlist"]
    seeds = 1000 * setting["seed_set"]
    table = trim_run(folder / "trim", header, netlist)
    log_cpu(folder, "trim")

    errors, levels = [], []
    for index in range(1, COPIES + 1):
        copy_errors, copy_levels = copy_run(folder / "copies" / f"draw_{index:02d}", header, netlist,
                                            seeds + 200 + index, table["drive"])
        errors.append([copy_errors.get(code, math.nan) for code in range(32)])
        levels.append([copy_levels.get(code, math.nan) for code in range(32)])
    shift, weights, doubler = mismatch_terms(errors, levels, table["k_mv_per_deg"])
    log_cpu(folder, "copies")

    offsets, noise_mv = sense_run(folder / "sense", header, netlist, setting["seed_set"], COPIES)
    log_cpu(folder, "sense")
    shift_bound = sigma_bound(shift)[1]
    weight_bounds = [sigma_bound(weights[:, bit_index])[1] for bit_index in range(5)]
    doubler_bound = sigma_bound(doubler)[1]
    sense_bound = sigma_bound(offsets)[1]

    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, table, DRAWS, seeds + 900, False, noise_mv, shift_bound, weight_bounds,
                     (0.0, doubler_bound), (float(np.mean(offsets)), sense_bound))
    output = run_model(folder, parameters)
    log_cpu(folder, "model")
    maximum, mean, percentile = printed(output, ["residual_max_deg", "residual_mean_deg", "residual_p99_deg"],
                                        folder / "model.log")
    figures = {"residual_max_deg": maximum, "residual_mean_deg": mean, "residual_p99_deg": percentile}
    figures |= table_figures(table)
    figures |= {"shift_sigma_deg": shift_bound, "weight_sigma_max_deg": max(weight_bounds),
                "doubler_sigma_mv": doubler_bound, "sense_mean_mv": float(np.mean(offsets)),
                "sense_sigma_mv": sense_bound, "noise_mv": noise_mv}
    report(figures)


def nominal_model(setting, trace):
    """The trim table, the nominal sense offset and the model on them without mismatch or noise."""
    folder, header, netlist = setting["folder"], setting["header"], setting["netlist"]
    table = trim_run(folder / "trim", header, netlist)
    log_cpu(folder, "trim")
    offsets, _ = sense_run(folder / "sense", header, netlist, setting["seed_set"], 1)
    log_cpu(folder, "sense")
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, table, 1, 1000 * setting["seed_set"] + 900, trace, sense=(offsets[0], 0.0))
    output = run_model(folder, parameters)
    code = int(printed(output, ["code_model"], folder / "model.log")[0])
    return table, offsets[0], code, output


def command_agree(setting):
    table, offset, code_model, output = nominal_model(setting, trace=True)
    code_transistor, decisions = macro_run(setting["folder"] / "macro", setting["header"], setting["netlist"])
    log_cpu(setting["folder"], "macro")
    for number, (tested, kept) in enumerate(decisions, start=1):
        print(f"transistor decision {number} at {20 + 10 * number} ns: code {tested:05b} under test, "
              f"comparator {kept}")
    print("\n".join(line for line in output.splitlines() if line.startswith(("decision", "final"))))
    figures = {"code_diff_lsb": abs(code_transistor - code_model), "code_transistor": code_transistor,
               "code_model": code_model, "sense_offset_mv": offset}
    report(figures | table_figures(table))


def command_cal(setting):
    table, offset, code_model, output = nominal_model(setting, trace=True)
    print("\n".join(line for line in output.splitlines() if line.startswith(("decision", "final"))))
    report({"code_model": code_model, "error_final_deg": table["errors"][code_model], "sense_offset_mv": offset}
           | table_figures(table))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("command", choices=["model", "agree", "cal"])
    options = parser.parse_args(arguments)
    try:
        setting = environment()
        {"model": command_model, "agree": command_agree, "cal": command_cal}[options.command](setting)
    except (BenchError, WaveformError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
