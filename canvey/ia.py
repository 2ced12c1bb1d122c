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
from scipy.optimize import root

from . import params as param_file
from . import predict, tables

FREQ = 1e3
VDD = 1.08
R2_RANGE = (1e3, 2e3)
R2_STEP = 10.0
W_RPPD_MIN = 0.5e-6
GRID = 0.01e-6
RPPD_COUNT = 2000
RPPD_SEED = 7
W_R1_REFERENCE = 40e-6
NAMES = ("ia_r1", "ia_r2", "ia_r3", "w_ia_r1", "l_ia_r1", "w_ia_r2", "l_ia_r2", "w_ia_r3", "l_ia_r3",
         "w_ia_rf", "l_ia_rf")
MISMATCH_LIB = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

# the CMRR budget, random terms at 3 sigma and nominal ones in magnitude
BUDGET = {"dr1": 4.5e-4, "pair": 3.5e-4, "zt": 1.5e-4, "copies": 2.5e-4, "loop": 1e-4, "ycm": 1e-4, "gout": 1e-4}
BUDGET_NOMINAL = 3e-4
BUDGET_RANDOM = 6.4e-4
BUDGET_TOTAL = 9.5e-4
IOS_4SIGMA = 10e-6  # 4 sigma of the offset current, which the W stage's precision range must hold

# devices whose mismatch each random term takes, below the cell's instance
FIRST_STAGE = tuple(f"x1.xbx.{d}" for d in ("xmtail", "xmin1", "xmin2", "xmtop1", "xmtop2", "xmpc1", "xmpc2",
                                             "xmnc1", "xmnc2", "xmm1", "xmm2", "xmfl"))
ZT_COPIES = ("x1.xmzp", "x1.xmzn", "x1.xbx.xmop", "x1.xbx.xmon")
ALL_COPIES = ZT_COPIES + ("x1.xmpp", "x1.xmpn", "x1.xbw.xmop", "x1.xbw.xmon")
OFFSET_ROLES = (("pair", ("xmin1", "xmin2")), ("tops", ("xmtop1", "xmtop2")), ("folded mirror", ("xmm1", "xmm2")),
                ("cascodes", ("xmpc1", "xmpc2", "xmnc1", "xmnc2")), ("tail", ("xmtail",)),
                ("class-AB device", ("xmfl",)))
PAIR = {"min1": "xmin1", "min2": "xmin2"}


class IaError(Exception):
    """A target, parameter or prediction of the amplifier that cannot be used."""


# targets

KEYS = ("r1_kohm", "gain", "ad_kohm", "r2_min_kohm", "r2_max_kohm", "dr1_share", "w_r2_um", "w_r3_um", "w_rf_um")


