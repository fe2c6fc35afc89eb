# ==============================================================================
# test_model.py  Known-answer tests of the section model
# ==============================================================================

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seatune import model, response

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.logspace(5, 8, 301)

GM = 0.5e-3
C = 20e-12


# ---- an ideal section ------------------------------------------------------------

def ideal(**changes):
    """Unity a and k_z, B = (1 + code)/3, no in-loop pole and no loading."""
    codes = len(model.CODES)
    none = [0.0, 0.0, 0.0]
    both = lambda value: {"allpass": value, "lowpass": value}
    values = dict(
        corner="ideal", temp=27.0, gm=GM, gm_lag=model.NO_LAG, gm_n=GM, gm_n_lag=model.NO_LAG,
        y_ta=none, y_tp=none, a=both(1.0), a_lag=both(model.NO_LAG),
        rx={"allpass": 2 / GM, "lowpass": 1 / GM}, rx_lag=both(model.NO_LAG),
        k_z=both(1.0), k_z_lag=both(model.NO_LAG), y_zo=both(none),
        b=[(1 + code) / 3 for code in model.CODES], b_lag=[model.NO_LAG] * codes,
        y_bin=[[1.0, 0.0, 0.0]] * codes, y_bo=[none] * codes,
        buf_f=[1e3, 1e10], buf_re=[1.0, 1.0], buf_im=[0.0, 0.0], y_bi=none,
        c=C, c_wx=0.0, c_wz=0.0, c_wo=0.0)
    values.update(changes)
    return model.Section(**values)


def pole_hz(code):
    return (1 + code) / 3 * GM / (2 * math.pi * C)


# ---- known first-order response --------------------------------------------------

@pytest.mark.parametrize("code", [0, 2, 7])
def test_ideal_section_is_the_first_order_response(code):
    section = ideal()
    for mode in model.STATES:
        known = response.first_order(SWEEP, pole_hz(code), mode)
        assert np.allclose(model.k_of_s(section, SWEEP, code, mode), known, rtol=1e-9)
    assert model.minus90_hz(section, code) == pytest.approx(pole_hz(code), rel=1e-3)


def test_pole_tolerance_catches_factor_of_two():
    doubled = ideal(c=C / 2)
    assert model.minus90_hz(doubled, 2) == pytest.approx(2 * pole_hz(2), rel=1e-3)
    assert model.minus90_hz(doubled, 2) != pytest.approx(pole_hz(2), rel=0.05)
    measured = response.minus90_hz(SWEEP, response.first_order(SWEEP, 2 * pole_hz(2), "allpass"))
    assert measured != pytest.approx(pole_hz(2), rel=0.05)


def test_swapped_sign_is_caught():
    # A swapped TA turns X into a shelf with no -90 degree point.
    swapped = ideal(gm=-GM, gm_n=-GM)
    with pytest.raises(ValueError):
        model.minus90_hz(swapped, 2)
    inverted = -response.first_order(SWEEP, pole_hz(2), "allpass")
    with pytest.raises(ValueError):
        response.minus90_hz(SWEEP, inverted)


def test_phase_at_pole_is_minus90_and_lowpass_is_minus45():
    section = ideal()
    f = np.array([pole_hz(2)])
    assert math.degrees(np.angle(model.k_of_s(section, f, 2, "allpass")[0])) \
        == pytest.approx(-90, abs=0.01)
    assert math.degrees(np.angle(model.k_of_s(section, f, 2, "lowpass")[0])) \
        == pytest.approx(-45, abs=0.01)


def test_finite_a_scales_both_ends_of_the_allpass():
    section = ideal(a={"allpass": 0.98, "lowpass": 0.98},
                    rx={"allpass": 2 * 0.98 / GM, "lowpass": 0.98 / GM})
    k = model.k_of_s(section, np.array([1e3, 1e9]), 2, "allpass")
    assert np.abs(k) == pytest.approx([0.98, 0.98], rel=1e-3)


def test_in_loop_pole_raises_the_band_edge():
    # A pole f_b inside the loop lifts the all-pass magnitude above the pole.
    section = ideal(b_lag=[[200e6, math.inf, math.inf]] * len(model.CODES))
    k = model.k_of_s(section, np.array([4 * pole_hz(7)]), 7, "allpass")
    assert 20 * math.log10(abs(k[0])) > 0.05


