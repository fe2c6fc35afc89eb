# ==============================================================================
# model.py  Model of the section's errors and noise, from block runs
# ==============================================================================
#
# The section, with the blocks' finite impedances (s = j 2 pi f):
#
#   CCII x port    i_x = (V_X - a V_IN - v_nx) / Z_x          current into x
#   x to z         i_z = k_z i_x                               current out of z
#   node Z         i_in = (i_z + i_nz) Y_bin / (Y_bin + Y_zo + s C_wz)
#   B amplifier    i_b = B i_in + i_nb                         drawn out of O
#   node X         gm V_O - gm_n V_IN + i_nt = i_x + Y_X V_X
#                  Y_X = Y_ta + Y_bi + s C_wx
#   node O         Y_O V_O = -i_b,  Y_O = s C + s C_wo + Y_tp + Y_bo
#   buffer         V_OUT = A(f) (V_X + v_nb)
#
# Each of gm, gm_n, a, Z_x, k_z and B carries the two poles and the zero that
# its block run shows, every admittance Y is a conductance, a capacitance and
# the real part of a capacitance seen through a lagging gain, and the buffer's
# A(f) is its block run's response as it stands. With V_IN = 1 and no noise
# this gives K(s) = V_X / V_IN, which for a = 1, ideal blocks and gm Rx = 2 is
# the all-pass (B gm - s C (gm Rx - 1)) / (B gm + s C).
#
# The blocks are simulated one at a time at the operating point that the whole
# macro gives their ports at the corner (read from the macro's .op), so each is
# biased by the servo and the bias bank as it is in the section.

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from seatune import response
from seatune.measure import FIGURE_LINE
from seatune.netlist import spice_number
from seatune.record import table, wrapped

BOLTZMANN = 1.380649e-23
CODES = range(8)

# Bands of the fits: the low-frequency value is read at F_LOW, and each pole
# or capacitance is fitted over F_FIT, which holds every code's pole.
F_LOW = 1e5
F_FIT = (1e6, 3e7)
# The sweeps of the runs, and the noise band of the specification
AC_SWEEP = "dec 50 1e5 1e8"
# The load on VOUT in every bench, besides the wire's estimate
C_LOAD = 2e-12
NOISE_BAND = (1e5, 1e7)


# ==============================================================================
# Parametric forms
# ==============================================================================

def lag(f, f_p, f_n, f_z):
    """(1 + j f/f_z) / (1 + j f/f_p - (f/f_n)^2): two poles and a zero, as a
    mirror's pole with the feed-forward of its gate capacitance gives them.
    f_p is set by the sum of the pole time constants and f_n by their product.
    A negative f_z is a right-half-plane zero."""
    f = np.asarray(f)
    return (1 + 1j * f / f_z) / (1 + 1j * f / f_p - (f / f_n) ** 2)


def lag_hz(f_p, f_n, f_z):
    """The single pole with the same phase slope at low frequency."""
    return 1 / (1 / f_p - 1 / f_z)


# No lag at all
NO_LAG = [math.inf, math.inf, math.inf]


def admittance(f, y):
    """y = [g, c, d]: g + s c + s^2 d, a conductance and a capacitance, and the
    real part that a capacitance gives when it is seen through a lagging gain."""
    g, c, d = y
    s = 2j * math.pi * np.asarray(f)
    return g + s * c + s * s * d


# ==============================================================================
# Parameters of the blocks
# ==============================================================================

@dataclass
class Section:
    """One corner's block parameters. Each transfer is a low-frequency value and
    its lag [f_p, f_n, f_z], each admittance [g, c, d]."""
    corner: str
    temp: float
    # TA, blocks run: gm from INP and from INN, output at ZC, input at INP
    gm: float
    gm_lag: list
    gm_n: float
    gm_n_lag: list
    y_ta: list
    y_tp: list
    # CCII in each state, blocks run: a, Rx, x to z, and the z output
    a: dict
    a_lag: dict
    rx: dict
    rx_lag: dict
    k_z: dict
    k_z_lag: dict
    y_zo: dict
    # B amplifier at every code, blocks run: B, its input and its output
    b: list
    b_lag: list
    y_bin: list
    y_bo: list
    # Buffer, blocks run: the follower's response as run, and its input
    buf_f: list
    buf_re: list
    buf_im: list
    y_bi: list
    # The 20 pF capacitor at the corner (blocks run) and the estimated wire loads
    c: float
    c_wx: float
    c_wz: float
    c_wo: float
    # Noise densities (noise run), on the model's frequency grid
    noise_f: list = field(default_factory=list)
    s_nt: list = field(default_factory=list)     # TA output current, A^2/Hz
    s_nx: list = field(default_factory=list)     # CCII open x voltage, V^2/Hz
    s_nz: list = field(default_factory=list)     # CCII z current, A^2/Hz
    s_nb: list = field(default_factory=list)     # B amplifier with its bias, A^2/Hz
    s_buf: list = field(default_factory=list)    # buffer output voltage, V^2/Hz
    # The lead resistor in series with the capacitor (blocks run)
    r_z: float = 0.0

    def gm_rx(self, state):
        return self.gm * self.rx[state]


STATES = ("allpass", "lowpass")


# ==============================================================================
# The section's equations
# ==============================================================================

