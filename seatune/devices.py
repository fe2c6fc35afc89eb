# ==============================================================================
# devices.py  Drain headroom and terminal voltages of every MOS device
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from seatune import netlist
from seatune.measure import run_command, run_path

# ---- limits -----------------------------------------------------------------------
HEADROOM_LIMIT = 0.050

# A biased device below this drain current belongs to a unit that is switched
# off (a cascode or dump diode of a disabled code unit) and is not judged.
OFF_CURRENT = 1e-9

# The kit rates VGS to 3.3 V for these lengths or more. A device across a
# 3.3 V supply reads a few uV above it in the solver, so above the rating
# means above it by more than the margin.
RATING = 3.3
RATING_MARGIN = 0.001
RATED_LENGTH = {"nmos": 0.6e-6, "pmos": 0.5e-6}

# Gates on these nets are switched rail to rail: power-down clamps, code and
# mode switches, the Schmitt trigger and the pin drivers. Such devices are
# meant to be off or in triode and are listed apart from the biased ones.
LOGIC_NETS = {"vdd", "vss", "pd", "pdb", "pd_local", "pdb_local", "pd_sense_b",
              "b0", "b1", "b2", "b0b", "b1b", "b2b", "bo0", "bo1", "bo2",
              "bo0_b", "bo1_b", "bo2_b", "lp", "lp_select", "lp_select_b"}

QUANTITIES = ("vgs", "vgd", "vds")


def switched(device):
    return device.nets["g"] in LOGIC_NETS


def dummy(device):
    """Drain, gate and source on one net, as the layout's dummies are."""
    return device.nets["d"] == device.nets["g"] == device.nets["s"]


def rated(device):
    return device.l is not None and device.l >= RATED_LENGTH[device.polarity] * (1 - 1e-9)


def above_rating(value):
    return value > RATING + RATING_MARGIN


def signal_path(device):
    return device.cell in netlist.SIGNAL_CELLS


# ---- headroom ------------------------------------------------------------------------

POINT_LINE = re.compile(r"^point lp=(\S+) code=(\S+) vin_offset=(\S+) ")
HEADROOM_LINE = re.compile(r"^headroom\s+(.*)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text} is not finite")
    return value


def read_headroom(log, devices):
    """Rows of the deck's 'headroom' lines, each device at every point exactly once."""
    by_name = {device.spice_name: device for device in devices}
    points, rows, seen = [], [], set()
    for line_number, line in enumerate(Path(log).read_text().splitlines(), start=1):
        where = f"{log}: line {line_number}"
        if POINT_LINE.match(line):
            points.append(tuple(POINT_LINE.match(line).groups()))
            continue
        match = HEADROOM_LINE.match(line)
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 9:
            raise ValueError(f"{where}: {len(fields)} fields, expected 9")
        lp, code, offset, name = fields[:4]
        if name not in by_name:
            raise ValueError(f"{where}: {name} is not in the netlist")
        key = (lp, code, offset, name)
        if key in seen:
            raise ValueError(f"{where}: {name} twice at one point")
        seen.add(key)
        vds, vdss, vgs, vth, ids = (number(field, where) for field in fields[4:])
        rows.append({"lp": int(number(lp, where)), "code": int(number(code, where)),
                     "vin_offset_mv": round(1000 * number(offset, where)),
                     "device": by_name[name], "vds": vds, "vdss": vdss, "vgs": vgs,
                     "vth": vth, "ids": ids, "headroom": abs(vds) - vdss})

    if not points:
        raise ValueError(f"{log}: no operating point")
    expected = {(lp, code, offset, name) for lp, code, offset in points for name in by_name}
    missing = expected - seen
    if missing:
        lp, code, offset, name = sorted(missing)[0]
        raise ValueError(f"{log}: {len(missing)} device readings missing, "
                         f"first {name} at lp={lp} code={code} vin_offset={offset}")
    return rows


def role(row):
    """biased (judged in saturation), switch on, switch off, off, or dummy."""
    if dummy(row["device"]):
        return "dummy"
    if switched(row["device"]):
        return "switch on" if row["vgs"] > row["vth"] else "switch off"
    return "off" if abs(row["ids"]) < OFF_CURRENT else "biased"


def headroom_table(rows):
    table = []
    for row in rows:
        device = row["device"]
        table.append({"lp": row["lp"], "code": row["code"],
                      "vin_offset_mv": row["vin_offset_mv"], "cell": device.block,
                      "path": device.path, "name": device.name, "role": role(row),
                      "polarity": device.polarity, "nets": " ".join(device.nets.values()),
                      "l_um": f"{device.l * 1e6:.4g}" if device.l else "",
                      "vds_v": f"{row['vds']:.4f}", "vdsat_v": f"{row['vdss']:.4f}",
                      "vgt_v": f"{row['vgs'] - row['vth']:.4f}",
                      "ids_ua": f"{1e6 * row['ids']:.4g}",
                      "headroom_mv": f"{1000 * row['headroom']:.1f}"})
    return table


