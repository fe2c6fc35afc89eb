# ==============================================================================
# transients.py  Step responses and end states of recorded transients
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from seatune.devices import number, read_table, write_csv
from seatune.measure import (PERIOD_SLACK, column, read_columns, run_command, run_path,
                             settle_time, sine_fit)

# Whole periods before a step that are taken as settled
SETTLED_PERIODS = 4


# ---- end states ------------------------------------------------------------------------

def end_levels(columns, span):
    """Mean of every node over the last span seconds."""
    time = columns["time"]
    if time[-1] - time[0] < span:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than {span:g} s")
    mask = time >= time[-1] - span
    return {name: float(np.mean(values[mask])) for name, values in columns.items()
            if name != "time"}


def compare_ends(first, second):
    """Nodes of both records with the difference of their end levels, largest first."""
    if set(first) != set(second):
        odd = sorted(set(first) ^ set(second))
        raise ValueError(f"the records hold different nodes ({', '.join(odd[:3])})")
    rows = [(node, first[node], second[node], second[node] - first[node]) for node in first]
    return sorted(rows, key=lambda row: (-abs(row[3]), row[0]))


def command_latch(args):
    if len(args.files) != 2:
        raise ValueError(f"{len(args.files)} records given, two needed")
    ends = [end_levels(read_table(run_path(name)), args.window) for name in args.files]
    rows = compare_ends(*ends)
    write_csv(run_path(args.table),
              [{"node": node, "first_v": f"{low:.5f}", "second_v": f"{high:.5f}",
                "difference_mv": f"{1000 * difference:.2f}"}
               for node, low, high, difference in rows])
    apart = [row for row in rows if abs(row[3]) > args.limit]
    return [("nodes_apart", len(apart)),
            ("largest_apart_mv", 1000 * abs(rows[0][3])),
            ("nodes_compared", len(rows))]


# ---- steps under a tone --------------------------------------------------------------------

def fit_phase_deg(t, vin, vout, frequency, mask):
    _, phase_in, _, _ = sine_fit(t[mask], vin[mask], frequency)
    _, phase_out, _, _ = sine_fit(t[mask], vout[mask], frequency)
    return float(np.degrees(np.angle(np.exp(1j * (phase_out - phase_in)))))


def step_response(t, vin, vout, frequency, step, end, tolerance):
    """Excursion of vout from its settled mean, and phase settling, after one step.

    The settled state before the step is its last SETTLED_PERIODS whole periods.
    The excursion is the largest distance of vout from their mean from the step
    until end; the settling time runs from the step until the phase of vout
    stays within tolerance of the value that it settles to before end. Samples
    at the step belong to the time after it, and samples at end to the next step.
    """
    period = 1.0 / frequency
    before = step - SETTLED_PERIODS * period
    if before < t[0]:
        raise ValueError(f"fewer than {SETTLED_PERIODS} periods ahead of the step at {step:g} s")
    if not end > step or end > t[-1] * (1 + 1e-9):
        raise ValueError(f"the step at {step:g} s and the end at {end:g} s do not fit "
                         f"the record to {t[-1]:g} s")
    count = int(math.floor((end - step) / period + PERIOD_SLACK))
    if count < SETTLED_PERIODS + 2:
        raise ValueError(f"{count} whole periods after the step at {step:g} s, "
                         f"{SETTLED_PERIODS + 2} needed")

    slack = 0.01 * (t[-1] - t[0]) / (len(t) - 1)
    settled = (t >= before - slack) & (t < step - slack)
    level = float(np.mean(vout[settled]))
    amplitude, _, _, _ = sine_fit(t[settled], vout[settled], frequency)
    phase_before = fit_phase_deg(t, vin, vout, frequency, settled)

    after = (t >= step - slack) & (t < end - slack)
    excursion = float(np.max(np.abs(vout[after] - level)))
    last = step + count * period
    final = (t >= last - SETTLED_PERIODS * period - slack) & (t < last - slack)
    phase_after = fit_phase_deg(t, vin, vout, frequency, final)

    # The record is long enough, so a failure here means that the phase is
    # still moving at its end, which is a result: it is given as the whole span.
    start = max(step, t[after][0])
    try:
        settle = settle_time(t[after], vin[after], vout[after], frequency, start,
                             tolerance, SETTLED_PERIODS) + start - step
        settled_flag = 1
    except ValueError:
        settle, settled_flag = end - step, 0
    return {"level_v": level, "amplitude_mv": 1000 * amplitude,
            "excursion_mv": 1000 * excursion, "settle_us": 1e6 * settle,
            "settled": settled_flag, "phase_before_deg": phase_before,
            "phase_after_deg": phase_after}


def command_steps(args):
    steps = {}
    for name, label, time in args.step:
        steps.setdefault(name, []).append((number(time, f"step {label}"), label))

    figures, table = [], []
    for name, marks in steps.items():
        columns = read_columns(run_path(name))
        t = column(columns, "time")
        vin, vout = column(columns, args.input), column(columns, args.output)
        marks.sort()
        ends = [time for time, _ in marks[1:]] + [t[-1]]
        for (time, label), end in zip(marks, ends):
            result = step_response(t, vin, vout, args.frequency, time, end, args.tolerance)
            figures += [(f"{label}_excursion_mv", result["excursion_mv"]),
                        (f"{label}_settle_us", result["settle_us"]),
                        (f"{label}_settled", result["settled"])]
            table.append({"step": label, "time_us": f"{time * 1e6:g}",
                          **{key: f"{value:.4g}" for key, value in result.items()}})
    write_csv(run_path(args.table), table)
    return figures


# ---- command line -------------------------------------------------------------------------

def positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m seatune.transients")
    commands = top.add_subparsers(dest="command", required=True)

    latch = commands.add_parser("latch", help="nodes whose end levels differ between two starts")
    latch.add_argument("files", nargs="+")
    latch.add_argument("--window", type=positive, required=True)
    latch.add_argument("--limit", type=positive, required=True)
    latch.add_argument("--table", default="latch.csv")
    latch.set_defaults(run=command_latch)

    steps = commands.add_parser("steps", help="excursion and phase settling after steps")
    steps.add_argument("--step", nargs=3, action="append", required=True,
                       metavar=("FILE", "NAME", "TIME"))
    steps.add_argument("--frequency", type=positive, required=True)
    steps.add_argument("--tolerance", type=positive, required=True)
    steps.add_argument("--input", default="v(vin)")
    steps.add_argument("--output", default="v(vout)")
    steps.add_argument("--table", default="steps.csv")
    steps.set_defaults(run=command_steps)
    return top


def main(argv=None):
    return run_command(parser(), argv, "transients")


if __name__ == "__main__":
    sys.exit(main())
