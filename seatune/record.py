# ==============================================================================
# record.py  Records of the runs made outside CI
# ==============================================================================

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from seatune import devices, netlist

LIMITS = "signoff/seatune.limits.toml"
SIGNOFF = "signoff/seatune.toml"
CONFIG = "tools/records.toml"

SUMMARY_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+?)(?:, |$)")
NETLIST_NOTE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


# ---- signoff's output ----------------------------------------------------------------

def parse_value(text):
    """A number, or a (least, greatest) pair for a figure printed more than once."""
    parts = text.split("..")
    if len(parts) > 2:
        raise ValueError(f"{text!r} is not a number")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise ValueError(f"{text!r} is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{text!r} is not finite")
    return values[0] if len(values) == 1 else tuple(values)


def read_summary(log, benches, corners):
    """Figures of each bench and corner from signoff sim's output, and its netlist note.

    A run that printed an error in place of figures is kept as its message.
    Every bench must have a line at every corner.
    """
    runs, note = {}, None
    for line in Path(log).read_text().splitlines():
        found = NETLIST_NOTE.match(line)
        if found:
            note = found.group(1)
            continue
        match = SUMMARY_LINE.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        bench, corner, text = match.groups()
        if (bench, corner) in runs:
            raise ValueError(f"{log}: {bench} at {corner} printed twice")
        pairs = FIGURE.findall(text)
        if pairs and ", ".join(f"{name}={value}" for name, value in pairs) == text:
            runs[bench, corner] = {name: parse_value(value) for name, value in pairs}
        else:
            runs[bench, corner] = text

    missing = [f"{bench} at {corner}" for bench in benches for corner in corners
               if (bench, corner) not in runs]
    if missing:
        raise ValueError(f"{log}: no result for {', '.join(missing)}")
    if note is None:
        raise ValueError(f"{log}: signoff printed no netlist note")
    return runs, note


def netlist_views(out):
    """Cell -> the view that signoff simulated, from the run's netlists folder."""
    folder = Path(out) / "netlists"
    views = {}
    for path in sorted(folder.glob("*.spice")):
        cell, _, view = path.name[:-len(".spice")].partition(".")
        views[cell] = "schematic" if view == "schematic" else "extracted layout"
    if not views:
        raise ValueError(f"{folder}: no netlist")
    return views


def device_key(cell, polarity, nets, length_um):
    drain, gate, source = nets.split()[:3]
    return (cell, polarity, frozenset((drain, source)), gate, round(float(length_um) * 1000))


def schematic_names(out, root):
    """Key of each schematic device of the extracted cells -> its names.

    Extracted devices are numbered by the extractor. The schematic devices with
    the same drain and source nets, gate net and length give them a name.
    """
    pattern = tomllib.loads((Path(root) / CONFIG).read_text())["library"]["schematic"]
    names = {}
    for cell, view in netlist_views(out).items():
        if view != "extracted layout":
            continue
        for device in netlist.cell_devices(Path(root) / pattern.format(cell=cell), cell):
            key = device_key(cell, device.polarity, " ".join(device.nets.values()),
                             device.l * 1e6)
            names.setdefault(key, []).append(device.name)
    return names


def label(rows, names, views):
    """Device names of extracted cells followed by their schematic names."""
    for row in rows:
        if views.get(row["cell"]) != "extracted layout":
            continue
        found = names.get(device_key(row["cell"], row["polarity"], row["nets"], row["l_um"]))
        row["name"] = f"{row['name']} ({'/'.join(sorted(found, key=natural)) if found else '-'})"
    return rows


def merge_fingers(lines, column):
    """Lines equal but for the device, whose extracted fingers share one schematic name."""
    merged = {}
    for line in lines:
        match = re.match(r"^(\S+) \((.*)\)$", line[column])
        alias = match.group(2) if match and match.group(2) != "-" else None
        rest = tuple(line[:column] + line[column + 1:])
        key = rest + (("alias", alias) if alias else ("name", line[column]))
        merged.setdefault(key, (alias, []))[1].append((line, match.group(1) if alias else None))
    result = []
    for alias, group in merged.values():
        line = list(group[0][0])
        if len(group) > 1:
            names = [name for _, name in group]
            shown = "/".join(names) if len(names) <= 3 else f"{len(names)} extracted"
            line[column] = f"{alias} ({shown})"
        result.append(line)
    return result


