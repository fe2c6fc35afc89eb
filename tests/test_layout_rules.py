# ==============================================================================
# test_layout_rules.py  Known layouts for the layout rule margins
# ==============================================================================

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

# ---- GDS layers (layer, datatype) ------------------------------------------------
ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD    = (14, 0)
NWELL  = (31, 0)

# The tests run under a Python without KLayout, so the layouts are written by
# the interpreter that the tool itself runs on.
BUILDER = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in spec["cells"].items():
    cell = layout.create_cell(name)
    for layer, datatype, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(spec["path"])
"""


# ---- helpers --------------------------------------------------------------------

def python_exe():
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set: the layout tests need the Python that has KLayout"
    return path


def write_gds(path, cells):
    spec = {"path": str(path), "cells": cells}
    subprocess.run([python_exe(), "-c", BUILDER, json.dumps(spec)], check=True)
    return path


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def tie(left, bottom, size=1.0):
    """Contacted p+ substrate tie with its lower left corner at (left, bottom)."""
    middle_x, middle_y = left + size / 2, bottom + size / 2
    return [box(ACTIV, left, bottom, left + size, bottom + size),
            box(PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1),
            box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08),
            box(METAL1, middle_x - 0.13, middle_y - 0.13, middle_x + 0.13, middle_y + 0.13)]


def run_rules(*args):
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def measure(tmp_path, shapes):
    gds = write_gds(tmp_path / "case.gds", {"case": shapes})
    return figures(run_rules(gds, "case"))


# ---- LU.b -------------------------------------------------------------------------

def test_nplus_within_reach(tmp_path):
    values = measure(tmp_path, [box(ACTIV, 0, 0, 1, 1)] + tie(15, 0))
    assert values["lub_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert values["lub_margin_um"] == pytest.approx(5.0, abs=0.01)


def test_nplus_beyond_reach(tmp_path):
    values = measure(tmp_path, [box(ACTIV, 0, 0, 1, 1)] + tie(25, 0))
    assert values["lub_margin_um"] == pytest.approx(-5.0, abs=0.01)


def test_farthest_point_counts(tmp_path):
    values = measure(tmp_path, [box(ACTIV, 0, 0, 10, 1)] + tie(20, 0))
    assert values["lub_margin_um"] == pytest.approx(0.0, abs=0.01)


def test_ring_tie_measured_to_centre(tmp_path):
    sides = [(-11, -11, 12, -10), (-11, 11, 12, 12), (-11, -10, -10, 11), (11, -10, 12, 11)]
    ring = [box(ACTIV, *side) for side in sides]
    ring += [box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
             for left, bottom, right, top in sides]
    ring += [box(CONT, -10.58, 0.42, -10.42, 0.58), box(METAL1, -10.63, 0.37, -10.37, 0.63)]
    values = measure(tmp_path, [box(ACTIV, 0, 0, 1, 1)] + ring)
    assert values["lub_margin_um"] == pytest.approx(20.0 - 10.5, abs=0.01)


def test_uncontacted_tie_and_well_ignored(tmp_path):
    bare = [box(ACTIV, 5, 0, 6, 1), box(PSD, 4.9, -0.1, 6.1, 1.1)]
    in_well = [box(NWELL, 60, -1, 63, 2), box(ACTIV, 61, 0, 62, 1)]
    values = measure(tmp_path, [box(ACTIV, 0, 0, 1, 1)] + bare + in_well + tie(15, 0))
    assert values["lub_nplus_areas"] == 1
    assert values["lub_ties"] == 1
    assert values["lub_margin_um"] == pytest.approx(5.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {"case": [box(ACTIV, 0, 0, 1, 1)]})
    assert run_rules(gds, "case").returncode != 0


# ---- wide-line spacing ---------------------------------------------------------------

@pytest.mark.parametrize("space, margin", [(0.20, -0.04), (0.30, 0.06)])
def test_wide_metal2_space(tmp_path, space, margin):
    lines = [box(METAL2, 0, 0, 1, 2), box(METAL2, 1 + space, 0, 2 + space, 2)]
    values = measure(tmp_path, lines + tie(40, 0))
    assert values["m2_wide_lines"] == 2
    assert values["m2_wide_space_margin_um"] == pytest.approx(margin, abs=0.005)


def test_short_run_not_judged(tmp_path):
    lines = [box(METAL2, 0, 0, 1, 2), box(METAL2, 1.2, 1.1, 2.2, 3.1)]
    values = measure(tmp_path, lines)
    assert values["m2_wide_space_margin_um"] > 1.0


def test_very_wide_lines_need_more(tmp_path):
    lines = [box(METAL2, 0, 0, 12, 12), box(METAL2, 12.5, 0, 24.5, 12)]
    values = measure(tmp_path, lines)
    assert values["m2_wide_space_margin_um"] == pytest.approx(-0.1, abs=0.005)


def test_no_wide_line_prints_no_margin(tmp_path):
    lines = [box(METAL2, 0, 0, 0.3, 2), box(METAL2, 0.5, 0, 0.8, 2)]
    values = measure(tmp_path, lines + tie(40, 0))
    assert values["m2_wide_lines"] == 0
    assert values["wide_lines"] == 0
    assert not [name for name in values if name.endswith("_wide_space_margin_um")]


# ---- errors -------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert run_rules(tmp_path / "absent.gds", "case").returncode != 0


def test_no_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", {})
    assert run_rules(gds, "case").returncode != 0


def test_unknown_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {"case": tie(0, 0)})
    assert run_rules(gds, "other").returncode != 0


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {"case": []})
    assert run_rules(gds, "case").returncode != 0


def test_missing_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {"case": tie(0, 0)})
    nokit = tmp_path / "nokit.lyp"
    nokit.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                     "<source>1/0@1</source></properties></layer-properties>\n")
    assert run_rules(gds, "case", "--layer-map", nokit).returncode != 0
    assert run_rules(gds, "case", "--layer-map", tmp_path / "absent.lyp").returncode != 0


def test_netlist_must_hold_cell(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {"case": tie(0, 0)})
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    assert run_rules(gds, "case", "--netlist", netlist).returncode != 0
    netlist.write_text(".subckt case A B\n.ends\n")
    assert run_rules(gds, "case", "--netlist", netlist).returncode == 0
