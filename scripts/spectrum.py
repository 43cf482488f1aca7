#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py    Tone power, spurs and I-Q phase by FFT
# ---------------------------------------------------------------------------

"""Tone measurements on ngspice transient waveforms.

A waveform file is what ngspice's wrdata writes with wr_singlescale and
wr_vecnames set: one header line of vector names, then one row a time point.
Lines that begin with * or # are comments.
Every measurement resamples a window onto a uniform grid, applies a
four-term Blackman-Harris window and evaluates the spectrum at the exact tone
frequency, so a tone between FFT bins is not scalloped.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

LOAD_OHM = 50.0
POINTS_PER_PERIOD = 16
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class WaveformError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of a wrdata file by vector name, time under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and line.lstrip()[0] not in "*#"]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two time points")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or len(names) < 2 or any(re.fullmatch(r"[-+.\d].*", name) for name in names):
        raise WaveformError(f"{path}: the header line does not name its columns: {' '.join(lines[0])}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: a row is not numeric ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a value is not finite")
    # ngspice can take steps shorter than wrdata prints near a breakpoint,
    # which repeats a time. The last row of a repeated time is kept.
    steps = np.diff(rows[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time falls between rows")
    rows = rows[np.append(steps > 0, True)]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    columns = dict(zip(names, rows.T))
    columns["time"] = rows[:, 0]
    return columns


def signal(columns, expression):
    """A column, or the difference of two columns written 'a-b'."""
    parts = [part.strip().lower() for part in expression.split("-")] if "-" in expression else [expression.lower()]
    missing = [part for part in parts if part not in columns]
    if missing or len(parts) > 2:
        raise WaveformError(f"no column {', '.join(missing) or expression} among {', '.join(columns)}")
    return columns[parts[0]] - (columns[parts[1]] if len(parts) == 2 else 0)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def window_samples(time, values, start, stop, highest_hz):
    """The window resampled onto a uniform grid fine enough for highest_hz."""
    slack = 1e-6 * (stop - start)
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    count = int(math.ceil((stop - start) * highest_hz * POINTS_PER_PERIOD))
    if count < 64:
        raise WaveformError(f"window {start:g} to {stop:g} s is too short for {highest_hz:g} Hz")
    grid = start + np.arange(count) * (stop - start) / count
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < count / POINTS_PER_PERIOD:
        raise WaveformError(f"window {start:g} to {stop:g} s holds too few simulated points")
    return grid, np.interp(grid, time, values)


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** index * weight * np.cos(index * phase) for index, weight in enumerate(HARRIS))


def phasor(grid, values, frequency):
    """Complex amplitude of the tone at frequency (peak volts, phase of cos)."""
    weights = blackman_harris(len(grid))
    centred = values - np.sum(weights * values) / np.sum(weights)
    return 2 * np.sum(weights * centred * np.exp(-2j * np.pi * frequency * grid)) / np.sum(weights)


def peak_frequency(grid, values, low, high):
    """Frequency of the strongest tone between low and high, to a small part of a bin."""
    weights = blackman_harris(len(grid))
    step = grid[1] - grid[0]
    padded = 8 * len(grid)
    spectrum = np.abs(np.fft.rfft(weights * (values - values.mean()), padded))
    bins = np.fft.rfftfreq(padded, step)
    band = np.flatnonzero((bins >= low) & (bins <= high))
    if band.size == 0:
        raise WaveformError(f"no spectrum between {low:g} and {high:g} Hz")
    best = band[np.argmax(spectrum[band])]
    if best in (band[0], band[-1]):
        raise WaveformError(f"the strongest tone between {low:g} and {high:g} Hz is at the band's edge")

    # parabola through the log magnitudes
    left, middle, right = np.log(spectrum[best - 1:best + 2] + 1e-300)
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return bins[best] + offset * (bins[1] - bins[0])


def dbm(amplitude, load=LOAD_OHM):
    power = abs(amplitude) ** 2 / (2 * load)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def db_below(carrier, other):
    if abs(other) == 0:
        return math.inf
    return 20 * math.log10(abs(carrier) / abs(other))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def carrier_tones(time, values, start, stop, carrier_low, carrier_high):
    """Carrier near 2 f0 with its 10 GHz (f0) and 30 GHz (3 f0) spurs."""
    grid, samples = window_samples(time, values, start, stop, 2 * carrier_high)
    carrier_hz = peak_frequency(grid, samples, carrier_low, carrier_high)
    carrier = phasor(grid, samples, carrier_hz)
    half = phasor(grid, samples, carrier_hz / 2)
    three_half = phasor(grid, samples, 1.5 * carrier_hz)
    return {
        "carrier_ghz": carrier_hz / 1e9,
        "pout_dbm": dbm(carrier),
        "feed10_dbc": db_below(carrier, half),
        "spur30_dbc": db_below(carrier, three_half),
    }


def suppression(time, values, start, stop, carrier_hz, baseband_hz):
    """Carrier suppression: the weaker first sideband over the residual carrier."""
    if baseband_hz <= 0:
        raise WaveformError("carrier suppression needs a baseband frequency above 0")
    if (stop - start) * baseband_hz < 4:
        raise WaveformError(f"window {start:g} to {stop:g} s holds fewer than four baseband periods")
    grid, samples = window_samples(time, values, start, stop, carrier_hz + 2 * baseband_hz)
    carrier = phasor(grid, samples, carrier_hz)
    lower = phasor(grid, samples, carrier_hz - baseband_hz)
    upper = phasor(grid, samples, carrier_hz + baseband_hz)
    return {
        "suppression_db": min(db_below(lower, carrier), db_below(upper, carrier)),
        "sideband_low_dbm": dbm(lower),
        "sideband_high_dbm": dbm(upper),
    }


def quadrature_error(time, in_phase, quadrature, start, stop, low, high):
    """Phase of Q ahead of I at the oscillator frequency, less 90 degrees."""
    grid, i_samples = window_samples(time, in_phase, start, stop, high)
    _, q_samples = window_samples(time, quadrature, start, stop, high)
    frequency = peak_frequency(grid, i_samples, low, high)
    lead = np.angle(phasor(grid, q_samples, frequency) / phasor(grid, i_samples, frequency), deg=True)
    return {"f_vco_ghz": frequency / 1e9, "phase_error_deg": float((lead - 90 + 180) % 360 - 180)}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def printed_values(path):
    """The 'name = number' lines of an ngspice log."""
    found = {}
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def needed(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveformError(f"{path} prints no {', '.join(missing)}")
    return [values[name] for name in names]


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("command", choices=["tones", "suppression", "phase", "top", "trim", "span", "spurs"])
    parser.add_argument("file", help="wrdata file, or the run folder for 'top', 'trim', 'span' and 'spurs'")
    parser.add_argument("--signal", default="outp-outn")
    parser.add_argument("--i", dest="in_phase", default="ip-in")
    parser.add_argument("--q", dest="quadrature", default="qp-qn")
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--carrier", type=float, help="carrier frequency in Hz (suppression)")
    parser.add_argument("--baseband", type=float, help="baseband frequency in Hz (suppression)")
    parser.add_argument("--low", type=float, default=18e9, help="lowest carrier frequency searched")
    parser.add_argument("--high", type=float, default=22e9, help="highest carrier frequency searched")
    options = parser.parse_args(arguments)
    try:
        if options.command in ("top", "trim", "span", "spurs"):
            report({"top": top, "trim": trim, "span": span, "spurs": spurs}[options.command](Path(options.file)))
            return 0
        if options.start is None or options.stop is None:
            raise WaveformError("--start and --stop are needed")
        columns = read_waveforms(options.file)
        if options.command == "tones":
            figures = carrier_tones(columns["time"], signal(columns, options.signal), options.start, options.stop,
                                    options.low, options.high)
        elif options.command == "suppression":
            if options.carrier is None or options.baseband is None:
                raise WaveformError("--carrier and --baseband are needed")
            figures = suppression(columns["time"], signal(columns, options.signal), options.start, options.stop,
                                  options.carrier, options.baseband)
        else:
            figures = quadrature_error(columns["time"], signal(columns, options.in_phase),
                                       signal(columns, options.quadrature), options.start, options.stop,
                                       options.low / 2, options.high / 2)
        report(figures)
    except WaveformError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


def top(folder):
    """Figures of the top bench from its run folder: top.txt and the window times in run.log."""
    values = printed_values(folder / "run.log")
    before_start, before_stop, carrier_start, carrier_stop, baseband_start, baseband_stop, baseband = needed(
        values, ["before_from_ns", "before_to_ns", "carrier_from_ns", "carrier_to_ns", "bb_from_ns", "bb_to_ns",
                 "bb_hz"], folder / "run.log")
    columns = read_waveforms(folder / "top.txt")
    time, output = columns["time"], signal(columns, "outp-outn")
    in_phase, quadrature = signal(columns, "ip-in"), signal(columns, "qp-qn")
    before = quadrature_error(time, in_phase, quadrature, before_start * 1e-9, before_stop * 1e-9, 9e9, 11e9)
    after = quadrature_error(time, in_phase, quadrature, carrier_start * 1e-9, carrier_stop * 1e-9, 9e9, 11e9)
    figures = {"phase_before_deg": before["phase_error_deg"], "residual_deg": abs(after["phase_error_deg"])}
    tones = carrier_tones(time, output, carrier_start * 1e-9, carrier_stop * 1e-9, 18e9, 22e9)
    figures |= tones

    # doubler output and the gain from it to the load, at the carrier
    grid, samples = window_samples(time, signal(columns, "dp-dn"), carrier_start * 1e-9, carrier_stop * 1e-9, 44e9)
    doubled = abs(phasor(grid, samples, tones["carrier_ghz"] * 1e9))
    grid, samples = window_samples(time, output, carrier_start * 1e-9, carrier_stop * 1e-9, 44e9)
    if doubled == 0:
        raise WaveformError("no carrier at DP-DN")
    figures |= {"dp_20g_mv": doubled * 1e3, "gain_dp_load": abs(phasor(grid, samples, tones["carrier_ghz"] * 1e9)) / doubled}
    if baseband > 0:
        figures |= suppression(time, output, baseband_start * 1e-9, baseband_stop * 1e-9,
                               tones["carrier_ghz"] * 1e9, baseband)
    return figures


def dc_null(errors, levels):
    """Quadrature error where the DP-DN DC changes sign, interpolated between codes.

    A level that wanders across zero more than once near the null gives the
    mean of its crossings.
    """
    crossings = []
    for code in range(len(levels) - 1):
        low, high = levels[code], levels[code + 1]
        if low == 0 or low * high < 0:
            share = low / (low - high)
            crossings.append(errors[code] + share * (errors[code + 1] - errors[code]))
    if not crossings:
        raise WaveformError("the DP-DN DC keeps one sign over every code")
    return float(np.mean(crossings))


def spurs(folder):
    """Figures of the spurs bench: carrier and spurs with the baseband static, then suppression."""
    carrier_start, carrier_stop, baseband_start, baseband_stop, baseband = needed(
        printed_values(folder / "run.log"), ["carrier_from_ns", "carrier_to_ns", "bb_from_ns", "bb_to_ns", "bb_hz"],
        folder / "run.log")
    columns = read_waveforms(folder / "spurs.txt")
    time, output = columns["time"], signal(columns, "outp-outn")
    figures = carrier_tones(time, output, carrier_start * 1e-9, carrier_stop * 1e-9, 18e9, 22e9)
    figures |= suppression(time, output, baseband_start * 1e-9, baseband_stop * 1e-9,
                           figures["carrier_ghz"] * 1e9, baseband)
    return figures


def code_errors(folder, codes):
    """Quadrature error of each held code window of a trim run, in the order held."""
    start, hold, window = needed(printed_values(folder / "run.log"), ["code_from_ns", "code_hold_ns", "window_ns"],
                                 folder / "run.log")
    columns = read_waveforms(folder / "trim.txt")
    time, in_phase, quadrature = columns["time"], signal(columns, "ip-in"), signal(columns, "qp-qn")
    errors = []
    for code in range(codes):
        stop = (start + (code + 1) * hold) * 1e-9
        errors.append(quadrature_error(time, in_phase, quadrature, stop - window * 1e-9, stop, 9e9, 11e9)["phase_error_deg"])
    return errors


def span(folder):
    """Figures of the span bench: the quadrature error of the first and the last code held."""
    first, last = code_errors(folder, 2)
    return {"span_deg": abs(last - first), "phase_err_0_deg": first, "phase_err_31_deg": last}


def trim(folder):
    """Figures of the trim bench: the quadrature error and DP-DN DC of every code."""
    errors = code_errors(folder, 32)
    start, hold, window = needed(printed_values(folder / "run.log"), ["code_from_ns", "code_hold_ns", "window_ns"],
                                 folder / "run.log")
    columns = read_waveforms(folder / "trim.txt")
    time, output = columns["time"], signal(columns, "dp-dn")
    levels = []
    for code in range(32):
        stop = (start + (code + 1) * hold) * 1e-9
        grid, samples = window_samples(time, output, stop - window * 1e-9, stop, 11e9)
        weights = blackman_harris(len(samples))
        levels.append(float(np.sum(weights * samples) / np.sum(weights)))
    steps = np.abs(np.diff(errors))
    slope = (levels[24] - levels[8]) / (errors[24] - errors[8])
    figures = {"dc_null_deg": dc_null(errors, levels),
               "span_deg": abs(errors[31] - errors[0]), "step_max_deg": float(steps.max()),
               "step_min_deg": float(steps.min()), "phase_err_0_deg": errors[0], "phase_err_16_deg": errors[16],
               "phase_err_31_deg": errors[31], "dc_mv_per_deg": abs(slope) * 1e3,
               "dc_sign": float(np.sign(levels[24] - levels[8]))}
    figures |= {f"err_code_{code:02d}_deg": error for code, error in enumerate(errors)}
    return figures


if __name__ == "__main__":
    sys.exit(main())
