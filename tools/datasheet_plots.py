# ==============================================================================
# datasheet_plots.py  Plots of the datasheet from the runs
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from seatune import measure, model, response

SIZE = (6.4, 4.2)
DPI = 110
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
PROCESS_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing")
    return folder


def bode_axes(top, bottom):
    top.set_ylabel("|VOUT/VIN| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlim(1e5, 1e8)


def finish(figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---- all-pass response -------------------------------------------------------------

def allpass(args):
    folder = run_folder(args.runs, "model", "tt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for code in model.CODES:
        f, _, h = model.macro_response(folder, f"macro_code{code}")
        top.semilogx(f, 20 * np.log10(np.abs(h)), label=f"code {code}")
        bottom.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    bode_axes(top, bottom)
    top.set_ylim(-2, 3)
    top.axhspan(-1.5, 1.5, color="0.92", zorder=0)
    top.axvline(20e6, color="0.5", lw=0.8)
    top.legend(fontsize=7, ncol=4)
    bottom.set_ylim(-200, 5)
    finish(figure, args.png, "All-pass mode, every code, tt, extracted core (model bench's "
           "macro AC, signoff sim model --corner tt). Grey: the rows' band and limits.")


# ---- low-pass response -------------------------------------------------------------

def lowpass(args):
    folder = run_folder(args.runs, "model", "tt")
    section = model.load(folder / "model.json")
    f, _, h = model.macro_response(folder, "macro_lp2")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.semilogx(f, 20 * np.log10(np.abs(h)), label="transistors (extracted core)")
    top.semilogx(f, 20 * np.log10(np.abs(model.vout(section, f, 2, "lowpass"))), "--",
                 label="model")
    bottom.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    bottom.semilogx(f, np.degrees(np.unwrap(np.angle(model.vout(section, f, 2, "lowpass")))),
                    "--")
    bode_axes(top, bottom)
    top.set_ylim(-30, 2)
    top.legend(fontsize=8)
    finish(figure, args.png, "Low-pass mode, code 2, tt (model bench's macro AC and the model, "
           "signoff sim model --corner tt)")


# ---- poles against code and temperature -------------------------------------------------

def poles(args):
    sweep = Path(args.sweep)
    rows = list(csv.DictReader(open(sweep / "points" / "sweep.csv")))
    if not rows:
        raise ValueError(f"{sweep}/points/sweep.csv holds no point")
    corners = {}
    for corner in CORNERS:
        folder = run_folder(sweep / "corners", "model", corner)
        corners[corner] = [response.minus90_hz(*model.macro_response(folder, f"macro_code{code}")[:2])
                           for code in model.CODES]
    temps = {corner: float((run_folder(sweep / "corners", "model", corner) / "header.spice")
                           .read_text().split(".temp ")[1].split()[0]) for corner in CORNERS}

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 4.2))
    for process, colour in PROCESS_COLOURS.items():
        points = sorted((float(row["temp"]), row) for row in rows if row["process"] == process)
        t = [temp for temp, _ in points]
        for code, style in ((0, "-"), (2, "--"), (7, ":")):
            f90 = [float(row[f"f90_code{code}_mhz"]) for _, row in points]
            right.plot(t, f90, style, color=colour, label=process if code == 0 else None)
    for corner in CORNERS:
        colour = PROCESS_COLOURS[corner[:2]]
        style = "o-" if corner.endswith("hot") or corner == "tt" else "s--"
        right.plot([temps[corner]] * 3, [corners[corner][code] / 1e6 for code in (0, 2, 7)], "o",
                   color=colour, markerfacecolor="none")
        left.plot(list(model.CODES), [value / 1e6 for value in corners[corner]], style,
                  color=colour, markerfacecolor="none", label=corner, alpha=0.8)
    for axis in (left, right):
        axis.axhline(2.0, color="0.5", lw=0.8)
        axis.axhline(8.0, color="0.5", lw=0.8)
        axis.set_ylabel("pole at X (MHz)")
        axis.grid(True, alpha=0.3)
    left.set_xlabel("code")
    left.legend(fontsize=7)
    left.set_title("transistors at the sign-off corners", fontsize=9)
    right.set_xlabel("temperature (C)")
    right.legend(fontsize=7, loc="upper right")
    right.set_title("model: code 0 solid, 2 dashed, 7 dotted; transistors: circles",
                    fontsize=9)
    finish(figure, args.png, "All-pass -90 degree frequency at X; make model-sweep, extracted "
           "core. Grey lines: the rows' 2 MHz and 8 MHz limits.")


# ---- wake-up -------------------------------------------------------------------------------

def wake(args):
    folder = run_folder(args.runs, "wake", "tt")
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for axis, name, title in zip(axes, ("wake_low.txt", "wake_high.txt"),
                                 ("O from VSS", "O from VDD")):
        columns = measure.read_columns(folder / name)
        t = columns["time"] * 1e6
        axis.plot(t, measure.column(columns, "v(vin)"), lw=0.8, label="VIN")
        axis.plot(t, measure.column(columns, "v(vout)"), lw=0.8, label="VOUT")
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[1].set_xlabel("time (us)")
    finish(figure, args.png, "PD falls at 1 us with a 4 MHz tone at VIN, code 2, tt, extracted "
           "core (signoff sim wake --corner tt)")


def main(argv=None):
    top = argparse.ArgumentParser(prog="tools/datasheet_plots.py")
    commands = top.add_subparsers(dest="command", required=True)
    for name, run, source in (("allpass", allpass, "runs"), ("lowpass", lowpass, "runs"),
                              ("wake", wake, "runs"), ("poles", poles, "sweep")):
        command = commands.add_parser(name)
        command.add_argument(source, help="the --out folder of the runs")
        command.add_argument("png")
        command.set_defaults(run=run)
    args = top.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"datasheet_plots {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
