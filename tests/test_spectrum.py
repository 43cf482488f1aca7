# ---------------------------------------------------------------------------
# test_spectrum.py    Known tones through the spectrum script
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spectrum  # noqa: E402


def run(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ---------------------------------------------------------------------------
# Carrier and spurs
# ---------------------------------------------------------------------------

def test_carrier_power_and_spurs():
    code, figures, _ = run("tones", CASES / "carrier.txt", "--signal", "out", "--start", "0.2e-9", "--stop", "2.9e-9")
    assert code == 0
    assert figures["carrier_ghz"] == pytest.approx(20.1, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert figures["feed10_dbc"] == pytest.approx(30.0, abs=0.3)
    assert figures["spur30_dbc"] == pytest.approx(40.0, abs=0.3)


def test_differential_signal_is_a_difference():
    columns = {"time": [0.0], "outp": spectrum.np.array([1.0]), "outn": spectrum.np.array([0.25])}
    assert spectrum.signal(columns, "outp-outn")[0] == pytest.approx(0.75)
    assert spectrum.signal(columns, "outn-outp")[0] == pytest.approx(-0.75)


# ---------------------------------------------------------------------------
# Carrier suppression, weaker sideband in either place
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, weaker", [("bpsk_low_weak.txt", "sideband_low_dbm"),
                                          ("bpsk_high_weak.txt", "sideband_high_dbm")])
def test_suppression_takes_the_weaker_sideband(case, weaker):
    code, figures, _ = run("suppression", CASES / case, "--signal", "out", "--start", "0", "--stop", "8e-9",
                           "--carrier", "20.1e9", "--baseband", "0.5e9")
    assert code == 0
    assert figures["suppression_db"] == pytest.approx(25.0, abs=0.3)
    assert figures[weaker] == pytest.approx(-13.0, abs=0.3)


def test_suppression_needs_a_baseband():
    code, _, error = run("suppression", CASES / "bpsk_low_weak.txt", "--signal", "out", "--start", "0",
                         "--stop", "8e-9", "--carrier", "20.1e9", "--baseband", "0")
    assert code == 1 and "baseband" in error


# ---------------------------------------------------------------------------
# Quadrature phase, both signs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, error", [("iq_ahead.txt", 3.5), ("iq_behind.txt", -4.0)])
def test_quadrature_error_sign(case, error):
    code, figures, _ = run("phase", CASES / case, "--start", "0", "--stop", "2e-9")
    assert code == 0
    assert figures["f_vco_ghz"] == pytest.approx(10.05, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=0.1)


# ---------------------------------------------------------------------------
# Whole top run
# ---------------------------------------------------------------------------

def test_top_run():
    code, figures, _ = run("top", CASES / "top_run")
    assert code == 0
    assert figures["phase_before_deg"] == pytest.approx(7.0, abs=0.2)
    assert figures["residual_deg"] == pytest.approx(1.2, abs=0.15)
    assert figures["pout_dbm"] == pytest.approx(-11.94, abs=0.3)
    assert figures["feed10_dbc"] == pytest.approx(32.0, abs=0.3)
    assert figures["spur30_dbc"] == pytest.approx(36.0, abs=0.3)
    assert figures["suppression_db"] == pytest.approx(26.0 + 20 * spectrum.math.log10(2 / spectrum.math.pi), abs=0.4)
    assert figures["dp_20g_mv"] == pytest.approx(32.0, abs=0.5)
    assert figures["gain_dp_load"] == pytest.approx(0.08 / 0.032, abs=0.05)