def nodes(p, f, code, state, sources=None):
    """Solve the three equations for V_X, V_O and i_x at each frequency.

    sources: V_IN and the noise sources i_nt, v_nx, i_nz, i_nb (default V_IN = 1).
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    src = {"v_in": 1.0, "i_nt": 0.0, "v_nx": 0.0, "i_nz": 0.0, "i_nb": 0.0}
    src.update(sources or {})

    gm = p.gm * lag(f, *p.gm_lag)
    gm_n = p.gm_n * lag(f, *p.gm_n_lag)
    a = p.a[state] * lag(f, *p.a_lag[state])
    z_x = p.rx[state] * lag(f, *p.rx_lag[state])
    k_z = p.k_z[state] * lag(f, *p.k_z_lag[state])
    b = p.b[code] * lag(f, *p.b_lag[code])
    y_bin = admittance(f, p.y_bin[code])
    share = y_bin / (y_bin + admittance(f, p.y_zo[state]) + s * p.c_wz)
    y_x = admittance(f, p.y_ta) + admittance(f, p.y_bi) + s * p.c_wx
    y_cap = s * p.c / (1 + s * p.r_z * p.c)
    y_o = y_cap + s * p.c_wo + admittance(f, p.y_tp) + admittance(f, p.y_bo[code])

    v_x = np.empty(len(f), dtype=complex)
    v_o = np.empty(len(f), dtype=complex)
    i_x = np.empty(len(f), dtype=complex)
    for k in range(len(f)):
        # unknowns (V_X, V_O, i_x)
        m = np.array([
            [-1.0, 0.0, z_x[k]],                        # x port
            [-y_x[k], gm[k], -1.0],                     # node X
            [0.0, y_o[k], b[k] * share[k] * k_z[k]],    # node O
        ], dtype=complex)
        rhs = np.array([
            -a[k] * src["v_in"] - src["v_nx"],
            gm_n[k] * src["v_in"] - src["i_nt"],
            -b[k] * share[k] * src["i_nz"] - src["i_nb"],
        ], dtype=complex)
        v_x[k], v_o[k], i_x[k] = np.linalg.solve(m, rhs)
    return v_x, v_o, i_x


def buffer(p, f):
    """A(f) of the buffer's block run, interpolated on log f."""
    f = np.asarray(f, dtype=float)
    grid = np.log(np.asarray(p.buf_f))
    if np.any(f < p.buf_f[0] * 0.999) or np.any(f > p.buf_f[-1] * 1.001):
        raise ValueError("frequency outside the buffer's block run")
    return np.interp(np.log(f), grid, p.buf_re) + 1j * np.interp(np.log(f), grid, p.buf_im)


def k_of_s(p, f, code, state):
    """K(s) = V_X / V_IN."""
    return nodes(p, f, code, state)[0]


def vout(p, f, code, state):
    """V_OUT / V_IN, with the buffer's response."""
    return k_of_s(p, f, code, state) * buffer(p, f)


def minus90_hz(p, code, state="allpass"):
    f = np.logspace(5, 8, 3001)
    return response.minus90_hz(f, k_of_s(p, f, code, state))


def input_noise(p, code=2, r_source=1e3):
    """Input-referred noise density (V^2/Hz) on the noise grid, and its rms (V)
    over the specification's band, each block's source taken as uncorrelated
    with the others, and the 1 kOhm source resistor's own noise included."""
    f = np.asarray(p.noise_f)
    a_buf = buffer(p, f)
    h = k_of_s(p, f, code, "allpass") * a_buf
    out = np.zeros(len(f))
    for name, density in (("i_nt", p.s_nt), ("v_nx", p.s_nx),
                          ("i_nz", p.s_nz), ("i_nb", p.s_nb)):
        v_x = nodes(p, f, code, "allpass", {"v_in": 0.0, name: 1.0})[0]
        out += np.abs(v_x * a_buf) ** 2 * np.asarray(density)
    out += np.asarray(p.s_buf)
    kelvin = p.temp + 273.15
    density = out / np.abs(h) ** 2 + 4 * BOLTZMANN * kelvin * r_source
    band = (f >= NOISE_BAND[0] * 0.999) & (f <= NOISE_BAND[1] * 1.001)
    return f, density, math.sqrt(np.trapezoid(density[band], f[band]))


# ==============================================================================
# Decks
# ==============================================================================

PINS = """\
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg
vsig   sig    0     dc {vin_dc} ac 1
rsig   sig    vin   1k
vb0    b0s    0     {vdd*(code-2*floor(code/2))}
vb1    b1s    0     {vdd*(floor(code/2)-2*floor(code/4))}
vb2    b2s    0     {vdd*floor(code/4)}
vlp    lps    0     {vdd*lp}
vpd    pds    0     0
rb0    b0s    b0    1k
rb1    b1s    b1    1k
rb2    b2s    b2    1k
rlp    lps    lpin  1k
rpd    pds    pd    1k
"""

# Nodes of the macro whose .op voltages bias the block runs
OP_NODES = ["vin", "x", "o", "z", "ita", "irx", "isetb", "ibuf", "pdo", "pdbo",
            "bo0", "bo1", "bo2"]


