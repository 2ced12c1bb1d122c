"""Predictions of cell ofcc from the tables (architecture, section 3, Predictions).

predict_point(corner, temp, vdd, res) solves the cell's operating point in the app
bench's set-up (Y, X, W, ZP, ZN at mid-rail, IBM tied to VSS) branch by branch from
the tables, the way a designer does it by hand:

  bias     the beta multiplier's current from Vgs(MB1) = Vgs(MB2) + I R (MB2 K times
           wider, source at I R), R the rppd at the corner and temperature; then the
           cascode biases vcn, vcp (diodes fed by unit mirrors) and the class-AB bias
           vabn (MAF over MAR, fed by m_ab units).
  buffers  tail and top currents from their mirrors, the pair at half the tail, the
           fold current (top minus half the tail), the class-AB output current from the
           loop vabn = Vgs(MAF) + Vgs(MAR) = Vgs(Mfl) + Vgs(Mon), the output at mid-rail.
  copies   the Zt node, ZP and ZN copies from the output stages' gate voltages.

Every device's drain current is then read from its table at its predicted terminal
voltages, and gm and gds with it. From these: the loop gain T of the Y-to-X follower,
beta, alpha, gamma and Zt0 from the small-signal model, the errors 1 - beta and
1 - alpha, and the supply current branch by branch.

A device longer than the tables' longest L (5 um) is taken as a 5 um device of width
W x 5 um / L (long-channel scaling of the current), and its gate current as scaling
with the gate area; such devices are listed with the note 'long'.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import params as param_file
from . import tables

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {  # the specification's corners: MOS corner and rppd corner
    "tt": ("tt", "typ"), "ff_rlo": ("ff", "bcs"), "ff_rhi": ("ff", "wcs"),
    "ss_rlo": ("ss", "bcs"), "ss_rhi": ("ss", "wcs"),
}
VDDS = (1.08, 1.2, 1.32)
TEMPS = (-40.0, 27.0, 125.0)
R_X = 1e3  # the app bench's resistor from X to mid-rail


class PredictError(Exception):
    """A prediction that cannot be made; the message names the device or input."""


# --- the kit's devices through the tables ---------------------------------------------

class Kit:
    """The tables of one corner and temperature, by device type (the type-to-table map)."""

    def __init__(self, corner: str, temp: float, folder: Path = tables.OUT):
        self.corner, self.temp = corner, temp
        self.table = {"nmos": tables.load("nmos", corner, temp, folder),
                      "pmos": tables.load("pmos", corner, temp, folder)}
        grid = self.table["nmos"].axes
        self.l_max = grid["l_m"][-1]
        self.v_max = grid["vgs"][-1]
        self.vsb_max = grid["vsb"][-1]

    narrow: dict = {}  # (type, w, l) -> current factor of a device narrower than W_NARROW

    def _geometry(self, w, l):
        if l > self.l_max:
            return w * self.l_max / l, self.l_max
        return w, l

    def _clip(self, vgs, vds, vsb):
        return (min(max(vgs, 0.0), self.v_max), min(max(vds, 0.0), self.v_max), min(max(vsb, 0.0), self.vsb_max))

    def quantity(self, type_, name, w, l, m, vgs, vds, vsb=0.0):
        """A table quantity of a device of width w, length l, m in parallel (per-width ones scaled)."""
        w_eff, l_eff = self._geometry(w, l)
        vgs, vds, vsb = self._clip(vgs, vds, vsb)
        value = self.table[type_].at(name, l_eff, vgs, vds, vsb)
        if name == "ig_w":
            return value * w * m * (l / l_eff)  # gate current grows with the gate area
        if name.endswith("_w"):
            return value * w_eff * m
        return value

    def current(self, type_, w, l, m, vgs, vds, vsb=0.0):
        if vgs <= 0 or vds <= 0:
            return 0.0
        return self.quantity(type_, "id_w", w, l, m, vgs, vds, vsb) * self.narrow.get((type_, w, l), 1.0)

    def vgs_for(self, type_, w, l, m, current, vds=None, vsb=0.0, name="device"):
        """The VGS at which the device carries `current`; vds None: a diode (VDS = VGS)."""
        if not current > 0:
            raise PredictError(f"{name}: no current to solve for ({current} A)")

        def f(v):
            return self.current(type_, w, l, m, v, v if vds is None else vds, vsb) - current

        top = self.v_max
        if f(top) < 0:
            raise PredictError(f"{name}: {current * 1e6:.3g} uA needs VGS above {top} V "
                               f"(W {w * 1e6:g} um, L {l * 1e6:g} um, m {m:g}, VDS {vds}, VSB {vsb:.3f} V)")
        if f(1e-4) >= 0:  # leakage alone carries it: the device sits at VGS = 0
            return 0.0
        return brentq(f, 1e-4, top, xtol=1e-7)


W_NARROW = 0.5e-6  # narrower devices carry more current per width than the tables' 2 um one


def narrow_factor(kit: Kit, type_: str, w: float, l: float, vgs: float, vds: float) -> float:
    """The current of a device narrower than W_NARROW over the tables' value, from one
    ngspice op of the device and of a 2 um wide one of the same L at the same bias."""
    top = tables.kit_dir()
    folder = Path(tempfile.mkdtemp(prefix="narrow-"))
    try:
        shutil.copy(top / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        sign = -1 if type_ == "pmos" else 1
        model = f"sg13_lv_{type_}"
        (folder / "narrow.sp").write_text(
            "* one narrow device and one of the tables' width\n"
            f".lib cornerMOSlv.lib mos_{kit.corner}\n.temp {kit.temp:g}\n"
            f"Vg g 0 {sign * vgs:g}\nVd d 0 {sign * vds:g}\n"
            f"X1 d g 0 0 {model} w={w * 1e6:g}u l={l * 1e6:g}u ng=1 m=1\n"
            f"X2 d g 0 0 {model} w={tables.W_UM:g}u l={l * 1e6:g}u ng=1 m=1\n"
            ".control\nset num_threads=1\nop\n"
            f"print @n.x1.n{model}[ids] @n.x2.n{model}[ids]\n.endc\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(top.parent))
        done = subprocess.run(["ngspice", "-b", "narrow.sp"], cwd=folder, env=env, capture_output=True, text=True)
        found = re.findall(r"^@n\.x[12]\.\S+ = (\S+)", done.stdout, re.M)
        if done.returncode != 0 or len(found) != 2 or float(found[1]) == 0:
            raise PredictError(f"the op of a {w * 1e6:g} um wide {type_} failed:\n{done.stdout[-1500:]}")
        return abs(float(found[0])) / w / (abs(float(found[1])) / (tables.W_UM * 1e-6))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


RB_BARS = 2  # the bias rppd: RB1 and RB2 in series, each w_rb x l_rb (design/ofcc_bias.sch)


def rppd_ohms(res: str, temp: float, w: float, l: float, work: Path | None = None, bars: int = RB_BARS) -> float:
    """The bias rppd's resistance (its `bars` bars in series) at a corner and temperature,
    from one ngspice op of the resistor alone at 60 mV (about its operating voltage in
    the bias)."""
    kit = tables.kit_dir()
    folder = Path(tempfile.mkdtemp(prefix="rppd-", dir=work)) if work else Path(tempfile.mkdtemp(prefix="rppd-"))
    nets = ["a"] + [f"n{k}" for k in range(1, bars)] + ["0"]
    lines = "".join(f"XR{k + 1} {nets[k]} {nets[k + 1]} 0 rppd w={w * 1e6:g}u l={l * 1e6:g}u m=1 b=0\n"
                    for k in range(bars))
    try:
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        (folder / "rppd.sp").write_text(
            "* the bias rppd alone\n"
            f".lib cornerRES.lib res_{res}\n.temp {temp:g}\n"
            "V1 a 0 0.06\n" + lines +
            ".control\nset num_threads=1\nop\nprint i(V1)\n.endc\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
        done = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, env=env, capture_output=True, text=True)
        found = re.search(r"^i\(v1\) = (\S+)", done.stdout, re.M | re.I)
        if done.returncode != 0 or not found or float(found[1]) == 0:
            raise PredictError(f"the rppd op at res_{res}, {temp:g} C failed:\n{done.stdout[-1500:]}")
        return 0.06 / abs(float(found[1]))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# --- the cell --------------------------------------------------------------------------

@dataclass
class Device:
    name: str          # schematic path below the bench's instance, e.g. x1.xbx.xmtail
    type: str          # nmos or pmos
    w: float
    l: float
    m: float
    d: str
    g: str
    s: str
    role: str
    note: str = ""
    id: float = 0.0
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    vgs: float = 0.0
    vds: float = 0.0
    vsb: float = 0.0
    vdss: float = 0.0
    vth: float = 0.0


def devices(p: dict) -> list[Device]:
    """Every MOS of cell ofcc with its sizes and nets (the nets of design/*.sch)."""
    n, q = "nmos", "pmos"
    out = []

    def add(name, type_, w, l, m, d, g, s, role):
        out.append(Device(name, type_, w, l, m, d, g, s, role))

    for b in ("xbx", "xbw"):  # ofcc_buf twice: X (inp Y, out X) and W (inp zt, out W)
        pre = f"x1.{b}."
        add(pre + "xmtail", n, p["w_un"], p["l_u"], p["m_tail"], f"{b}.tail", "vbn", "0", "tail")
        add(pre + "xmin1", n, p["w_pair"], p["l_pair"], 1, f"{b}.f1", f"{b}.out", f"{b}.tail", "pair")
        add(pre + "xmin2", n, p["w_pair"], p["l_pair"], 1, f"{b}.f2", f"{b}.inp", f"{b}.tail", "pair")
        add(pre + "xmtop1", q, p["w_up"], p["l_u"], p["m_top"], f"{b}.f1", "vbp", "vdd", "mirror")
        add(pre + "xmtop2", q, p["w_up"], p["l_u"], p["m_top"], f"{b}.f2", "vbp", "vdd", "mirror")
        add(pre + "xmpc1", q, p["w_cp"], p["l_c"], p["m_fold"], f"{b}.a1", "vcp", f"{b}.f1", "cascode")
        add(pre + "xmpc2", q, p["w_cp"], p["l_c"], p["m_fold"], f"{b}.gp", "vcp", f"{b}.f2", "cascode")
        add(pre + "xmfl", n, p["w_f"], p["l_f"], 1, f"{b}.gp", "vabn", f"{b}.gn", "class-ab")
        add(pre + "xmnc1", n, p["w_cn"], p["l_c"], p["m_fold"], f"{b}.a1", "vcn", f"{b}.b1", "cascode")
        add(pre + "xmnc2", n, p["w_cn"], p["l_c"], p["m_fold"], f"{b}.gn", "vcn", f"{b}.b2", "cascode")
        add(pre + "xmm1", n, p["w_un"], p["l_u"], p["m_fold"], f"{b}.b1", f"{b}.a1", "0", "mirror")
        add(pre + "xmm2", n, p["w_un"], p["l_u"], p["m_fold"], f"{b}.b2", f"{b}.a1", "0", "mirror")
        add(pre + "xmop", q, p["w_op"], p["l_o"], p["m_out"], f"{b}.op", f"{b}.gp", "vdd", "output")
        add(pre + "xmopc", q, p["w_cp"], p["l_c"], p["m_out"], f"{b}.out", "vcp", f"{b}.op", "cascode")
        add(pre + "xmon", n, p["w_on"], p["l_o"], p["m_out"], f"{b}.on", f"{b}.gn", "0", "output")
        add(pre + "xmonc", n, p["w_cn"], p["l_c"], p["m_out"], f"{b}.out", "vcn", f"{b}.on", "cascode")
        add(pre + "xcmp", n, p["w_cm"], p["l_cm"], p["m_cmp"], f"{b}.out", f"{b}.gp", f"{b}.out", "cap")
        add(pre + "xcmn", n, p["w_cm"], p["l_cm"], p["m_cmn"], f"{b}.b2", f"{b}.out", f"{b}.b2", "cap")
    add("x1.xmzp", q, p["w_op"], p["l_o"], p["m_zt"], "zp1", "xbx.gp", "vdd", "copy")
    add("x1.xmzpc", q, p["w_cp"], p["l_c"], p["m_zt"], "zt", "vcp", "zp1", "cascode")
    add("x1.xmzn", n, p["w_on"], p["l_o"], p["m_zt"], "zn1", "xbx.gn", "0", "copy")
    add("x1.xmznc", n, p["w_cn"], p["l_c"], p["m_zt"], "zt", "vcn", "zn1", "cascode")
    add("x1.xcz", q, p["w_cz"], p["l_cz"], p["m_cz"], "vdd", "zt", "vdd", "cap")
    add("x1.xmpp", q, p["w_op"], p["l_o"], p["m_out"], "pp1", "xbw.gp", "vdd", "copy")
    add("x1.xmppc", q, p["w_cp"], p["l_c"], p["m_out"], "zp", "vcp", "pp1", "cascode")
    add("x1.xmpn", n, p["w_on"], p["l_o"], p["m_out"], "pn1", "xbw.gn", "0", "copy")
    add("x1.xmpnc", n, p["w_cn"], p["l_c"], p["m_out"], "zp", "vcn", "pn1", "cascode")
    add("x1.xmqp", q, p["w_op"], p["l_o"], 1, "qp1", "xbw.gp", "vdd", "copy")
    add("x1.xmqpc", q, p["w_cp"], p["l_c"], 1, "qn", "vcp", "qp1", "cascode")
    add("x1.xmqnc", n, p["w_cn"], p["l_c"], 1, "qn", "vcn", "qn2", "cascode")
    add("x1.xmqnm", n, p["w_un"], p["l_u"], 1, "qn2", "qn", "0", "mirror")
    add("x1.xmnno", n, p["w_un"], p["l_u"], p["m_out"], "nn1", "qn", "0", "mirror")
    add("x1.xmnnoc", n, p["w_cn"], p["l_c"], p["m_out"], "zn", "vcn", "nn1", "cascode")
    add("x1.xmqn", n, p["w_on"], p["l_o"], 1, "qn3", "xbw.gn", "0", "copy")
    add("x1.xmqnc2", n, p["w_cn"], p["l_c"], 1, "qp", "vcn", "qn3", "cascode")
    add("x1.xmqpc2", q, p["w_cp"], p["l_c"], 1, "qp", "vcp", "qp2", "cascode")
    add("x1.xmqpm", q, p["w_up"], p["l_u"], 1, "qp2", "qp", "vdd", "mirror")
    add("x1.xmnpo", q, p["w_up"], p["l_u"], p["m_out"], "np1", "qp", "vdd", "mirror")
    add("x1.xmnpoc", q, p["w_cp"], p["l_c"], p["m_out"], "zn", "vcp", "np1", "cascode")
    add("x2.xmb1", n, p["w_un"], p["l_u"], 1, "vbn", "vbn", "0", "bias")
    add("x2.xmb2", n, p["w_un"], p["l_u"], p["k_b"], "b2c", "vbn", "br", "bias")
    add("x2.xmb2c", n, p["w_cn"], p["l_c"], p["k_b"], "vbp", "vcn", "b2c", "cascode")
    add("x2.xmb3", q, p["w_up"], p["l_u"], 1, "vbp", "vbp", "vdd", "bias")
    add("x2.xmb4", q, p["w_up"], p["l_u"], 1, "vbn", "vbp", "vdd", "bias")
    add("x2.xms3", q, p["w_st"], p["l_st"], 1, "st", "vcn", "vcp", "start-up")
    add("x2.xms2", n, p["w_un"], p["l_u"], 1, "st", "vbn", "0", "start-up")
    add("x2.xms1", n, p["w_inj"], p["l_inj"], 1, "vbp", "st", "0", "start-up")
    add("x2.xmd1", q, p["w_up"], p["l_u"], 1, "vcn", "vbp", "vdd", "mirror")
    add("x2.xmbcn", n, p["w_bcn"], p["l_bcn"], 1, "vcn", "vcn", "0", "bias")
    add("x2.xmd2", n, p["w_un"], p["l_u"], 1, "vcp", "vbn", "0", "mirror")
    add("x2.xmbcp", q, p["w_bcp"], p["l_bcp"], 1, "vcp", "vcp", "vdd", "bias")
    add("x2.xmd3", q, p["w_up"], p["l_u"], p["m_ab"], "vabn", "vbp", "vdd", "mirror")
    add("x2.xmaf", n, p["w_f"], p["l_f"], 1, "vabn", "vabn", "ab1", "class-ab")
    add("x2.xmar", n, p["w_on"], p["l_o"], p["m_ab"], "ab1", "ab1", "0", "class-ab")
    add("x2.xmib", n, p["w_un"], p["l_u"], 1, "ib1", "vbn", "0", "mirror")
    add("x2.xmibc", n, p["w_cn"], p["l_c"], 1, "ibm", "vcn", "ib1", "cascode")
    return out


NEEDED = ("l_u", "w_un", "w_up", "l_c", "w_cn", "w_cp", "l_pair", "w_pair", "l_f", "w_f", "l_o", "w_on",
          "w_op", "w_bcn", "l_bcn", "w_bcp", "l_bcp", "w_cz", "l_cz", "m_cz", "k_b", "w_rb", "l_rb", "w_st",
          "l_st", "w_inj", "l_inj", "rf", "w_cm", "l_cm", "m_cmp", "m_cmn", "m_tail", "m_top", "m_fold", "m_out", "m_zt", "m_ab")


def _iterate(step, x0, name, tol=1e-6, count=60):
    """A fixed-point iteration x = step(x) on a dict of node voltages, by count."""
    x = dict(x0)
    for _ in range(count):
        new = step(x)
        if max(abs(new[k] - x[k]) for k in new) < tol:
            return new
        x = {k: 0.5 * x[k] + 0.5 * new[k] for k in new}
    raise PredictError(f"{name}: the operating point does not settle in {count} steps")


def cascode_source(kit: Kit, type_, w, l, m, current, gate, drain, vdd, name):
    """The source voltage of a cascode carrying `current` with its gate at `gate` and its
    drain at drain(source) (a number or a function of the source voltage)."""
    def drain_of(s):
        # A mirror under the cascode that cannot carry the current at this source
        # voltage would need its gate, and so the cascode's drain, above the rail.
        if not callable(drain):
            return drain
        try:
            return drain(s)
        except PredictError:
            return vdd if type_ == "nmos" else 0.0

    if type_ == "nmos":
        def h(s):
            return kit.current("nmos", w, l, m, gate - s, drain_of(s) - s, s) - current
        lo, hi = 0.0, gate
    else:
        def h(s):
            return kit.current("pmos", w, l, m, s - gate, s - drain_of(s), vdd - s) - current
        lo, hi = gate, vdd
    if h(lo if type_ == "nmos" else hi) <= 0:
        raise PredictError(f"{name}: cannot carry {current * 1e6:.3g} uA with its gate at {gate:.3f} V")
    return brentq(h, lo, hi, xtol=1e-9)


def bias_core(kit: Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """The bias subcircuit on its own: the beta multiplier's on-state (i1 in MB1, i2 in
    MB2 and the rppd), the cascode gate biases vcn and vcp, the class-AB gate vabn and
    the start-up node st with the currents of MS3 and MS1 there (A and V)."""
    n, q = "nmos", "pmos"
    cur, vgs_for = kit.current, kit.vgs_for

    # Beta multiplier: MB3 diode carries I2 (through MB2C), MB4 copies it into MB1.
    def mb_branch(i2, vbn_guess=0.3, vcn=0.55):
        vsg3 = vgs_for(q, p["w_up"], p["l_u"], 1, i2, name="x2.xmb3")
        vbn = vbn_guess
        for _ in range(30):
            i1 = cur(q, p["w_up"], p["l_u"], 1, vsg3, vdd - vbn)
            vbn_new = vgs_for(n, p["w_un"], p["l_u"], 1, i1, name="x2.xmb1")
            if abs(vbn_new - vbn) < 1e-7:
                break
            vbn = vbn_new
        vbp = vdd - vsg3
        vr = i2 * r_bias
        # MB2C cascode: its source b2c, the highest at which it carries i2 (above the
        # rppd's top, vr), then MB2 at VDS = b2c - vr. Where MB2C cannot carry i2 even
        # with its source at vr, MB2 is crushed and MB2C's own capacity is the current.
        def cascode(s):
            return cur(n, p["w_cn"], p["l_c"], p["k_b"], vcn - s, vbp - s, s) - i2
        if cascode(vr) <= 0:
            return cascode(vr), vbn, vbp, vr, i1
        b2c = brentq(cascode, vr, max(vcn, vr + 1e-6), xtol=1e-9) if cascode(max(vcn, vr + 1e-6)) < 0 else vcn
        i_mb2 = cur(n, p["w_un"], p["l_u"], p["k_b"], vbn - vr, b2c - vr, vr)
        return i_mb2 - i2, vbn, vbp, b2c, i1

    vcn = 0.55
    i2_last = None
    for _ in range(20):
        # The on-state: the current where MB2's excess over MB1 changes sign, searched
        # upwards from 1 nA (the zero-current state below it is the one the start-up leaves).
        lo = hi = None
        grids = [np.geomspace(1e-9, 1e-4, 41)]
        if i2_last is not None:
            grids.insert(0, np.geomspace(i2_last / 1.5, i2_last * 1.5, 3))
        for grid in grids:
            for a, b in zip(grid[:-1], grid[1:]):
                try:
                    if mb_branch(a, vcn=vcn)[0] > 0 and mb_branch(b, vcn=vcn)[0] <= 0:
                        lo, hi = a, b
                        break
                except PredictError:
                    continue
            if lo is not None:
                break
        if lo is None:
            raise PredictError("x2.xmb2: the beta multiplier has no on-state between 1 nA and 100 uA")
        i2 = brentq(lambda i: mb_branch(i, vcn=vcn)[0], lo, hi, xtol=1e-13)
        i2_last = i2
        _, vbn, vbp, b2c, i1 = mb_branch(i2, vcn=vcn)
        vsgp = vdd - vbp
        # vcn: MD1 (unit PMOS) into the MBCN diode; vcp: MD2 (unit NMOS) from the MBCP diode.
        vcn_new = vcn
        for _ in range(30):
            i_d1 = cur(q, p["w_up"], p["l_u"], 1, vsgp, vdd - vcn_new)
            x = vgs_for(n, p["w_bcn"], p["l_bcn"], 1, i_d1, name="x2.xmbcn")
            if abs(x - vcn_new) < 1e-7:
                break
            vcn_new = x
        done = abs(vcn_new - vcn) < 1e-6
        vcn = vcn_new
        if done:
            break
    vcp = vdd - 0.7
    for _ in range(30):
        i_d2 = cur(n, p["w_un"], p["l_u"], 1, vbn, vcp)
        x = vdd - vgs_for(q, p["w_bcp"], p["l_bcp"], 1, i_d2, name="x2.xmbcp")
        if abs(x - vcp) < 1e-7:
            break
        vcp = x
    # Class-AB bias: MD3 (m_ab units) into MAF over the MAR diode.
    vabn = 0.65
    for _ in range(30):
        i_ab = cur(q, p["w_up"], p["l_u"], p["m_ab"], vsgp, vdd - vabn)
        ab1 = vgs_for(n, p["w_on"], p["l_o"], p["m_ab"], i_ab, name="x2.xmar")
        x = ab1 + vgs_for(n, p["w_f"], p["l_f"], 1, i_ab, None, ab1, name="x2.xmaf")
        if abs(x - vabn) < 1e-7:
            break
        vabn = x
    # Start-up: MS3 (source vcp, gate vcn, bulk VDD) against MS2 (gate vbn, in triode)
    # at st; MS1 (gate st, from vbp to VSS) then leaks at VGS = st, near 0.
    i_s3 = lambda st: cur(q, p["w_st"], p["l_st"], 1, vcp - vcn, vcp - st, vdd - vcp)
    excess = lambda s: cur(n, p["w_un"], p["l_u"], 1, vbn, s) - i_s3(s)
    st = 1e-6 if excess(1e-6) >= 0 else brentq(excess, 1e-6, vcp - 1e-6, xtol=1e-9)
    i_s1 = cur(n, p["w_inj"], p["l_inj"], 1, st, vbp)
    return {"vbn": vbn, "vbp": vbp, "vcn": vcn, "vcp": vcp, "vabn": vabn, "ab1": ab1, "b2c": b2c,
            "br": i2 * r_bias, "st": st, "i1": i1, "i2": i2, "i_ms3": i_s3(st), "i_ms1": i_s1}


def operating_point(kit: Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """Node voltages (V) and branch currents (A) of the cell in the app set-up."""
    n, q = "nmos", "pmos"
    cur, vgs_for = kit.current, kit.vgs_for
    mid = vdd / 2
    v = {"0": 0.0, "vdd": vdd, "ibm": 0.0}

    b = bias_core(kit, p, vdd, r_bias)
    vbn, vbp, vcn, vcp, vabn = b["vbn"], b["vbp"], b["vcn"], b["vcp"], b["vabn"]
    vsgp = vdd - vbp
    v.update({k: b[k] for k in ("vbn", "vbp", "vcn", "vcp", "vabn", "ab1", "b2c", "br", "st")}, ib1=0.0)

    # The two buffers, each with its input and output at mid-rail.
    for b in ("xbx", "xbw"):
        def step(x):
            i_tail = cur(n, p["w_un"], p["l_u"], p["m_tail"], vbn, x["tail"])
            tail = mid - vgs_for(n, p["w_pair"], p["l_pair"], 1, i_tail / 2, x["f"] - x["tail"], x["tail"],
                                 name=f"x1.{b}.xmin2")
            i_top = cur(q, p["w_up"], p["l_u"], p["m_top"], vsgp, vdd - x["f"])
            i_fold = i_top - i_tail / 2
            if i_fold <= 0:
                raise PredictError(f"x1.{b}.xmpc2: the top current {i_top * 1e6:.3g} uA is under half the tail, "
                                   f"{i_tail * 1e6 / 2:.3g} uA: no fold current")
            f = vcp + vgs_for(q, p["w_cp"], p["l_c"], p["m_fold"], i_fold, x["f"] - x["a1"], vdd - x["f"],
                              name=f"x1.{b}.xmpc1")
            mirror_gate = lambda b1: vgs_for(n, p["w_un"], p["l_u"], p["m_fold"], i_fold, b1, name=f"x1.{b}.xmm1")
            b1 = cascode_source(kit, n, p["w_cn"], p["l_c"], p["m_fold"], i_fold, vcn, mirror_gate, vdd,
                                f"x1.{b}.xmnc1")
            a1 = mirror_gate(b1)
            gn = vabn - vgs_for(n, p["w_f"], p["l_f"], 1, i_fold, x["gp"] - x["gn"], x["gn"], name=f"x1.{b}.xmfl")
            b2 = cascode_source(kit, n, p["w_cn"], p["l_c"], p["m_fold"], i_fold, vcn, gn, vdd, f"x1.{b}.xmnc2")
            i_on = cur(n, p["w_on"], p["l_o"], p["m_out"], x["gn"], x["on"])
            on = vcn - vgs_for(n, p["w_cn"], p["l_c"], p["m_out"], i_on, mid - x["on"], x["on"], name=f"x1.{b}.xmonc")
            op = vcp + vgs_for(q, p["w_cp"], p["l_c"], p["m_out"], i_on, x["op"] - mid, vdd - x["op"],
                               name=f"x1.{b}.xmopc")
            gp = vdd - vgs_for(q, p["w_op"], p["l_o"], p["m_out"], i_on, vdd - x["op"], name=f"x1.{b}.xmop")
            return {"tail": tail, "f": f, "a1": a1, "b1": b1, "gn": gn, "b2": b2, "on": on, "op": op, "gp": gp}

        x = _iterate(step, {"tail": mid - 0.3, "f": vdd - 0.25, "a1": 0.28, "b1": 0.24, "gn": 0.32, "b2": 0.24,
                            "on": 0.25, "op": vdd - 0.24, "gp": vdd - 0.43}, f"x1.{b}")
        for k, val in x.items():
            v[f"{b}.{k}"] = val
        v[f"{b}.f1"] = v[f"{b}.f2"] = x["f"]
        v[f"{b}.inp"] = v[f"{b}.out"] = mid
    v["zt"] = mid

    # Copies: the Zt node, ZP and the ZN branches, each cascode's source solved.
    def copy_source(type_, w, l, m, gate_v, out_v, cas_gate, name_cas):
        def step(x):
            if type_ == "pmos":
                i = cur(q, p["w_op"], p["l_o"], m, vdd - gate_v, vdd - x["s"])
                s = cas_gate + vgs_for(q, w, l, m, i, x["s"] - out_v, vdd - x["s"], name=name_cas)
            else:
                i = cur(n, p["w_on"], p["l_o"], m, gate_v, x["s"])
                s = cas_gate - vgs_for(n, w, l, m, i, out_v - x["s"], x["s"], name=name_cas)
            return {"s": s}
        start = vdd - 0.24 if type_ == "pmos" else 0.25
        return _iterate(step, {"s": start}, name_cas)["s"]

    v["zp1"] = copy_source(q, p["w_cp"], p["l_c"], p["m_zt"], v["xbx.gp"], mid, vcp, "x1.xmzpc")
    v["zn1"] = copy_source(n, p["w_cn"], p["l_c"], p["m_zt"], v["xbx.gn"], mid, vcn, "x1.xmznc")
    v["zp"] = v["zn"] = mid
    v["pp1"] = copy_source(q, p["w_cp"], p["l_c"], p["m_out"], v["xbw.gp"], mid, vcp, "x1.xmppc")
    v["pn1"] = copy_source(n, p["w_cn"], p["l_c"], p["m_out"], v["xbw.gn"], mid, vcn, "x1.xmpnc")

    # ZN: Mqp's current into the qn diode (through Mqnc), copied m_out times by Mnno;
    # Mqn's current from the qp diode (through Mqpc2), copied by Mnpo.
    def zn_branch(first_pmos):
        def step(x):
            if first_pmos:
                i = cur(q, p["w_op"], p["l_o"], 1, vdd - v["xbw.gp"], vdd - x["s1"])
                s1 = vcp + vgs_for(q, p["w_cp"], p["l_c"], 1, i, x["s1"] - x["d"], vdd - x["s1"], name="x1.xmqpc")
                gate = lambda s: vgs_for(n, p["w_un"], p["l_u"], 1, i, s, name="x1.xmqnm")
                s2 = cascode_source(kit, n, p["w_cn"], p["l_c"], 1, i, vcn, gate, vdd, "x1.xmqnc")
                d = gate(s2)
            else:
                i = cur(n, p["w_on"], p["l_o"], 1, v["xbw.gn"], x["s1"])
                s1 = vcn - vgs_for(n, p["w_cn"], p["l_c"], 1, i, x["d"] - x["s1"], x["s1"], name="x1.xmqnc2")
                gate = lambda s: vdd - vgs_for(q, p["w_up"], p["l_u"], 1, i, vdd - s, name="x1.xmqpm")
                s2 = cascode_source(kit, q, p["w_cp"], p["l_c"], 1, i, vcp, gate, vdd, "x1.xmqpc2")
                d = gate(s2)
            return {"s1": s1, "d": d, "s2": s2}
        if first_pmos:
            return _iterate(step, {"s1": vdd - 0.24, "d": 0.3, "s2": 0.23}, "x1.xmqp")
        return _iterate(step, {"s1": 0.25, "d": vdd - 0.45, "s2": vdd - 0.24}, "x1.xmqn")

    x = zn_branch(True)
    v.update(qp1=x["s1"], qn=x["d"], qn2=x["s2"])
    x = zn_branch(False)
    v.update(qn3=x["s1"], qp=x["d"], qp2=x["s2"])

    def out_source(type_, gate_v, name_cas):
        def step(y):
            if type_ == "nmos":
                i = cur(n, p["w_un"], p["l_u"], p["m_out"], gate_v, y["s"])
                s = vcn - vgs_for(n, p["w_cn"], p["l_c"], p["m_out"], i, mid - y["s"], y["s"], name=name_cas)
            else:
                i = cur(q, p["w_up"], p["l_u"], p["m_out"], vdd - gate_v, vdd - y["s"])
                s = vcp + vgs_for(q, p["w_cp"], p["l_c"], p["m_out"], i, y["s"] - mid, vdd - y["s"], name=name_cas)
            return {"s": s}
        return _iterate(step, {"s": 0.25 if type_ == "nmos" else vdd - 0.24}, name_cas)["s"]

    v["nn1"] = out_source(n, v["qn"], "x1.xmnnoc")
    v["np1"] = out_source(q, v["qp"], "x1.xmnpoc")
    return v


def bias_point(kit: Kit, devs: list[Device], v: dict):
    """Each device's terminal voltages, drain current, gm, gds and gmb from its table."""
    for dev in devs:
        d, g, s = v[dev.d], v[dev.g], v[dev.s]
        if dev.type == "nmos":
            dev.vgs, dev.vds, dev.vsb = g - s, d - s, s
        else:
            vdd = v["vdd"]
            dev.vgs, dev.vds, dev.vsb = s - g, s - d, vdd - s
        if dev.l > kit.l_max:
            dev.note = "long"
        if dev.role == "cap":
            continue
        dev.id = kit.current(dev.type, dev.w, dev.l, dev.m, dev.vgs, dev.vds, dev.vsb)
        if dev.id <= 0:
            dev.id = 0.0
            continue
        args = (dev.type, None, dev.w, dev.l, dev.m, dev.vgs, dev.vds, dev.vsb)
        gm_id = kit.quantity(args[0], "gm_id", *args[2:])
        gain = kit.quantity(args[0], "gm_gds", *args[2:])
        dev.gm = gm_id * dev.id
        dev.gds = dev.gm / gain if gain > 0 else float("inf")
        dev.gmb = kit.quantity(args[0], "gmb_w", *args[2:])
        dev.vdss = kit.quantity(args[0], "vdss", *args[2:])
        dev.vth = kit.quantity(args[0], "vth", *args[2:])


def _cascode_r(gm_c, gmb_c, gds_c, gds_bottom):
    """Output resistance of a cascode over a device of output conductance gds_bottom."""
    ro, rb = 1 / max(gds_c, 1e-15), 1 / max(gds_bottom, 1e-15)
    return ro + rb + (gm_c + gmb_c) * ro * rb


def small_signal(kit: Kit, devs: dict, v: dict, p: dict) -> dict:
    """T, beta, alpha, gamma, Zt0 and the errors from the small-signal model."""
    d = devs
    rf = p["rf"]
    out = {}
    # Zt node: the two cascoded copies in parallel with the gate of Cz (its tunnelling
    # current, a conductance d(Ig)/dV at its bias).
    r_up = _cascode_r(d["x1.xmzpc"].gm, d["x1.xmzpc"].gmb, d["x1.xmzpc"].gds, d["x1.xmzp"].gds)
    r_down = _cascode_r(d["x1.xmznc"].gm, d["x1.xmznc"].gmb, d["x1.xmznc"].gds, d["x1.xmzn"].gds)
    cz = d["x1.xcz"]
    dv = 0.01
    ig = lambda vg: kit.quantity("pmos", "ig_w", cz.w, cz.l, cz.m, vg, 0.0, 0.0)
    g_leak = (ig(cz.vgs + dv) - ig(cz.vgs - dv)) / (2 * dv)
    r_zt = 1 / (1 / r_up + 1 / r_down + g_leak)
    copy_ratio = (d["x1.xmzp"].gm + d["x1.xmzn"].gm) / (d["x1.xbx.xmop"].gm + d["x1.xbx.xmon"].gm)
    out["zt0_kohm"] = copy_ratio * r_zt / 1e3
    out["r_zt_mohm"] = r_zt / 1e6
    out["g_leak_cz_ns"] = g_leak * 1e9

    def buffer_gain(b):
        pre = f"x1.{b}."
        g = lambda name: d[pre + name]
        r_top = 1 / max(g("xmtop2").gds + g("xmin2").gds, 1e-15)
        r_up_ = _cascode_r(g("xmpc2").gm, g("xmpc2").gmb, g("xmpc2").gds, 1 / r_top)
        r_dn = _cascode_r(g("xmnc2").gm, g("xmnc2").gmb, g("xmnc2").gds, g("xmm2").gds)
        r_fc = 1 / (1 / r_up_ + 1 / r_dn)
        gm_out = g("xmop").gm + g("xmon").gm
        r_out = 1 / (1 / _cascode_r(g("xmopc").gm, g("xmopc").gmb, g("xmopc").gds, g("xmop").gds)
                     + 1 / _cascode_r(g("xmonc").gm, g("xmonc").gmb, g("xmonc").gds, g("xmon").gds))
        return g("xmin2").gm * r_fc, gm_out, r_out

    # X follower: its load is R_X in parallel with RF into W, which the current-feedback
    # loop holds: the X stage supplies only Ix = Vw / Zt, and Vw = Vx (1 + RF / R_X).
    a1, gm_out_x, r_out_x = buffer_gain("xbx")
    zt = out["zt0_kohm"] * 1e3
    r_load = zt / (1 + rf / R_X)
    t = a1 * gm_out_x / (1 / r_load + 1 / r_out_x)
    out["t"] = t
    out["t_db"] = 20 * math.log10(t)
    # The pair's common-mode term: the tail's output conductance moves both halves alike;
    # the mirror cancels it but for the mismatch of its two sides' loads.
    tail, pair = d["x1.xbx.xmtail"], d["x1.xbx.xmin2"]
    m1, m2 = d["x1.xbx.xmm1"], d["x1.xbx.xmm2"]
    cm = tail.gds / (2 * pair.gm) * abs(m2.gds - m1.gds) / max(m1.gm, 1e-30)
    out["one_minus_beta"] = 1 / (1 + t) + cm
    out["beta"] = 1 - out["one_minus_beta"]
    # W stage and its copies. vw = Iw (RF + R_X); the copies' drains are held.
    w = lambda name: d[f"x1.xbw.{name}"]
    g_w = 1 / _cascode_r(w("xmopc").gm, w("xmopc").gmb, w("xmopc").gds, w("xmop").gds) \
        + 1 / _cascode_r(w("xmonc").gm, w("xmonc").gmb, w("xmonc").gds, w("xmon").gds)
    gm_w = w("xmop").gm + w("xmon").gm
    load = 1 + g_w * (rf + R_X)
    out["alpha"] = (d["x1.xmpp"].gm + d["x1.xmpn"].gm) / gm_w * load
    out["one_minus_alpha"] = 1 - out["alpha"]
    zn = (d["x1.xmqp"].gm * d["x1.xmnno"].gm / d["x1.xmqnm"].gm
          + d["x1.xmqn"].gm * d["x1.xmnpo"].gm / d["x1.xmqpm"].gm)
    out["gamma"] = zn / gm_w * load
    return out


def branches(devs: dict, v: dict) -> dict:
    """The supply current branch by branch (A): the devices whose source is at VDD."""
    groups = {
        "bias core (MB3, MB4)": ["x2.xmb3", "x2.xmb4"],
        "bias distribution (MD1, MD3) and MD2's diode MBCP": ["x2.xmd1", "x2.xmd3", "x2.xmbcp"],
        "X stage: first stage tops": ["x1.xbx.xmtop1", "x1.xbx.xmtop2"],
        "X stage: output": ["x1.xbx.xmop"],
        "Zt node copy (PMOS)": ["x1.xmzp"],
        "W stage: first stage tops": ["x1.xbw.xmtop1", "x1.xbw.xmtop2"],
        "W stage: output": ["x1.xbw.xmop"],
        "ZP copy (PMOS)": ["x1.xmpp"],
        "ZN branches (Mqp, Mqpm, Mnpo)": ["x1.xmqp", "x1.xmqpm", "x1.xmnpo"],
    }
    return {name: sum(devs[n].id for n in names) for name, names in groups.items()}


@dataclass
class Prediction:
    corner: str
    temp: float
    vdd: float
    res: str
    r_bias: float
    nodes: dict
    devices: dict
    figures: dict
    branches: dict = field(default_factory=dict)


def predict_point(corner: str = "tt", temp: float = 27.0, vdd: float = 1.2, res: str | None = None,
                  p: dict | None = None, folder: Path = tables.OUT, kit: Kit | None = None,
                  r_bias: float | None = None) -> dict:
    """The prediction at one point: `corner` a MOS corner (tt, ff, ss) with `res`
    (typ, bcs, wcs), or one of the specification's corners (tt, ff_rlo, ...)."""
    if corner in CORNERS and res is None:
        mos, res = CORNERS[corner]
    else:
        mos, res = corner, res or "typ"
    if p is None:
        p = param_file.read()
    lacking = [name for name in NEEDED if name not in p]
    if lacking:
        raise PredictError(f"design/ofcc.param lacks {', '.join(lacking)}")
    kit = kit or Kit(mos, temp, folder)
    if r_bias is None:
        r_bias = rppd_ohms(res, temp, p["w_rb"], p["l_rb"])
    devs = devices(p)
    kit.narrow = {}
    v = operating_point(kit, p, vdd, r_bias)
    bias_point(kit, devs, v)
    # Devices narrower than the tables model: their current per width from ngspice at
    # the bias of the first pass, then the operating point again.
    narrow = {(dev.type, dev.w, dev.l): (dev.vgs, dev.vds) for dev in devs
              if dev.w < W_NARROW and dev.role != "cap" and dev.vgs > 0 and dev.vds > 0}
    if narrow:
        kit.narrow = {key: narrow_factor(kit, key[0], key[1], key[2], *bias) for key, bias in narrow.items()}
        v = operating_point(kit, p, vdd, r_bias)
        bias_point(kit, devs, v)
        for dev in devs:
            if (dev.type, dev.w, dev.l) in kit.narrow:
                dev.note = (dev.note + " narrow").strip()
    by_name = {dev.name: dev for dev in devs}
    figures = small_signal(kit, by_name, v, p)
    branch = branches(by_name, v)
    figures["idd_ua"] = sum(branch.values()) * 1e6
    result = Prediction(corner, temp, vdd, res, r_bias, v,
                        {dev.name: {"type": dev.type, "id": dev.id, "gm": dev.gm, "gds": dev.gds, "role": dev.role,
                                    "vgs": dev.vgs, "vds": dev.vds, "vsb": dev.vsb, "vdss": dev.vdss,
                                    "vth": dev.vth, "note": dev.note}
                         for dev in devs}, figures, branch)
    return {"devices": result.devices, "figures": result.figures, "nodes": v, "branches": branch,
            "r_bias": r_bias, "corner": mos, "res": res, "temp": temp, "vdd": vdd}


# --- reports ----------------------------------------------------------------------------

def report(corner="tt", temp=27.0, vdd=1.2, folder=tables.OUT, say=print):
    p = param_file.read()
    r = predict_point(corner, temp, vdd, p=p, folder=folder)
    say(f"predict: {corner} ({r['corner']}, res {r['res']}), {temp:g} C, {vdd:g} V; rppd {r['r_bias'] / 1e3:.2f} kOhm")
    say(f"{'device':18s} {'role':9s} {'ID uA':>8s} {'gm uS':>8s} {'gm/ID':>6s} {'gm/gds':>7s} {'VGS':>6s} {'VDS':>6s} "
        f"{'VDSAT':>6s} note")
    for name, d in r["devices"].items():
        gm_id = d["gm"] / d["id"] if d["id"] > 0 else 0.0
        gain = d["gm"] / d["gds"] if d["gds"] and math.isfinite(d["gds"]) and d["gds"] > 0 else 0.0
        say(f"{name:18s} {d['role']:9s} {d['id'] * 1e6:8.3f} {d['gm'] * 1e6:8.2f} {gm_id:6.1f} {gain:7.1f} "
            f"{d['vgs']:6.3f} {d['vds']:6.3f} {d['vdss']:6.3f} {d['note']}")
    f = r["figures"]
    say(f"T {f['t']:.4g} ({f['t_db']:.1f} dB); beta {f['beta']:.6f} (1 - beta {f['one_minus_beta']:.3g}); "
        f"alpha {f['alpha']:.6f} (1 - alpha {f['one_minus_alpha']:.3g}); gamma {f['gamma']:.6f}")
    say(f"Zt0 {f['zt0_kohm']:.1f} kOhm (Zt node {f['r_zt_mohm']:.3g} MOhm, Cz gate leakage {f['g_leak_cz_ns']:.3g} nS)")
    say(f"idd {f['idd_ua']:.2f} uA, by branch:")
    for name, value in r["branches"].items():
        say(f"  {name:52s} {value * 1e6:7.3f} uA")
    return r


def report_all(folder=tables.OUT, say=print):
    p = param_file.read()
    say(f"{'corner':7s} {'temp':>5s} {'vdd':>5s} {'idd uA':>7s} {'beta':>9s} {'alpha':>8s} {'gamma':>8s} "
        f"{'zt0 kOhm':>9s} {'T dB':>6s}  idd by branch (uA)")
    for corner in CORNERS:
        for temp in TEMPS:
            for vdd in VDDS:
                r = predict_point(corner, temp, vdd, p=p, folder=folder)
                f = r["figures"]
                branch = " ".join(f"{v * 1e6:.2f}" for v in r["branches"].values())
                say(f"{corner:7s} {temp:5.0f} {vdd:5.2f} {f['idd_ua']:7.2f} {f['beta']:9.6f} {f['alpha']:8.5f} "
                    f"{f['gamma']:8.5f} {f['zt0_kohm']:9.1f} {f['t_db']:6.1f}  {branch}")
    say("branches: " + "; ".join(r["branches"]))
