# ==============================================================================
# test_measure.py  Known-answer tests of the measurements and model
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datafiles import figures, write_data

from seatune import measure, response

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ---- helpers --------------------------------------------------------------------

def run_main(capsys, *argv):
    status = measure.main([str(arg) for arg in argv])
    return status, figures(capsys.readouterr().out) if status == 0 else {}


def two_tones(phase_deg, frequency=4e6, stop=2e-6, step=1e-9):
    t = np.arange(0, stop + step / 2, step)
    omega_t = 2 * math.pi * frequency * t
    vin  = 1.2 + 0.05 * np.sin(omega_t)
    vout = 1.1 + 0.04 * np.sin(omega_t + math.radians(phase_deg))
    return t, vin, vout


def waking_tone(tau, start=1e-6, frequency=4e6, stop=6e-6, step=1e-9):
    """Phase relaxes from -60 to -90 degrees after start, on a ramping output.

    The output's DC level ramps at 0.1 V/us until 2 us after start, which reads
    as about 9 degrees of phase in a fit without a slope term.
    """
    t = np.arange(0, stop + step / 2, step)
    omega_t = 2 * math.pi * frequency * t
    phase = -90 + 30 * np.exp(-np.clip(t - start, 0, None) / tau)
    level = 0.8 + 0.1e6 * np.minimum(t, start + 2e-6)
    vin  = 1.65 + 0.05 * np.sin(omega_t)
    vout = level + 0.05 * np.sin(omega_t + np.radians(phase))
    return t, vin, vout


# ---- phase ----------------------------------------------------------------------

def test_sine_fit_known_terms():
    t = np.arange(0, 1e-6, 1e-9)
    y = 1.2 - 0.3 * np.sin(2 * math.pi * 4e6 * t + 0.7) + 5e4 * (t - 0.4995e-6)
    amplitude, phase, offset, slope = measure.sine_fit(t, y, 4e6)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.7 - math.pi, abs=1e-9)
    assert (offset, slope) == (pytest.approx(1.2, abs=1e-9), pytest.approx(5e4, rel=1e-6))


@pytest.mark.parametrize("shift", [-45.0, -135.0, 45.0, 135.0])
def test_phase_known_shift(shift):
    t, vin, vout = two_tones(shift)
    assert measure.phase_deg(t, vin, vout, 4e6, 0.5e-6, 1.5e-6) == pytest.approx(shift, abs=0.05)


def test_phase_one_period_window():
    t, vin, vout = two_tones(-45.0)
    assert measure.phase_deg(t, vin, vout, 4e6, 1e-6, 1.25e-6) == pytest.approx(-45.0, abs=0.05)


def test_phase_window_shorter_than_period_fails():
    t, vin, vout = two_tones(-45.0)
    with pytest.raises(ValueError):
        measure.phase_deg(t, vin, vout, 4e6, 1e-6, 1.2e-6)


def test_phase_window_outside_record_fails():
    t, vin, vout = two_tones(-45.0)
    with pytest.raises(ValueError):
        measure.phase_deg(t, vin, vout, 4e6, 1.9e-6, 2.4e-6)


def test_phase_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, vin, vout = two_tones(-135.0)
    write_data(tmp_path / "job.txt", t, {"v(vin)": vin, "v(vout)": vout})
    status, result = run_main(capsys, "phase", "job.txt", "--frequency", 4e6,
                              "--window", "ap_phase_deg", 0.5e-6, 1e-6,
                              "--window", "lp_phase_deg", 1e-6, 2e-6)
    assert status == 0
    assert result["ap_phase_deg"] == pytest.approx(-135.0, abs=0.05)
    assert result["lp_phase_deg"] == pytest.approx(-135.0, abs=0.05)


# ---- THD ------------------------------------------------------------------------

def distorted(second, third, periods=10, frequency=1e6, step=2e-9):
    """A 1 MHz tone with a decaying start-up ahead of the settled periods."""
    t = np.arange(0, periods / frequency + step / 2, step)
    omega_t = 2 * math.pi * frequency * t
    y = (1.65 + np.sin(omega_t) + second * np.sin(2 * omega_t + 0.3)
         + third * np.sin(3 * omega_t + 1.1))
    return t, y + 0.5 * np.exp(-t / 0.3e-6) * np.sin(5 * omega_t)


def test_thd_known_harmonics():
    t, y = distorted(10 ** (-40 / 20), 10 ** (-46 / 20))
    assert measure.thd_dbc(t, y, 1e6, 5) == pytest.approx(-39.03, abs=0.05)


def test_thd_half_harmonics_is_6db_lower():
    full = measure.thd_dbc(*distorted(0.01, 0.005), 1e6, 5)
    half = measure.thd_dbc(*distorted(0.005, 0.0025), 1e6, 5)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.05)


def test_thd_too_few_periods_fails():
    t, y = distorted(0.01, 0.005, periods=4)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, y, 1e6, 5)


