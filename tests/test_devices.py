# ==============================================================================
# test_devices.py  Headroom and terminal voltages of MOS devices
# ==============================================================================

import csv
from pathlib import Path

import numpy as np
import pytest

from seatune import devices, netlist

CASES = Path(__file__).resolve().parent / "cases"
DECK  = CASES / "flat_run.sp"


def macro():
    return netlist.under(netlist.flatten(DECK), "xdut")


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in pairs}


# ---- headroom ---------------------------------------------------------------------------

def test_headroom_roles_and_values():
    rows = devices.read_headroom(CASES / "headroom.log", macro())
    assert len(rows) == 14
    found = {(row["device"].path, row["lp"]): row for row in rows}

    assert found["xdut.x1.xm1", 0]["headroom"] == pytest.approx(0.030)
    assert found["xdut.x2.xm1", 1]["headroom"] == pytest.approx(0.010)
    assert found["xdut.xbuf.xms", 0]["headroom"] == pytest.approx(-0.030)
    assert found["xdut.x2.xm1", 1]["vin_offset_mv"] == 50
    assert found["xdut.x1.xm1", 0]["vin_offset_mv"] == -50

    assert devices.role(found["xdut.x1.xm1", 0]) == "biased"
    assert devices.role(found["xdut.x1.xmc1", 0]) == "switch off"
    assert devices.role(found["xdut.x2.xm2", 1]) == "off"
    assert devices.role(found["xdut.x2.xm2", 0]) == "biased"


def run_headroom(folder, log, capsys):
    (folder / "run.log").write_text(log)
    status = devices.main(["headroom", str(folder / "run.log"), "--deck", str(DECK),
                           "--under", "xdut", "--table", str(folder / "headroom.csv")])
    return status, figures(capsys.readouterr().out) if status == 0 else {}


def test_headroom_command_in_either_order(tmp_path, capsys):
    lines = (CASES / "headroom.log").read_text().splitlines()
    results = []
    for order in (lines, lines[:1] + lines[9:] + lines[1:9]):
        status, result = run_headroom(tmp_path, "\n".join(order) + "\n", capsys)
        assert status == 0
        results.append(result)
    assert results[0] == results[1]
    assert results[0] == {"headroom_core_mv": pytest.approx(10.0),
                          "headroom_rest_mv": pytest.approx(-30.0),
                          "near_triode_core": 2, "near_triode_rest": 1,
                          "devices_read": 7}

    with open(tmp_path / "headroom.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert len(table) == 14
    assert {row["role"] for row in table} == {"biased", "switch off", "off"}


def test_headroom_switch_on():
    row = {"device": by_name("xdut.x1.xmc1"), "vgs": 3.0, "vth": 0.6, "ids": 1e-5}
    assert devices.role(row) == "switch on"


def by_name(path):
    return {device.path: device for device in macro()}[path]


@pytest.mark.parametrize("case", ["headroom_garbled.log", "headroom_missing.log"])
def test_headroom_bad_log_fails(case, tmp_path, capsys):
    with pytest.raises(ValueError):
        devices.read_headroom(CASES / case, macro())
    status, _ = run_headroom(tmp_path, (CASES / case).read_text(), capsys)
    assert status != 0


def test_headroom_unknown_device_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "headroom.log").read_text().replace("x2.xm2", "x2.xm9"))
    with pytest.raises(ValueError, match="not in the netlist"):
        devices.read_headroom(log, macro())


# ---- terminal voltages --------------------------------------------------------------------

PHASES = [("power-down", 0.0, 1e-6), ("wake-up", 1e-6, 3e-6)]


def node_record(folder, name, overrides=None):
    """Every node of the flat deck at a constant level, some with a waveform."""
    time = np.linspace(0, 3e-6, 301)
    columns = {node: np.full_like(time, 1.0) for node in netlist.nodes(macro())}
    columns["vdd"] = np.full_like(time, 3.3)
    columns.update(overrides(time) if overrides else {})
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in np.column_stack([time] + list(columns.values()))]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def kick(time):
    """xdut.mid dips to -0.4 V at 2 us, so x1.xm1 sees VDS of 3.7 V at its drain."""
    mid = 1.0 - 1.4 * np.exp(-((time - 2e-6) / 50e-9) ** 2)
    return {"xdut.mid": mid, "in": np.where(time < 1e-6, 0.0, 1.5)}