def preamble(title, header, netlist, root, macro=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    if macro:
        lines.append(f".include {root}/spice/seatune.spice")
    return "\n".join(lines) + "\n"


def op_prints(tag):
    """Print each bias node of the macro as 'op_TAG_NODE = value'."""
    lines = []
    for node in OP_NODES:
        net = "vin" if node == "vin" else f"xdut.{node}"
        lines.append(f"  let op_{tag}_{node} = v({net})")
        lines.append(f"  print op_{tag}_{node}")
    return "\n".join(lines)


def macro_response_lines(name):
    """AC of the macro, V_X/V_IN and V_OUT/V_IN written to NAME.txt."""
    return [f"ac {AC_SWEEP}",
            "let hx_re = real(v(xdut.x)/v(vin))",
            "let hx_im = imag(v(xdut.x)/v(vin))",
            "let ho_re = real(v(vout)/v(vin))",
            "let ho_im = imag(v(vout)/v(vin))",
            f"wrdata {name}.txt hx_re hx_im ho_re ho_im",
            "destroy all"]


def macro_deck(header, netlist, root):
    """The whole macro: .op at every code in all-pass and at code 2 in low-pass,
    and the all-pass response at X and VOUT at every code."""
    loop = []
    for code in CODES:
        loop += [f"alterparam code={code}", "reset", "op", op_prints(f"ap{code}")]
        loop += macro_response_lines(f"macro_code{code}")
    loop += ["alterparam code=2", "alterparam lp=1", "reset", "op", op_prints("lp2")]
    loop += macro_response_lines("macro_lp2")
    return (preamble("seatune model: whole macro, op and AC at every code", header,
                     netlist, root, macro=True)
            + ".param code=2 lp=0\n.param vin_dc={vdd/2}\n" + PINS
            + "xdut   vdd 0 vin vout iref b0 b1 b2 lpin pd  seatune\n"
            + f"cload  vout   0     {C_LOAD:g}\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(loop) + "\n.endc\n.end\n")


def bias(name, node, dc, wire):
    """A bias port held at its DC level through a choke, so that at AC it is
    as free as behind the bias bank's cascodes, with its wire's capacitance."""
    return "\n".join([source(name, f"{node}_dc", dc), f"l{name[1:]} {node}_dc {node} 1",
                       f"c{name[1:]} {node} 0 {wire:.6g}"])


def source(name, node, dc, ac=0):
    """A held port: a voltage source at its DC level, with an AC magnitude."""
    level = dc if isinstance(dc, str) else f"{dc:.9g}"
    return f"{name:<12} {node:<10} 0 dc {level} ac {ac}"


def blocks_deck(header, netlist, root, op, loads):
    """Every block alone, its ports held at the macro's .op voltages.

    Three AC runs: forward (inputs driven), reverse (x, ZC and OUT driven) and
    z (the CCII's z driven)."""
    ap, lp = op["ap2"], op["lp2"]
    rails = [source("vpd", "pd", ap["pdo"]), source("vpdb", "pdb", ap["pdbo"])]
    lines = [f"vdd vdd 0 {{vdd}}"] + rails
    forward, reverse, zrun, outputs = [], [], [], []

    # TA: INP on O, INN on VIN, ZC on X
    lines += [source("vta_inp", "ta_inp", ap["o"]), source("vta_inn", "ta_inn", ap["vin"]),
              source("vta_zc", "ta_zc", ap["x"]), bias("vta_ita", "ta_ita", ap["ita"], loads["ita"]),
              "xta vdd 0 ta_inp ta_inn ta_zc ta_ita pd pdb ta_inn pdb pd seatune_ta"]
    forward += ["vta_inp"]
    reverse += ["vta_zc"]
    outputs += ["i(vta_zc)", "i(vta_inp)"]

    # A second TA driven at INN, whose path to ZC runs through other mirrors
    lines += [source("vtn_inp", "tn_inp", ap["o"]), source("vtn_inn", "tn_inn", ap["vin"]),
              source("vtn_zc", "tn_zc", ap["x"]), bias("vtn_ita", "tn_ita", ap["ita"], loads["ita"]),
              "xtn vdd 0 tn_inp tn_inn tn_zc tn_ita pd pdb tn_inn pdb pd seatune_ta"]
    forward += ["vtn_inn"]
    outputs += ["i(vtn_zc)"]

    # CCII in each state: Y on VIN, X on X, Z on Z
    for state, o in (("ap", ap), ("lp", lp)):
        lines += [source(f"v{state}_y", f"{state}_y", o["vin"]),
                  source(f"v{state}_x", f"{state}_x", o["x"]),
                  source(f"v{state}_z", f"{state}_z", o["z"]),
                  bias(f"v{state}_irx", f"{state}_irx", o["irx"], loads["irx"]),
                  f"x{state} vdd 0 {state}_y {state}_x {state}_z {state}_irx pd pdb {state}_rdyb seatune_ccii"]
        forward += [f"v{state}_y"]
        reverse += [f"v{state}_x"]
        zrun += [f"v{state}_z"]
        outputs += [f"i(v{state}_x)", f"i(v{state}_z)"]

    # B amplifier at every code: IN on Z, OUT on O, the code lines as in the macro
    for code in CODES:
        o = op[f"ap{code}"]
        n = f"b{code}"
        lines += [source(f"v{n}_in", f"{n}_in", o["z"]), source(f"v{n}_out", f"{n}_out", o["o"]),
                  bias(f"v{n}_set", f"{n}_set", o["isetb"], loads["isetb"]),
                  source(f"v{n}_c0", f"{n}_c0", o["bo0"]), source(f"v{n}_c1", f"{n}_c1", o["bo1"]),
                  source(f"v{n}_c2", f"{n}_c2", o["bo2"]),
                  f"x{n} vdd 0 {n}_in {n}_out {n}_set {n}_c0 {n}_c1 {n}_c2 pd pdb seatune_camp"]
        forward += [f"v{n}_in"]
        reverse += [f"v{n}_out"]
        outputs += [f"i(v{n}_in)", f"i(v{n}_out)"]

    # Buffer: a follower on X into its load
    lines += [source("vbf_inp", "bf_inp", ap["x"]),
              bias("vbf_ib", "bf_ib", ap["ibuf"], loads["ibuf"]),
              "xbf vdd 0 bf_inp bf_out bf_out bf_ib pd pdb ap_irx bf_inp pdb pd seatune_buf",
              f"cbf_load bf_out 0 {C_LOAD + loads['vout']:.6g}"]
    forward += ["vbf_inp"]
    outputs += ["v(bf_out)", "i(vbf_inp)"]

    # The capacitor
    lines += [source("vcp", "cp_top", ap["o"]), "xcp cp_top 0 seatune_cap"]
    forward += ["vcp"]
    outputs += ["i(vcp)"]

    def run(name, driven):
        body = [f"alter {src} acmag={1 if src in driven else 0}"
                for src in forward + reverse + zrun]
        body += [f"ac {AC_SWEEP}"]
        names = []
        for k, vector in enumerate(outputs):
            body += [f"let re{k} = real({vector})", f"let im{k} = imag({vector})"]
            names += [f"re{k}", f"im{k}"]
        body += [f"wrdata blocks_{name}.txt {' '.join(names)}", "destroy all"]
        return body

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += run("forward", forward) + run("reverse", reverse) + run("z", zrun)
    return (preamble("seatune model: block runs", header, netlist, root)
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"), outputs


def noise_deck(header, netlist, root, op, loads):
    """Each block's noise at code 2 in all-pass, each output on its own run:
    the TA's ZC current, the CCII's open x voltage and z current, the B
    amplifier's OUT current with the bias bank that feeds it, and the buffer's
    output. Currents are read through current-controlled voltage sources of
    1 V/A, which are noiseless."""
    ap = op["ap2"]
    lines = ["vdd vdd 0 {vdd}", source("vpd", "pd", ap["pdo"]), source("vpdb", "pdb", ap["pdbo"])]
    # TA
    lines += [source("vta_inp", "ta_inp", ap["o"], 1), source("vta_inn", "ta_inn", ap["vin"]),
              source("vta_zc", "ta_zc", ap["x"]), source("vta_ita", "ta_ita", ap["ita"]),
              "xta vdd 0 ta_inp ta_inn ta_zc ta_ita pd pdb ta_inn pdb pd seatune_ta",
              "hta nta 0 vta_zc 1"]
    # CCII, x open as in the section
    lines += [source("vcc_y", "cc_y", ap["vin"], 1), source("vcc_z", "cc_z", ap["z"]),
              source("vcc_irx", "cc_irx", ap["irx"]),
              "xcc vdd 0 cc_y cc_x cc_z cc_irx pd pdb cc_rdyb seatune_ccii",
              "hcc ncz 0 vcc_z 1"]
    # B amplifier at code 2 with its bias bank; the bank's other outputs are held
    lines += ["vbrefs brefs 0 {vdd}", "ibref brefs biref 10u", "rbref brefs biref 10meg",
              source("vbb0", "bb0", 0.0), source("vbb1", "bb1", "{vdd}"),
              source("vbb2", "bb2", 0.0), source("vblp", "blp", 0.0), source("vbpd", "bpd", 0.0),
              source("vbita", "bita", ap["ita"]), source("vbirx", "birx", ap["irx"]),
              source("vbibuf", "bibuf", ap["ibuf"]),
              source("vbout", "bout", ap["o"], 1),
              "xbbias vdd 0 biref bigm bb0 bb1 bb2 blp bpd bita birx bisetb bz bibuf birefo"
              " bpdo bpdbo bbo0 bbo1 bbo2 seatune_bias",
              "xbref vdd 0 birefo bigm btg btg bpdo bpdbo bbg bbgb brdyb seatune_ref",
              "xbamp vdd 0 bz bout bisetb bbo0 bbo1 bbo2 bpdo bpdbo seatune_camp",
              "hbo nbo 0 vbout 1"]
    # Buffer
    lines += [source("vbf_inp", "bf_inp", ap["x"], 1), source("vbf_ib", "bf_ib", ap["ibuf"]),
              "xbf vdd 0 bf_inp bf_out bf_out bf_ib pd pdb cc_irx bf_inp pdb pd seatune_buf",
              f"cbf_load bf_out 0 {C_LOAD + loads['vout']:.6g}"]
    runs = [("nt", "v(nta)", "vta_inp"), ("nx", "v(cc_x)", "vcc_y"), ("nz", "v(ncz)", "vcc_y"),
            ("nb", "v(nbo)", "vbout"), ("buf", "v(bf_out)", "vbf_inp")]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, (name, output, src) in enumerate(runs):
        control += [f"noise {output} {src} dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                    f"setplot noise{2 * k + 1}",
                    f"let s_{name} = onoise_spectrum^2",
                    f"wrdata noise_{name}.txt s_{name}"]
    return (preamble("seatune model: block noise", header, netlist, root)
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# ==============================================================================
# Runs
# ==============================================================================

class RunError(RuntimeError):
    """A simulation that failed or printed what could not be read."""


def spiceinit(folder):
    """ngspice's start-up file for the runs: one thread and the kit's OSDI models."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise RunError(f"no OSDI models under {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck, outputs=()):
    """Run one deck in folder; fail on an error, a non-zero exit or a missing output."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    # A singular matrix that gmin stepping then resolves is only a warning.
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|no such vector|failed|aborted|timestep too small",
                           line, re.IGNORECASE)]
    if status != 0 or errors:
        raise RunError(f"{name}: ngspice exit {status}; " + "; ".join(errors[:3]))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RunError(f"{name}: no {', '.join(missing)} written")
    return text


def printed(text, prefix):
    """'name = value' lines whose name starts with prefix."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).startswith(prefix):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"unparsed line {line.strip()!r}") from None
    return values


def operating_points(text):
    """{'ap0': {'x': ...}, ..., 'lp2': {...}} from the macro's printed .op."""
    values = printed(text, "op_")
    points = {}
    for tag in [f"ap{code}" for code in CODES] + ["lp2"]:
        points[tag] = {}
        for node in OP_NODES:
            key = f"op_{tag}_{node}"
            if key not in values:
                raise RunError(f"macro .op: no {key}")
            points[tag][node] = values[key]
    return points


def read_table(path, columns=None):
    """A wrdata file with its names on the first line: frequency and columns."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise RunError(f"{path}: a line is not numeric") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: ragged or not finite")
    if columns is not None and len(names) != columns + 1:
        raise RunError(f"{path}: {len(names) - 1} columns, expected {columns}")
    return names, data


def complex_columns(path, count):
    """frequency and count complex columns written as re0 im0 re1 im1 ..."""
    _, data = read_table(path, 2 * count)
    f = data[:, 0]
    return f, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


# ==============================================================================
# Parameters from the runs
# ==============================================================================

def wire_loads(root):
    """The estimated wire loads of the macro's SPICE (farads by net)."""
    loads = {}
    for name in ("seatune_vdcc", "seatune"):
        for line in (Path(root) / "spice" / f"{name}.spice").read_text().splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0].lower().startswith("cw"):
                loads[fields[1].lower()] = spice_number(fields[3])
    for net in ("x", "z", "o", "vout"):
        if net not in loads:
            raise RunError(f"no estimated wire load on {net.upper()} in spice/")
    return loads


def band(f, span):
    return (f >= span[0] * 0.999) & (f <= span[1] * 1.001)


def at(f, values, frequency):
    """The value at the sweep point nearest frequency."""
    return values[int(np.argmin(np.abs(np.log(f / frequency))))]


def fit_lag(f, h, span=F_FIT):
    """h0 at F_LOW, and [f_p, f_n, f_z] of lag() by linear least squares of
    h (1 + s a1 + s^2 a2) = h0 (1 + s tz) over span. Where the band shows no
    second pole (a2 of either sign within the fit's noise), one pole and the
    zero are fitted instead."""
    h0 = at(f, h, F_LOW).real
    m = band(f, span)
    s = 2j * math.pi * f[m]
    rhs = h0 - h[m]

    def solve(columns):
        rows = np.column_stack(columns)
        return np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                               np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]

    a1, a2, tz = solve([h[m] * s, h[m] * s * s, -h0 * s])
    if not a2 > 0:
        (a1, tz), a2 = solve([h[m] * s, -h0 * s]), 0.0
    if not a1 > 1 / (2 * math.pi * 1e12):
        raise RunError("a block's transfer shows no lag to fit")
    f_n = 1 / (2 * math.pi * math.sqrt(a2)) if a2 > 0 else math.inf
    f_z = 1 / (2 * math.pi * tz) if tz != 0 else math.inf
    return h0, [1 / (2 * math.pi * a1), f_n, f_z]