def test_thd_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, y = distorted(10 ** (-40 / 20), 10 ** (-46 / 20))
    write_data(tmp_path / "thd.txt", t, {"v(vin)": np.sin(t), "v(vout)": y})
    status, result = run_main(capsys, "thd", "thd.txt", "--column", "v(vout)",
                              "--frequency", 1e6, "--periods", 5)
    assert status == 0
    assert result["thd_dbc"] == pytest.approx(-39.03, abs=0.05)


# ---- wake-up --------------------------------------------------------------------

def test_settle_known_relaxation():
    t, vin, vout = waking_tone(0.5e-6)
    crossing = 0.5e-6 * math.log(30 / 3)
    settle = measure.settle_time(t, vin, vout, 4e6, 1e-6, 3.0)
    assert crossing <= settle <= crossing + 0.25e-6


def test_settle_already_settled_is_zero():
    t, vin, vout = two_tones(-90.0, stop=4e-6)
    assert measure.settle_time(t, vin, vout, 4e6, 1e-6, 3.0) == 0.0


def test_settle_too_few_periods_fails():
    t, vin, vout = waking_tone(0.5e-6, stop=2.4e-6)
    with pytest.raises(ValueError):
        measure.settle_time(t, vin, vout, 4e6, 1e-6, 3.0)


def test_settle_drifting_phase_fails():
    t, vin, _ = two_tones(0.0, stop=4e-6)
    drift = np.radians(-90 + 12e6 * t)
    vout = 1.1 + 0.04 * np.sin(2 * math.pi * 4e6 * t + drift)
    with pytest.raises(ValueError):
        measure.settle_time(t, vin, vout, 4e6, 1e-6, 3.0)


def test_settle_command_takes_worse_file_in_either_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, tau in [("from_vss.txt", 0.5e-6), ("from_vdd.txt", 0.3e-6)]:
        t, vin, vout = waking_tone(tau)
        write_data(tmp_path / name, t, {"v(vin)": vin, "v(vout)": vout})
    crossing_us = 0.5 * math.log(30 / 3)

    results = []
    for files in (["from_vss.txt", "from_vdd.txt"], ["from_vdd.txt", "from_vss.txt"]):
        status, result = run_main(capsys, "settle", *files, "--frequency", 4e6,
                                  "--start", 1e-6, "--tolerance", 3)
        assert status == 0
        results.append(result["settle_us"])
    assert results[0] == results[1]
    assert crossing_us <= results[0] <= crossing_us + 0.25


def spiked_tone(spike, start=1e-6, frequency=4e6, stop=4e-6, step=1e-9):
    """A 40 mV tone at 1.1 V, undriven at 2.5 V until start + 0.1 us, with a
    50 ns step of spike volts above the band at start + 0.5 us."""
    t = np.arange(0, stop + step / 2, step)
    vin  = 1.65 + 0.05 * np.sin(2 * math.pi * frequency * t)
    vout = 1.1 + 0.04 * np.sin(2 * math.pi * frequency * t)
    vout[t < start + 0.1e-6] = 2.5
    pulse = (t >= start + 0.5e-6) & (t < start + 0.55e-6)
    vout[pulse] = 1.1 + 0.04 + spike
    return t, vin, vout


@pytest.mark.parametrize("spike", [0.3, 0.6])
def test_excursion_known_spike(spike):
    t, _, vout = spiked_tone(spike)
    assert measure.excursion(t, vout, 4e6, 1e-6) == pytest.approx(spike, abs=2e-3)


def test_excursion_of_settled_tone_is_zero():
    t, _, vout = two_tones(-90.0, stop=4e-6)
    assert measure.excursion(t, vout, 4e6, 1e-6) == pytest.approx(0.0, abs=1e-4)


def test_excursion_start_after_record_fails():
    t, _, vout = spiked_tone(0.3)
    with pytest.raises(ValueError):
        measure.excursion(t, vout, 4e6, 5e-6)


def test_settle_command_takes_larger_excursion_in_either_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, spike in [("low.txt", 0.6), ("high.txt", 0.3)]:
        t, vin, vout = spiked_tone(spike)
        write_data(tmp_path / name, t, {"v(vin)": vin, "v(vout)": vout})

    results = []
    for files in (["low.txt", "high.txt"], ["high.txt", "low.txt"]):
        status, result = run_main(capsys, "settle", *files, "--frequency", 4e6,
                                  "--start", 1e-6, "--tolerance", 3)
        assert status == 0
        results.append(result["excursion_mv"])
    assert results[0] == results[1]
    assert results[0] == pytest.approx(600, abs=2)


# ---- worst and largest ----------------------------------------------------------

@pytest.mark.parametrize("values", [[0.2, -0.4], [-0.4, 0.2]])
def test_worst_keeps_sign(values):
    assert measure.worst(values) == -0.4


@pytest.mark.parametrize("values", [[1.1, 2.3], [2.3, 1.1]])
def test_largest(values):
    assert measure.largest(values) == 2.3


