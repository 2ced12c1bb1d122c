from __future__ import annotations

import bisect
import concurrent.futures
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import tables

CORNERS = {  # the specification's corners: MOS corner and rppd corner
    "tt": ("tt", "typ"), "ff_rlo": ("ff", "bcs"), "ff_rhi": ("ff", "wcs"),
    "ss_rlo": ("ss", "bcs"), "ss_rhi": ("ss", "wcs"),
}
VDDS = (1.08, 1.2, 1.32)
TEMPS = (-40.0, 27.0, 125.0)
R_X = 1e3  # the app bench's resistor from X to mid-rail
W_NARROW = 0.5e-6  # narrower devices carry more current per width than the tables' 2 um one
RB_BARS = 2  # the bias rppd: RB1 and RB2 in series, each w_rb x l_rb (design/ofcc_bias.sch)
CZ_DECK = Path(__file__).resolve().parent.parent / "benches" / "cz_cv.sp"
CZ_FIGURE = re.compile(r"^(cz_pf|gz_ns) = (\S+)\s*$", re.M)


class PredictError(Exception):
    """A prediction that cannot be made; the message names the device or input."""


class Lookup:
    """Table.at at one point, the same number to the last bit, without numpy's cost on
    each call; a point outside the grid, a quantity the table derives or a table with an
    axis of one point is left to Table.at."""

    def __init__(self, table: tables.Table):
        self.table = table
        axes = [[float(x) for x in table.axes[name]] for name in tables.AXES]
        self.fast = min(len(axis) for axis in axes) > 1
        self.axes = []
        for axis in axes:
            lo, hi = axis[0], axis[-1]
            tol = 1e-9 * max(1.0, abs(hi))
            self.axes.append((lo - tol, hi + tol, lo, hi, len(axis) - 2, axis))
        sizes = [len(axis) for axis in axes]
        self.strides = (sizes[1] * sizes[2] * sizes[3], sizes[2] * sizes[3], sizes[3])
        self.values = {}
        self.lengths = {}

    def _values(self, name):
        values = self.table.data[name]
        if name in tables.LOG_FIELDS:
            values = np.log(np.maximum(values, 1e-30))
        self.values[name] = memoryview(np.ascontiguousarray(values).reshape(-1))
        return self.values[name]

    def _length(self, l):
        low, high, lo, hi, last, grid = self.axes[0]
        if not low <= l <= high:
            return None
        x = min(max(l, lo), hi)
        i = min(bisect.bisect_right(grid, x) - 1, last)
        weight = (math.log(x) - math.log(grid[i])) / (math.log(grid[i + 1]) - math.log(grid[i]))
        self.lengths[l] = i * self.strides[0], weight, 1 - weight
        return self.lengths[l]

    def at(self, name, l, vgs, vds, vsb):
        values = self.values.get(name)
        if values is None:
            if not self.fast or name not in tables.FIELDS:
                return self.table.at(name, l, vgs, vds, vsb)
            values = self._values(name)
        found = self.lengths.get(l) or self._length(l)
        if found is None:
            return self.table.at(name, l, vgs, vds, vsb)
        base, f_l, g_l = found
        stride_l, stride_vsb, stride_vds = self.strides
        _, vsb_axis, vds_axis, vgs_axis = self.axes

        # each voltage's cell and weight, as Table.at finds them
        low, high, lo, hi, last, grid = vsb_axis
        if not low <= vsb <= high:  # also a NaN
            return self.table.at(name, l, vgs, vds, vsb)
        x = lo if vsb < lo else hi if vsb > hi else vsb
        i = bisect.bisect_right(grid, x) - 1
        i = last if i > last else i
        f_vsb = (x - grid[i]) / (grid[i + 1] - grid[i])
        base += i * stride_vsb
        low, high, lo, hi, last, grid = vds_axis
        if not low <= vds <= high:
            return self.table.at(name, l, vgs, vds, vsb)
        x = lo if vds < lo else hi if vds > hi else vds
        i = bisect.bisect_right(grid, x) - 1
        i = last if i > last else i
        f_vds = (x - grid[i]) / (grid[i + 1] - grid[i])
        base += i * stride_vds
        low, high, lo, hi, last, grid = vgs_axis
        if not low <= vgs <= high:
            return self.table.at(name, l, vgs, vds, vsb)
        x = lo if vgs < lo else hi if vgs > hi else vgs
        i = bisect.bisect_right(grid, x) - 1
        i = last if i > last else i
        f_vgs = (x - grid[i]) / (grid[i + 1] - grid[i])
        base += i

        # the cell's corners reduced one axis at a time, L first, as Table.at does
        v, far = values, base + stride_l
        g_vsb, g_vds, g_vgs = 1 - f_vsb, 1 - f_vds, 1 - f_vgs
        a, b, c, d = base, base + stride_vds, base + stride_vsb, base + stride_vsb + stride_vds
        e, f, g, h = far, far + stride_vds, far + stride_vsb, far + stride_vsb + stride_vds
        low_vds = ((v[a] * g_l + v[e] * f_l) * g_vsb + (v[c] * g_l + v[g] * f_l) * f_vsb,
                   (v[a + 1] * g_l + v[e + 1] * f_l) * g_vsb + (v[c + 1] * g_l + v[g + 1] * f_l) * f_vsb)
        high_vds = ((v[b] * g_l + v[f] * f_l) * g_vsb + (v[d] * g_l + v[h] * f_l) * f_vsb,
                    (v[b + 1] * g_l + v[f + 1] * f_l) * g_vsb + (v[d + 1] * g_l + v[h + 1] * f_l) * f_vsb)
        result = ((low_vds[0] * g_vds + high_vds[0] * f_vds) * g_vgs
                  + (low_vds[1] * g_vds + high_vds[1] * f_vds) * f_vgs)
        return math.exp(result) if name in tables.LOG_FIELDS else result

    def along_vgs(self, name, l, vds, vsb):
        """at(name, l, vgs, vds, vsb) as a function of vgs alone, with each column of the
        grid reduced over L, VSB and VDS once; None where at() must be asked."""
        if not self.fast or name not in tables.FIELDS:
            return None
        values = self.values.get(name) or self._values(name)
        found = self.lengths.get(l) or self._length(l)
        if found is None:
            return None
        base, f_l, g_l = found
        stride_l, stride_vsb, stride_vds = self.strides
        _, vsb_axis, vds_axis, vgs_axis = self.axes
        weights = []
        for x, (low, high, lo, hi, last, grid), stride in ((vsb, vsb_axis, stride_vsb), (vds, vds_axis, stride_vds)):
            if not low <= x <= high:
                return None
            x = lo if x < lo else hi if x > hi else x
            i = bisect.bisect_right(grid, x) - 1
            i = last if i > last else i
            weights.append((x - grid[i]) / (grid[i + 1] - grid[i]))
            base += i * stride
        f_vsb, f_vds = weights
        g_vsb, g_vds = 1 - f_vsb, 1 - f_vds
        v, log = values, name in tables.LOG_FIELDS
        low, high, lo, hi, last, grid = vgs_axis
        columns = {}

        def column(j):
            a, e = base + j, base + stride_l + j
            b, f, c, g = a + stride_vds, e + stride_vds, a + stride_vsb, e + stride_vsb
            d, h = c + stride_vds, g + stride_vds
            columns[j] = (((v[a] * g_l + v[e] * f_l) * g_vsb + (v[c] * g_l + v[g] * f_l) * f_vsb) * g_vds
                          + ((v[b] * g_l + v[f] * f_l) * g_vsb + (v[d] * g_l + v[h] * f_l) * f_vsb) * f_vds)
            return columns[j]

        def at_vgs(vgs):
            if not low <= vgs <= high:
                return self.table.at(name, l, vgs, vds, vsb)
            x = lo if vgs < lo else hi if vgs > hi else vgs
            i = bisect.bisect_right(grid, x) - 1
            i = last if i > last else i
            f_vgs = (x - grid[i]) / (grid[i + 1] - grid[i])
            left = columns[i] if i in columns else column(i)
            right = columns[i + 1] if i + 1 in columns else column(i + 1)
            result = left * (1 - f_vgs) + right * f_vgs
            return math.exp(result) if log else result

        return at_vgs