def read_targets(raw: dict, where: str = "targets") -> dict:
    """The [ia] section of design/targets.toml, checked against the amplifier's equation."""
    section = raw.get("ia")
    if not isinstance(section, dict):
        raise IaError(f"{where}: missing section [ia]")

    def number(key):
        if key not in section:
            raise IaError(f"{where}: missing key ia.{key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise IaError(f"ia.{key} = {value!r} is not a number")
        if value <= 0:
            raise IaError(f"ia.{key} = {value:g} must be positive")
        return float(value)

    targets = {key: number(key) for key in KEYS}
    low, high = (r / 1e3 for r in R2_RANGE)
    if targets["r2_min_kohm"] < low:
        raise IaError(f"ia.r2_min_kohm = {targets['r2_min_kohm']:g}: R2 is chosen from {low:g} kOhm up")
    if targets["r2_max_kohm"] > high:
        raise IaError(f"ia.r2_max_kohm = {targets['r2_max_kohm']:g}: R2 is chosen up to {high:g} kOhm")
    if targets["r2_min_kohm"] > targets["r2_max_kohm"]:
        raise IaError(f"ia.r2_min_kohm = {targets['r2_min_kohm']:g} is above "
                      f"ia.r2_max_kohm = {targets['r2_max_kohm']:g}")
    equation = targets["r1_kohm"] * targets["gain"]
    if not math.isclose(targets["ad_kohm"], equation, rel_tol=1e-9):
        raise IaError(f"ia.gain = {targets['gain']:g}: Ad = R1 R3 / R2 = {targets['r1_kohm']:g} x "
                      f"{targets['gain']:g} = {equation:g} kOhm, not ia.ad_kohm = {targets['ad_kohm']:g}")
    if targets["dr1_share"] >= 1e-2:
        raise IaError(f"ia.dr1_share = {targets['dr1_share']:g}: a share of the common-mode error must be under 1e-2")
    for key in ("w_r2_um", "w_r3_um", "w_rf_um"):
        if targets[key] * 1e-6 < W_RPPD_MIN - 1e-12:
            raise IaError(f"ia.{key} = {targets[key]:g}: under the kit's {W_RPPD_MIN * 1e6:g} um")
    return targets


def resistors(p: dict, where: str = "design/ofcc.param") -> dict:
    """The amplifier's resistors of the parameter file: the nominal ohms and the bars."""
    lacking = [name for name in NAMES if name not in p]
    if lacking:
        raise IaError(f"{where} lacks {', '.join(lacking)}: run canvey size --ia")
    bad = [name for name in NAMES if not p[name] > 0]
    if bad:
        raise IaError(f"{where}: {', '.join(f'{n} = {p[n]:g}' for n in bad)} must be positive")
    return {name: p[name] for name in NAMES}


# the kit's mismatch

def mos_mismatch(path: Path | None = None) -> dict:
    """One sigma of the kit's MOS mismatch by type: delvto (V um), factuo (um), dw and dl (m)."""
    path = Path(path) if path else tables.kit_dir() / MISMATCH_LIB
    if not path.is_file():
        raise IaError(f"no mismatch file {path}")
    found = dict(re.findall(r"^\s*\.param\s+sg13g2_lv_(\w+)_mm\s*=\s*(\S+)", path.read_text(), re.M | re.I))
    out = {}
    for type_ in ("nmos", "pmos"):
        out[type_] = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            name = f"{type_}_{key}"
            if name not in found:
                raise IaError(f"{path}: no sg13g2_lv_{name}_mm")
            try:
                out[type_][key] = param_file.value(found[name], name)
            except param_file.ParamError as error:
                raise IaError(f"{path}: {error}") from None
    return out


def device_sigma(mismatch: dict, type_: str, w: float, l: float, m: float) -> tuple[float, float]:
    """One sigma of a device's threshold (V) and of its current factor (relative)."""
    # the kit scales delvto and factuo with 1/sqrt(m W L) and draws dw and dl once an instance
    k = mismatch[type_]
    area = m * w * l * 1e12
    vth = k["delvto"] / math.sqrt(area)
    beta = math.sqrt((k["factuo"] / math.sqrt(area)) ** 2 + (k["dw"] / w) ** 2 + (k["dl"] / l) ** 2)
    return vth, beta


def _spice(folder: Path, deck: str, text: str):
    kit = tables.kit_dir()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / deck).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)


