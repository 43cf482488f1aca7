# ---------------------------------------------------------------------------
# test_mc_table.py    Per-seed table of a make mc run
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mc_run"


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "mc_table.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def rows(stdout):
    return [line.split("|")[1:-1] for line in stdout.splitlines() if line.startswith("| ") and "Corner" not in line]


def test_seeds_and_misses():
    done = run(CASE)
    table = {(r[0].strip(), r[1].strip()): [c.strip() for c in r[2:]] for r in rows(done.stdout)}
    assert table[("tt", "nominal")][0] == "15"
    assert table[("tt", "nominal")][-1] == "none"
    assert table[("tt", "1")][-1] == "feed10_dbc"


def test_run_without_figures_fails():
    done = run(CASE)
    assert done.returncode == 1
    slow = [r for r in rows(done.stdout) if r[0].strip() == "slow"][0]
    assert "residual_deg missing" in slow[-1]
    assert "1 runs lack a figure" in done.stderr


def test_folder_without_runs_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "no top runs" in done.stderr