def netlist_sentence(views, note):
    by_view = {}
    for cell, view in views.items():
        by_view.setdefault(view, []).append(cell)
    parts = [f"{view} of {', '.join(cells)}" for view, cells in sorted(by_view.items())]
    return (f"The figures come from the {'; the '.join(parts)}. "
            f"signoff noted: \"{note}\".")


def failures(runs):
    return [(bench, corner, text) for (bench, corner), text in runs.items()
            if isinstance(text, str)]


# ---- configuration ------------------------------------------------------------------------

def corner_table(config, corners):
    """Rows describing the named corners of the configuration, in the given order."""
    listed = tomllib.loads(Path(config).read_text()).get("corner", [])
    defined = {corner["name"]: corner for corner in listed}
    rows = []
    for name in corners:
        if name not in defined:
            raise ValueError(f"{config}: no corner {name}")
        corner = defined[name]
        rows.append([name, corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                     corner.get("res", "typ"), corner.get("cap", "typ")])
    return rows


def limit_rows(limits, own=None):
    """Rows with a bound, keyed by figure, from the limits and the project's own rows.

    Mismatch rows, and rows that the specification holds at named corners only,
    are left out.
    """
    rows = {}
    sources = [(limits, False)] + ([(own, True)] if own else [])
    for path, is_own in sources:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "samples" in row or "corners" in row or ("min" not in row and "max" not in row):
                continue
            rows.setdefault(row["figure"], []).append(dict(row, own=is_own))
    return rows


def misses(value, rows):
    """Names of the rows that a value (or either end of a range) misses."""
    ends = value if isinstance(value, tuple) else (value,)
    missed = []
    for row in rows:
        if any(("min" in row and end < row["min"]) or ("max" in row and end > row["max"])
               for end in ends):
            missed.append(row["name"] + (" (stretch)" if row.get("stretch") else "")
                          + (" (own row)" if row["own"] else ""))
    return missed


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


# ---- text -----------------------------------------------------------------------------------

def table(header, rows):
    """A plain-text table with columns aligned."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def wrapped(text, width=100):
    """Long prose lines wrapped. Tables (aligned by runs of spaces) are kept."""
    lines = []
    for line in text.splitlines():
        if len(line) > width and "  " not in line and not line.startswith("#"):
            lines += textwrap.wrap(line, width)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def show(value):
    if isinstance(value, tuple):
        return f"{value[0]:.5g}..{value[1]:.5g}"
    return f"{value:.5g}"


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def run_folder(out, bench, corner):
    return Path(out) / "spec" / bench / corner


# ---- crossings ------------------------------------------------------------------------------

CROSSING_BENCHES = ["tl", "servo", "buf", "bias", "ap", "headroom"]


def headroom_rows(out, runs, corners, root):
    rows = []
    for corner in corners:
        if not isinstance(runs["headroom", corner], dict):
            continue
        for row in read_csv(run_folder(out, "headroom", corner) / "headroom.csv"):
            row["corner"] = corner
            rows.append(row)
    return label(rows, schematic_names(out, root), netlist_views(out))


def crossings(out, runs, corners, limits, root="."):
    sections, missed = [], []

    # figures and misses
    text = ["2. Figures", "",
            "Each bench's figures are listed below at every crossing. A figure that misses a "
            "row of the specification's limits, or one of the project's own rows in the "
            "sign-off configuration, is marked with an asterisk, and the rows are "
            "named in section 3. Mismatch rows are not applied, because these runs are "
            "nominal, and neither are rows that the specification holds at named corners "
            "only."]
    for bench in CROSSING_BENCHES:
        names = []
        for corner in corners:
            figures = runs[bench, corner]
            if isinstance(figures, dict):
                names += [name for name in figures if name not in names]
        rows = []
        for name in names:
            row = [name]
            for corner in corners:
                figures = runs[bench, corner]
                if not isinstance(figures, dict) or name not in figures:
                    row.append("-")
                    continue
                value = figures[name]
                failed = misses(value, limits.get(f"{bench}.{name}", []))
                row.append(show(value) + ("*" if failed else ""))
                missed += [(row_name, corner, f"{bench}.{name}", value) for row_name in failed]
            rows.append(row)
        text += ["", f"2.{CROSSING_BENCHES.index(bench) + 1} {bench}", ""]
        text.append(table(["figure"] + corners, rows) if rows else "No figure was printed.")
    sections.append("\n".join(text))

    text = ["3. Misses", ""]
    if missed:
        text.append("The rows below are missed at the crossings named.")
        text.append("")
        by_name = {row["name"]: row for rows in limits.values() for row in rows}
        text.append(table(["row", "corner", "figure", "value", "limit"],
                          [[name, corner, figure, show(value), bound(by_name[name.split()[0]])]
                           for name, corner, figure, value in missed]))
    else:
        text.append("No figure misses a row of the specification's limits.")
    sections.append("\n".join(text))

    # headroom
    rows = headroom_rows(out, runs, corners, root)
    sections.append(headroom_section(rows))
    return sections, missed


def natural(text):
    """Sort key that puts xm9 ahead of xm10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def point_order(row):
    return (int(row["lp"]), int(row["code"]), int(row["vin_offset_mv"]))