def rppd_sigma(w: float, l: float, count: int = RPPD_COUNT, seed: int = RPPD_SEED, res: str = "typ",
               temp: float = 27.0) -> dict:
    """The mean and relative sigma of one rppd bar, from `count` bars of one seeded mismatch run."""
    folder = Path(tempfile.mkdtemp(prefix="rppd-mc-"))
    bars = "".join(f"I{k} 0 a{k} 1m\nXR{k} a{k} 0 0 rppd w={w * 1e6:.6g}u l={l * 1e6:.6g}u m=1 b=0\n"
                   for k in range(count))
    try:
        done = _spice(folder, "mc.sp",
                      f"* {count} rppd bars with the kit's mismatch\n"
                      f".lib cornerRES.lib res_{res}_mismatch\n.option seed={seed}\n.temp {temp:g}\n" + bars +
                      ".control\nset num_threads=1\nop\nprint all\nquit\n.endc\n.end\n")
        found = {int(k): float(v) for k, v in re.findall(r"^a(\d+) = (\S+)\s*$", done.stdout, re.M)}
        if done.returncode != 0 or sorted(found) != list(range(count)):
            raise IaError(f"the rppd mismatch run ({count} bars of {w * 1e6:g} x {l * 1e6:g} um) failed or printed "
                          f"{len(found)} of its bars:\n{done.stdout[-1500:]}{done.stderr[-500:]}")
        ohms = np.array(list(found.values())) / 1e-3
        mean, deviation = float(ohms.mean()), float(ohms.std(ddof=1))
        if not mean > 0 or not deviation > 0:
            raise IaError(f"the rppd mismatch run gave a mean of {mean:g} ohm and a sigma of {deviation:g} ohm")
        return {"ohms": mean, "sigma": deviation / mean, "count": count, "seed": seed}
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# resistor sizes

def rppd_length(ohms: float, w: float, res: str = "typ", temp: float = 27.0) -> tuple[float, float]:
    """The length of a bar of width w for `ohms` from ngspice ops (R = a + b L), held to 0.2 %."""
    l_a, l_b = 10e-6, 100e-6
    r_a = predict.rppd_ohms(res, temp, w, l_a, bars=1)
    r_b = predict.rppd_ohms(res, temp, w, l_b, bars=1)
    per_m = (r_b - r_a) / (l_b - l_a)
    length = round((l_a + (ohms - r_a) / per_m) / GRID) * GRID
    if length < 2 * w:
        raise IaError(f"{ohms:g} ohm needs an rppd bar of {length * 1e6:.4g} um at {w * 1e6:g} um wide, "
                      f"under two squares")
    got = predict.rppd_ohms(res, temp, w, length, bars=1)
    if abs(got / ohms - 1) > 2e-3:
        raise IaError(f"an rppd bar of {w * 1e6:g} x {length * 1e6:.4g} um gives {got:.6g} ohm, "
                      f"not {ohms:g} ohm within 0.2 %")
    return length, got


def size_r1(targets: dict, say=print) -> dict:
    """R1's bar for its mismatch share, refused where the sigma measured at that size misses it."""
    r1 = targets["r1_kohm"] * 1e3
    share = targets["dr1_share"]
    l_ref, _ = rppd_length(r1, W_R1_REFERENCE)
    reference = rppd_sigma(W_R1_REFERENCE, l_ref)
    coefficient = reference["sigma"] * math.sqrt(W_R1_REFERENCE * l_ref)
    area = (3 * math.sqrt(2) * coefficient / share) ** 2
    w = math.ceil(math.sqrt(area * W_R1_REFERENCE / l_ref) / GRID) * GRID
    length, ohms = rppd_length(r1, w)
    got = rppd_sigma(w, length)
    three_sigma = 3 * math.sqrt(2) * got["sigma"]
    say(f"size --ia: rppd mismatch at {W_R1_REFERENCE * 1e6:g} x {l_ref * 1e6:.4g} um: one bar's sigma "
        f"{reference['sigma']:.3g} ({reference['count']} bars, seed {reference['seed']}), "
        f"{coefficient * 1e8:.3g} %um / sqrt(W L)")
    say(f"size --ia: R1 one bar of {w * 1e6:.4g} x {length * 1e6:.4g} um ({w * length * 1e12:.0f} um2, "
        f"{ohms:.2f} ohm); one bar's sigma {got['sigma']:.3g}, so 3 sigma of dR1/R1 is {three_sigma:.3g} "
        f"for a share of {share:g}")
    if three_sigma > share:
        raise IaError(f"refused: R1 of {w * 1e6:.4g} x {length * 1e6:.4g} um gives 3 sigma of dR1/R1 = "
                      f"{three_sigma:.3g}, over ia.dr1_share = {share:g}")
    return {"ia_r1": r1, "w_ia_r1": w, "l_ia_r1": length}