def test_worst_and_largest_of_run_log(capsys):
    status, result = run_main(capsys, "worst", CASES / "run.log",
                              "--prefix", "gain_code", "--name", "gain_100k_db")
    assert (status, result) == (0, {"gain_100k_db": -0.35})
    status, result = run_main(capsys, "largest", CASES / "run.log",
                              "--prefix", "active_ma_", "--name", "active_ma")
    assert (status, result) == (0, {"active_ma": 2.23})


def test_log_figures_reads_every_spacing():
    assert measure.log_figures(CASES / "run.log", "gain_code") == [-0.12, 0.21, -0.35, 0.3]


# ---- missing or garbled input ---------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / "none.txt")
    status, _ = run_main(capsys, "thd", tmp_path / "none.txt", "--frequency", 1e6,
                         "--periods", 5)
    assert status != 0


def test_non_numeric_field_fails(capsys):
    with pytest.raises(ValueError, match="line 4"):
        measure.read_columns(CASES / "garbled.txt")
    status, _ = run_main(capsys, "phase", CASES / "garbled.txt", "--frequency", 4e6,
                         "--window", "ap_phase_deg", 0, 4e-8)
    assert status != 0


def test_missing_column_fails(capsys):
    status, _ = run_main(capsys, "thd", CASES / "input_only.txt", "--column", "v(vout)",
                         "--frequency", 1e6, "--periods", 1)
    assert status != 0
    assert "v(vout)" in capsys.readouterr().err


def test_run_log_without_figure_fails(capsys):
    with pytest.raises(ValueError):
        measure.log_figures(CASES / "run.log", "pd_ua")
    status, _ = run_main(capsys, "largest", CASES / "run.log", "--prefix", "pd_ua",
                         "--name", "pd_ua")
    assert status != 0


def test_run_log_with_garbled_value_fails():
    with pytest.raises(ValueError, match="line 3"):
        measure.log_figures(CASES / "garbled.log", "gain_code")


@pytest.mark.parametrize("fault", ["nan", "backwards", "uneven", "short_row"])
def test_bad_time_or_rows_fail(tmp_path, fault):
    t = np.arange(0, 1e-6, 1e-9)
    y = np.sin(2 * math.pi * 4e6 * t)
    if fault == "nan":
        y[100] = np.nan
    elif fault == "backwards":
        t[100], t[101] = t[101], t[100]
    elif fault == "uneven":
        t = t ** 1.1 * 1e-6 ** -0.1
    path = write_data(tmp_path / "bad.txt", t, {"v(vout)": y})
    if fault == "short_row":
        path.write_text(path.read_text() + " 1.00000000e-06\n")
    with pytest.raises(ValueError):
        measure.read_columns(path)


def test_relative_path_needs_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _ = run_main(capsys, "worst", "run.log", "--prefix", "gain_code",
                         "--name", "gain_100k_db")
    assert status != 0


def test_command_line_exit_status(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    command = [sys.executable, "-m", "seatune.measure", "worst", "run.log",
               "--prefix", "gain_code", "--name", "gain_100k_db"]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "gain_100k_db = -0.35\n")

    command[4] = "garbled.log"
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "garbled.log" in done.stderr


# ---- first-order model ----------------------------------------------------------

SWEEP = np.logspace(5, 8, 61)


def test_allpass_is_flat_with_minus90_at_pole():
    assert abs(response.first_order(SWEEP, 4e6, "allpass")) == pytest.approx(1, abs=1e-9)
    at_pole = response.first_order(4e6, 4e6, "allpass")
    assert math.degrees(np.angle(at_pole)) == pytest.approx(-90, abs=1e-9)
    pole = response.minus90_hz(SWEEP, response.first_order(SWEEP, 3.3e6, "allpass"))
    assert pole == pytest.approx(3.3e6, rel=1e-3)


def test_lowpass_at_pole():
    at_pole = response.first_order(4e6, 4e6, "lowpass")
    assert 20 * math.log10(abs(at_pole)) == pytest.approx(-3.0103, abs=1e-4)
    assert math.degrees(np.angle(at_pole)) == pytest.approx(-45, abs=1e-9)
    with pytest.raises(ValueError):
        response.minus90_hz(SWEEP, response.first_order(SWEEP, 4e6, "lowpass"))


@pytest.mark.parametrize("modes", [("allpass", "lowpass"), ("lowpass", "allpass")])
def test_modes_in_either_order(modes):
    first = {mode: response.first_order(SWEEP, 4e6, mode) for mode in modes}
    again = {mode: response.first_order(SWEEP, 4e6, mode) for mode in reversed(modes)}
    for mode in modes:
        assert np.array_equal(first[mode], again[mode])
    assert response.minus90_hz(SWEEP, first["allpass"]) == pytest.approx(4e6, rel=1e-3)
    assert abs(first["lowpass"][0]) == pytest.approx(1, abs=1e-3)


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        response.first_order(SWEEP, 4e6, "bandpass")