# the tables of a corner and temperature are read once a process, while their files stay
# as they were; a designer's run reads each of them at many points
_LOADED = {}


def _stamp(path: Path):
    try:
        found = path.stat()
    except OSError:
        return None
    return found.st_mtime_ns, found.st_size, found.st_ino


def _load(corner: str, temp: float, folder: Path) -> dict:
    folder = Path(folder)
    key = (corner, float(temp), str(folder.resolve()))
    stamp = tuple(_stamp(folder / tables.table_name(type_, corner, temp)) for type_ in ("nmos", "pmos"))
    entry = _LOADED.get(key)
    if entry is None or entry["stamp"] != stamp or None in stamp:
        table = {type_: tables.load(type_, corner, temp, folder) for type_ in ("nmos", "pmos")}
        entry = {"stamp": stamp, "table": table, "lookup": {type_: Lookup(t) for type_, t in table.items()},
                 "memo": {}}
        _LOADED[key] = entry
    return entry


class Kit:
    """The tables of one corner and temperature, by device type (the type-to-table map).
    Every Kit of the same tables shares memo, which keeps what was solved on them
    (canvey.bias keeps the bias there)."""

    def __init__(self, corner: str, temp: float, folder: Path = tables.OUT):
        self.corner, self.temp = corner, temp
        loaded = _load(corner, temp, folder)
        self.table, self.lookup, self.memo = dict(loaded["table"]), dict(loaded["lookup"]), loaded["memo"]
        self.narrow = {}  # (type, w, l) -> current factor of a device narrower than W_NARROW
        grid = self.table["nmos"].axes
        self.l_max = grid["l_m"][-1]
        self.v_max = grid["vgs"][-1]
        self.vsb_max = grid["vsb"][-1]

    def _geometry(self, w, l):
        # a device longer than the tables' longest L is read as one of that L and of width
        # W x L_max / L (long-channel scaling), and noted 'long'
        if l > self.l_max:
            return w * self.l_max / l, self.l_max
        return w, l

    def _clip(self, vgs, vds, vsb):
        return (min(max(vgs, 0.0), self.v_max), min(max(vds, 0.0), self.v_max), min(max(vsb, 0.0), self.vsb_max))

    def quantity(self, type_, name, w, l, m, vgs, vds, vsb=0.0):
        """A table quantity of a device of width w, length l, m in parallel (per-width ones scaled)."""
        w_eff, l_eff = self._geometry(w, l)
        vgs, vds, vsb = self._clip(vgs, vds, vsb)
        value = self.lookup[type_].at(name, l_eff, vgs, vds, vsb)
        if name == "ig_w":
            return value * w * m * (l / l_eff)  # gate current grows with the gate area
        if name.endswith("_w"):
            return value * w_eff * m
        return value

    def current(self, type_, w, l, m, vgs, vds, vsb=0.0):
        if vgs <= 0 or vds <= 0:
            return 0.0
        return self.quantity(type_, "id_w", w, l, m, vgs, vds, vsb) * self.narrow.get((type_, w, l), 1.0)

    def current_along_vgs(self, type_, w, l, m, vds, vsb=0.0):
        """current(type_, w, l, m, vgs, vds, vsb) as a function of vgs alone."""
        w_eff, l_eff = self._geometry(w, l)
        _, vds_clipped, vsb_clipped = self._clip(0.0, vds, vsb)
        at_vgs = self.lookup[type_].along_vgs("id_w", l_eff, vds_clipped, vsb_clipped)
        if at_vgs is None or not vds > 0:
            return lambda vgs: self.current(type_, w, l, m, vgs, vds, vsb)
        factor = self.narrow.get((type_, w, l), 1.0)
        v_max = self.v_max

        def current(vgs):
            if vgs <= 0:
                return 0.0
            return at_vgs(min(max(vgs, 0.0), v_max)) * w_eff * m * factor

        return current

    def vgs_for(self, type_, w, l, m, current, vds=None, vsb=0.0, name="device"):
        """The VGS at which the device carries `current`; vds None: a diode (VDS = VGS)."""
        if not current > 0:
            raise PredictError(f"{name}: no current to solve for ({current} A)")
        if vds is None:
            def excess(v):
                return self.current(type_, w, l, m, v, v, vsb) - current
        else:
            along = self.current_along_vgs(type_, w, l, m, vds, vsb)

            def excess(v):
                return along(v) - current

        top = self.v_max
        if excess(top) < 0:
            raise PredictError(f"{name}: {current * 1e6:.3g} uA needs VGS above {top} V "
                               f"(W {w * 1e6:g} um, L {l * 1e6:g} um, m {m:g}, VDS {vds}, VSB {vsb:.3f} V)")
        if excess(1e-4) >= 0:  # leakage alone carries it: the device sits at VGS = 0
            return 0.0
        return brentq(excess, 1e-4, top, xtol=1e-7)