def choose_r2(per_ohm: dict, targets: dict) -> tuple[float, str]:
    """The largest R2 of the range that holds each R2-proportional term within budget, else the least."""
    low, high = targets["r2_min_kohm"] * 1e3, targets["r2_max_kohm"] * 1e3
    limit = min(BUDGET[name] / abs(value) if value else math.inf for name, value in per_ohm.items())
    if limit >= high:
        return high, (f"the R2-proportional terms stay within their budgets up to the greatest R2 of the range "
                      f"(at {high / 1e3:g} kOhm: {_terms_at(per_ohm, high)})")
    if limit >= low:
        r2 = max(low, math.floor(limit / R2_STEP) * R2_STEP)
        return r2, (f"the largest R2 that holds the R2-proportional terms within their budgets "
                    f"({_terms_at(per_ohm, r2)}); W1 drives R2")
    return low, (f"the least R2 of the range: the R2-proportional terms grow with R2 and miss their budgets "
                 f"even there ({_terms_at(per_ohm, low)})")


def _terms_at(per_ohm: dict, r2: float) -> str:
    label = {"ycm": "R2 Ycm_zt3 / k", "gout": "R2 (g_X3 + g_W3)"}
    return ", ".join(f"{label[name]} {abs(value) * r2:.2g} of {BUDGET[name]:g}" for name, value in per_ohm.items())


# the cell's small-signal model

FIXED = {"0", "vdd", "vbn", "vbp", "vcn", "vcp", "vcno", "vcpo", "vabn"}
PORTS = {"xbx.inp": "Y", "xbx.out": "X", "xbw.inp": "zt", "xbw.out": "W", "zp": "ZP", "zn": "ZN"}
BUFFER_NODES = ("tail", "f1", "f2", "a1", "b1", "b2", "gp", "gn", "op", "on", "out")


@dataclass
class Shift:
    """A threshold moved by vth away from conduction and a current factor scaled by beta."""
    vth: float = 0.0
    beta: float = 1.0


@dataclass
class Model:
    kit: predict.Kit
    p: dict
    point: dict
    devices: dict
    widths: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)


def _current(model: Model, device, vgs, vds, vsb):
    shift = model.shifts.get(device.name, Shift())
    w = model.widths.get(device.name, device.w)
    return shift.beta * model.kit.current(device.type, w, device.l, device.m, vgs - shift.vth, vds, vsb)


def _terminals(device, v, vdd):
    d, g, s = v[device.d], v[device.g], v[device.s]
    if device.type == "nmos":
        return g - s, d - s, s - (v[device.b] if device.b else 0.0)
    return s - g, s - d, (v[device.b] if device.b else vdd) - s


def buffer_dc(model: Model, nodes: dict, buffer: str, load: float = 0.0) -> dict:
    """One buffer's operating point with its halves solved apart and `load` amps out of its output."""
    v = dict(nodes)
    vdd = v["vdd"]
    names = [f"{buffer}.{n}" for n in BUFFER_NODES]
    parts = {name.split(".")[-1][2:]: d for name, d in model.devices.items()
             if name.startswith(f"x1.{buffer}.") and d.role != "cap"}

    def residual(x, amps):
        node = dict(v)
        node.update(zip(names, x))
        i = {key: _current(model, d, *_terminals(d, node, vdd)) for key, d in parts.items()}
        return 1e6 * np.array([
            i["in1"] + i["in2"] - i["tail"],
            i["top1"] - i["in1"] - i["pc1"],
            i["top2"] - i["in2"] - i["pc2"],
            i["pc1"] - i["nc1"],
            i["nc1"] - i["m1"],
            i["nc2"] - i["m2"],
            i["pc2"] - i["fl"],
            i["fl"] - i["nc2"],
            i["op"] - i["opc"],
            i["onc"] - i["on"],
            i["opc"] - i["onc"] - amps,
        ])

    def settle(x, amps):
        # the tables' piecewise-linear currents can stall one method where the other goes on
        for method in ("hybr", "lm"):
            solved = root(residual, x, args=(amps,), method=method)
            if np.max(np.abs(residual(solved.x, amps))) < 1e-6:
                return solved.x
        return None

    x = np.array([v[n] for n in names])
    start = load + residual(x, load)[-1] * 1e-6
    steps = max(1, math.ceil(abs(load - start) / 0.5e-6))
    for k in range(1, steps + 1):
        amps = start + (load - start) * k / steps
        solved = settle(x, amps)
        if solved is None and k == 1 and nodes is not model.point["nodes"]:
            solved = settle(np.array([model.point["nodes"][n] for n in names]), amps)
        if solved is None:
            raise IaError(f"x1.{buffer}: no operating point in the tables' model past {amps * 1e6:.3g} uA "
                          f"out of its output ({load * 1e6:.3g} uA asked)")
        x = solved
    v.update(zip(names, x))
    return v