def test_spurs_run():
    code, figures, _ = run("spurs", CASES / "spurs_run")
    assert code == 0
    assert figures["carrier_ghz"] == pytest.approx(19.9, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(dbm_of(0.06), abs=0.3)
    assert figures["feed10_dbc"] == pytest.approx(28.0, abs=0.3)
    assert figures["spur30_dbc"] == pytest.approx(33.0, abs=0.3)
    assert figures["suppression_db"] == pytest.approx(22.0, abs=0.4)


def dbm_of(peak):
    return 10 * spectrum.math.log10(peak ** 2 / 100 / 1e-3)


# ---------------------------------------------------------------------------
# Trim sweep
# ---------------------------------------------------------------------------

def test_trim_sweep():
    errors = [-8.0 + 0.55 * code - 0.004 * code ** 2 for code in range(32)]
    steps = [later - earlier for earlier, later in zip(errors, errors[1:])]
    code, figures, _ = run("trim", CASES / "trim_run")
    assert code == 0
    assert figures["span_deg"] == pytest.approx(errors[31] - errors[0], abs=0.06)
    assert figures["step_max_deg"] == pytest.approx(max(steps), abs=0.06)
    assert figures["step_min_deg"] == pytest.approx(min(steps), abs=0.06)
    assert figures["phase_err_0_deg"] == pytest.approx(errors[0], abs=0.05)
    assert figures["phase_err_31_deg"] == pytest.approx(errors[31], abs=0.05)
    assert figures["dc_mv_per_deg"] == pytest.approx(1.2, abs=0.03)
    assert figures["dc_sign"] == -1
    assert figures["dc_null_deg"] == pytest.approx(0.8, abs=0.05)
    assert figures["err_code_16_deg"] == pytest.approx(errors[16], abs=0.05)


def test_span_reads_the_first_two_windows():
    errors = [-8.0 + 0.55 * code - 0.004 * code ** 2 for code in range(2)]
    code, figures, _ = run("span", CASES / "trim_run")
    assert code == 0
    assert figures["span_deg"] == pytest.approx(errors[1] - errors[0], abs=0.06)
    assert figures["phase_err_0_deg"] == pytest.approx(errors[0], abs=0.05)


@pytest.mark.parametrize("levels, null", [([3.0, 1.0, -1.0, -3.0], 1.5), ([-2.0, -1.0, 3.0, 4.0], 1.25)])
def test_dc_null_either_slope(levels, null):
    assert spectrum.dc_null([0.0, 1.0, 2.0, 3.0], levels) == pytest.approx(null)


def test_dc_null_needs_a_sign_change():
    with pytest.raises(spectrum.WaveformError, match="one sign"):
        spectrum.dc_null([0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 0.5, 0.1])


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_repeated_time_keeps_its_last_row(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time out\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n")
    columns = spectrum.read_waveforms(path)
    assert list(columns["time"]) == [0, 1e-12, 2e-12]
    assert list(columns["out"]) == [1, 3, 4]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("time out\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n")
    with pytest.raises(spectrum.WaveformError, match="time falls"):
        spectrum.read_waveforms(path)


@pytest.mark.parametrize("arguments, words", [
    (("tones", CASES / "absent.txt"), "no such waveform file"),
    (("tones", CASES / "garbled.txt"), "not numeric"),
    (("tones", CASES / "no_header.txt"), "does not name its columns"),
    (("tones", CASES / "carrier.txt", "--signal", "vout"), "no column"),
    (("tones", CASES / "carrier.txt", "--signal", "out", "--stop", "9e-9"), "outside the run"),
    (("top", CASES / "top_run_short"), "prints no"),
    (("top", CASES / "absent"), "prints no"),
    (("trim", CASES / "top_run"), "prints no"),
    (("spurs", CASES / "top_run"), "no such waveform file"),
    (("spurs", CASES / "trim_run"), "prints no"),
    (("span", CASES / "top_run"), "prints no"),
])
def test_broken_input_fails(arguments, words):
    if "--start" not in arguments and arguments[0] not in ("top", "trim", "span", "spurs"):
        arguments = (*arguments, "--start", "0")
    if "--stop" not in arguments and arguments[0] not in ("top", "trim", "span", "spurs"):
        arguments = (*arguments, "--stop", "1e-9")
    code, figures, error = run(*arguments)
    assert code == 1
    assert not figures
    assert words in error
