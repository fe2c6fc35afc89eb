# ==============================================================================
# measure.py  Figures from ngspice data files and run logs
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Time may deviate from the uniform grid by this fraction of a step, which
# covers the 9 digits that wrdata prints.
GRID_TOLERANCE = 0.01

# Slack on whole-period counts and window lengths, as a fraction of a period.
PERIOD_SLACK = 1e-6


# ---- data files ----------------------------------------------------------------

def read_columns(path):
    """Columns of a wrdata file (names on the first line) as name -> array."""
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows, too few samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    step = (time[-1] - time[0]) / (len(time) - 1)
    grid = time[0] + step * np.arange(len(time))
    if np.max(np.abs(time - grid)) > GRID_TOLERANCE * step:
        raise ValueError(f"{path}: time step is not uniform (linearize missing?)")

    return {name: data[:, index] for index, name in enumerate(names)}


def column(columns, name):
    """One column by name, failing with the names that exist."""
    if name not in columns:
        raise ValueError(f"no column {name!r} (have {', '.join(columns)})")
    return columns[name]


def window(t, start, stop):
    """Mask of the samples in [start, stop], which the record must cover."""
    step = (t[-1] - t[0]) / (len(t) - 1)
    slack = GRID_TOLERANCE * step
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the record "
                         f"{t[0]:g} to {t[-1]:g} s")
    return (t >= start - slack) & (t <= stop + slack)


def wrap_deg(angle):
    """Angle wrapped to (-180, 180]."""
    return 180.0 - np.mod(180.0 - angle, 360.0)


# ---- fits -----------------------------------------------------------------------

def sine_fit(t, y, frequency):
    """y = A sin(2 pi f t + phi) + offset + slope (t - t_mid), by least squares."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) != len(y):
        raise ValueError(f"sine fit of {len(t)} times and {len(y)} values")
    if len(t) < 8:
        raise ValueError(f"sine fit needs 8 or more samples, has {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("sine fit of NaN data")

    # The ramp column is in periods rather than seconds to keep the fit well
    # conditioned.
    omega_t = 2 * math.pi * frequency * t
    periods = frequency * (t - 0.5 * (t[0] + t[-1]))
    basis = np.column_stack([np.sin(omega_t), np.cos(omega_t), np.ones_like(t), periods])
    (a, b, offset, ramp), _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("sine fit is singular")

    # a sin + b cos = A sin(wt + phi) with a = A cos(phi), b = A sin(phi)
    return math.hypot(a, b), math.atan2(b, a), float(offset), float(ramp * frequency)


def phase_deg(t, vin, vout, frequency, start, stop):
    """Phase of vout against vin over [start, stop], degrees in (-180, 180]."""
    period = 1.0 / frequency
    if stop - start < period * (1 - PERIOD_SLACK):
        raise ValueError(f"window {start:g} to {stop:g} s is shorter than "
                         f"one period ({period:g} s)")
    mask = window(t, start, stop)
    _, phase_in, _, _ = sine_fit(t[mask], vin[mask], frequency)
    _, phase_out, _, _ = sine_fit(t[mask], vout[mask], frequency)
    return float(wrap_deg(math.degrees(phase_out - phase_in)))


def thd_dbc(t, y, frequency, periods, harmonics=9):
    """10 log10(sum of |H_k|^2, k = 2..harmonics, over |H_1|^2), last whole periods."""
    period = 1.0 / frequency
    available = (t[-1] - t[0]) / period
    if periods < 1 or available < periods * (1 - PERIOD_SLACK):
        raise ValueError(f"{periods} periods asked, {available:.3f} in the record")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if period / step <= 2 * harmonics:
        raise ValueError(f"{period / step:.1f} samples per period cannot "
                         f"resolve harmonic {harmonics}")

    mask = window(t, t[-1] - periods * period, t[-1])
    t, y = t[mask], y[mask]
    if not np.all(np.isfinite(y)):
        raise ValueError("THD of NaN data")

    omega_t = 2 * math.pi * frequency * t
    basis = [np.ones_like(t)]
    for order in range(1, harmonics + 1):
        basis += [np.sin(order * omega_t), np.cos(order * omega_t)]
    basis = np.column_stack(basis)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("harmonic fit is singular")

    powers = coefficients[1::2] ** 2 + coefficients[2::2] ** 2
    fundamental, distortion = powers[0], np.sum(powers[1:])
    if fundamental <= 0 or distortion <= 0:
        raise ValueError("no fundamental or no harmonic power to compare")
    return float(10 * math.log10(distortion / fundamental))


def settle_time(t, vin, vout, frequency, start, tolerance_deg, settled_periods=4):
    """End of the last period, from start, whose phase is off the settled phase.

    The phase of every whole period from start is fitted with offset and slope.
    The settled phase is the mean of the last settled_periods periods, and they
    must all lie within the tolerance, or the record ends before settling.
    """
    period = 1.0 / frequency
    if start < t[0]:
        raise ValueError(f"start {start:g} s is before the record")
    count = int(math.floor((t[-1] - start) / period + PERIOD_SLACK))
    if count < settled_periods + 2:
        raise ValueError(f"{count} whole periods after start, "
                         f"{settled_periods + 2} needed")

    phases = [phase_deg(t, vin, vout, frequency,
                        start + index * period, start + (index + 1) * period)
              for index in range(count)]
    phases = np.unwrap(np.array(phases), period=360.0)
    settled = np.mean(phases[-settled_periods:])
    off = np.abs(wrap_deg(phases - settled)) > tolerance_deg
    if np.any(off[-settled_periods:]):
        raise ValueError("phase is not settled by the end of the record")

    outside = np.flatnonzero(off)
    if len(outside) == 0:
        return 0.0
    return float((outside[-1] + 1) * period)


def excursion(t, vout, frequency, start, settled_periods=4):
    """Largest swing of vout outside its settled band once it has entered it.

    The band is the mean of the last settled_periods periods plus or minus the
    fitted amplitude there. Time before vout first enters the band is left
    out, because the output is undriven at first.
    """
    period = 1.0 / frequency
    settled = window(t, t[-1] - settled_periods * period, t[-1])
    amplitude, _, _, _ = sine_fit(t[settled], vout[settled], frequency)
    level = float(np.mean(vout[settled]))

    after = t >= start
    outside = np.abs(vout[after] - level) - amplitude
    inside = np.flatnonzero(outside <= 0)
    if len(inside) == 0:
        raise ValueError("output never enters its settled band")
    return float(max(np.max(outside[inside[0]:]), 0.0))


# ---- picking and logs -----------------------------------------------------------

def checked(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("NaN or infinite value")
    return values


def worst(values):
    """Value of largest magnitude, with its sign."""
    return max(checked(values), key=abs)


def largest(values):
    """Maximum value."""
    return max(checked(values))


FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")


def log_figures(path, prefix):
    """Numbers of the run.log lines 'NAME = number' whose NAME starts with prefix."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: line {number}: {match.group(2)!r} "
                             f"is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {match.group(1)} is {value}")
        values.append(value)
    if not values:
        raise ValueError(f"{path}: no figure starting with {prefix!r}")
    return values