def operating_point(model: Model, r2: float | None = None, start: dict | None = None) -> dict:
    """The cell's nodes, with r2 the W stage loaded by OFCC3's X offset over R2."""
    nodes = buffer_dc(model, start or model.point["nodes"], "xbx")
    load = (nodes["xbx.out"] - nodes["xbx.inp"]) / r2 if r2 else 0.0
    return buffer_dc(model, nodes, "xbw", load)


def _net(name: str) -> str:
    return PORTS.get(name, name)


def capacitance(kit: predict.Kit, type_: str, w: float, l: float, m: float, vgs: float, vsb: float):
    """A MOS capacitor's gate capacitance at VDS = 0, to its channel and to its body."""
    table = kit.table[type_]
    # past the tables' longest L it grows with the gate area
    l_eff = min(l, kit.l_max)
    vgs, _, vsb = kit._clip(vgs, 0.0, vsb)
    scale = w * m * l / l_eff
    cgg = table.at("cgg_w", l_eff, vgs, 0.0, vsb) * scale
    channel = 2 * table.at("cgd_w", l_eff, vgs, 0.0, vsb) * scale
    return channel, max(cgg - channel, 0.0)


def gate_leakage(kit: predict.Kit, type_: str, w: float, l: float, m: float, vgs: float, step: float = 0.01):
    """The gate's tunnelling conductance d(Ig)/dVgs at VDS = 0 (S)."""
    ig = lambda v: kit.quantity(type_, "ig_w", w, l, m, v, 0.0, 0.0)
    return abs(ig(vgs + step) - ig(vgs - step)) / (2 * step)


@dataclass
class Network:
    index: dict
    g: np.ndarray
    c: np.ndarray
    gm: dict


