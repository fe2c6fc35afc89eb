# ==============================================================================
# distortion.py  Model THD at VOUT from the blocks' DC curves
# ==============================================================================
#
# The all-pass section with each block reduced to its static transfer curve:
#
#   TA, node X     i_x  = i_ta(V_O - V_IN)
#   x to z         i_z  = i_z(i_x)
#   node Z         i_in = max(I_bin + i_z, 0)
#   node O         (C + C_wo) dV_O/dt = -i_b(i_in)
#   x port         V_X  = v_x(V_IN) + v_x(i_x) - v_x(0)
#   buffer         V_OUT = v_out(V_X)
#
# The conductances at X, Z and O, the in-loop poles, the x port's inductive
# rise and the buffer's dynamics of seatune.model are left out, because at
# 1 MHz they set the response and not the curvature. The TA is swept on INP
# with INN held, and the two x port curves are added, which leaves out the
# TA's common-mode response and the change of Rx with V_Y.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seatune import model
from seatune.measure import thd_dbc
from seatune.model import CODES, RunError

# ==============================================================================
# Sweeps and cases
# ==============================================================================

V_SPAN = 0.3          # TA input, CCII Y and buffer input, +-V around the op
V_STEP = 1e-3
I_SPAN = 350e-6       # +-x current and top of the B amplifier's IN current
I_STEP = 1e-6

AMPLITUDES_MVPP = (50, 100, 200, 400)
HIGH_TONE = (100, 4e6)

SETTLE = 3e-6         # as benches/thd.sp
PERIODS = 5
SAMPLES = 500         # steps per period


def cases():
    """(code, mVpp, Hz) of every figure, in table order."""
    tones = [(mvpp, 1e6) for mvpp in AMPLITUDES_MVPP] + [HIGH_TONE]
    return [(code, mvpp, frequency) for code in CODES for mvpp, frequency in tones]


def figure_name(code, mvpp, frequency):
    tone = "" if frequency == 1e6 else f"_{frequency / 1e6:g}mhz"
    return f"thd_code{code}_{mvpp}mvpp{tone}_dbc"


# ==============================================================================
# Deck
# ==============================================================================

def sweep_outputs():
    return (["sweep_ta.txt", "sweep_ccii_y.txt", "sweep_ccii_x.txt", "sweep_buf.txt"]
            + [f"sweep_camp{code}.txt" for code in CODES])