def fit_series_rc(f, y, span=F_FIT):
    """[r, c] of a resistor in series with a capacitor, 1/y = r + 1/(s c),
    by least squares over span."""
    m = band(f, span)
    w = 2 * math.pi * f[m]
    z = 1 / y[m]
    r = float(np.mean(z.real))
    inverse_c = float(-np.sum(z.imag / w) / np.sum(1 / w ** 2))
    return [r, 1 / inverse_c]


def fit_admittance(f, y, span=F_FIT):
    """[g, c, d] of admittance(): g at F_LOW, c and d by least squares over span."""
    w = 2 * math.pi * f
    m = band(f, span)
    g = at(f, y, F_LOW).real
    c = float(np.sum(w[m] * y[m].imag) / np.sum(w[m] ** 2))
    d = float(-np.sum(w[m] ** 2 * (y[m].real - g)) / np.sum(w[m] ** 4))
    return [g, c, d]


def block_vectors(folder, outputs):
    """The three AC runs of the blocks deck, each vector by its name."""
    runs = {}
    for run in ("forward", "reverse", "z"):
        f, columns = complex_columns(Path(folder) / f"blocks_{run}.txt", len(outputs))
        runs[run] = dict(zip(outputs, columns))
    return f, runs


def noise_densities(folder, f_grid=None):
    densities = {}
    for name in ("nt", "nx", "nz", "nb", "buf"):
        names, data = read_table(Path(folder) / f"noise_{name}.txt", 1)
        if f_grid is None:
            f_grid = data[:, 0]
        elif len(data) != len(f_grid) or not np.allclose(data[:, 0], f_grid):
            raise RunError(f"noise_{name}.txt: frequencies differ from the other runs")
        densities[name] = data[:, 1]
    return f_grid, densities