def headroom_section(rows):
    limit_mv = 1000 * devices.HEADROOM_LIMIT
    core = [row for row in rows if row["cell"] in devices.netlist.SIGNAL_CELLS]
    rest = [row for row in rows if row["cell"] not in devices.netlist.SIGNAL_CELLS]

    def near(group):
        """Per corner and device: the worst point and every point under the limit."""
        chosen = {}
        for row in group:
            if row["role"] != "biased" or float(row["headroom_mv"]) >= limit_mv:
                continue
            chosen.setdefault((row["corner"], row["cell"], row["name"]), []).append(row)
        lines = []
        for (corner, cell, name), found in chosen.items():
            worst = min(found, key=lambda row: float(row["headroom_mv"]))
            points = len({(row["lp"], row["code"], row["vin_offset_mv"]) for row in group
                          if (row["corner"], row["cell"], row["name"]) == (corner, cell, name)})
            under = ("all" if len(found) == points else
                     " ".join(f"{row['lp']}/{row['code']}/{row['vin_offset_mv']}"
                              for row in sorted(found, key=point_order)))
            lines.append([corner, cell, name, worst["lp"], worst["code"],
                          worst["vin_offset_mv"], worst["vds_v"], worst["vdsat_v"],
                          worst["vgt_v"], worst["headroom_mv"], under])
        lines = merge_fingers(lines, 2)
        return sorted(lines, key=lambda line: (float(line[9]), line[0], line[2]))

    header = ["corner", "cell", "device", "LP", "code", "VIN mV", "VDS V", "VDSAT V",
              "VGS-VTH V", "headroom mV", "points under (LP/code/VIN mV)"]
    text = ["4. Headroom", "",
            "The headroom deck takes the macro's operating point in both modes, at codes 0 "
            "and 7, with VIN at its DC level and 50 mV either side, and reads VDS less VDSAT "
            "of every MOS device from the model. Devices whose gate is driven rail to rail "
            "(power-down clamps, code, mode and dump switches, logic) are meant to be off or "
            "in triode and are listed in section 4.3. A biased device carrying less than "
            f"{devices.OFF_CURRENT * 1e9:g} nA belongs to a unit that is switched off and is "
            "listed there as well. Dummies (drain, gate and source on one net) are left out. "
            "Devices of an extracted cell carry the extractor's numbers, followed in "
            "parentheses by the schematic devices with the same nets and length.", "",
            f"Each device closer than {limit_mv:g} mV to triode is listed once per crossing "
            "with its worst operating point, followed by every point at which it is under "
            f"{limit_mv:g} mV (all: the twelve points).", "",
            f"4.1 Signal path (seatune_ta, seatune_ccii, seatune_camp) under {limit_mv:g} mV", ""]
    found = near(core)
    text.append(table(header, found) if found else
                f"No biased device of the signal path is closer than {limit_mv:g} mV to triode.")
    text += ["", f"4.2 Bias, servo and buffer under {limit_mv:g} mV", ""]
    found = near(rest)
    text.append(table(header, found) if found else
                f"No biased device of the rest is closer than {limit_mv:g} mV to triode.")

    text += ["", "4.3 Devices meant to be off or in triode", "",
             "The devices below are not judged for saturation. The role is the one seen at "
             "each operating point, and the largest |VDS| is that of the points where a "
             "switch is on.", ""]
    summary = {}
    for row in rows:
        if row["role"] in ("biased", "dummy"):
            continue
        key = (row["cell"], row["name"])
        roles, largest = summary.get(key, (set(), 0.0))
        roles.add(row["role"])
        if row["role"] == "switch on":
            largest = max(largest, abs(float(row["vds_v"])))
        summary[key] = (roles, largest)
    listed = [[cell, name, ", ".join(sorted(roles)),
               f"{largest:.3f}" if "switch on" in roles else "-"]
              for (cell, name), (roles, largest)
              in sorted(summary.items(), key=lambda item: (item[0][0], natural(item[0][1])))]
    text.append(table(["cell", "device", "role", "largest |VDS| on, V"],
                      merge_fingers(listed, 1)))
    return "\n".join(text)