def test_terminal_peaks_known_waveform(tmp_path):
    columns = devices.read_table(node_record(tmp_path, "soa_lp0_o1.txt", kick))
    peaks = devices.terminal_peaks(columns, macro(), PHASES, "LP 0, O from VDD")
    worst = {(peak["device"].path, peak["quantity"]): peak
             for peak in devices.worst_peaks(peaks)}

    # x1.xm2: d = mid, s = vdd, so VDS = mid - 3.3 reaches -3.7 V
    vds = worst["xdut.x1.xm2", "vds"]
    assert vds["value"] == pytest.approx(3.7, abs=0.01)
    assert (vds["phase"], vds["time"]) == ("wake-up", pytest.approx(2e-6, abs=1e-8))

    # x1.xm1: g = in, d = mid, s at 1 V, so VGD reaches 1.9 V awake and |VGS| is
    # largest in power-down, where VIN is at 0 V
    assert worst["xdut.x1.xm1", "vgd"]["value"] == pytest.approx(1.9, abs=0.01)
    vgs = worst["xdut.x1.xm1", "vgs"]
    assert (vgs["value"], vgs["phase"]) == (pytest.approx(1.0, abs=1e-6), "power-down")
    assert worst["xdut.x2.xm1", "vgs"]["value"] == pytest.approx(1.4, abs=0.01)


def test_worst_peak_in_either_order(tmp_path):
    low = devices.terminal_peaks(devices.read_table(node_record(tmp_path, "a_lp0_o0.txt")),
                                 macro(), PHASES, "first")
    high = devices.terminal_peaks(devices.read_table(node_record(tmp_path, "a_lp1_o1.txt", kick)),
                                  macro(), PHASES, "second")
    for peaks in (low + high, high + low):
        worst = {(peak["device"].path, peak["quantity"]): peak
                 for peak in devices.worst_peaks(peaks)}
        assert worst["xdut.x1.xm2", "vds"]["run"] == "second"
        assert worst["xdut.x1.xm2", "vds"]["value"] == pytest.approx(3.7, abs=0.01)


def test_soa_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    node_record(tmp_path, "soa_lp0_o0.txt")
    node_record(tmp_path, "soa_lp0_o1.txt", kick)
    argv = ["soa", "soa_lp0_o0.txt", "soa_lp0_o1.txt", "--deck", str(DECK), "--under", "xdut"]
    for name, start, stop in PHASES:
        argv += ["--phase", name, str(start), str(stop)]
    assert devices.main(argv) == 0
    result = figures(capsys.readouterr().out)
    assert result["soa_max_v"] == pytest.approx(3.7, abs=0.01)
    assert result["devices_checked"] == 7
    # only x1.xm2 goes above the rating, every other device stays at 2.3 V or less
    assert result["over_rating"] == 1

    with open(tmp_path / "soa.csv", newline="") as handle:
        table = {(row["path"], row["quantity"]): row for row in csv.DictReader(handle)}
    assert table["xdut.x1.xm2", "vds"]["run"] == "LP 0, O from VDD"
    assert table["xdut.x1.xmc1", "vds"]["rated"] == "no"


def test_rated_lengths():
    chosen = {device.path: devices.rated(device) for device in macro()}
    assert chosen["xdut.x1.xm1"] and chosen["xdut.x1.xm2"]
    assert not chosen["xdut.x1.xmc1"]


# ---- missing or garbled input ---------------------------------------------------------------

def test_missing_node_column_fails(tmp_path):
    path = node_record(tmp_path, "soa_lp0_o0.txt")
    text = path.read_text().replace("xdut.mid", "xdut.other")
    path.write_text(text)
    with pytest.raises(ValueError, match="xdut.mid"):
        devices.terminal_peaks(devices.read_table(path), macro(), PHASES, "run")


def test_phases_beyond_record_fail(tmp_path):
    columns = devices.read_table(node_record(tmp_path, "soa_lp0_o0.txt"))
    with pytest.raises(ValueError):
        devices.terminal_peaks(columns, macro(), PHASES + [("late", 3e-6, 5e-6)], "run")


@pytest.mark.parametrize("fault", ["text", "short", "nan", "backwards"])
def test_garbled_table_fails(tmp_path, fault):
    path = node_record(tmp_path, "soa_lp0_o0.txt")
    lines = path.read_text().splitlines()
    if fault == "text":
        lines[5] = lines[5].replace("1.000000000e+00", "one", 1)
    elif fault == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif fault == "nan":
        lines[5] = lines[5].replace("1.000000000e+00", "nan", 1)
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        devices.read_table(path)


def test_file_name_without_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    node_record(tmp_path, "nodes.txt")
    argv = ["soa", "nodes.txt", "--deck", str(DECK), "--phase", "all", "0", "3e-6"]
    assert devices.main(argv) != 0
    assert "lpN_oN" in capsys.readouterr().err


@pytest.mark.parametrize("value, above", [(3.3004, False), (3.2, False), (3.302, True)])
def test_rating_margin(value, above):
    assert devices.above_rating(value) == above
