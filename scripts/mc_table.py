#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mc_table.py    Per-seed table of a make mc run
# ---------------------------------------------------------------------------

"""Prints the code, residual, output and spurs of every top run of a
``make mc`` folder as a Markdown table, one line a corner and seed.

A run is read from its run.log (code, power) and post.log (the FFT figures).
Each figure is held to the top bench's rows of the locked limits file, at
the corners that a row names, with stretch rows left out. A run whose logs
lack a figure is listed as failed with the figure that is missing, and the
script then exits non-zero.

    python3 scripts/mc_table.py build/mc [signoff/hogdub.limits.toml]
"""

import re
import sys
import tomllib
from pathlib import Path

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "hogdub.limits.toml"
COLUMNS = ["code", "residual_deg", "pout_dbm", "feed10_dbc", "spur30_dbc", "power_mw"]
RUN = re.compile(r"^(?P<corner>[a-z]+)_bb_[0-9.e+]+(?:_sample_(?P<seed>\d+))?$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_limits(path):
    """Bounds of the top bench's rows: figure -> [(min, max, corners)]."""
    limits = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "top" or row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        limits.setdefault(figure, []).append((row.get("min"), row.get("max"), row.get("corners")))
    return limits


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


def misses(values, corner, limits):
    out = []
    for key in COLUMNS:
        if key not in values:
            out.append(key + " missing")
            continue
        for low, high, corners in limits.get(key, []):
            if corners and corner not in corners:
                continue
            if (low is not None and values[key] < low) or (high is not None and values[key] > high):
                out.append(key)
                break
    return out


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    limits = read_limits(argv[2] if len(argv) == 3 else LIMITS_FILE)
    top = Path(argv[1]) / "spec" / "top"
    if not top.is_dir():
        sys.exit(f"mc_table: no top runs under {top}; make mc writes them")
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
        miss = misses(values, corner, limits)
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