# ---- terminal voltages ------------------------------------------------------------------------

def soa(out, runs, corners, root="."):
    peaks = []
    for corner in corners:
        for row in read_csv(run_folder(out, "soa", corner) / "soa.csv"):
            row["corner"] = corner
            row["value"] = float(row["value_v"])
            peaks.append(row)
    label(peaks, schematic_names(out, root), netlist_views(out))

    worst = {}
    for row in peaks:
        if row["path"] not in worst or row["value"] > worst[row["path"]]["value"]:
            worst[row["path"]] = row
    checked = {corner: int(runs["soa", corner]["devices_checked"]) for corner in corners
               if isinstance(runs["soa", corner], dict)}
    if len(set(checked.values())) > 1:
        raise ValueError(f"corners checked different device counts: {checked}")

    over = sorted((row for row in worst.values() if devices.above_rating(row["value"])),
                  key=lambda row: (-row["value"], row["path"]))
    short = sorted((row for row in worst.values() if row["rated"] != "yes"),
                   key=lambda row: (-row["value"], row["path"]))

    def line(row):
        return [row["cell"], row["name"], row["polarity"], row["l_um"], row["quantity"],
                f"{row['value']:.3f}", row["corner"], row["run"], row["phase"],
                row["time_us"]]

    header = ["cell", "device", "type", "L um", "worst", "V", "corner", "run", "phase",
              "t us"]
    count = len(worst)
    text = ["2. Result", "",
            f"{count} devices (each extracted finger and dummy on its own) were checked at "
            f"every corner. {len(over)} of them see more "
            f"than {devices.RATING:g} V between two terminals (|VGS|, |VGD| or |VDS|) "
            "somewhere in the runs, by more than "
            f"{devices.RATING_MARGIN * 1000:g} mV of solver noise, and each is listed below "
            "with its worst figure. "
            "Devices of an extracted cell carry the extractor's numbers, followed in "
            "parentheses by the schematic devices with the same nets and length."]
    per_corner = []
    for corner in corners:
        values = [row for row in peaks if row["corner"] == corner]
        largest = max(values, key=lambda row: row["value"])
        above = len({row["path"] for row in values if devices.above_rating(row["value"])})
        per_corner.append([corner, f"{largest['value']:.3f}", f"{largest['cell']} "
                           f"{largest['name']} {largest['quantity']}", str(above)])
    text += ["", "The largest figure and the count above the rating at each corner are "
             "listed below.", "",
             table(["corner", "largest V", "where", "devices above"], per_corner)]
    text += ["", f"2.1 Devices above {devices.RATING:g} V", ""]
    text.append(table(header, merge_fingers([line(row) for row in over], 1)) if over else
                f"No device sees more than {devices.RATING:g} V.")
    text += ["", "2.2 Devices shorter than the rated length", "",
             f"The {devices.RATING:g} V rating holds for L of 0.6 um (NMOS) and 0.5 um (PMOS) "
             "or more, so it does not cover the devices below.", ""]
    text.append(table(header, merge_fingers([line(row) for row in short], 1)) if short else
                "Every device is at least as long as the rated length.")
    return ["\n".join(text)], over