def network(model: Model, nodes: dict, cut: bool = False) -> Network:
    """The small-signal network at `nodes`, the bias held. With cut, MIN1's gate of xbx is node T."""
    kit, vdd = model.kit, nodes["vdd"]
    stamps, caps, gm_of = [], [], {}
    for device in model.devices.values():
        if device.name.startswith("x2."):
            continue
        vgs, vds, vsb = _terminals(device, nodes, vdd)
        d, g, s = _net(device.d), _net(device.g), _net(device.s)
        w = model.widths.get(device.name, device.w)
        if device.name == "x1.xcz":
            # from the C-V run, since the tables' VGS stops at 0 V, where Cz sits, and their
            # gate conductance there reads 3.3 pS a gate against ngspice's 14.8 pS (tt, 27 C)
            figures = model.point["figures"]
            caps.append((g, d, figures["cz_pf"] * 1e-12))
            stamps.append((g, g, d, 0.0, figures["g_leak_cz_ns"] * 1e-9, 0.0))
            continue
        if device.role == "cap":
            channel, body = capacitance(kit, device.type, w, device.l, device.m, vgs, vsb)
            caps += [(g, d, channel), (g, _net(device.b) if device.b else "0", body)]
            stamps.append((g, g, d, 0.0, gate_leakage(kit, device.type, w, device.l, device.m, vgs), 0.0))
            continue
        if cut and device.name == "x1.xbx.xmin1":
            g = "T"
        shift = model.shifts.get(device.name, Shift())
        i = _current(model, device, vgs, vds, vsb)
        if i <= 0:
            continue
        at = (w, device.l, device.m, vgs - shift.vth, vds, vsb)
        gm = kit.quantity(device.type, "gm_id", *at) * i
        gain = kit.quantity(device.type, "gm_gds", *at)
        gds = gm / gain if gain > 0 else 0.0
        gmb = kit.quantity(device.type, "gmb_w", *at) * i / kit.quantity(device.type, "id_w", *at)
        stamps.append((d, g, s, gm, gds, gmb))
        gm_of[device.name] = gm
    names = sorted(({n for stamp in stamps for n in stamp[:3]} | {n for c in caps for n in c[:2]}) - FIXED)
    index = {n: k for k, n in enumerate(names)}
    g_matrix = np.zeros((len(names), len(names)))
    c_matrix = np.zeros((len(names), len(names)))

    def add(matrix, row, col, value):
        if row in index and col in index:
            matrix[index[row], index[col]] += value

    # current from d to s: gm (vg - vs) + gds (vd - vs) - gmb vs, the body held
    for d, g, s, gm, gds, gmb in stamps:
        for row, sign in ((d, 1), (s, -1)):
            add(g_matrix, row, g, sign * gm)
            add(g_matrix, row, d, sign * gds)
            add(g_matrix, row, s, -sign * (gm + gds + gmb))
    for a, b, value in caps:
        for row, col, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            add(c_matrix, row, col, sign * value)
    return Network(index, g_matrix, c_matrix, gm_of)


def solve(net: Network, freq: float, driven: dict, resistors=(), injected=None) -> tuple[dict, dict]:
    """Node voltages with `driven` held and `injected` fed in, and the current each held node takes."""
    names = list(net.index)
    names += sorted({n for a, b, _ in resistors for n in (a, b)} - set(names) - FIXED)
    index = {n: k for k, n in enumerate(names)}
    size = len(names)
    y = np.zeros((size, size), dtype=complex)
    base = len(net.index)
    y[:base, :base] = net.g + 2j * math.pi * freq * net.c
    for a, b, r in resistors:
        for row, col, value in ((a, a, 1 / r), (b, b, 1 / r), (a, b, -1 / r), (b, a, -1 / r)):
            if row in index and col in index:
                y[index[row], index[col]] += value
    held = [index[n] for n in driven]
    free = [k for k in range(size) if k not in held]
    held_values = np.array(list(driven.values()), dtype=complex)
    feed = np.zeros(size, dtype=complex)
    for n, amps in (injected or {}).items():
        feed[index[n]] += amps
    free_values = np.linalg.solve(y[np.ix_(free, free)], feed[free] - y[np.ix_(free, held)] @ held_values)
    v = dict(zip((names[k] for k in free), free_values))
    v.update(driven)
    full = np.array([v[n] for n in names])
    return v, {n: -(y[index[n]] @ full) for n in driven}


# the amplifier's terms

def ofcc3(net: Network, r2: float, rf: float, freq: float) -> dict:
    """Acm/Ad of OFCC3 and 1 - beta3 = (Vw2 - Vx3) / Vw2, with ZP3 and ZN3 held."""
    around = [("X", "W1", r2), ("W", "X", rf)]
    common, taken_cm = solve(net, freq, {"Y": 1.0, "W1": 1.0, "ZP": 0.0, "ZN": 0.0}, around)
    _, taken_d = solve(net, freq, {"Y": 1.0, "W1": 0.0, "ZP": 0.0, "ZN": 0.0}, around)
    # the sign, since the bench drives X1 and X2 with currents and so Vw1 = Vw2 = -R1 Icm
    return {"acm_ad": -taken_cm["ZP"] / taken_d["ZP"], "one_minus_beta": 1 - common["X"],
            "izp_d": taken_d["ZP"]}