# ---- command line ---------------------------------------------------------------

def run_path(name):
    """A file of the run folder ($SIGNOFF_DIR), or the path itself if absolute."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError(f"{name} is relative and SIGNOFF_DIR is not set")
    return Path(folder) / path


def command_thd(args):
    columns = read_columns(run_path(args.file))
    value = thd_dbc(column(columns, "time"), column(columns, args.column),
                    args.frequency, args.periods, args.harmonics)
    return [("thd_dbc", value)]


def command_phase(args):
    columns = read_columns(run_path(args.file))
    t = column(columns, "time")
    vin, vout = column(columns, args.input), column(columns, args.output)
    figures = []
    for name, start, stop in args.window:
        try:
            start, stop = float(start), float(stop)
        except ValueError:
            raise ValueError(f"window {name}: {start} {stop} are not numbers") from None
        figures.append((name, phase_deg(t, vin, vout, args.frequency, start, stop)))
    return figures


def command_settle(args):
    times, swings = [], []
    for name in args.files:
        columns = read_columns(run_path(name))
        t, vout = column(columns, "time"), column(columns, args.output)
        times.append(settle_time(t, column(columns, args.input), vout, args.frequency,
                                 args.start, args.tolerance, args.settled_periods))
        swings.append(excursion(t, vout, args.frequency, args.start, args.settled_periods))
    return [("settle_us", largest(times) * 1e6),
            ("excursion_mv", largest(swings) * 1e3)]


def command_worst(args):
    return [(args.name, worst(log_figures(run_path(args.log), args.prefix)))]


def command_largest(args):
    return [(args.name, largest(log_figures(run_path(args.log), args.prefix)))]


def positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m seatune.measure")
    commands = top.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of one column in dBc")
    thd.add_argument("file")
    thd.add_argument("--column", default="v(vout)")
    thd.add_argument("--frequency", type=positive, required=True)
    thd.add_argument("--periods", type=int, required=True)
    thd.add_argument("--harmonics", type=int, default=9)
    thd.set_defaults(run=command_thd)

    phase = commands.add_parser("phase", help="phase of output against input per window")
    phase.add_argument("file")
    phase.add_argument("--frequency", type=positive, required=True)
    phase.add_argument("--window", nargs=3, action="append", required=True,
                       metavar=("NAME", "START", "STOP"))
    phase.add_argument("--input", default="v(vin)")
    phase.add_argument("--output", default="v(vout)")
    phase.set_defaults(run=command_phase)

    settle = commands.add_parser("settle", help="wake-up time, the worst of the files")
    settle.add_argument("files", nargs="+")
    settle.add_argument("--frequency", type=positive, required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--settled-periods", type=int, default=4)
    settle.add_argument("--input", default="v(vin)")
    settle.add_argument("--output", default="v(vout)")
    settle.set_defaults(run=command_settle)

    for name, run, about in [("worst", command_worst, "signed worst of logged figures"),
                             ("largest", command_largest, "largest of logged figures")]:
        pick = commands.add_parser(name, help=about)
        pick.add_argument("log")
        pick.add_argument("--prefix", required=True)
        pick.add_argument("--name", required=True)
        pick.set_defaults(run=run)

    return top


def run_command(top, argv, program, errors=(OSError, ValueError)):
    """Run the chosen subcommand and print its figures, or its error and exit 1."""
    args = top.parse_args(argv)
    try:
        figures = args.run(args)
    except errors as error:
        print(f"{program} {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run_command(parser(), argv, "measure")


if __name__ == "__main__":
    sys.exit(main())
