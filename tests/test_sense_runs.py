# ---------------------------------------------------------------------------
# test_sense_runs.py    Known offsets through the sense offset script
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "sense_runs.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


def nominal_header(folder):
    header = folder / "header.spice"
    header.write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_tt\n"
        f".lib {MODELS}/cornerRES.lib res_typ\n"
        f".lib {MODELS}/cornerCAP.lib cap_typ\n"
        ".option seed=1 reltol=1e-4 method=gear\n"
        ".temp 27\n"
        ".param vdd=1.2\n"
        ".param vcc=1.5\n")
    return header


def cells(folder, shift_mv=None):
    preamp = (ROOT / "spice" / "preamp.spice").read_text()
    if shift_mv is not None:
        preamp, count = re.subn(r"^(XRFP\s+)INP\b", rf"vshift INP INS dc {shift_mv}m\n\1INS",
                                preamp, flags=re.MULTILINE)
        assert count == 1
    netlist = folder / "cells.spice"
    netlist.write_text(preamp + (ROOT / "spice" / "comparator.spice").read_text())
    return netlist


def run(header, netlist, folder, copies=1):
    done = subprocess.run([sys.executable, str(SCRIPT), "--header", str(header),
                           "--netlist", str(netlist), "--dir", str(folder),
                           "--seed", "1", "--copies", str(copies)],
                          capture_output=True, text=True, timeout=600)
    return done.returncode, folder / "sense_offsets.txt", done.stderr


def offsets(result):
    lines = result.read_text().splitlines()
    return ([float(line.split()[1]) for line in lines if line.startswith("offset_mv ")],
            [float(line.split()[1]) for line in lines if line.startswith("noise_mv ")])


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_input_shift_moves_threshold(tmp_path):
    header = nominal_header(tmp_path)
    code, result, error = run(header, cells(tmp_path), tmp_path / "nominal")
    assert code == 0, error
    (base,), (noise,) = offsets(result)
    assert 0.05 < noise < 1

    # A 1 mV source in series with DP asks DP to sit 1 mV higher, less the
    # share of the auto-zero's input short that the held caps keep.
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    code, result, error = run(header, cells(shifted, 1), shifted / "run")
    assert code == 0, error
    (moved,), _ = offsets(result)
    assert moved - base == pytest.approx(0.975, abs=0.06)


def test_copies_draw_apart(tmp_path):
    code, result, error = run(nominal_header(tmp_path), cells(tmp_path), tmp_path / "run", 2)
    assert code == 0, error
    values, noise = offsets(result)
    assert len(values) == 2 and len(noise) == 1
    assert values[0] != values[1]
    for copy, seed in ((0, 1000), (1, 1001)):
        text = (tmp_path / "run" / f"sense_copy_{copy:03d}.spice").read_text()
        assert "mos_tt_mismatch" in text and f"seed={seed}" in text


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def test_missing_header_fails(tmp_path):
    code, result, _ = run(tmp_path / "absent.spice", cells(tmp_path), tmp_path / "run")
    assert code != 0 and not result.exists()


def test_header_without_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vcc=1.5\n")
    code, result, _ = run(header, cells(tmp_path), tmp_path / "run", 2)
    assert code != 0 and not result.exists()


def test_netlist_without_preamp_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "comparator.spice").read_text())
    code, result, _ = run(nominal_header(tmp_path), netlist, tmp_path / "run")
    assert code != 0 and not result.exists()