# ---- IREF open --------------------------------------------------------------------------------

def iref_open(out, runs, corners, limit_mv=50.0):
    rows, apart = [], []
    for corner in corners:
        figures = runs["iref_open", corner]
        if not isinstance(figures, dict):
            continue
        rows.append([corner] + [show(figures[f"{name}_o{start}"])
                                for name in ("idd_ua", "vout_v", "o_minus_vin_mv")
                                for start in (0, 1)]
                    + [show(figures["nodes_apart"]), show(figures["largest_apart_mv"])])
        for node in read_csv(run_folder(out, "iref_open", corner) / "latch.csv"):
            if abs(float(node["difference_mv"])) > limit_mv:
                apart.append([corner, node["node"], node["first_v"], node["second_v"],
                              node["difference_mv"]])

    text = ["2. Result", "",
            "The figures below are the means of the last microsecond of each run, with O "
            "started at VSS (o0) and at VDD (o1).", "",
            table(["corner", "IDD o0 uA", "IDD o1 uA", "VOUT o0 V", "VOUT o1 V",
                   "O-VIN o0 mV", "O-VIN o1 mV", "nodes apart", "largest apart mV"], rows),
            "", f"2.1 Nodes more than {limit_mv:g} mV apart", "",
            f"The nodes below end more than {limit_mv:g} mV apart between the two starts."
            if apart else f"No node ends more than {limit_mv:g} mV apart.", ""]
    if apart:
        text.append(table(["corner", "node", "from VSS V", "from VDD V", "difference mV"],
                          apart))
    return ["\n".join(text)], apart


# ---- code and mode steps ---------------------------------------------------------------------

def code_step(out, runs, corners):
    rows, results = [], []
    for corner in corners:
        if not isinstance(runs["code_step", corner], dict):
            continue
        for row in read_csv(run_folder(out, "code_step", corner) / "steps.csv"):
            row["corner"] = corner
            results.append(row)
            rows.append([corner, row["step"], row["time_us"], row["amplitude_mv"],
                         row["excursion_mv"], row["settle_us"],
                         "yes" if row["settled"] == "1" else "no",
                         row["phase_before_deg"], row["phase_after_deg"]])

    longest = max(float(row["settle_us"]) for row in results)
    slowest = [row for row in results if float(row["settle_us"]) == longest]
    widest = max(results, key=lambda row: float(row["excursion_mv"]))
    typical = [row for row in results if row["corner"] == "tt"]
    text = ["2. Result", "",
            "Each step is listed below with the output amplitude over the four settled "
            "periods before it, the largest excursion of VOUT from their mean after it, "
            "and the time until the phase at 4 MHz stays within 3 degrees of its new value. "
            "Settling is resolved to whole periods of 0.25 us, so 0 means that the first "
            "period after the step is already within 3 degrees.",
            "",
            table(["corner", "step", "at us", "amplitude mV", "excursion mV", "settle us",
                   "settled", "phase before deg", "phase after deg"], rows), ""]
    if typical:
        slow_tt = max(typical, key=lambda row: float(row["settle_us"]))
        wide_tt = max(typical, key=lambda row: float(row["excursion_mv"]))
        text.append(f"At tt the slowest step is {slow_tt['step']} ({slow_tt['settle_us']} us) "
                    f"and the largest excursion follows {wide_tt['step']} "
                    f"({wide_tt['excursion_mv']} mV).")
    text.append(f"The longest settling time, {longest:g} us, is reached after "
                + ", ".join(f"{row['step']} at {row['corner']}" for row in slowest)
                + f". The worst corner for the excursion is {widest['corner']}, "
                f"{widest['excursion_mv']} mV after {widest['step']}.")
    unsettled = [row for row in results if row["settled"] != "1"]
    if unsettled:
        text.append("The phase had not settled by the next step after "
                    + ", ".join(f"{row['step']} at {row['corner']}" for row in unsettled)
                    + ".")
    return ["\n".join(text)], unsettled


