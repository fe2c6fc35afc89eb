# ==============================================================================
# test_record.py  Records of the runs made outside CI
# ==============================================================================

import csv
from pathlib import Path

import pytest

from seatune import record

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# ---- signoff's output ---------------------------------------------------------------

def test_summary_figures_ranges_and_failures():
    runs, note = record.read_summary(CASES / "records_sim.log", ["ap", "buf"],
                                     ["ss_cold_3v6", "ff_hot_3v0"])
    assert runs["ap", "ss_cold_3v6"]["pole_code0_mhz"] == 2.05
    assert runs["ap", "ff_hot_3v0"]["mag_min_db"] == -1.7
    assert runs["buf", "ss_cold_3v6"]["o_minus_vin_mv"] == (1.0, 1.5)
    assert runs["buf", "ff_hot_3v0"].startswith("ngspice: Error: timestep too small")
    assert record.failures(runs) == [("buf", "ff_hot_3v0", runs["buf", "ff_hot_3v0"])]
    assert note.startswith("Schematic of seatune_bias")


def test_summary_missing_run_fails():
    with pytest.raises(ValueError, match="servo at ss_cold_3v6"):
        record.read_summary(CASES / "records_sim.log", ["ap", "servo"], ["ss_cold_3v6"])


def test_summary_garbled_value_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text((CASES / "records_sim.log").read_text().replace("pm_deg=54.2", "pm_deg=5x"))
    with pytest.raises(ValueError, match="5x"):
        record.read_summary(log, ["ap", "buf"], ["ss_cold_3v6", "ff_hot_3v0"])


def test_summary_without_netlist_note_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("ap tt: pole_code0_mhz=1.5\n")
    with pytest.raises(ValueError, match="netlist note"):
        record.read_summary(log, ["ap"], ["tt"])