def loop_gain(model: Model, nodes: dict, r2: float, rf: float, freq: float) -> complex:
    """T3: the X follower's loop gain in OFCC3, its inverting input driven on its own."""
    net = network(model, nodes, cut=True)
    v, _ = solve(net, freq, {"Y": 0.0, "W1": 0.0, "ZP": 0.0, "ZN": 0.0, "T": 1.0}, [("X", "W1", r2), ("W", "X", rf)])
    return -v["X"]


def r1_over_zt(net: Network, r1: float, freq: float) -> complex:
    """R1/Zt of OFCC1 or OFCC2 from a current into X, with Y held and R1 from W to X."""
    v, _ = solve(net, freq, {"Y": 0.0, "ZP": 0.0, "ZN": 0.0}, [("W", "X", r1)], {"X": 1.0})
    return -r1 / v["W"] - 1


def nominal_terms(model: Model, nodes: dict, r2: float, rf: float, freq: float) -> dict:
    """The nominal terms of Acm/Ad at freq, with T3, k and the cell model's own Acm/Ad of OFCC3."""
    net = network(model, nodes)
    three = ofcc3(net, r2, rf, freq)
    t3 = loop_gain(model, nodes, r2, rf, freq)
    t3_low = loop_gain(model, nodes, r2, rf, 1.0)
    # the common mode moves Y, X, the Zt node and W alike with the output stages' gates held,
    # so Cz, from the Zt node to X, carries none of it
    held = {"ZP": 0.0, "ZN": 0.0, "xbx.gp": 0.0, "xbx.gn": 0.0, "xbw.gp": 0.0, "xbw.gn": 0.0}
    _, common = solve(net, freq, dict(held, Y=1.0, X=1.0, W=1.0, zt=1.0))
    gm = net.gm
    k = (gm["x1.xmzp"] + gm["x1.xmzn"]) / (gm["x1.xbx.xmop"] + gm["x1.xbx.xmon"])
    loop = 1 / (1 + t3)
    return {"loop": loop, "pair": three["one_minus_beta"] - loop, "ycm": -r2 * common["zt"] / k,
            "gout": r2 * (common["X"] + common["W"]), "t3": t3, "pole_hz": freq / (t3_low / t3).imag, "k": k,
            "cz_farad": model.point["figures"]["cz_pf"] * 1e-12,
            "cell": three["acm_ad"], "one_minus_beta": three["one_minus_beta"], "izp_d": three["izp_d"]}


def _sensitivity(model: Model, mismatch: dict, names, figure) -> tuple[float, list]:
    """One sigma of figure(model) over the mismatch of `names`, and each share, largest first."""
    shares = []
    total = 0.0
    for name in names:
        device = model.devices[name]
        width = model.widths.get(name, device.w)
        sigma_vth, sigma_beta = device_sigma(mismatch, device.type, width, device.l, device.m)
        for kind, up, down in (("vth", Shift(vth=sigma_vth), Shift(vth=-sigma_vth)),
                               ("beta", Shift(beta=1 + sigma_beta), Shift(beta=1 - sigma_beta))):
            model.shifts = {name: up}
            high = figure(model)
            model.shifts = {name: down}
            low = figure(model)
            model.shifts = {}
            delta = abs(high - low) / 2
            total += delta ** 2
            shares.append((delta, f"{name} {kind}"))
    return math.sqrt(total), sorted(shares, reverse=True)