# ---- command line ----------------------------------------------------------------------------

TITLES = {
    "crossings": ("Crossings of the ranges",
                  "The blocks' shortest benches (tl, servo, buf, bias) and the whole section's "
                  "all-pass bench (ap) were run once at each crossing of the process, supply, "
                  "temperature and passive ranges below, with the headroom deck alongside."),
    "soa": ("Terminal voltages against the kit's rating",
            "The macro was powered down to 1 us with O held at VSS or at VDD, woken at 1 us "
            "and powered down again at 5 us, in both modes at code 2, with 100 mVpp at 4 MHz "
            "on VIN. Every node was saved, and |VGS|, |VGD| and |VDS| of every MOS device were "
            "taken from its terminals in the run's flattened netlist. The phases are "
            "power-down (0 to 1 us), wake-up (1 to 5 us) and power-down-again (5 to 7 us). "
            "The corners are listed below."),
    "iref_open": ("IREF open",
                  "The macro was run awake (PD low, all-pass, code 2, VIN at its DC level) "
                  "with no current into IREF, whose pin sees only its own diode to VSS and the "
                  "benches' 10 MOhm to the reference supply. Each corner ran 10 us from O at "
                  "VSS and again from O at VDD, and the end levels of every node were "
                  "compared. The corners are listed below."),
    "code_step": ("Code and mode steps under signal",
                  "A 4 MHz tone of 100 mVpp was applied to VIN through 1 kOhm. In all-pass "
                  "mode the code stepped from 0 to 7 at 3 us and back at 7 us, and at code 2 "
                  "the mode stepped from all-pass to low-pass at 3 us and back at 7 us, each "
                  "pin through 1 kOhm with 1 ns edges. The corners are listed below."),
}

BENCHES = {"crossings": CROSSING_BENCHES, "soa": ["soa"], "iref_open": ["iref_open"],
           "code_step": ["code_step"]}


def write_record(kind, out, log, corners, command, status, root="."):
    runs, note = read_summary(log, BENCHES[kind], corners)
    views = netlist_views(out)
    title, about = TITLES[kind]
    lines = [f"# {command}", "", f"seatune: {title}", "", "1. Conditions", "", about, "",
             table(["corner", "process", "VDD V", "temp C", "res", "cap"],
                   corner_table(Path(root) / CONFIG, corners)),
             "", netlist_sentence(views, note)]

    broken = failures(runs)
    if broken:
        lines += ["", "Some runs failed, and their figures are missing:", "",
                  table(["bench", "corner", "message"], broken)]
    if status:
        lines += ["", f"signoff sim exited with status {status}."]

    done = {key: value for key, value in runs.items() if isinstance(value, dict)}
    if kind == "crossings":
        rows = limit_rows(Path(root) / LIMITS, Path(root) / SIGNOFF)
        sections, _ = crossings(out, runs, corners, rows, root)
    elif kind == "soa":
        sections, _ = soa(out, done, [corner for corner in corners if ("soa", corner) in done],
                          root)
    elif kind == "iref_open":
        sections, _ = iref_open(out, runs, corners)
    else:
        sections, _ = code_step(out, runs, corners)
    for section in sections:
        lines += ["", section]
    return wrapped("\n".join(lines)), bool(broken or status)


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m seatune.record")
    top.add_argument("kind", choices=sorted(BENCHES))
    top.add_argument("out", help="the --out folder of signoff sim")
    top.add_argument("--log", required=True, help="signoff sim's output")
    top.add_argument("--corners", required=True, help="corners, with commas between them")
    top.add_argument("--command", required=True, help="the command that made the runs")
    top.add_argument("--status", type=int, default=0, help="signoff sim's exit status")
    top.add_argument("--record", required=True)
    args = top.parse_args(argv)
    try:
        text, failed = write_record(args.kind, args.out, args.log, args.corners.split(","),
                                    args.command, args.status)
    except (OSError, ValueError, KeyError) as error:
        print(f"record {args.kind}: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