def test_lead_resistor_cancels_an_in_loop_pole():
    # A zero at the lag's own frequency restores the first-order response,
    # and the same resistor at twice its value does not.
    f_b = 60e6
    lagging = [[f_b, math.inf, math.inf]] * len(model.CODES)
    r_z = 1 / (2 * math.pi * f_b * C)
    known = response.first_order(SWEEP, pole_hz(7), "allpass")
    cancelled = model.k_of_s(ideal(b_lag=lagging, r_z=r_z), SWEEP, 7, "allpass")
    assert np.allclose(cancelled, known, rtol=1e-9)
    lifted = model.k_of_s(ideal(b_lag=lagging), SWEEP, 7, "allpass")
    doubled = model.k_of_s(ideal(b_lag=lagging, r_z=2 * r_z), SWEEP, 7, "allpass")
    for wrong in (lifted, doubled):
        assert np.max(np.abs(20 * np.log10(np.abs(wrong)))) > 0.1


def test_series_fit_recovers_the_lead_resistor():
    f = np.logspace(5, 8, 151)
    s = 2j * math.pi * f
    y = s * C / (1 + s * 150.0 * C)
    assert model.fit_series_rc(f, y) == pytest.approx([150.0, C], rel=1e-6)


# ---- both modes in either order --------------------------------------------------

@pytest.mark.parametrize("modes", [("allpass", "lowpass"), ("lowpass", "allpass")])
def test_modes_in_either_order(modes):
    section = ideal(gm_lag=[143e6, 340e6, -590e6], b_lag=[[53e6, 95e6, 68e6]] * len(model.CODES),
                    y_ta=[1e-7, 30e-15, 0.0])
    first = {mode: model.vout(section, SWEEP, 2, mode) for mode in modes}
    again = {mode: model.vout(section, SWEEP, 2, mode) for mode in reversed(modes)}
    for mode in modes:
        assert np.array_equal(first[mode], again[mode])
    assert response.minus90_hz(SWEEP, model.k_of_s(section, SWEEP, 2, "allpass")) \
        == pytest.approx(pole_hz(2), rel=0.05)


# ---- fits of the block runs --------------------------------------------------------

def test_fits_recover_known_forms():
    f = np.logspace(5, 8, 151)
    for known in ([143e6, 340e6, -590e6], [53e6, 95e6, 68e6], [480e6, math.inf, 3.1e9]):
        value, fitted = model.fit_lag(f, 0.97 * model.lag(f, *known))
        assert value == pytest.approx(0.97, rel=1e-3)
        assert 1 / np.array(fitted) == pytest.approx(1 / np.array(known), rel=1e-3, abs=1e-15)
    assert model.lag_hz(115e6, math.inf, math.inf) == pytest.approx(115e6)
    with pytest.raises(model.RunError):
        model.fit_lag(f, np.full(len(f), 0.97 + 0j) * (1 + 1j * f / 100e6))
    fitted = model.fit_admittance(f, model.admittance(f, [1e-7, 35e-15, 2e-24]))
    assert fitted == [pytest.approx(1e-7, rel=1e-3), pytest.approx(35e-15, rel=1e-6),
                      pytest.approx(2e-24, rel=1e-3)]


def test_noise_of_a_quiet_section_is_the_source_resistor():
    f = list(np.logspace(5, 7, 41))
    zero = [0.0] * len(f)
    section = ideal(noise_f=f, s_nt=zero, s_nx=zero, s_nz=zero, s_nb=zero, s_buf=zero)
    density = 4 * model.BOLTZMANN * 300.15 * 1e3
    _, _, rms = model.input_noise(section)
    assert rms == pytest.approx(math.sqrt(density * (1e7 - 1e5)), rel=1e-3)


# ---- runs that must fail -----------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(model.RunError):
        model.run_corner(tmp_path, header, tmp_path / "cells.spice", ROOT, "tt", 27.0)


def test_bench_with_missing_netlist_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "seatune.model", "bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "missing" in done.stderr


def test_bench_without_environment_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "seatune.model", "bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_unparsed_op_line_fails():
    with pytest.raises(model.RunError):
        model.printed("op_ap2_x = 1.6.2\n", "op_")
    with pytest.raises(model.RunError):
        model.operating_points("op_ap2_x = 1.62\n")


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "blocks_forward.txt"
    path.write_text("frequency re0 im0\n1e5 1 0\n1e6 1\n1e7 1 0\n")
    with pytest.raises(model.RunError):
        model.complex_columns(path, 1)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    with pytest.raises(model.RunError):
        model.at_temperature(header, 50)
    header.write_text(".temp 27\n.param vdd=3.3\n")
    assert ".temp 50" in model.at_temperature(header, 50)


def test_buffer_outside_its_run_fails():
    with pytest.raises(ValueError):
        model.buffer(ideal(), np.array([1e2]))
    assert model.buffer(ideal(), np.array([1e6]))[0] == pytest.approx(1.0)