def command_headroom(args):
    devices = netlist.under(netlist.flatten(run_path(args.deck)), args.under)
    rows = read_headroom(run_path(args.log), devices)
    table = headroom_table(rows)
    write_csv(run_path(args.table), table)

    judged = [row for row in rows if role(row) == "biased"]
    core = [row for row in judged if signal_path(row["device"])]
    rest = [row for row in judged if not signal_path(row["device"])]
    if not core or not rest:
        raise ValueError("no biased device in the signal path or in the rest")

    def near(group):
        return len({row["device"].path for row in group if row["headroom"] < HEADROOM_LIMIT})

    return [("headroom_core_mv", 1000 * min(row["headroom"] for row in core)),
            ("headroom_rest_mv", 1000 * min(row["headroom"] for row in rest)),
            ("near_triode_core", near(core)),
            ("near_triode_rest", near(rest)),
            ("devices_read", len(devices))]


# ---- terminal voltages ------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file with its own time points, names on the first line."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: {max(len(lines) - 1, 0)} rows, too few samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0]]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {line_number} has {len(fields)} fields, "
                             f"expected {len(names)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


RUN_NAME = re.compile(r"lp(\d)_o(\d)")


def run_label(path):
    """Mode and start of O from a file name such as soa_lp1_o0.txt."""
    match = RUN_NAME.search(Path(path).stem)
    if not match:
        raise ValueError(f"{path}: name holds no lpN_oN")
    return f"LP {match.group(1)}, O from {'VDD' if match.group(2) == '1' else 'VSS'}"


def terminal_peaks(columns, devices, phases, label):
    """Largest |VGS|, |VGD| and |VDS| of every device in each phase."""
    time = columns["time"]
    zero = np.zeros_like(time)

    def voltage(node):
        if node == "0":
            return zero
        if node not in columns:
            raise ValueError(f"no column for node {node}")
        return columns[node]

    masks = []
    for name, start, stop in phases:
        if start < time[0] or stop > time[-1] * (1 + 1e-9):
            raise ValueError(f"phase {name} ({start:g} to {stop:g} s) is outside the "
                             f"record, {time[0]:g} to {time[-1]:g} s")
        mask = (time >= start) & (time <= stop)
        if not np.any(mask):
            raise ValueError(f"phase {name} ({start:g} to {stop:g} s) holds no sample")
        masks.append((name, mask))

    peaks = []
    for device in devices:
        drain, gate, source = (voltage(device.nodes[key]) for key in "dgs")
        series = {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}
        for quantity in QUANTITIES:
            magnitude = np.abs(series[quantity])
            for phase, mask in masks:
                index = np.flatnonzero(mask)[np.argmax(magnitude[mask])]
                peaks.append({"device": device, "quantity": quantity,
                              "value": float(magnitude[index]), "run": label,
                              "phase": phase, "time": float(time[index])})
    return peaks


def worst_peaks(peaks):
    """For each device and quantity, the peak that is largest."""
    chosen = {}
    for peak in peaks:
        key = (peak["device"].path, peak["quantity"])
        if key not in chosen or peak["value"] > chosen[key]["value"]:
            chosen[key] = peak
    return list(chosen.values())


def command_soa(args):
    devices = netlist.under(netlist.flatten(run_path(args.deck)), args.under)
    phases = []
    for name, start, stop in args.phase:
        start, stop = number(start, f"phase {name}"), number(stop, f"phase {name}")
        if not stop > start:
            raise ValueError(f"phase {name} ends before it starts")
        phases.append((name, start, stop))

    peaks = []
    for name in args.files:
        path = run_path(name)
        peaks += terminal_peaks(read_table(path), devices, phases, run_label(path))
    worst = worst_peaks(peaks)

    table = [{"cell": peak["device"].block, "path": peak["device"].path,
              "name": peak["device"].name, "polarity": peak["device"].polarity,
              "nets": " ".join(peak["device"].nets.values()),
              "l_um": f"{peak['device'].l * 1e6:.4g}" if peak["device"].l else "",
              "rated": "yes" if rated(peak["device"]) else "no",
              "quantity": peak["quantity"], "value_v": f"{peak['value']:.5f}",
              "run": peak["run"], "phase": peak["phase"],
              "time_us": f"{peak['time'] * 1e6:.4f}"}
             for peak in sorted(worst, key=lambda peak: (peak["device"].path, peak["quantity"]))]
    write_csv(run_path(args.table), table)

    over = {peak["device"].path for peak in worst if above_rating(peak["value"])}
    return [("soa_max_v", max(peak["value"] for peak in worst)),
            ("over_rating", len(over)),
            ("devices_checked", len(devices))]


# ---- files and command line ---------------------------------------------------------

def write_csv(path, rows):
    if not rows:
        raise ValueError(f"{path}: nothing to write")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m seatune.devices")
    commands = top.add_subparsers(dest="command", required=True)

    headroom = commands.add_parser("headroom", help="VDS less VDSAT of every device")
    headroom.add_argument("log")
    headroom.add_argument("--deck", required=True)
    headroom.add_argument("--under", default="")
    headroom.add_argument("--table", default="headroom.csv")
    headroom.set_defaults(run=command_headroom)

    soa = commands.add_parser("soa", help="largest terminal voltages of every device")
    soa.add_argument("files", nargs="+")
    soa.add_argument("--deck", required=True)
    soa.add_argument("--under", default="")
    soa.add_argument("--phase", nargs=3, action="append", required=True,
                     metavar=("NAME", "START", "STOP"))
    soa.add_argument("--table", default="soa.csv")
    soa.set_defaults(run=command_soa)
    return top


def main(argv=None):
    return run_command(parser(), argv, "devices", (OSError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
