#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py    Datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

"""Writes the generated tables of doc/datasheet.rst from build/signoff.

Run after `make test`: python3 scripts/datasheet.py [--run "commit abc1234"]
Each table sits between '.. generated: NAME' and '.. end: NAME' lines, which
are kept, and everything between them is rewritten.
"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import spectrum  # noqa: E402

README = Path("README.md")
MACRO = Path("build/signoff/hogdub/spec")
CORE = Path("build/signoff/core/spec")
DATASHEET = Path("doc/datasheet.rst")
CORNERS = ("tt", "slow", "fast")

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# label, bench, figure, folder pattern ({corner} is filled in), limit, source, format

ELECTRICAL = [
    ("Doubled carrier, VTUNE = 0.1 V (GHz)", "tune", "f_low_ghz", "{corner}", "at most 19.6", "extracted", "{:.2f}"),
    ("Doubled carrier, VTUNE = VDD - 0.1 V (GHz)", "tune", "f_high_ghz", "{corner}", "at least 20.4", "extracted",
     "{:.2f}"),
    ("Carrier, VTUNE = 0.5 V (GHz)", "top", "carrier_ghz", "{corner}_bb_*", "", "extracted", "{:.2f}"),
    ("Output at 20 GHz into 50 ohm (dBm)", "top", "pout_dbm", "{corner}_bb_*", "at least -18", "extracted", "{:.1f}"),
    ("10 GHz feedthrough below carrier (dB)", "top", "feed10_dbc", "{corner}_bb_*", "at least 25", "extracted",
     "{:.1f}"),
    ("30 GHz spur below carrier (dB)", "top", "spur30_dbc", "{corner}_bb_*", "at least 25", "extracted", "{:.1f}"),
    ("Carrier suppression, 500 MHz baseband (dB)", "top", "suppression_db", "{corner}_bb_*", "at least 20",
     "extracted", "{:.1f}"),
    ("Doubler output at 20 GHz, DP-DN (mV peak)", "top", "dp_20g_mv", "{corner}_bb_*", "", "extracted", "{:.1f}"),
    ("Gain from DP-DN to the load at 20 GHz", "top", "gain_dp_load", "{corner}_bb_*", "", "extracted", "{:.2f}"),
    ("Chain gain, DP-DN to the load at 20 GHz, small signal", "select", "gain20", "{corner}", "", "extracted",
     "{:.2f}"),
    ("Chain gain at 20 GHz over 10 GHz (dB)", "select", "rej10_db", "{corner}", "at least 15", "extracted",
     "{:.1f}"),
    ("Chain gain at 20 GHz over 30 GHz (dB)", "select", "rej30_db", "{corner}", "at least 8", "extracted", "{:.1f}"),
    ("Chain gain ripple, 19.6 to 20.4 GHz (dB)", "select", "flat_db", "{corner}", "at most 1.5", "extracted",
     "{:.2f}"),
    ("Buffer ringing decay over 5 ns after a kick (dB)", "stability", "decay_db", "{corner}", "at least 40",
     "schematic", "{:.1f}"),
    ("Supply power (mW)", "top", "power_mw", "{corner}_bb_*", "at most 44 at tt", "extracted", "{:.1f}"),
    ("Oscillator start-up to 90 % (ns)", "startup", "startup_ns", "{corner}", "at most 10", "extracted", "{:.2f}"),
    ("Tank amplitude (V peak, differential)", "startup", "tank_vpk_v", "{corner}", "", "extracted", "{:.2f}"),
    ("Phase noise at 1 MHz, Leeson estimate (dBc/Hz)", "pn", "pn1m_dbc", "{corner}", "stretch, at most -95",
     "extracted", "{:.1f}"),
    ("Operating point against the running mean, bias nodes (mV)", "pn", "op_tran_mv", "{corner}", "at most 10",
     "extracted", "{:.1f}"),
]

CALIBRATION = [
    ("Quadrature error before calibration (deg)", "top", "phase_before_deg", "{corner}_bb_*", "reported",
     "extracted", "{:+.2f}"),
    ("Quadrature error after calibration (deg)", "top", "residual_deg", "{corner}_bb_*", "at most 3", "extracted",
     "{:.2f}"),
    ("Trim code chosen", "top", "code", "{corner}_bb_*", "", "extracted", "{:.0f}"),
    ("Trim span, codes 0 to 31 (deg)", "trim", "span_deg", "{corner}", "at least 16", "extracted", "{:.2f}"),
    ("Largest trim step (deg)", "trim", "step_max_deg", "{corner}", "at most 0.75", "extracted", "{:.3f}"),
    ("DC null against quadrature (deg)", "trim", "dc_null_deg", "{corner}", "", "extracted", "{:+.2f}"),
    ("DC sensitivity at DP-DN (mV/deg)", "trim", "dc_mv_per_deg", "{corner}", "", "extracted", "{:.2f}"),
    ("Sense settling after a trim step (ns)", "sense", "settle_ns", "{corner}", "at most 5", "extracted", "{:.2f}"),
    ("Preamp gain", "sense", "preamp_gain", "{corner}", "", "extracted", "{:.1f}"),
    ("Residual over 200 mismatch draws, worst (deg)", "model", "residual_max_deg", "{corner}", "at most 3 (1.5 stretch)",
     "model", "{:.2f}"),
    ("Residual over 200 mismatch draws, mean (deg)", "model", "residual_mean_deg", "{corner}", "", "model", "{:.2f}"),
    ("Residual over 200 mismatch draws, 99th percentile (deg)", "model", "residual_p99_deg", "{corner}", "", "model",
     "{:.2f}"),
    ("Model code against the transistor calibration (LSB)", "agree", "code_diff_lsb", "{corner}", "at most 1",
     "extracted", "{:.0f}"),
]

SAMPLES = [
    ("10 GHz feedthrough, worst sample (dB)", "spurs", "feed10_dbc", "at least 25", "{:.1f}", min),
    ("30 GHz spur, worst sample (dB)", "spurs", "spur30_dbc", "at least 25", "{:.1f}", min),
    ("Carrier suppression, worst sample (dB)", "spurs", "suppression_db", "at least 20", "{:.1f}", min),
    ("Sense offset, 3 sigma about the mean (deg)", "sense", "offset_deg", "within 3", "{:.2f}",
     lambda values: 3 * statistics.stdev(values)),
]

SLOW_HOT = [
    ("Output at 20 GHz, code 10000 (dBm)", "spurs", "pout_dbm", "at least -18", "extracted", "{:.1f}"),
    ("Sense settling after a trim step (ns)", "sense", "settle_ns", "at most 5", "extracted", "{:.2f}"),
]

LOGIC = [
    ("Failed checks of the logic testbench", "logic", "failures", "0", "{:.0f}"),
    ("Outputs unknown after reset", "logic", "unknown_outputs", "0", "{:.0f}"),
    ("Worst setup slack, slow and fast, 5 % derate (ns)", "flow", "setup_slack_ns", "at least 0", "{:.3f}"),
    ("Worst hold slack, slow and fast, 5 % derate (ns)", "flow", "hold_slack_ns", "at least 0", "{:.3f}"),
    ("Routing and antenna violations", "flow", "violations", "0", "{:.0f}"),
]

SOURCES = {"extracted": "extracted core", "schematic": "schematic", "model": "model"}

# the README's summary: the specification's rows, one line each
SUMMARY = [
    ("Doubled carrier, VTUNE = 0.1 V (GHz)", "tune", "f_low_ghz", "{corner}", "at most 19.6", "{:.2f}"),
    ("Doubled carrier, VTUNE = VDD - 0.1 V (GHz)", "tune", "f_high_ghz", "{corner}", "at least 20.4", "{:.2f}"),
    ("10 GHz feedthrough below carrier (dB)", "top", "feed10_dbc", "{corner}_bb_*", "at least 25", "{:.1f}"),
    ("30 GHz spur below carrier (dB)", "top", "spur30_dbc", "{corner}_bb_*", "at least 25", "{:.1f}"),
    ("Output at 20 GHz into 50 ohm (dBm)", "top", "pout_dbm", "{corner}_bb_*", "at least -18", "{:.1f}"),
    ("Carrier suppression, 500 MHz baseband (dB)", "top", "suppression_db", "{corner}_bb_*", "at least 20",
     "{:.1f}"),
    ("Supply power (mW)", "top", "power_mw", "{corner}_bb_*", "at most 44 at tt", "{:.1f}"),
    ("Quadrature error before calibration (deg)", "top", "phase_before_deg", "{corner}_bb_*", "reported",
     "{:+.2f}"),
    ("Quadrature error after calibration (deg)", "top", "residual_deg", "{corner}_bb_*", "at most 3", "{:.2f}"),
    ("Residual, worst of 200 draws (deg), model", "model", "residual_max_deg", "{corner}", "at most 3", "{:.2f}"),
    ("Model code against transistors (LSB)", "agree", "code_diff_lsb", "{corner}", "at most 1", "{:.0f}"),
    ("Trim span (deg)", "trim", "span_deg", "{corner}", "at least 16", "{:.2f}"),
    ("Largest trim step (deg)", "trim", "step_max_deg", "{corner}", "at most 0.75", "{:.3f}"),
    ("Sense settling (ns)", "sense", "settle_ns", "{corner}", "at most 5", "{:.2f}"),
    ("Oscillator start-up (ns)", "startup", "startup_ns", "{corner}", "at most 10", "{:.2f}"),
    ("Phase noise at 1 MHz, Leeson estimate (dBc/Hz)", "pn", "pn1m_dbc", "{corner}", "stretch, at most -95",
     "{:.1f}"),
]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def figures_in(folder):
    values = spectrum.printed_values(folder / "run.log")
    values |= spectrum.printed_values(folder / "post.log")
    values |= spectrum.printed_values(folder / "command.log")
    return values


def folders(bench, pattern, root=MACRO):
    return sorted(path for path in (root / bench).glob(pattern)
                  if path.is_dir() and "sample" not in path.name)


def value(bench, figure, pattern, root=MACRO):
    """One figure of one run; None where the run or the figure is missing."""
    found = [figures_in(path).get(figure) for path in folders(bench, pattern, root)]
    found = [number for number in found if number is not None]
    return found[0] if found else None


def samples(bench, figure, corner):
    runs = sorted((MACRO / bench).glob(f"{corner}*_sample_*"))
    found = [figures_in(path).get(figure) for path in runs]
    return [number for number in found if number is not None]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def shown(number, form):
    return "n/a" if number is None else form.format(number)


def corner_table(title, rows, missing):
    body = []
    for label, bench, figure, pattern, limit, source, form in rows:
        numbers = {corner: value(bench, figure, pattern.format(corner=corner)) for corner in CORNERS}
        present = [number for number in numbers.values() if number is not None]
        if not present:
            missing.append(f"{bench}.{figure}")
        low = min(present) if present else None
        high = max(present) if present else None
        body.append([label, limit, shown(low, form), shown(numbers["tt"], form), shown(high, form),
                     SOURCES[source], bench])
    return list_table(title, ["Parameter", "Limit", "Min", "Typ (tt)", "Max", "Source", "Bench"], body,
                      [34, 14, 8, 8, 8, 12, 8])


def sample_table(missing):
    body = []
    for label, bench, figure, limit, form, worst in SAMPLES:
        cells = []
        for corner in CORNERS:
            found = samples(bench, figure, corner)
            cells.append(f"{shown(worst(found), form)} ({len(found)})" if found else "not in CI")
        if all(cell == "not in CI" for cell in cells):
            missing.append(f"{bench}.{figure} samples")
        body.append([label, limit] + cells)
    return list_table("Mismatch samples, extracted core (samples in parentheses)",
                      ["Parameter", "Limit", "tt", "slow", "fast"], body, [38, 16, 12, 12, 12])


def slow_hot_table(missing):
    body = []
    for label, bench, figure, limit, source, form in SLOW_HOT:
        number = value(bench, figure, "slow_temp_*")
        if number is None:
            missing.append(f"{bench}.{figure} at slow and 85 C")
        body.append([label, limit, shown(number, form), SOURCES[source], bench])
    return list_table("Slow corner at 85 C", ["Parameter", "Limit", "Value", "Source", "Bench"], body,
                      [40, 14, 10, 14, 10])


def logic_table(missing):
    body = []
    for label, bench, figure, limit, form in LOGIC:
        number = value(bench, figure, "*")
        if number is None:
            missing.append(f"{bench}.{figure}")
        body.append([label, limit, shown(number, form), bench])
    return list_table("Calibration logic", ["Parameter", "Limit", "Value", "Bench"], body, [50, 14, 10, 10])


def core_table(missing):
    body = []
    for corner in CORNERS:
        number = value("trim", "span_deg", corner, CORE)
        if number is None:
            missing.append(f"core span at {corner}")
        body.append([corner, shown(number, "{:.2f}")])
    return list_table("Trim span of the drawn core alone (at least 16 deg)", ["Corner", "Span (deg)"], body, [20, 20])


def summary_table(missing):
    lines = ["| Figure | Limit | tt | slow | fast | Bench |", "|---|---|---|---|---|---|"]
    for label, bench, figure, pattern, limit, form in SUMMARY:
        cells = [shown(value(bench, figure, pattern.format(corner=corner)), form) for corner in CORNERS]
        if all(cell == "n/a" for cell in cells):
            missing.append(f"{bench}.{figure}")
        lines.append(f"| {label} | {limit} | {' | '.join(cells)} | {bench} |")
    return lines


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def replace_block(text, name, lines, opening=r"\.\. generated: ", closing=r"\.\. end: ", suffix=""):
    pattern = re.compile(rf"(?ms)^({opening}{name}{suffix}\n).*?^({closing}{name}{suffix}\n)")
    if not pattern.search(text):
        raise SystemExit(f"datasheet.py: no generated block '{name}'")
    body = "\n" + "\n".join(lines) + "\n\n"
    return pattern.sub(lambda match: match.group(1) + body + match.group(2), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", help="the run named under each table (default: the commit checked out)")
    options = parser.parse_args()
    if not MACRO.is_dir():
        raise SystemExit(f"datasheet.py: no sign-off run in {MACRO}; run `make test` first")
    run = options.run or "commit " + subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                                    text=True, check=True).stdout.strip()
    stamp = [f"Generated by scripts/datasheet.py from the sign-off run of {run}.", ""]
    missing = []
    text = DATASHEET.read_text()
    text = replace_block(text, "electrical", stamp + corner_table("Carrier and output", ELECTRICAL, missing))
    text = replace_block(text, "calibration", stamp + corner_table("Calibration", CALIBRATION, missing))
    text = replace_block(text, "samples", stamp + sample_table(missing))
    text = replace_block(text, "slow_hot", stamp + slow_hot_table(missing))
    text = replace_block(text, "logic", stamp + logic_table(missing))
    text = replace_block(text, "core", stamp + core_table(missing))
    DATASHEET.write_text(text)
    readme = README.read_text()
    readme = replace_block(readme, "results", [f"Generated by scripts/datasheet.py from the sign-off run of {run}.", ""]
                           + summary_table(missing), opening="<!-- generated: ", closing="<!-- end: ", suffix=" -->")
    README.write_text(readme)
    if missing:
        print("datasheet.py: not in the run: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