# ngspice ops already run, by their deck's inputs: the 45 points ask some of them again
_OPS = {}


def narrow_factor(kit: Kit, type_: str, w: float, l: float, vgs: float, vds: float) -> float:
    """The current of a device narrower than W_NARROW over the tables' value, from one
    ngspice op of the device and of a 2 um wide one of the same L at the same bias."""
    key = ("narrow", kit.corner, kit.temp, type_, w, l, vgs, vds)
    if key not in _OPS:
        _OPS[key] = _narrow_op(kit.corner, kit.temp, type_, w, l, vgs, vds)
    return _OPS[key]


def _narrow_op(corner, temp, type_, w, l, vgs, vds):
    top = tables.kit_dir()
    folder = Path(tempfile.mkdtemp(prefix="narrow-"))
    try:
        shutil.copy(top / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        sign = -1 if type_ == "pmos" else 1
        model = f"sg13_lv_{type_}"
        (folder / "narrow.sp").write_text(
            "* one narrow device and one of the tables' width\n"
            f".lib cornerMOSlv.lib mos_{corner}\n.temp {temp:g}\n"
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


def cz_gate(corner: str, temp: float, w: float, l: float, vgx: float = 0.0, deck: Path = CZ_DECK) -> dict:
    """One gate of the Zt node's capacitor XCz with vgx from its gate (Zt node) to its source,
    drain and well (X): capacitance (F) and conductance (S) from an ngspice ac run of
    benches/cz_cv.sp at a MOS corner (tt, ff, ss) and temperature."""
    key = ("cz", corner, float(temp), w, l, vgx, str(deck))
    if key not in _OPS:
        _OPS[key] = _cz_ac(corner, temp, w, l, vgx, Path(deck))
    return _OPS[key]


def _cz_ac(corner, temp, w, l, vgx, deck):
    if not deck.is_file():
        raise PredictError(f"no deck {deck} for Cz")
    text = deck.read_text()
    for start, line in ((".lib cornerMOSlv.lib", f".lib cornerMOSlv.lib mos_{corner}"), (".temp", f".temp {temp:g}"),
                        (".param w_cz", f".param w_cz={w * 1e6:g}u l_cz={l * 1e6:g}u vx=0.6 vgx={vgx:g}")):
        text = tables.replace_line(text, start, line, deck, PredictError)
    kit = tables.kit_dir()
    folder = Path(tempfile.mkdtemp(prefix="cz-"))
    try:
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        (folder / deck.name).write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
        found = {name: value for name, value in CZ_FIGURE.findall(done.stdout)}
        try:
            figures = {name: float(value) for name, value in found.items()}
        except ValueError:
            figures = {}
        errors = [line for line in done.stdout.splitlines() + done.stderr.splitlines() if tables.ERROR_LINE.search(line)]
        if done.returncode != 0 or errors or set(figures) != {"cz_pf", "gz_ns"} \
                or not all(math.isfinite(x) for x in figures.values()) or not figures["cz_pf"] > 0:
            raise PredictError(f"the C-V run of Cz ({deck.name}, mos_{corner}, {temp:g} C) gave no capacitance:\n"
                               f"{done.stdout[-1500:]}{done.stderr[-500:]}")
        return {"c": figures["cz_pf"] * 1e-12, "g": figures["gz_ns"] * 1e-9}
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def rppd_ohms(res: str, temp: float, w: float, l: float, bars: int = RB_BARS) -> float:
    """The resistance of an rppd of `bars` bars in series (the bias's RB1 and RB2 by
    default) at a corner and temperature, from one ngspice op of the resistor alone at
    60 mV (about its operating voltage in the bias)."""
    key = ("rppd", res, float(temp), w, l, bars)
    if key not in _OPS:
        _OPS[key] = _rppd_op(res, temp, w, l, bars)
    return _OPS[key]


def _rppd_op(res, temp, w, l, bars):
    kit = tables.kit_dir()
    folder = Path(tempfile.mkdtemp(prefix="rppd-"))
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
    b: str = ""        # the body's net where it is not the rail of its type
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
    nmos, pmos = "nmos", "pmos"
    out = []

    def add(name, type_, w, l, m, d, g, s, role, b=""):
        out.append(Device(name, type_, w, l, m, d, g, s, role, b))

    for buffer in ("xbx", "xbw"):  # ofcc_buf twice: X (inp Y, out X) and W (inp zt, out W)
        prefix = f"x1.{buffer}."
        add(prefix + "xmtail", nmos, p["w_un"], p["l_u"], p["m_tail"], f"{buffer}.tail", "vbn", "0", "tail")
        add(prefix + "xmin1", nmos, p["w_pair"], p["l_pair"], 1, f"{buffer}.f1", f"{buffer}.out", f"{buffer}.tail",
            "pair")
        add(prefix + "xmin2", nmos, p["w_pair"], p["l_pair"], 1, f"{buffer}.f2", f"{buffer}.inp", f"{buffer}.tail",
            "pair")
        add(prefix + "xmtop1", pmos, p["w_up"], p["l_u"], p["m_top"], f"{buffer}.f1", "vbp", "vdd", "mirror")
        add(prefix + "xmtop2", pmos, p["w_up"], p["l_u"], p["m_top"], f"{buffer}.f2", "vbp", "vdd", "mirror")
        add(prefix + "xmpc1", pmos, p["w_cp"], p["l_c"], p["m_fold"], f"{buffer}.a1", "vcp", f"{buffer}.f1", "cascode")
        add(prefix + "xmpc2", pmos, p["w_cp"], p["l_c"], p["m_fold"], f"{buffer}.gp", "vcp", f"{buffer}.f2", "cascode")
        add(prefix + "xmfl", nmos, p["w_f"], p["l_f"], 1, f"{buffer}.gp", "vabn", f"{buffer}.gn", "class-ab")
        add(prefix + "xmnc1", nmos, p["w_cn"], p["l_c"], p["m_fold"], f"{buffer}.a1", "vcn", f"{buffer}.b1", "cascode")
        add(prefix + "xmnc2", nmos, p["w_cn"], p["l_c"], p["m_fold"], f"{buffer}.gn", "vcn", f"{buffer}.b2", "cascode")
        add(prefix + "xmm1", nmos, p["w_un"], p["l_u"], p["m_fold"], f"{buffer}.b1", f"{buffer}.a1", "0", "mirror")
        add(prefix + "xmm2", nmos, p["w_un"], p["l_u"], p["m_fold"], f"{buffer}.b2", f"{buffer}.a1", "0", "mirror")
        add(prefix + "xmop", pmos, p["w_op"], p["l_o"], p["m_out"], f"{buffer}.op", f"{buffer}.gp", "vdd", "output")
        add(prefix + "xmopc", pmos, p["w_cp"], p["l_c"], p["m_out"], f"{buffer}.out", "vcpo", f"{buffer}.op",
            "cascode")
        add(prefix + "xmon", nmos, p["w_on"], p["l_o"], p["m_out"], f"{buffer}.on", f"{buffer}.gn", "0", "output")
        add(prefix + "xmonc", nmos, p["w_cn"], p["l_c"], p["m_out"], f"{buffer}.out", "vcno", f"{buffer}.on",
            "cascode")
        add(prefix + "xcmp", nmos, p["w_cm"], p["l_cm"], p["m_cmp"], f"{buffer}.out", f"{buffer}.f2", f"{buffer}.out",
            "cap")
        add(prefix + "xcmn", nmos, p["w_cm"], p["l_cm"], p["m_cmn"], f"{buffer}.b2", f"{buffer}.out", f"{buffer}.b2",
            "cap")
    add("x1.xmzp", pmos, p["w_op"], p["l_o"], p["m_zt"], "zp1", "xbx.gp", "vdd", "copy")
    add("x1.xmzpc", pmos, p["w_cp"], p["l_c"], p["m_zt"], "zt", "vcpo", "zp1", "cascode")
    add("x1.xmzn", nmos, p["w_on"], p["l_o"], p["m_zt"], "zn1", "xbx.gn", "0", "copy")
    add("x1.xmznc", nmos, p["w_cn"], p["l_c"], p["m_zt"], "zt", "vcno", "zn1", "cascode")
    add("x1.xcz", pmos, p["w_cz"], p["l_cz"], p["m_cz"], "xbx.out", "zt", "xbx.out", "cap", b="xbx.out")
    add("x1.xmpp", pmos, p["w_op"], p["l_o"], p["m_out"], "pp1", "xbw.gp", "vdd", "copy")
    add("x1.xmppc", pmos, p["w_cp"], p["l_c"], p["m_out"], "zp", "vcpo", "pp1", "cascode")
    add("x1.xmpn", nmos, p["w_on"], p["l_o"], p["m_out"], "pn1", "xbw.gn", "0", "copy")
    add("x1.xmpnc", nmos, p["w_cn"], p["l_c"], p["m_out"], "zp", "vcno", "pn1", "cascode")
    add("x1.xmqp", pmos, p["w_op"], p["l_o"], 1, "qp1", "xbw.gp", "vdd", "copy")
    add("x1.xmqpc", pmos, p["w_cp"], p["l_c"], 1, "qn", "vcpo", "qp1", "cascode")
    add("x1.xmqnc", nmos, p["w_cn"], p["l_c"], 1, "qn", "vcn", "qn2", "cascode")
    add("x1.xmqnm", nmos, p["w_un"], p["l_u"], 1, "qn2", "qn", "0", "mirror")
    add("x1.xmnno", nmos, p["w_un"], p["l_u"], p["m_out"], "nn1", "qn", "0", "mirror")
    add("x1.xmnnoc", nmos, p["w_cn"], p["l_c"], p["m_out"], "zn", "vcn", "nn1", "cascode")
    add("x1.xmqn", nmos, p["w_on"], p["l_o"], 1, "qn3", "xbw.gn", "0", "copy")
    add("x1.xmqnc2", nmos, p["w_cn"], p["l_c"], 1, "qp", "vcno", "qn3", "cascode")
    add("x1.xmqpc2", pmos, p["w_cp"], p["l_c"], 1, "qp", "vcp", "qp2", "cascode")
    add("x1.xmqpm", pmos, p["w_up"], p["l_u"], 1, "qp2", "qp", "vdd", "mirror")
    add("x1.xmnpo", pmos, p["w_up"], p["l_u"], p["m_out"], "np1", "qp", "vdd", "mirror")
    add("x1.xmnpoc", pmos, p["w_cp"], p["l_c"], p["m_out"], "zn", "vcp", "np1", "cascode")
    add("x2.xmb1", nmos, p["w_un"], p["l_u"], 1, "vbn", "vbn", "0", "bias")
    add("x2.xmb2", nmos, p["w_un"], p["l_u"], p["k_b"], "b2c", "vbn", "br", "bias")
    add("x2.xmb2c", nmos, p["w_cn"], p["l_c"], p["k_b"], "vbp", "vcn", "b2c", "cascode")
    add("x2.xmb3", pmos, p["w_up"], p["l_u"], 1, "vbp", "vbp", "vdd", "bias")
    add("x2.xmb4", pmos, p["w_up"], p["l_u"], 1, "vbn", "vbp", "vdd", "bias")
    add("x2.xms3", pmos, p["w_st"], p["l_st"], 1, "st", "vcn", "vcp", "start-up")
    add("x2.xms2", nmos, p["w_un"], p["l_u"], 1, "st", "vbn", "0", "start-up")
    add("x2.xms1", nmos, p["w_inj"], p["l_inj"], 1, "vbp", "st", "0", "start-up")
    add("x2.xmd1", pmos, p["w_up"], p["l_u"], 1, "vcn", "vbp", "vdd", "mirror")
    add("x2.xmbcn", nmos, p["w_bcn"], p["l_bcn"], 1, "vcn", "vcn", "0", "bias")
    add("x2.xmd2", nmos, p["w_un"], p["l_u"], 1, "vcp", "vbn", "0", "mirror")
    add("x2.xmbcp", pmos, p["w_bcp"], p["l_bcp"], 1, "vcp", "vcp", "vdd", "bias")
    add("x2.xmd3", pmos, p["w_up"], p["l_u"], p["m_ab"], "vabn", "vbp", "vdd", "mirror")
    add("x2.xmaf", nmos, p["w_f"], p["l_f"], 1, "vabn", "vabn", "ab1", "class-ab")
    add("x2.xmar", nmos, p["w_on"], p["l_o"], p["m_ab"], "ab1", "ab1", "0", "class-ab")
    add("x2.xmib", nmos, p["w_un"], p["l_u"], 1, "ib1", "vbn", "0", "mirror")
    add("x2.xmibc", nmos, p["w_cn"], p["l_c"], 1, "ibm", "vcn", "ib1", "cascode")
    add("x2.xmd4", pmos, p["w_up"], p["l_u"], 1, "vcno", "vbp", "vdd", "mirror")
    add("x2.xmbcno", nmos, p["w_bcno"], p["l_bcno"], 1, "vcno", "vcno", "0", "bias")
    add("x2.xmd5", nmos, p["w_un"], p["l_u"], 1, "vcpo", "vbn", "0", "mirror")
    add("x2.xmbcpo", pmos, p["w_bcpo"], p["l_bcpo"], 1, "vcpo", "vcpo", "vdd", "bias")
    return out


NEEDED = ("l_u", "w_un", "w_up", "l_c", "w_cn", "w_cp", "l_pair", "w_pair", "l_f", "w_f", "l_o", "w_on",
          "w_op", "w_bcn", "l_bcn", "w_bcp", "l_bcp", "w_bcno", "l_bcno", "w_bcpo", "l_bcpo", "w_cz", "l_cz", "m_cz", "k_b", "w_rb", "l_rb", "w_st",
          "l_st", "w_inj", "l_inj", "rf", "w_cm", "l_cm", "m_cmp", "m_cmn", "m_tail", "m_top", "m_fold", "m_out",
          "m_zt", "m_ab")


def _iterate(step, x0, name, tol=1e-6, count=60):
    """A fixed-point iteration x = step(x) on a dict of node voltages, damped by half, of
    at most `count` steps."""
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
        # a mirror under the cascode that cannot carry the current at this source voltage
        # would need its gate, and so the cascode's drain, above the rail
        if not callable(drain):
            return drain
        try:
            return drain(s)
        except PredictError:
            return vdd if type_ == "nmos" else 0.0

    if type_ == "nmos":
        def excess(s):
            return kit.current("nmos", w, l, m, gate - s, drain_of(s) - s, s) - current
        lo, hi = 0.0, gate
    else:
        def excess(s):
            return kit.current("pmos", w, l, m, s - gate, s - drain_of(s), vdd - s) - current
        lo, hi = gate, vdd
    if excess(lo if type_ == "nmos" else hi) <= 0:
        raise PredictError(f"{name}: cannot carry {current * 1e6:.3g} uA with its gate at {gate:.3f} V")
    return brentq(excess, lo, hi, xtol=1e-9)


def operating_point(kit: Kit, p: dict, vdd: float, core: dict) -> dict:
    """Node voltages (V) and branch currents (A) of the cell in the app set-up, on the
    bias core's voltages `core` (canvey.bias.core at the same kit, p and vdd)."""
    nmos, pmos = "nmos", "pmos"
    current, vgs_for = kit.current, kit.vgs_for
    mid = vdd / 2
    v = {"0": 0.0, "vdd": vdd, "ibm": 0.0}

    vbn, vbp, vcn, vcp, vabn = core["vbn"], core["vbp"], core["vcn"], core["vcp"], core["vabn"]
    vcno, vcpo = core["vcno"], core["vcpo"]
    vsgp = vdd - vbp
    v.update({k: core[k] for k in ("vbn", "vbp", "vcn", "vcp", "vcno", "vcpo", "vabn", "ab1", "b2c", "br", "st")},
             ib1=0.0)

    # the two buffers are the same circuit at the same bias, inputs and outputs at
    # mid-rail, so X's solution is W's too
    for buffer in ("xbx",):
        def step(x):
            i_tail = current(nmos, p["w_un"], p["l_u"], p["m_tail"], vbn, x["tail"])
            tail = mid - vgs_for(nmos, p["w_pair"], p["l_pair"], 1, i_tail / 2, x["f"] - x["tail"], x["tail"],
                                 name=f"x1.{buffer}.xmin2")
            i_top = current(pmos, p["w_up"], p["l_u"], p["m_top"], vsgp, vdd - x["f"])
            i_fold = i_top - i_tail / 2
            if i_fold <= 0:
                raise PredictError(f"x1.{buffer}.xmpc2: the top current {i_top * 1e6:.3g} uA is under half the tail, "
                                   f"{i_tail * 1e6 / 2:.3g} uA: no fold current")
            f = vcp + vgs_for(pmos, p["w_cp"], p["l_c"], p["m_fold"], i_fold, x["f"] - x["a1"], vdd - x["f"],
                              name=f"x1.{buffer}.xmpc1")
            mirror_gate = lambda b1: vgs_for(nmos, p["w_un"], p["l_u"], p["m_fold"], i_fold, b1,
                                             name=f"x1.{buffer}.xmm1")
            b1 = cascode_source(kit, nmos, p["w_cn"], p["l_c"], p["m_fold"], i_fold, vcn, mirror_gate, vdd,
                                f"x1.{buffer}.xmnc1")
            a1 = mirror_gate(b1)
            gn = vabn - vgs_for(nmos, p["w_f"], p["l_f"], 1, i_fold, x["gp"] - x["gn"], x["gn"],
                                name=f"x1.{buffer}.xmfl")
            b2 = cascode_source(kit, nmos, p["w_cn"], p["l_c"], p["m_fold"], i_fold, vcn, gn, vdd, f"x1.{buffer}.xmnc2")
            i_on = current(nmos, p["w_on"], p["l_o"], p["m_out"], x["gn"], x["on"])
            on = vcno - vgs_for(nmos, p["w_cn"], p["l_c"], p["m_out"], i_on, mid - x["on"], x["on"],
                                name=f"x1.{buffer}.xmonc")
            op = vcpo + vgs_for(pmos, p["w_cp"], p["l_c"], p["m_out"], i_on, x["op"] - mid, vdd - x["op"],
                                name=f"x1.{buffer}.xmopc")
            gp = vdd - vgs_for(pmos, p["w_op"], p["l_o"], p["m_out"], i_on, vdd - x["op"], name=f"x1.{buffer}.xmop")
            return {"tail": tail, "f": f, "a1": a1, "b1": b1, "gn": gn, "b2": b2, "on": on, "op": op, "gp": gp}

        x = _iterate(step, {"tail": mid - 0.3, "f": vdd - 0.25, "a1": 0.28, "b1": 0.24, "gn": 0.32, "b2": 0.24,
                            "on": 0.25, "op": vdd - 0.24, "gp": vdd - 0.43}, f"x1.{buffer}")
    for buffer in ("xbx", "xbw"):
        for node, value in x.items():
            v[f"{buffer}.{node}"] = value
        v[f"{buffer}.f1"] = v[f"{buffer}.f2"] = x["f"]
        v[f"{buffer}.inp"] = v[f"{buffer}.out"] = mid
    v["zt"] = mid

    # copies of the Zt node and ZP
    def copy_source(type_, w, l, m, gate_v, out_v, cascode_gate, cascode_name):
        def step(x):
            if type_ == "pmos":
                i = current(pmos, p["w_op"], p["l_o"], m, vdd - gate_v, vdd - x["s"])
                s = cascode_gate + vgs_for(pmos, w, l, m, i, x["s"] - out_v, vdd - x["s"], name=cascode_name)
            else:
                i = current(nmos, p["w_on"], p["l_o"], m, gate_v, x["s"])
                s = cascode_gate - vgs_for(nmos, w, l, m, i, out_v - x["s"], x["s"], name=cascode_name)
            return {"s": s}
        start = vdd - 0.24 if type_ == "pmos" else 0.25
        return _iterate(step, {"s": start}, cascode_name)["s"]

    v["zp1"] = copy_source(pmos, p["w_cp"], p["l_c"], p["m_zt"], v["xbx.gp"], mid, vcpo, "x1.xmzpc")
    v["zn1"] = copy_source(nmos, p["w_cn"], p["l_c"], p["m_zt"], v["xbx.gn"], mid, vcno, "x1.xmznc")
    v["zp"] = v["zn"] = mid
    v["pp1"] = copy_source(pmos, p["w_cp"], p["l_c"], p["m_out"], v["xbw.gp"], mid, vcpo, "x1.xmppc")
    v["pn1"] = copy_source(nmos, p["w_cn"], p["l_c"], p["m_out"], v["xbw.gn"], mid, vcno, "x1.xmpnc")

    # ZN: Mqp's current into the qn diode through Mqnc, copied m_out times by Mnno, and
    # Mqn's from the qp diode through Mqpc2, copied by Mnpo
    def zn_branch(first_pmos):
        def step(x):
            if first_pmos:
                i = current(pmos, p["w_op"], p["l_o"], 1, vdd - v["xbw.gp"], vdd - x["s1"])
                s1 = vcpo + vgs_for(pmos, p["w_cp"], p["l_c"], 1, i, x["s1"] - x["d"], vdd - x["s1"],
                                    name="x1.xmqpc")
                gate = lambda s: vgs_for(nmos, p["w_un"], p["l_u"], 1, i, s, name="x1.xmqnm")
                s2 = cascode_source(kit, nmos, p["w_cn"], p["l_c"], 1, i, vcn, gate, vdd, "x1.xmqnc")
                d = gate(s2)
            else:
                i = current(nmos, p["w_on"], p["l_o"], 1, v["xbw.gn"], x["s1"])
                s1 = vcno - vgs_for(nmos, p["w_cn"], p["l_c"], 1, i, x["d"] - x["s1"], x["s1"], name="x1.xmqnc2")
                gate = lambda s: vdd - vgs_for(pmos, p["w_up"], p["l_u"], 1, i, vdd - s, name="x1.xmqpm")
                s2 = cascode_source(kit, pmos, p["w_cp"], p["l_c"], 1, i, vcp, gate, vdd, "x1.xmqpc2")
                d = gate(s2)
            return {"s1": s1, "d": d, "s2": s2}
        if first_pmos:
            return _iterate(step, {"s1": vdd - 0.24, "d": 0.3, "s2": 0.23}, "x1.xmqp")
        return _iterate(step, {"s1": 0.25, "d": vdd - 0.45, "s2": vdd - 0.24}, "x1.xmqn")

    x = zn_branch(True)
    v.update(qp1=x["s1"], qn=x["d"], qn2=x["s2"])
    x = zn_branch(False)
    v.update(qn3=x["s1"], qp=x["d"], qp2=x["s2"])

    def out_source(type_, gate_v, cascode_name):
        def step(y):
            if type_ == "nmos":
                i = current(nmos, p["w_un"], p["l_u"], p["m_out"], gate_v, y["s"])
                s = vcn - vgs_for(nmos, p["w_cn"], p["l_c"], p["m_out"], i, mid - y["s"], y["s"], name=cascode_name)
            else:
                i = current(pmos, p["w_up"], p["l_u"], p["m_out"], vdd - gate_v, vdd - y["s"])
                s = vcp + vgs_for(pmos, p["w_cp"], p["l_c"], p["m_out"], i, y["s"] - mid, vdd - y["s"],
                                  name=cascode_name)
            return {"s": s}
        return _iterate(step, {"s": 0.25 if type_ == "nmos" else vdd - 0.24}, cascode_name)["s"]

    v["nn1"] = out_source(nmos, v["qn"], "x1.xmnnoc")
    v["np1"] = out_source(pmos, v["qp"], "x1.xmnpoc")
    return v


def bias_point(kit: Kit, parts: list[Device], v: dict):
    """Each device's terminal voltages, drain current, gm, gds and gmb from its table."""
    for device in parts:
        drain, gate, source = v[device.d], v[device.g], v[device.s]
        if device.type == "nmos":
            body = v[device.b] if device.b else 0.0
            device.vgs, device.vds, device.vsb = gate - source, drain - source, source - body
        else:
            body = v[device.b] if device.b else v["vdd"]
            device.vgs, device.vds, device.vsb = source - gate, source - drain, body - source
        if device.l > kit.l_max:
            device.note = "long"
        if device.role == "cap":
            continue
        device.id = kit.current(device.type, device.w, device.l, device.m, device.vgs, device.vds, device.vsb)
        if device.id <= 0:
            device.id = 0.0
            continue
        at = (device.w, device.l, device.m, device.vgs, device.vds, device.vsb)
        gm_id = kit.quantity(device.type, "gm_id", *at)
        gain = kit.quantity(device.type, "gm_gds", *at)
        device.gm = gm_id * device.id
        device.gds = device.gm / gain if gain > 0 else float("inf")
        device.gmb = kit.quantity(device.type, "gmb_w", *at)
        device.vdss = kit.quantity(device.type, "vdss", *at)
        device.vth = kit.quantity(device.type, "vth", *at)


def _cascode_r(gm_c, gmb_c, gds_c, gds_bottom):
    """Output resistance of a cascode over a device of output conductance gds_bottom."""
    ro, rb = 1 / max(gds_c, 1e-15), 1 / max(gds_bottom, 1e-15)
    return ro + rb + (gm_c + gmb_c) * ro * rb


def small_signal(kit: Kit, cell: dict, v: dict, p: dict, cz_gate: dict) -> dict:
    """alpha, gamma, Zt0 and the pair's common-mode term from the small-signal model; cz_gate
    is one gate of Cz (cz_gate())."""
    rf = p["rf"]
    out = {}

    # Zt node: the two cascoded copies, and Cz's gate conductance to X, which holds still
    # while Zt0 is measured
    r_up = _cascode_r(cell["x1.xmzpc"].gm, cell["x1.xmzpc"].gmb, cell["x1.xmzpc"].gds, cell["x1.xmzp"].gds)
    r_down = _cascode_r(cell["x1.xmznc"].gm, cell["x1.xmznc"].gmb, cell["x1.xmznc"].gds, cell["x1.xmzn"].gds)
    cz = cell["x1.xcz"]
    g_leak = cz_gate["g"] * cz.m
    r_zt = 1 / (1 / r_up + 1 / r_down + g_leak)
    copy_ratio = (cell["x1.xmzp"].gm + cell["x1.xmzn"].gm) / (cell["x1.xbx.xmop"].gm + cell["x1.xbx.xmon"].gm)
    out["zt0_kohm"] = copy_ratio * r_zt / 1e3
    out["r_zt_mohm"] = r_zt / 1e6
    out["g_leak_cz_ns"] = g_leak * 1e9
    out["cz_gate_pf"] = cz_gate["c"] * 1e12
    out["cz_pf"] = cz_gate["c"] * cz.m * 1e12

    # the pair's common-mode term: the tail's gds moves both halves alike, and the mirror
    # cancels it but for the mismatch of its two sides' loads
    tail, pair = cell["x1.xbx.xmtail"], cell["x1.xbx.xmin2"]
    m1, m2 = cell["x1.xbx.xmm1"], cell["x1.xbx.xmm2"]
    out["pair_common_mode"] = tail.gds / (2 * pair.gm) * abs(m2.gds - m1.gds) / max(m1.gm, 1e-30)

    # W stage and its copies, vw = Iw (RF + R_X), the copies' drains held
    w_stage = lambda name: cell[f"x1.xbw.{name}"]
    g_w = 1 / _cascode_r(w_stage("xmopc").gm, w_stage("xmopc").gmb, w_stage("xmopc").gds, w_stage("xmop").gds) \
        + 1 / _cascode_r(w_stage("xmonc").gm, w_stage("xmonc").gmb, w_stage("xmonc").gds, w_stage("xmon").gds)
    gm_w = w_stage("xmop").gm + w_stage("xmon").gm
    load = 1 + g_w * (rf + R_X)
    out["alpha"] = (cell["x1.xmpp"].gm + cell["x1.xmpn"].gm) / gm_w * load
    out["one_minus_alpha"] = 1 - out["alpha"]
    gm_zn = (cell["x1.xmqp"].gm * cell["x1.xmnno"].gm / cell["x1.xmqnm"].gm
             + cell["x1.xmqn"].gm * cell["x1.xmnpo"].gm / cell["x1.xmqpm"].gm)
    out["gamma"] = gm_zn / gm_w * load
    return out


# the supply current's branches, by the devices whose source is at VDD
BRANCHES = {
    "bias core (MB3, MB4)": ("x2.xmb3", "x2.xmb4"),
    "cascode bias vcn, vcp (MD1, MBCP)": ("x2.xmd1", "x2.xmbcp"),
    "output cascode bias vcno, vcpo (MD4, MBCPO)": ("x2.xmd4", "x2.xmbcpo"),
    "class-AB bias (MD3)": ("x2.xmd3",),
    "X stage: first stage tops": ("x1.xbx.xmtop1", "x1.xbx.xmtop2"),
    "X stage: output": ("x1.xbx.xmop",),
    "Zt node copy (MZP)": ("x1.xmzp",),
    "W stage: first stage tops": ("x1.xbw.xmtop1", "x1.xbw.xmtop2"),
    "W stage: output": ("x1.xbw.xmop",),
    "ZP copy (MPP)": ("x1.xmpp",),
    "ZN branches (MQP, MQPM, MNPO)": ("x1.xmqp", "x1.xmqpm", "x1.xmnpo"),
}
IDD_BUDGET_UA = 65.0  # the supply budget at IDD_BUDGET_POINT, every branch counted
IDD_BUDGET_POINT = ("tt", 27.0, 1.2)


def budget_point() -> str:
    corner, temp, vdd = IDD_BUDGET_POINT
    return f"{corner}, {temp:g} C, {vdd:g} V"


def branches(cell: dict) -> dict:
    """The supply current branch by branch (A). A device with its source at VDD that no
    branch lists, or one listed twice, stops the prediction."""
    listed = [name for names in BRANCHES.values() for name in names]
    fed = sorted(name for name, device in cell.items() if device.s == "vdd")
    if sorted(listed) != fed:
        lost = sorted(set(fed) - set(listed))
        twice = sorted({name for name in listed if listed.count(name) > 1})
        strange = sorted(set(listed) - set(fed))
        raise PredictError("the supply branches do not count every device at VDD once: "
                           + "; ".join(f"{what} {', '.join(names)}" for what, names in
                                       (("not counted", lost), ("counted twice", twice),
                                        ("not at VDD", strange)) if names))
    return {label: sum(cell[name].id for name in names) for label, names in BRANCHES.items()}


def preload(kits, folder: Path = tables.OUT):
    """Read the tables of each (corner, temp) of `kits` before in_workers forks, so that
    every worker shares them; a missing one is left to raise at its own point."""
    for corner, temp in kits:
        try:
            Kit(corner, temp, folder)
        except tables.TableError:
            pass


def in_workers(function, items: list, *args):
    """The results that function(run, *args) yields for runs of `items`, each run in a
    worker process forked from this one, yielded in the items' order; an error is raised
    after the results before it, as running the items one after the other would."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    workers = min(len(items), cores)
    if workers < 2 or "fork" not in multiprocessing.get_all_start_methods():
        yield from function(items, *args)
        return
    size = -(-len(items) // workers)
    runs = [items[k:k + size] for k in range(0, len(items), size)]
    with concurrent.futures.ProcessPoolExecutor(len(runs), mp_context=multiprocessing.get_context("fork")) as pool:
        futures = [pool.submit(_run, function, run, args) for run in runs]
        try:
            for future in futures:
                done, error = future.result()
                yield from done
                if error is not None:
                    raise error
        finally:
            for future in futures:
                future.cancel()


def _run(function, run, args):
    done = []
    try:
        for result in function(run, *args):
            done.append(result)
    except Exception as error:
        return done, error
    return done, None
