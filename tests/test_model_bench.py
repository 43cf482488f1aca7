# ---------------------------------------------------------------------------
# test_model_bench.py    Known answers through the model bench and model
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("probability, freedom, expected", [
    (0.10, 60, 46.459), (0.90, 1, 2.706), (0.95, 10, 18.307), (0.05, 100, 77.929), (0.10, 9, 4.168)])
def test_chi2_quantile_matches_tables(probability, freedom, expected):
    assert model_bench.chi2_quantile(probability, freedom) == pytest.approx(expected, abs=2e-3)


def test_sigma_bound_of_64_values():
    values = np.tile([-1.0, 1.0], 32)
    sigma, bound = model_bench.sigma_bound(values)
    assert sigma == pytest.approx(math.sqrt(64 / 63), rel=1e-9)

    # 63 degrees of freedom: chi-square 10 % point 49.111
    assert bound / sigma == pytest.approx(math.sqrt(63 / 49.111), rel=1e-4)


def test_sigma_bound_rejects_short_or_garbled_input():
    with pytest.raises(model_bench.BenchError):
        model_bench.sigma_bound([1.0])
    with pytest.raises(model_bench.BenchError):
        model_bench.sigma_bound([1.0, math.nan, 2.0])


# ---------------------------------------------------------------------------
# Mismatch terms
# ---------------------------------------------------------------------------

def test_mismatch_terms_recover_each_bit_and_offset():
    rng = np.random.default_rng(3)
    draws = 8
    shift = rng.normal(0, 0.3, draws)
    weights = rng.normal(0, 1, (draws, 5)) * [0.01, 0.02, 0.04, 0.08, 0.16]
    doubler = rng.normal(0, 0.5, draws)
    k = 1.2
    base = np.linspace(-12, 6, 32)
    errors = np.full((draws, 32), math.nan)
    levels = np.full((draws, 32), math.nan)
    for code in model_bench.COPY_ORDER:
        bits = [bit for bit in range(5) if code >> bit & 1]
        errors[:, code] = base[code] + shift + weights[:, bits].sum(axis=1)
    levels[:, 16] = k * errors[:, 16] + doubler

    found_shift, found_weights, found_doubler = model_bench.mismatch_terms(errors, levels, k)
    assert found_shift == pytest.approx(shift - shift.mean(), abs=1e-9)
    assert found_weights == pytest.approx(weights - weights.mean(axis=0), abs=1e-9)
    assert found_doubler == pytest.approx(doubler - doubler.mean(), abs=1e-9)


# ---------------------------------------------------------------------------
# Sense offsets file
# ---------------------------------------------------------------------------

def test_sense_file_read(tmp_path):
    path = tmp_path / "sense_offsets.txt"
    path.write_text("offset_mv 0.25\noffset_mv -0.5\nnoise_mv 0.07\n")
    assert model_bench.read_sense(path, 2) == ([0.25, -0.5], 0.07)


@pytest.mark.parametrize("text", ["offset_mv 0.25\nnoise_mv 0.07\n", "offset_mv 0.25\noffset_mv x\nnoise_mv 0.07\n",
                                  "offset_mv 0.25\noffset_mv 0.1\n", "offset_mv 1\noffset_mv 2\nnoise 0.1\n"])
def test_sense_file_short_or_garbled_fails(tmp_path, text):
    path = tmp_path / "sense_offsets.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(path, 2)


def test_sense_file_missing_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(tmp_path / "none.txt", 2)


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, problems", [
    ("Circuit: hogdub model table: i-q error of every code\nNo. of Data Rows : 1491\n", 0),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", 0),
    ("Warning: singular matrix:  check node xcore.ap\nNote: Dynamic gmin stepping completed\n", 0),
    ("Warning: singular matrix:  check node xcore.ap\nNote: Starting dynamic gmin stepping\n", 1),
    ("Note: Transient op started\n", 1),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", 1),
    ("Error: no such vector as v(xhog.xanalog.cmp).\n", 1)])
def test_log_problems(text, problems):
    assert len(model_bench.log_problems(text)) == problems

def held_code(lines, time, vdd=1.2):
    """Code that the PWL drivers hold at a time, read back from their points."""
    code = 0
    for line in lines:
        bit = int(re.match(r"vcode(\d)", line).group(1))
        words = re.search(r"pwl\((.*)\)", line).group(1).split()
        points = [(float(words[i].rstrip("p")) * (1e-12 if words[i].endswith("p") else 1),
                   vdd if words[i + 1] == "{vdd}" else 0.0) for i in range(0, len(words), 2)]
        level = np.interp(time, [point[0] for point in points], [point[1] for point in points])
        code |= (level > vdd / 2) << bit
    return code


@pytest.mark.parametrize("order", [model_bench.TRIM_ORDER, model_bench.COPY_ORDER, [5, 26, 9, 22, 1]])
def test_code_drivers_hold_each_code_in_turn(order):
    start, hold = 10e-9, 1.25e-9
    lines = model_bench.code_drivers(order, start, hold, initial=31)
    assert held_code(lines, start / 2) == 31
    for step, code in enumerate(order):
        assert held_code(lines, start + (step + 0.5) * hold) == code


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                      ".lib /kit/cornerCAP.lib cap_typ\n.lib /kit/cornerHBT.lib hbt_typ\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-4 method=gear\n.temp 27\n")
    text = model_bench.mismatch_header(header, 1017)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert re.search(r"(?m)^\.option reltol=1e-4 method=gear seed=1017$", text)

    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(header, 1)


# ---------------------------------------------------------------------------
# Trim table from waveforms
# ---------------------------------------------------------------------------