def sweeps_deck(header, netlist, op):
    """Every block alone at the macro's .op, with one DC sweep each."""
    ap = op["ap2"]
    lines = ["vdd vdd 0 {vdd}", model.source("vpd", "pd", ap["pdo"]),
             model.source("vpdb", "pdb", ap["pdbo"])]

    # TA: INP swept, INN on VIN, ZC held on X
    lines += [model.source("vta_inp", "ta_inp", ap["vin"]),
              model.source("vta_inn", "ta_inn", ap["vin"]),
              model.source("vta_zc", "ta_zc", ap["x"]),
              model.source("vta_ita", "ta_ita", ap["ita"]),
              "xta vdd 0 ta_inp ta_inn ta_zc ta_ita pd pdb ta_inn pdb pd seatune_ta"]

    # CCII with X open, Y swept
    lines += [model.source("vcy_y", "cy_y", ap["vin"]),
              model.source("vcy_z", "cy_z", ap["z"]),
              model.source("vcy_irx", "cy_irx", ap["irx"]),
              "xcy vdd 0 cy_y cy_x cy_z cy_irx pd pdb cy_rdyb seatune_ccii"]

    # CCII with a current forced into X
    lines += [model.source("vcx_y", "cx_y", ap["vin"]),
              "icx_x        0          cx_x dc 0",
              model.source("vcx_z", "cx_z", ap["z"]),
              model.source("vcx_irx", "cx_irx", ap["irx"]),
              "xcx vdd 0 cx_y cx_x cx_z cx_irx pd pdb cx_rdyb seatune_ccii"]

    # B amplifier at every code, IN fed by a current source and OUT held
    for code in CODES:
        o, n = op[f"ap{code}"], f"b{code}"
        lines += [f"i{n}_in        0          {n}_in dc 0",
                  model.source(f"v{n}_out", f"{n}_out", o["o"]),
                  model.source(f"v{n}_set", f"{n}_set", o["isetb"]),
                  model.source(f"v{n}_c0", f"{n}_c0", o["bo0"]),
                  model.source(f"v{n}_c1", f"{n}_c1", o["bo1"]),
                  model.source(f"v{n}_c2", f"{n}_c2", o["bo2"]),
                  f"x{n} vdd 0 {n}_in {n}_out {n}_set {n}_c0 {n}_c1 {n}_c2 pd pdb seatune_camp"]

    # Buffer as a follower
    lines += [model.source("vbf_inp", "bf_inp", ap["x"]),
              model.source("vbf_ib", "bf_ib", ap["ibuf"]),
              "xbf vdd 0 bf_inp bf_out bf_out bf_ib pd pdb cx_irx bf_inp pdb pd seatune_buf"]

    # Capacitor, read at one AC point
    lines += [model.source("vcp", "cp_top", ap["o"], 1), "xcp cp_top 0 seatune_cap"]

    def span(center, width):
        return f"{center - width:.9g} {center + width:.9g}"

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "ac lin 1 1meg 1meg",
               "let dist_cap = imag(-i(vcp)) / (2 * pi * 1e6)",
               "print dist_cap",
               "destroy all",
               f"dc vta_inp {span(ap['vin'], V_SPAN)} {V_STEP:g}",
               "let vd = v(ta_inp) - v(ta_inn)",
               "let ita = i(vta_zc)",
               "wrdata sweep_ta.txt vd ita",
               "destroy all",
               f"dc vcy_y {span(ap['vin'], V_SPAN)} {V_STEP:g}",
               "let vx = v(cy_x)",
               "wrdata sweep_ccii_y.txt vx",
               "destroy all",
               f"dc icx_x {span(0, I_SPAN)} {I_STEP:g}",
               "let vx = v(cx_x)",
               "let iz = i(vcx_z)",
               "wrdata sweep_ccii_x.txt vx iz",
               "destroy all"]
    for code in CODES:
        control += [f"dc ib{code}_in 0 {I_SPAN:g} {I_STEP:g}",
                    f"let vz = v(b{code}_in)",
                    f"let ib = -i(vb{code}_out)",
                    f"wrdata sweep_camp{code}.txt vz ib",
                    "destroy all"]
    control += [f"dc vbf_inp {span(ap['x'], V_SPAN)} {V_STEP:g}",
                "let vout = v(bf_out)",
                "wrdata sweep_buf.txt vout"]

    return (model.preamble("seatune distortion: DC sweeps of the blocks", header, netlist, "")
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# ==============================================================================
# Curves
# ==============================================================================

@dataclass
class Curve:
    """A swept transfer curve, which may not be read outside its sweep."""
    name: str
    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        if np.min(value) < self.x[0] or np.max(value) > self.x[-1]:
            raise RunError(f"{self.name}: {np.min(value):.4g} to {np.max(value):.4g} "
                           f"leaves the sweep {self.x[0]:.4g} to {self.x[-1]:.4g}")
        return np.interp(value, self.x, self.y)

    def slope(self, at):
        k = int(np.clip(np.searchsorted(self.x, at), 1, len(self.x) - 1))
        return (self.y[k] - self.y[k - 1]) / (self.x[k] - self.x[k - 1])


def curve(folder, name, file, columns, column, abscissa=0):
    _, data = model.read_table(Path(folder) / file, columns)
    x, y = data[:, abscissa], data[:, column]
    if np.any(np.diff(x) <= 0):
        raise RunError(f"{file}: the swept value is not increasing")
    return Curve(name, x, y)


@dataclass
class Blocks:
    ta: Curve
    ccii_y: Curve
    ccii_x: Curve
    ccii_z: Curve
    camp: list
    buf: Curve
    i_bin: list       # bias bank current into Z at every code
    c_o: float        # C + C_wo
    v_in: float


def operating_current(in_voltage, v_z):
    """The IN current at which the swept IN voltage is the macro's V_Z."""
    if np.any(np.diff(in_voltage.y) <= 0) or not in_voltage.y[0] < v_z < in_voltage.y[-1]:
        raise RunError(f"{in_voltage.name}: V_Z = {v_z:.4g} V is not on the sweep")
    return float(np.interp(v_z, in_voltage.y, in_voltage.x))


def read_blocks(folder, text, op, c_wo):
    values = model.printed(text, "dist_")
    if "dist_cap" not in values:
        raise RunError("sweeps: no dist_cap printed")

    ta = curve(folder, "TA", "sweep_ta.txt", 2, 2, abscissa=1)
    ccii_y = curve(folder, "CCII Y", "sweep_ccii_y.txt", 1, 1)
    ccii_x = curve(folder, "CCII x current", "sweep_ccii_x.txt", 2, 1)
    ccii_z = curve(folder, "CCII z current", "sweep_ccii_x.txt", 2, 2)
    camp = [curve(folder, f"B amplifier code {code}", f"sweep_camp{code}.txt", 2, 2)
            for code in CODES]
    camp_in = [curve(folder, f"B amplifier IN code {code}", f"sweep_camp{code}.txt", 2, 1)
               for code in CODES]
    buf = curve(folder, "buffer", "sweep_buf.txt", 1, 1)

    # Bias bank current into Z: the IN operating current less the z current at the op
    i_in0 = [operating_current(camp_in[code], op[f"ap{code}"]["z"]) for code in CODES]
    i_bin = [i_in0[code] - ccii_z(ta(op[f"ap{code}"]["o"] - op[f"ap{code}"]["vin"]))
             for code in CODES]

    # Signs of the loop
    ap = op["ap2"]
    slopes = {"TA gm": ta.slope(0.0), "CCII a": ccii_y.slope(ap["vin"]),
              "CCII Rx": ccii_x.slope(0.0), "CCII k_z": ccii_z.slope(0.0),
              "buffer gain": buf.slope(ap["x"])}
    slopes.update({f"B code {code}": camp[code].slope(i_in0[code]) for code in CODES})
    wrong = [name for name, value in slopes.items() if not value > 0]
    if wrong:
        raise RunError("sweeps: slope is not positive for " + ", ".join(wrong))

    return Blocks(ta, ccii_y, ccii_x, ccii_z, camp, buf, i_bin,
                  values["dist_cap"] + c_wo, ap["vin"])


# ==============================================================================
# Section
# ==============================================================================

def dvo_dt(p, code, v_o, v_in):
    # The B amplifier's input is a diode, so IN is clamped at zero current
    # where the z output would pull more than the bias bank feeds into Z.
    i_x = p.ta(v_o - v_in)
    i_in = max(p.i_bin[code] + p.ccii_z(i_x), 0.0)
    return -p.camp[code](i_in) / p.c_o


def v_out(p, v_o, v_in):
    i_x = p.ta(v_o - v_in)
    v_x = p.ccii_y(v_in) + p.ccii_x(i_x) - p.ccii_x(0.0)
    return p.buf(v_x)


def rest_level(p, code):
    """V_O at which the loop is at rest with V_IN at its DC level, by bisection."""
    low, high = p.v_in + p.ta.x[1], p.v_in + p.ta.x[-2]
    if not dvo_dt(p, code, low, p.v_in) > 0 > dvo_dt(p, code, high, p.v_in):
        raise RunError(f"code {code}: no rest level of O on the swept curves")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if dvo_dt(p, code, middle, p.v_in) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def transient(p, code, mvpp, frequency):
    """Time and V_OUT with a tone at VIN, by fourth-order Runge-Kutta."""
    step = 1 / (frequency * SAMPLES)
    count = SAMPLES * (math.ceil(SETTLE * frequency) + PERIODS)
    t = step * np.arange(count + 1)
    v_in = p.v_in + 0.5e-3 * mvpp * np.sin(2 * math.pi * frequency * t)
    v_mid = p.v_in + 0.5e-3 * mvpp * np.sin(2 * math.pi * frequency * (t[:-1] + step / 2))

    v_o = np.empty(count + 1)
    v_o[0] = rest_level(p, code)
    for k in range(count):
        k1 = dvo_dt(p, code, v_o[k], v_in[k])
        k2 = dvo_dt(p, code, v_o[k] + step / 2 * k1, v_mid[k])
        k3 = dvo_dt(p, code, v_o[k] + step / 2 * k2, v_mid[k])
        k4 = dvo_dt(p, code, v_o[k] + step * k3, v_in[k + 1])
        v_o[k + 1] = v_o[k] + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return t, v_out(p, v_o, v_in)


def thd(p, code, mvpp, frequency):
    t, v = transient(p, code, mvpp, frequency)
    try:
        return thd_dbc(t, v, frequency, PERIODS)
    except ValueError as error:
        raise RunError(f"code {code}, {mvpp} mVpp: {error}") from None


# ==============================================================================
# Command line
# ==============================================================================

def write_table(path, figures, folder, header):
    tones = [f"{mvpp}mVpp" for mvpp in AMPLITUDES_MVPP]
    tones.append(f"{HIGH_TONE[0]}mVpp/{HIGH_TONE[1] / 1e6:g}MHz")
    lines = ["# THD at VOUT in dBc, all-pass, from the model on the blocks' DC curves",
             f"# run {folder}, header {header}",
             "# tones at 1 MHz unless marked",
             f"{'code':<6}" + "".join(f"{tone:>16}" for tone in tones)]
    per_code = len(tones)
    for code in CODES:
        row = figures[code * per_code:(code + 1) * per_code]
        lines.append(f"{code:<6}" + "".join(f"{value:>16.1f}" for _, value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run(args):
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (args.header, args.netlist, args.macro_log):
        if not Path(path).is_file():
            raise RunError(f"{path} is missing")
    op = model.operating_points(Path(args.macro_log).read_text(errors="replace"))
    if not all(math.isfinite(value) for point in op.values() for value in point.values()):
        raise RunError(f"{args.macro_log}: an .op level is not finite")
    c_wo = model.wire_loads(Path.cwd())["o"]

    model.spiceinit(folder)
    deck = sweeps_deck(Path(args.header).resolve(), Path(args.netlist).resolve(), op)
    text = model.ngspice(folder, "sweeps", deck, sweep_outputs())
    blocks = read_blocks(folder, text, op, c_wo)

    figures = [(figure_name(*case), thd(blocks, *case)) for case in cases()]
    write_table(args.out, figures, folder, args.header)
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python3 -m seatune.distortion",
                                  description="THD at VOUT from the model with the "
                                  "blocks' DC transfer curves, at one corner")
    top.add_argument("folder", help="run folder for the sweeps")
    top.add_argument("--header", required=True, help="the corner's header")
    top.add_argument("--netlist", required=True, help="the corner's cells")
    top.add_argument("--macro-log", required=True, help="macro.log of the model bench")
    top.add_argument("--out", required=True, help="table to write")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = run(args)
    except (OSError, ValueError, RunError) as error:
        print(f"seatune.distortion: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