def test_netlist_views(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ["seatune_ta.spice", "seatune_buf.schematic.spice"]:
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    views = record.netlist_views(tmp_path)
    assert views == {"seatune_buf": "schematic", "seatune_ta": "extracted layout"}
    with pytest.raises(ValueError):
        record.netlist_views(tmp_path / "none")


# ---- limits --------------------------------------------------------------------------------

def test_misses_of_min_max_and_stretch_rows():
    rows = record.limit_rows(CASES / "records_limits.toml")
    assert "ap.mag_max_db" not in rows and "buf.gbw_mhz" not in rows
    assert record.misses(2.05, rows["ap.pole_code0_mhz"]) == ["ap_pole_code0"]
    assert record.misses(1.95, rows["ap.pole_code0_mhz"]) == []
    assert record.misses(7.9, rows["ap.pole_code7_mhz"]) == ["ap_pole_code7"]
    assert record.misses(-1.7, rows["ap.mag_min_db"]) == ["ap_mag_band"]
    assert record.misses(1.7, rows["ap.mag_min_db"]) == ["ap_mag_band"]
    assert record.misses(0.2, rows["ap.mag_min_db"]) == []
    assert record.misses(2.2, rows["buf.offset_mv"]) == ["buf_offset_stretch (stretch)"]
    assert record.misses((1.5, 2.5), rows["ap.pole_code0_mhz"]) == ["ap_pole_code0"]


def test_own_rows_are_marked(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "dc_level"\nfigure = "ap.vout_offset_mv"\n'
                   'min = -20.0\nmax = 20.0\n')
    rows = record.limit_rows(CASES / "records_limits.toml", own)
    assert record.misses(-73.5, rows["ap.vout_offset_mv"]) == ["dc_level (own row)"]
    assert record.misses(15.0, rows["ap.vout_offset_mv"]) == []


def test_project_limits_are_readable():
    rows = record.limit_rows(ROOT / record.LIMITS, ROOT / record.SIGNOFF)
    assert {"ap.pole_code0_mhz", "buf.pm_deg", "tl.peak_db", "servo.pm_deg"} <= set(rows)


# ---- worst picks -----------------------------------------------------------------------------

def soa_rows(value, name="xm1"):
    return [{"cell": "seatune_ccii", "path": f"xdut.xcore.xccii.{name}", "name": name,
             "polarity": "pmos", "nets": "d1 y n1 n1", "l_um": "0.5", "rated": "yes",
             "quantity": "vgs", "value_v": f"{value:.4f}", "run": "LP 0, O from VSS",
             "phase": "wake-up", "time_us": "1.0"}]


def netlist_files(folder, view):
    (folder / "netlists").mkdir(exist_ok=True)
    suffix = ".schematic.spice" if view == "schematic" else ".spice"
    (folder / "netlists" / f"seatune_ccii{suffix}").write_text("* netlist\n")


@pytest.mark.parametrize("corners", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_soa_worst_corner_in_either_order(tmp_path, corners):
    netlist_files(tmp_path, "schematic")
    values = {"tt": 3.25, "ff_hot": 3.62}
    for corner in corners:
        write_csv(tmp_path / "spec" / "soa" / corner / "soa.csv", soa_rows(values[corner]))
    runs = {("soa", corner): {"devices_checked": 1} for corner in corners}
    sections, over = record.soa(tmp_path, runs, corners)
    assert [(row["name"], row["corner"], row["value"]) for row in over] == \
        [("xm1", "ff_hot", 3.62)]
    assert "3.620" in sections[0]


def test_extracted_devices_get_schematic_names(tmp_path):
    netlist_files(tmp_path, "extracted")
    (tmp_path / "tools").mkdir()
    (tmp_path / "tools" / "records.toml").write_text(
        '[library]\nschematic = "build/netlists/{cell}.spice"\n')
    (tmp_path / "build" / "netlists").mkdir(parents=True)
    (tmp_path / "build" / "netlists" / "seatune_ccii.spice").write_text(
        "** schematic\n.subckt seatune_ccii VDD VSS Y X\n"
        "XM1 D1 Y N1 N1 sg13_hv_pmos w=8.4u l=0.5u ng=1 m=1\n"
        "XM1B N1 Y D1 N1 sg13_hv_pmos w=8.4u l=0.5u ng=1 m=1\n"
        "XM2 D1 Y N1 N1 sg13_hv_pmos w=8.4u l=1u ng=1 m=1\n.ends\n")
    rows = soa_rows(3.0, "x7") + soa_rows(3.0, "x8")
    rows[1]["nets"] = "d1 y n2 n2"
    names = record.schematic_names(tmp_path, tmp_path)
    record.label(rows, names, record.netlist_views(tmp_path))
    assert [row["name"] for row in rows] == ["x7 (xm1/xm1b)", "x8 (-)"]


def step_rows(settle, excursion):
    return [{"step": "code_0_to_7", "time_us": "3", "level_v": "1.6", "amplitude_mv": "50",
             "excursion_mv": f"{excursion:g}", "settle_us": f"{settle:g}", "settled": "1",
             "phase_before_deg": "-142", "phase_after_deg": "-39"}]


@pytest.mark.parametrize("corners", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_code_step_worst_corner_in_either_order(tmp_path, corners):
    results = {"tt": (0.25, 80.0), "ss_hot": (0.5, 60.0)}
    for corner in corners:
        write_csv(tmp_path / "spec" / "code_step" / corner / "steps.csv",
                  step_rows(*results[corner]))
    runs = {("code_step", corner): {} for corner in corners}
    sections, _ = record.code_step(tmp_path, runs, corners)
    assert "0.5 us, is reached after code_0_to_7 at ss_hot." in sections[0]
    assert "worst corner for the excursion is tt, 80 mV" in sections[0]


def test_code_step_ties_name_every_corner(tmp_path):
    for corner in ["tt", "ff_hot"]:
        write_csv(tmp_path / "spec" / "code_step" / corner / "steps.csv", step_rows(0.25, 60.0))
    runs = {("code_step", corner): {} for corner in ["tt", "ff_hot"]}
    sections, _ = record.code_step(tmp_path, runs, ["tt", "ff_hot"])
    assert "code_0_to_7 at tt, code_0_to_7 at ff_hot." in sections[0]


# ---- whole record ------------------------------------------------------------------------------

def iref_folder(folder, corners, fail=None):
    lines = []
    for corner in corners:
        if corner == fail:
            lines.append(f"iref_open {corner}: ngspice: Error: no convergence; see run.log")
            continue
        lines.append(f"iref_open {corner}: idd_ua_o0=32.3, vout_v_o0=1.5, "
                     "o_minus_vin_mv_o0=-1511, idd_ua_o1=32.6, vout_v_o1=1.65, "
                     "o_minus_vin_mv_o1=1580, nodes_apart=1, largest_apart_mv=3091, "
                     "nodes_compared=2")
        write_csv(folder / "spec" / "iref_open" / corner / "latch.csv",
                  [{"node": "xdut.o", "first_v": "0.1", "second_v": "3.2",
                    "difference_mv": "3091"},
                   {"node": "vout", "first_v": "1.60", "second_v": "1.62",
                    "difference_mv": "20"}])
    lines.append("Not a sign-off. Schematic of seatune_bias and 6 more; runs in x/spec")
    (folder / "sim.log").write_text("\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "seatune_ta.schematic.spice").write_text("* netlist\n")


def test_iref_open_record(tmp_path):
    iref_folder(tmp_path, ["tt", "ff_hot"])
    text, failed = record.write_record("iref_open", tmp_path, tmp_path / "sim.log",
                                       ["tt", "ff_hot"], "make iref-open: signoff sim", 0,
                                       root=ROOT)
    assert not failed
    assert text.startswith("# make iref-open: signoff sim\n")
    assert "schematic of seatune_ta" in text
    assert "tt      xdut.o" in text and "ff_hot  xdut.o" in text
    assert "vout" not in text.split("2.1 Nodes")[1]


def test_failed_run_is_recorded_and_fails(tmp_path):
    iref_folder(tmp_path, ["tt", "ff_hot"], fail="ff_hot")
    text, failed = record.write_record("iref_open", tmp_path, tmp_path / "sim.log",
                                       ["tt", "ff_hot"], "make iref-open", 0, root=ROOT)
    assert failed and "no convergence" in text


def test_signoff_status_fails_the_record(tmp_path):
    iref_folder(tmp_path, ["tt"])
    _, failed = record.write_record("iref_open", tmp_path, tmp_path / "sim.log", ["tt"],
                                    "make iref-open", 1, root=ROOT)
    assert failed


def test_unknown_corner_fails(tmp_path, capsys):
    iref_folder(tmp_path, ["nocorner"])
    status = record.main(["iref_open", str(tmp_path), "--log", str(tmp_path / "sim.log"),
                          "--corners", "nocorner", "--command", "make iref-open",
                          "--record", str(tmp_path / "record.txt")])
    assert status != 0 and not (tmp_path / "record.txt").exists()


def test_fingers_of_one_device_are_merged():
    lines = [["ss_hot", "x24 (xmr3)", "-11.4"], ["ss_hot", "x42 (xmr3)", "-11.4"],
             ["ss_hot", "x5 (xmr3)", "-20.0"], ["ss_hot", "x7 (-)", "-11.4"],
             ["ss_hot", "x9 (-)", "-11.4"], ["ss_hot", "xmnx", "-11.4"]]
    merged = record.merge_fingers(lines, 1)
    assert [line[1] for line in merged] == ["xmr3 (x24/x42)", "x5 (xmr3)", "x7 (-)",
                                            "x9 (-)", "xmnx"]
    many = [["tt", f"x{index} (xm1a)", "1"] for index in range(5)]
    assert record.merge_fingers(many, 1) == [["tt", "xm1a (5 extracted)", "1"]]