def random_terms(model: Model, nodes: dict, sizes: dict, rf: float, freq: float, mismatch: dict, rppd: dict) -> dict:
    """One sigma of each random term, each moved device solved from OFCC3's operating point."""
    r1, r2 = sizes["ia_r1"], sizes["ia_r2"]
    unloaded = operating_point(model, start=nodes)

    def one_minus_beta(m):
        return ofcc3(network(m, operating_point(m, r2, nodes)), r2, rf, freq)["one_minus_beta"]

    def copies(m):
        three = ofcc3(network(m, operating_point(m, r2, nodes)), r2, rf, freq)
        return three["acm_ad"] - three["one_minus_beta"]

    def transimpedance(m):
        return r1_over_zt(network(m, operating_point(m, start=unloaded)), r1, freq)

    pair, pair_shares = _sensitivity(model, mismatch, FIRST_STAGE, one_minus_beta)
    zt_one, zt_shares = _sensitivity(model, mismatch, ZT_COPIES, transimpedance)
    out_copies, copy_shares = _sensitivity(model, mismatch, ALL_COPIES, copies)
    return {"dr1": math.sqrt(2) * rppd["sigma"], "pair": pair, "zt": math.sqrt(2) * zt_one, "copies": out_copies,
            "shares": {"pair": pair_shares[:3], "zt": zt_shares[:3], "copies": copy_shares[:3]}}


def buffer_offset(model: Model, buffer: str = "xbx") -> float:
    """A buffer's DC offset, out - inp, with nothing drawn from its output."""
    v = buffer_dc(model, model.point["nodes"], buffer)
    return v[f"{buffer}.out"] - v[f"{buffer}.inp"]


def offsets(model: Model, mismatch: dict, r2: float) -> dict:
    """The X buffer's offset: its systematic part, one sigma from the kit's mismatch with each
    device's share (threshold and current factor), and one sigma of the amplifier's offset
    current through R2, (Vos2 + Vos3 - Vos1) / R2 with three independent buffers."""
    names = [f"x1.xbx.{device}" for _, devices in OFFSET_ROLES for device in devices]
    sigma, shares = _sensitivity(model, mismatch, names, buffer_offset)
    by_device = {name: {} for name in names}
    for value, label in shares:
        name, kind = label.split()
        by_device[name][kind] = value
    devices = [(role, name, by_device[f"x1.xbx.{name}"]["vth"], by_device[f"x1.xbx.{name}"]["beta"])
               for role, members in OFFSET_ROLES for name in members]
    return {"nominal": buffer_offset(model), "sigma": sigma, "devices": devices,
            "ios_sigma": math.sqrt(3) * sigma / r2}


# the prediction

ROWS = (  # key, term, kind
    ("dr1", "dR1/R1, the two R1", "random"),
    ("pair", "1/CMRR_pair3", "random"),
    ("zt", "(R1/|Zt|) dZt/Zt, OFCC1 against OFCC2", "random"),
    ("copies", "output-stage copies of OFCC3", "random"),
    ("loop", "1/(1 + T3)", "nominal"),
    ("pair_nominal", "1/CMRR_pair3", "nominal"),
    ("ycm", "R2 Ycm_zt3 / k", "nominal"),
    ("gout", "R2 (g_X3 + g_W3)", "nominal"),
)


def db(error: float) -> float:
    return -20 * math.log10(error)


def combine(nominal: list, sigmas: list) -> dict:
    """Nominal terms added as signed complex numbers, random ones as independent variables."""
    total = complex(sum(nominal))
    sigma = math.sqrt(sum(s ** 2 for s in sigmas))
    return {"nominal": total, "sigma": sigma, "three_sigma": abs(total) + 3 * sigma,
            "cmrr_db": db(abs(total)), "cmrr_3sigma_db": db(abs(total) + 3 * sigma)}


def ad(sizes: dict) -> float:
    """Ad = R1 R3 / R2 (ohm) from the nominal resistors."""
    return sizes["ia_r1"] * sizes["ia_r3"] / sizes["ia_r2"]


@dataclass
class Prediction:
    corner: str
    temp: float
    vdd: float
    terms: dict
    nominal: dict
    sigmas: dict
    total: dict
    ad_ohm: float
    ad_model_ohm: float
    rppd: dict
    shares: dict
    faults: dict
    offset: dict
