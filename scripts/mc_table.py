#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mc_table.py    Per-seed table of a make mc run
# ---------------------------------------------------------------------------

"""Prints the code, residual, output and spurs of every top run of a
``make mc`` folder as a Markdown table, one line a corner and seed.

A run is read from its run.log (code, power) and post.log (the FFT figures).
Each figure is judged against the specification's limit for the top bench:
residual at most 3 deg, output at least -18 dBm, 10 and 30 GHz spurs at
least 25 dBc, and power at most 44 mW at tt, the one corner where the
specification sets it. A run whose logs lack a figure is
listed as failed with the figure that is missing, and the script then exits
non-zero.

    python3 scripts/mc_table.py build/mc
"""

import re
import sys
from pathlib import Path

# figure: (bound, 'min' or 'max'), from signoff/hogdub.limits.toml
LIMITS = {
    "residual_deg": (3.0, "max"),
    "pout_dbm": (-18.0, "min"),
    "feed10_dbc": (25.0, "min"),
    "spur30_dbc": (25.0, "min"),
    "power_mw": (44.0, "max"),
}
TT_ONLY = {"power_mw"}
COLUMNS = ["code", "residual_deg", "pout_dbm", "feed10_dbc", "spur30_dbc", "power_mw"]
RUN = re.compile(r"^(?P<corner>[a-z]+)_bb_[0-9.e+]+(?:_sample_(?P<seed>\d+))?$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_values(folder):
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            m = VALUE.match(line)
            if m and m.group(1) in COLUMNS:
                values[m.group(1)] = float(m.group(2))
    return values


def misses(values, corner):
    out = []
    for key in COLUMNS:
        if key not in values:
            out.append(key + " missing")
            continue
        if key not in LIMITS or (key in TT_ONLY and corner != "tt"):
            continue
        bound, kind = LIMITS[key]
        if (kind == "min" and values[key] < bound) or (kind == "max" and values[key] > bound):
            out.append(key)
    return out


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    top = Path(argv[1]) / "spec" / "top"
    if not top.is_dir():
        sys.exit(f"mc_table: no top runs under {top}")
    rows = []
    for folder in top.iterdir():
        m = RUN.match(folder.name)
        if not m:
            continue
        seed = int(m.group("seed")) if m.group("seed") else 0
        rows.append((m.group("corner"), seed, folder))
    if not rows:
        sys.exit(f"mc_table: no top runs under {top}")
    order = {"tt": 0, "slow": 1, "fast": 2}
    rows.sort(key=lambda r: (order.get(r[0], 9), r[1]))

    print("| Corner | Seed | Code | Residual (deg) | Output (dBm) | 10 GHz (dBc) | 30 GHz (dBc) | Power (mW) | Misses |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for corner, seed, folder in rows:
        values = read_values(folder)
        miss = misses(values, corner)
        if any(m.endswith("missing") for m in miss):
            failed += 1
        cells = []
        for key in COLUMNS:
            if key not in values:
                cells.append("-")
            elif key == "code":
                cells.append("%d" % values[key])
            else:
                cells.append("%.2f" % values[key])
        label = "nominal" if seed == 0 else str(seed)
        print(f"| {corner} | {label} | " + " | ".join(cells) + " | " + (", ".join(miss) or "none") + " |")
    if failed:
        print(f"\nmc_table: {failed} runs lack a figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
