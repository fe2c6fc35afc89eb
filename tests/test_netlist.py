# ==============================================================================
# test_netlist.py  Flattening of run decks into MOS devices
# ==============================================================================

from pathlib import Path

import pytest

from seatune import netlist

CASES = Path(__file__).resolve().parent / "cases"


def by_path(devices):
    return {device.path: device for device in devices}


# ---- flattening ---------------------------------------------------------------------

def test_flat_deck_devices_and_nodes():
    devices = by_path(netlist.flatten(CASES / "flat_run.sp"))
    assert sorted(devices) == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x1.xmc1",
                               "xdut.x2.xm1", "xdut.x2.xm2", "xdut.x2.xmc1",
                               "xdut.xbuf.xms", "xload"]

    first, second = devices["xdut.x1.xm1"], devices["xdut.x2.xm1"]
    assert first.nodes == {"d": "xdut.mid", "g": "in", "s": "xdut.x1.tail", "b": "0"}
    assert second.nodes == {"d": "out", "g": "xdut.mid", "s": "xdut.x2.tail", "b": "0"}
    assert first.nets == {"d": "out", "g": "inp", "s": "tail", "b": "vss"}
    assert (first.cell, first.name, first.polarity) == ("seatune_ccii", "xm1", "nmos")
    assert first.spice_name == "n.xdut.x1.xm1.nsg13_hv_nmos"
    assert devices["xdut.x1.xm2"].spice_name == "n.xdut.x1.xm2.nsg13_hv_pmos"
    assert devices["xload"].block == "top"


def test_sizes_with_spaces_and_continuations():
    devices = by_path(netlist.flatten(CASES / "flat_run.sp"))
    assert devices["xdut.x1.xm1"].w == pytest.approx(4e-6)
    assert devices["xdut.x1.xm1"].l == pytest.approx(0.6e-6)
    assert devices["xdut.x1.xm2"].w == pytest.approx(8e-6)
    assert devices["xdut.x1.xm2"].l == pytest.approx(0.5e-6)
    assert devices["xdut.x1.xmc1"].l == pytest.approx(0.45e-6)


def test_under_and_nodes():
    devices = netlist.under(netlist.flatten(CASES / "flat_run.sp"), "xdut")
    assert len(devices) == 7
    assert netlist.nodes(devices) == ["in", "out", "pd", "vdd", "xdut.mid", "xdut.x1.tail",
                                      "xdut.x2.tail", "xdut.xbuf.src"]
    with pytest.raises(ValueError):
        netlist.under(devices, "xnone")


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.6u", 0.6e-6), ("1e-6", 1e-6),
                                         ("10meg", 1e7), ("2p", 2e-12), ("{w/2}", None)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == (pytest.approx(value) if value else None)


def test_command_prints_one_line(capsys):
    assert netlist.main(["devices", str(CASES / "flat_run.sp"), "--under", "xdut"]) == 0
    output = capsys.readouterr().out
    assert output.count("\n") == 1 and len(output.split()) == 7


# ---- missing or garbled input -----------------------------------------------------------

def write_deck(folder, cells):
    (folder / "cells.spice").write_text("* cells\n" + cells)
    deck = folder / "run.sp"
    deck.write_text("* title\n.include cells.spice\nxdut vdd 0 a b top\n.end\n")
    return deck


@pytest.mark.parametrize("cells", [
    ".subckt top VDD VSS A B\nXM1 A B VSS VSS nokit_nmos w=1u l=1u\n.ends\n",
    ".subckt top VDD VSS A\nXM1 A A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n",
    ".subckt top VDD VSS A B\nXM1 A B VSS sg13_hv_nmos w=1u l=1u\n.ends\n",
    ".subckt top VDD VSS A B\nXM1 A B VSS VSS sg13_hv_nmos w={1u l=1u\n.ends\n",
    ".subckt top VDD VSS A B\nXM1 A B VSS VSS sg13_hv_nmos w=1u l=1u\n",
    ".subckt top VDD VSS A B\nR1 A B 1k\n.ends\n",
])
def test_bad_netlists_fail(tmp_path, cells):
    with pytest.raises(ValueError):
        netlist.flatten(write_deck(tmp_path, cells))


def test_missing_include_fails(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.include cells.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        netlist.flatten(deck)
    assert netlist.main(["nodes", str(deck)]) != 0
    assert capsys.readouterr().out == ""