def section_from_runs(folder, outputs, loads, corner, temp):
    """Every parameter of Section from the blocks and noise runs in folder.

    Current signs: i(V) of a holding source is the current that leaves its node
    into the source, so a block's current into its port is -i(V)."""
    f, r = block_vectors(folder, outputs)
    fwd, rev, zrun = r["forward"], r["reverse"], r["z"]
    values = {"corner": corner, "temp": temp}

    # TA: ZC current per volt at INP and at INN (forward), ZC admittance (reverse)
    values["gm"], values["gm_lag"] = fit_lag(f, fwd["i(vta_zc)"])
    values["gm_n"], values["gm_n_lag"] = fit_lag(f, -fwd["i(vtn_zc)"])
    values["y_ta"] = fit_admittance(f, -rev["i(vta_zc)"])
    values["y_tp"] = fit_admittance(f, -fwd["i(vta_inp)"])

    # CCII: Z_x = V_X / i_x with Y held (reverse); a = i_x Z_x per volt at Y
    # with X held (forward); k_z = z current per x current (reverse)
    for key in ("a", "a_lag", "rx", "rx_lag", "k_z", "k_z_lag", "y_zo"):
        values[key] = {}
    for state, tag in zip(STATES, ("ap", "lp")):
        i_x = -rev[f"i(v{tag}_x)"]
        z_x = 1 / i_x
        values["rx"][state], values["rx_lag"][state] = fit_lag(f, z_x)
        values["a"][state], values["a_lag"][state] = fit_lag(f, fwd[f"i(v{tag}_x)"] * z_x)
        values["k_z"][state], values["k_z_lag"][state] = fit_lag(f, rev[f"i(v{tag}_z)"] / i_x)
        values["y_zo"][state] = fit_admittance(f, -zrun[f"i(v{tag}_z)"])

    # B amplifier: OUT current per IN current (forward), both admittances
    for key in ("b", "b_lag", "y_bin", "y_bo"):
        values[key] = []
    for code in CODES:
        i_in, i_out = -fwd[f"i(vb{code}_in)"], -fwd[f"i(vb{code}_out)"]
        b, b_lag = fit_lag(f, i_out / i_in)
        values["b"].append(b)
        values["b_lag"].append(b_lag)
        values["y_bin"].append(fit_admittance(f, i_in))
        values["y_bo"].append(fit_admittance(f, -rev[f"i(vb{code}_out)"]))

    # Buffer and capacitor
    values["buf_f"] = list(f)
    values["buf_re"], values["buf_im"] = list(fwd["v(bf_out)"].real), list(fwd["v(bf_out)"].imag)
    values["y_bi"] = fit_admittance(f, -fwd["i(vbf_inp)"])
    values["r_z"], values["c"] = fit_series_rc(f, -fwd["i(vcp)"])
    values["c_wx"], values["c_wz"], values["c_wo"] = loads["x"], loads["z"], loads["o"]

    noise_f, s = noise_densities(folder)
    values.update(noise_f=list(noise_f), s_nt=list(s["nt"]), s_nx=list(s["nx"]),
                  s_nz=list(s["nz"]), s_nb=list(s["nb"]), s_buf=list(s["buf"]))
    return Section(**values)