GRAY = [code ^ (code >> 1) for code in range(32)]


def write_trim_run(folder, errors, dc_mv, order=model_bench.TRIM_ORDER, frequency=10e9):
    """A trim run folder with known quadrature errors and DP-DN levels, the codes held in the given order."""
    start, hold, window = 10e-9, 1.0e-9, 0.5e-9
    time = np.arange(0, start + 32 * hold + 1e-12, 2e-12)
    step = np.clip(((time - start) // hold).astype(int), 0, 31)
    codes = np.array(order)[step]
    phase = 2 * np.pi * frequency * time
    lead = np.radians(90 + np.asarray(errors)[codes])
    columns = {"ip": 0.3 + 0.05 * np.cos(phase), "in": 0.3 - 0.05 * np.cos(phase),
               "qp": 0.9 + 0.06 * np.cos(phase + lead), "qn": 0.9 - 0.06 * np.cos(phase + lead),
               "dp": 0.3 + 0.5e-3 * np.asarray(dc_mv)[codes], "dn": 0.3 - 0.5e-3 * np.asarray(dc_mv)[codes],
               "op": 0.62 + 0.28 * np.sin(phase), "on": 0.62 - 0.28 * np.sin(phase)}
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "trim.txt", rows, header=" ".join(["time"] + list(columns)), comments="")
    (folder / "run.log").write_text(f"code_from_ns = {start * 1e9}\ncode_hold_ns = {hold * 1e9}\n"
                                    f"window_ns = {window * 1e9}\n")


@pytest.mark.parametrize("order", [model_bench.TRIM_ORDER, GRAY])
def test_trim_table_known_answer(tmp_path, order):
    errors = np.linspace(-12, 7, 32) + 0.05 * np.sin(np.arange(32))
    null, k = 0.4, 1.1

    # DP-DN falls through zero as the error rises past the null
    dc_mv = -k * (errors - null)
    write_trim_run(tmp_path, errors, dc_mv, order)
    table = model_bench.read_trim_table(tmp_path, order)
    assert table["errors"] == pytest.approx(list(errors), abs=0.01)
    assert table["null_deg"] == pytest.approx(null, abs=0.02)
    assert table["k_mv_per_deg"] == pytest.approx(k, rel=0.01)
    assert table["f_vco_ghz"] == pytest.approx(10.0, abs=0.01)
    assert table["drive"]["p"][1][0][0] == pytest.approx(0.28, rel=0.01)


def test_trim_table_rising_dc_gives_negative_sensitivity(tmp_path):
    errors = np.linspace(-12, 7, 32)
    write_trim_run(tmp_path, errors, 1.1 * (errors - 0.4))
    table = model_bench.read_trim_table(tmp_path, model_bench.TRIM_ORDER)
    assert table["k_mv_per_deg"] == pytest.approx(-1.1, rel=0.01)


def test_trim_table_missing_waveforms_fail(tmp_path):
    (tmp_path / "run.log").write_text("code_from_ns = 10\ncode_hold_ns = 1.0\nwindow_ns = 0.5\n")
    with pytest.raises(Exception):
        model_bench.read_trim_table(tmp_path, model_bench.TRIM_ORDER)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def nominal_table(null=0.3):
    return {"errors": [-8.0 + 0.5 * code for code in range(32)], "k_mv_per_deg": 1.0, "null_deg": null}


def model_code(tmp_path, **options):
    parameters = tmp_path / "parameters.txt"
    model_bench.write_parameters(parameters, options.pop("table", nominal_table()), options.pop("draws", 1), 5,
                                 True, **options)
    output = model_bench.run_model(tmp_path, parameters)
    return output, model_bench.printed(output, ["code_model", "residual_max_deg", "residual_mean_deg",
                                                "residual_p99_deg"], "model")


def test_model_finds_the_code_below_the_null(tmp_path):
    # the null at 0.3 deg lies between code 16 (0.0) and code 17 (0.5)
    output, (code, maximum, mean, percentile) = model_code(tmp_path)
    assert code == 16
    assert maximum == mean == percentile == pytest.approx(0.0, abs=1e-6)
    assert len(re.findall(r"(?m)^decision \d at \d+ ns", output)) == 5
    assert "decision 1 at 30 ns: code 10000 under test, comparator 1" in output


@pytest.mark.parametrize("null, expected", [(-6.2, 3), (5.9, 27), (-20, 0), (20, 31)])
def test_model_follows_the_null(tmp_path, null, expected):
    _, (code, maximum, _, _) = model_code(tmp_path, table=nominal_table(null))
    assert code == expected
    assert maximum == pytest.approx(abs(-8.0 + 0.5 * expected), abs=1e-6)


@pytest.mark.parametrize("sense_mv, expected", [(1.1, 14), (-1.1, 18)])
def test_model_offset_sign(tmp_path, sense_mv, expected):
    # a positive offset asks for a higher DC before the bit is cleared, so the code falls
    _, (code, _, _, _) = model_code(tmp_path, sense=(sense_mv, 0.0))
    assert code == expected


def test_model_draws_spread_with_sigma(tmp_path):
    _, (_, maximum, mean, percentile) = model_code(tmp_path, draws=200, doubler=(0.0, 1.0))
    assert 0.2 < mean < maximum
    assert mean < percentile <= maximum


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    parameters = tmp_path / "parameters.txt"
    model_bench.write_parameters(parameters, nominal_table(), 1, 5, False)
    parameters.write_text(parameters.read_text().replace("null_deg", "nul_deg"))
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, parameters)
    parameters.write_text("\n".join(parameters.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, parameters)
