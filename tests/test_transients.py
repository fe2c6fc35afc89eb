# ==============================================================================
# test_transients.py  Step responses and end states of transients
# ==============================================================================

import csv
import math

import numpy as np
import pytest

from datafiles import figures, write_data

from seatune import transients

FREQUENCY = 4e6


def stepped_tone(glitch, tau, step=3e-6, stop=7e-6, dt=1e-9):
    """Phase moves from -60 to -30 degrees at the step, with a DC glitch on top.

    The glitch jumps by glitch volts at the step and decays in 50 ns; the phase
    relaxes with time constant tau.
    """
    t = np.arange(0, stop + dt / 2, dt)
    after = np.clip(t - step, 0, None)
    phase = np.where(t < step, -60.0, -30.0 - 30.0 * np.exp(-after / tau))
    vin = 1.65 + 0.05 * np.sin(2 * math.pi * FREQUENCY * t)
    vout = 1.60 + 0.05 * np.sin(2 * math.pi * FREQUENCY * t + np.radians(phase))
    vout += np.where(t < step, 0.0, glitch * np.exp(-after / 50e-9))
    return t, vin, vout


# ---- steps --------------------------------------------------------------------------

@pytest.mark.parametrize("glitch", [0.2, -0.2])
def test_step_known_response(glitch):
    t, vin, vout = stepped_tone(glitch, 0.4e-6)
    result = transients.step_response(t, vin, vout, FREQUENCY, 3e-6, 7e-6, 3.0)
    assert result["level_v"] == pytest.approx(1.60, abs=1e-3)
    assert result["amplitude_mv"] == pytest.approx(50.0, abs=0.1)

    # the glitch lands on the tone, whose 50 mV add to it or take from it
    assert 150.0 <= result["excursion_mv"] <= 250.0
    crossing_us = 0.4 * math.log(30 / 3)
    assert crossing_us <= result["settle_us"] <= crossing_us + 0.25
    assert result["settled"] == 1
    assert result["phase_before_deg"] == pytest.approx(-60.0, abs=0.1)
    assert result["phase_after_deg"] == pytest.approx(-30.0, abs=0.5)


def test_step_without_glitch_is_the_tone():
    t, vin, vout = stepped_tone(0.0, 0.1e-6)
    result = transients.step_response(t, vin, vout, FREQUENCY, 3e-6, 7e-6, 3.0)
    assert result["excursion_mv"] == pytest.approx(50.0, abs=0.5)


def test_step_still_moving_is_given_as_whole_span():
    t, vin, _ = stepped_tone(0.0, 0.1e-6)
    drift = np.radians(-60 + 20e6 * np.clip(t - 3e-6, 0, None))
    vout = 1.60 + 0.05 * np.sin(2 * math.pi * FREQUENCY * t + drift)
    result = transients.step_response(t, vin, vout, FREQUENCY, 3e-6, 7e-6, 3.0)
    assert (result["settled"], result["settle_us"]) == (0, pytest.approx(4.0))


def test_step_too_early_or_too_late_fails():
    t, vin, vout = stepped_tone(0.0, 0.1e-6)
    with pytest.raises(ValueError):
        transients.step_response(t, vin, vout, FREQUENCY, 0.5e-6, 7e-6, 3.0)
    with pytest.raises(ValueError):
        transients.step_response(t, vin, vout, FREQUENCY, 6e-6, 7e-6, 3.0)


def test_steps_command_splits_the_record(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, vin, first = stepped_tone(0.1, 0.2e-6, stop=11e-6)
    _, _, second = stepped_tone(-0.3, 0.6e-6, step=7e-6, stop=11e-6)
    vout = np.where(t < 7e-6, first, second - 1.60 + np.mean(first[(t > 6e-6) & (t < 7e-6)]))
    write_data(tmp_path / "steps.txt", t, {"v(vin)": vin, "v(vout)": vout})

    status = transients.main(["steps", "--frequency", "4e6", "--tolerance", "3",
                              "--step", "steps.txt", "down", "7e-6",
                              "--step", "steps.txt", "up", "3e-6"])
    assert status == 0
    result = figures(capsys.readouterr().out)
    assert 50.0 <= result["up_excursion_mv"] <= 150.0
    assert 250.0 <= result["down_excursion_mv"] <= 350.0
    assert result["up_settle_us"] < result["down_settle_us"]
    with open(tmp_path / "steps.csv", newline="") as handle:
        assert [row["step"] for row in csv.DictReader(handle)] == ["up", "down"]


# ---- end states -----------------------------------------------------------------------

def end_record(path, levels, stop=10e-6):
    t = np.linspace(0, stop, 1001)
    columns = {node: level + 0.5 * np.exp(-t / 1e-6) for node, level in levels.items()}
    return write_data(path, t, columns)


def test_compare_ends_orders_by_difference():
    first = {"a": 1.0, "b": 2.0, "c": 0.5}
    second = {"a": 1.02, "b": 0.5, "c": 0.6}
    rows = transients.compare_ends(first, second)
    assert [row[0] for row in rows] == ["b", "c", "a"]
    assert rows[0][3] == pytest.approx(-1.5)


def test_latch_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end_record(tmp_path / "o0.txt", {"xdut.o": 0.1, "xdut.x": 1.60, "vout": 1.60})
    end_record(tmp_path / "o1.txt", {"xdut.o": 3.2, "xdut.x": 1.62, "vout": 1.68})
    status = transients.main(["latch", "o0.txt", "o1.txt", "--window", "1e-6",
                              "--limit", "0.05"])
    assert status == 0
    result = figures(capsys.readouterr().out)
    assert result["nodes_apart"] == 2
    assert result["largest_apart_mv"] == pytest.approx(3100.0, abs=1.0)
    assert result["nodes_compared"] == 3


# ---- missing or garbled input --------------------------------------------------------------

def test_latch_different_nodes_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end_record(tmp_path / "o0.txt", {"xdut.o": 0.1, "vout": 1.60})
    end_record(tmp_path / "o1.txt", {"xdut.o": 3.2, "xdut.x": 1.62})
    status = transients.main(["latch", "o0.txt", "o1.txt", "--window", "1e-6",
                              "--limit", "0.05"])
    assert status != 0 and "different nodes" in capsys.readouterr().err


def test_latch_one_file_or_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end_record(tmp_path / "o0.txt", {"xdut.o": 0.1})
    assert transients.main(["latch", "o0.txt", "--window", "1e-6", "--limit", "0.05"]) != 0
    assert transients.main(["latch", "o0.txt", "none.txt", "--window", "1e-6",
                            "--limit", "0.05"]) != 0


def test_steps_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, vin, vout = stepped_tone(0.1, 0.2e-6)
    path = write_data(tmp_path / "steps.txt", t, {"v(vin)": vin, "v(vout)": vout})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert transients.main(["steps", "--frequency", "4e6", "--tolerance", "3",
                            "--step", "steps.txt", "up", "3e-6"]) != 0