def macro_response(folder, name):
    """Frequency, V_X/V_IN and V_OUT/V_IN of one macro AC run."""
    f, (h_x, h_out) = complex_columns(Path(folder) / f"{name}.txt", 2)
    return f, h_x, h_out


# ==============================================================================
# One corner: the runs and the model's figures
# ==============================================================================

def run_corner(folder, header, netlist, root, corner, temp):
    """The macro, blocks and noise runs in folder, and the Section they give."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunError(f"{path} is missing")
    spiceinit(folder)
    text = ngspice(folder, "macro", macro_deck(header, netlist, root),
                   [f"macro_code{code}.txt" for code in CODES] + ["macro_lp2.txt"])
    op = operating_points(text)
    loads = wire_loads(root)
    deck, outputs = blocks_deck(header, netlist, root, op, loads)
    ngspice(folder, "blocks", deck, [f"blocks_{run}.txt" for run in ("forward", "reverse", "z")])
    ngspice(folder, "noise", noise_deck(header, netlist, root, op, loads),
            [f"noise_{name}.txt" for name in ("nt", "nx", "nz", "nb", "buf")])
    return section_from_runs(folder, outputs, loads, corner, temp)


def figures(p, folder):
    """The model's figures and its -90 degree error against the macro's AC."""
    out = [("gm_ms", p.gm * 1e3), ("f_ta_mhz", lag_hz(*p.gm_lag) / 1e6),
           ("gm_n_ms", p.gm_n * 1e3), ("f_tn_mhz", lag_hz(*p.gm_n_lag) / 1e6),
           ("c_pf", p.c * 1e12), ("r_z_ohm", p.r_z),
           ("rout_ta_mohm", 1e-6 / p.y_ta[0]), ("rout_b_code7_mohm", 1e-6 / p.y_bo[7][0]),
           ("f_b_code2_mhz", lag_hz(*p.b_lag[2]) / 1e6)]
    for state, tag in zip(STATES, ("ap", "lp")):
        out += [(f"a_{tag}", p.a[state]), (f"rx_{tag}_kohm", p.rx[state] / 1e3),
                (f"gmrx_{tag}", p.gm_rx(state)), (f"kz_{tag}", p.k_z[state]),
                (f"f_xz_{tag}_mhz", lag_hz(*p.k_z_lag[state]) / 1e6)]
    errors = []
    for code in CODES:
        f, h_x, _ = macro_response(folder, f"macro_code{code}")
        transistors = response.minus90_hz(f, h_x)
        modelled = minus90_hz(p, code)
        error = 100 * (modelled / transistors - 1)
        errors.append(abs(error))
        out += [(f"b_code{code}", p.b[code]), (f"f90_code{code}_mhz", modelled / 1e6),
                (f"f90_code{code}_transistors_mhz", transistors / 1e6),
                (f"f90_code{code}_err_pct", error)]
    out.append(("f90_err_pct", max(errors)))

    # All-pass magnitude at VOUT (code 2) and low-pass gain, model and transistors
    f, _, h_out = macro_response(folder, "macro_code2")
    m = band(f, (1e5, 20e6))
    mag = 20 * np.log10(np.abs(vout(p, f[m], 2, "allpass")))
    run = 20 * np.log10(np.abs(h_out[m]))
    out += [("mag_max_db", float(mag.max())), ("mag_min_db", float(mag.min())),
            ("mag_max_transistors_db", float(run.max())),
            ("mag_min_transistors_db", float(run.min()))]
    f, _, h_lp = macro_response(folder, "macro_lp2")
    lp = 20 * math.log10(abs(vout(p, np.array([F_LOW]), 2, "lowpass")[0]))
    out += [("lp_gain_db", lp),
            ("lp_gain_transistors_db", 20 * math.log10(abs(at(f, h_lp, F_LOW))))]
    out.append(("in_uvrms", input_noise(p)[2] * 1e6))
    return out


def save(p, path):
    Path(path).write_text(json.dumps(asdict(p), indent=1, default=float) + "\n")


def load(path):
    return Section(**json.loads(Path(path).read_text()))


def command_bench(args):
    """The command bench: the environment that signoff sets gives the corner."""
    env = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise RunError(f"{name} is not set")
        env[name] = os.environ[name]
    folder = Path(env["SIGNOFF_DIR"])
    p = run_corner(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path.cwd(),
                   env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]))
    save(p, folder / "model.json")
    return figures(p, folder)


# ==============================================================================
# The sweep over temperature
# ==============================================================================

# Every 10 C over the range, and its top end
SWEEP_TEMPS = list(range(-40, 101, 10)) + [105]
# Each process takes its supply and resistor and capacitor corners from the
# sign-off corner named here.
SWEEP_PROCESSES = {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}
# The rows' limits on the poles, for the record's misses
POLE_CODE0_MAX_MHZ = 2.0
POLE_CODE7_MIN_MHZ = 8.0


def at_temperature(header, temp):
    """The corner's header with its .temp line replaced."""
    lines = Path(header).read_text().splitlines()
    changed = [f".temp {temp}" if line.startswith(".temp ") else line for line in lines]
    if changed == lines and not any(line.startswith(".temp ") for line in lines):
        raise RunError(f"{header}: no .temp line")
    return "\n".join(changed) + "\n"


def sweep_point(job):
    process, template, temp, folder, root = job
    folder, template = Path(folder).resolve(), Path(template).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(at_temperature(template / "header.spice", temp))
    try:
        p = run_corner(folder, header, template / "cells.spice", root, process, temp)
        save(p, folder / "model.json")
        return process, temp, dict(figures(p, folder)), None
    except (RunError, OSError, ValueError) as error:
        return process, temp, None, str(error)


def sweep_record(points, command, templates):
    """The record of the sweep: every point, its misses and its failures."""
    conditions = [[process, corner, re.search(r"\.param vdd=(\S+)",
                                              (templates / corner / "header.spice").read_text())]
                  for process, corner in SWEEP_PROCESSES.items()]
    conditions = [[process, corner, vdd.group(1) if vdd else "?"]
                  for process, corner, vdd in conditions]
    done = [point for point in points if point[2] is not None]
    failed = [point for point in points if point[2] is None]

    poles = [[process, temp] + [f"{values[f'f90_code{code}_mhz']:.3f}" for code in CODES]
             + [f"{values['f90_err_pct']:.2f}"] for process, temp, values, _ in done]
    blocks = [[process, temp, f"{values['gm_ms']:.4f}", f"{values['a_ap']:.4f}",
               f"{values['gmrx_ap']:.3f}", f"{values['a_lp']:.4f}", f"{values['gmrx_lp']:.3f}",
               f"{values['b_code7']:.4f}", f"{values['in_uvrms']:.1f}"]
              for process, temp, values, _ in done]
    lines = [f"# {command}", "", "seatune: model sweep over temperature", "",
             "1. Conditions", "",
             "The block runs and the whole macro's .op and AC were made at every 10 C from "
             "-40 to 100 C and at 105 C, at each process with the supply and the resistor "
             "and capacitor corners of the sign-off corner named below. The conveyor core "
             "(seatune_ta, seatune_ccii, seatune_camp) ran from its extracted layout and "
             "the other cells from their schematics. Each pole is the -90 degree frequency "
             "at X in all-pass mode, from the model and from the macro's AC at the same "
             "point, and the noise is the model's .noise estimate, integrated from 100 kHz "
             "to 10 MHz at code 2.", "",
             table(["process", "sign-off corner", "VDD V"], conditions), "",
             "2. Poles from the model", "",
             "The model's -90 degree frequency in MHz at each code is listed below, with "
             "the largest difference from the transistors over the eight codes.", "",
             table(["process", "temp C"] + [f"code {code}" for code in CODES]
                   + ["worst error %"], poles), "",
             "3. Block parameters and noise", "",
             "The model's parameters at each point are listed below (B at code 7, noise "
             "in uVrms).", "",
             table(["process", "temp C", "gm mS", "a AP", "gm Rx AP", "a LP", "gm Rx LP",
                    "B code 7", "noise"], blocks)]

    misses = []
    for process, temp, values, _ in done:
        for source in ("model", "transistors"):
            suffix = "" if source == "model" else "_transistors"
            low = values[f"f90_code0{suffix}_mhz"]
            high = values[f"f90_code7{suffix}_mhz"]
            if low > POLE_CODE0_MAX_MHZ:
                misses.append(f"{process} {temp} C, {source}: code-0 pole {low:.3f} MHz "
                              f"above {POLE_CODE0_MAX_MHZ} MHz")
            if high < POLE_CODE7_MIN_MHZ:
                misses.append(f"{process} {temp} C, {source}: code-7 pole {high:.3f} MHz "
                              f"below {POLE_CODE7_MIN_MHZ} MHz")
        if values["f90_err_pct"] > 5.0:
            misses.append(f"{process} {temp} C: model error {values['f90_err_pct']:.2f}% "
                          "over 5%")
    worst = max(done, key=lambda point: point[2]["f90_err_pct"]) if done else None
    lines += ["", "4. Summary", ""]
    if worst:
        lines.append(f"The largest difference between the model and the transistors is "
                     f"{worst[2]['f90_err_pct']:.2f}% ({worst[0]}, {worst[1]} C).")
    lines.append("Points that miss a pole row's limit or the model's 5% are listed below."
                 if misses else "No point misses a pole row's limit or the model's 5%.")
    lines += [f"- {miss}" for miss in misses]
    if failed:
        lines += ["", "These points failed, and their figures are missing:"]
        lines += [f"- {process} {temp} C: {error}" for process, temp, _, error in failed]
    return wrapped("\n".join(lines)), bool(failed)


def command_sweep(args):
    from multiprocessing import Pool
    templates = Path(args.templates)
    jobs = []
    for process, corner in SWEEP_PROCESSES.items():
        template = templates / corner
        for name in ("header.spice", "cells.spice"):
            if not (template / name).is_file():
                raise RunError(f"{template / name} is missing (run the model bench there)")
        for temp in SWEEP_TEMPS:
            jobs.append((process, template, temp, Path(args.out) / f"{process}_{temp}",
                         Path.cwd()))
    with Pool(args.jobs) as pool:
        points = pool.map(sweep_point, jobs, chunksize=1)
    text, failed = sweep_record(points, args.command, templates)
    Path(args.record).write_text(text)
    rows = [(process, temp, values) for process, temp, values, _ in points if values]
    with open(Path(args.out) / "sweep.csv", "w") as csv:
        csv.write("process,temp," + ",".join(
            f"f90_code{code}_mhz,f90_code{code}_transistors_mhz" for code in CODES) + "\n")
        for process, temp, values in rows:
            csv.write(f"{process},{temp}," + ",".join(
                f"{values[f'f90_code{code}_mhz']:.6g},"
                f"{values[f'f90_code{code}_transistors_mhz']:.6g}" for code in CODES) + "\n")
    if failed:
        raise RunError("some sweep points failed; see the record")
    return [("points", len(rows)), ("f90_err_pct", max(v["f90_err_pct"] for _, _, v in rows))]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m seatune.model")
    commands = top.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="block runs, macro AC and the model at "
                                "the corner in SIGNOFF_* (the model bench)")
    bench.set_defaults(run=command_bench)
    sweep = commands.add_parser("sweep", help="the model and the macro over temperature")
    sweep.add_argument("templates", help="folder of model bench runs, one per sign-off corner")
    sweep.add_argument("--out", required=True, help="folder for the runs")
    sweep.add_argument("--record", required=True)
    sweep.add_argument("--command", required=True, help="the command, for the record")
    sweep.add_argument("-j", "--jobs", type=int, default=2)
    sweep.set_defaults(run=command_sweep)
    return top


def main(argv=None):
    from seatune.measure import run_command
    return run_command(parser(), argv, "seatune.model", errors=(OSError, ValueError, RunError))


if __name__ == "__main__":
    sys.exit(main())
