"""`canvey size`: design/targets.toml and the tables to design/ofcc.param (architecture,
section 3, Sizing).

Each device's W comes from the gm/ID method: W = ID / (ID/W)(gm/ID, L, VDS, VSB) at the
sizing point (tt, 27 C by default), ID from the branch currents in units of the bias
current. The cascode bias diodes are sized so that the mirrors under the cascodes keep
the drain-source voltage asked for. Then the sized cell is predicted:
  - at vdd_min (1.08 V) at the sizing point, every cascode and tail must be in
    saturation (VDS at least the model's VDSAT), else the sizing is refused with the
    device's name (design review D8);
  - every row that the predictions cover (beta, alpha, gamma, zt0, idd) at the 45 points
    of the specification, each row's binding corner printed; a row predicted outside its
    limit refuses the sizing with the row and the corner.
With `--bias` (size_bias, predict_bias) the bias is sized too: the length of each bar of
the rppd (RB1, RB2 in series) for Iref = the unit current at the sizing point, from the
multiplier's on-state in the tables and two ngspice ops of the rppd; then at each corner
and temperature Iref at 1.2 V (tables, and the equation of architecture section 4), the
IBM copy's move over 1.08..1.32 V and the start-up branch's current (MS3 and MS1) at the
operating point are printed, and a move over 2.5 % or a start-up current over 1 % of
Iref refuses the sizing, naming the point. Without it the rppd's length is carried over
from the parameter file; K and the start-up branch's sizes are the targets' own.
With `--ia` the amplifier's resistors of the benches are sized (canvey/ia.py); without
it they are carried over from the parameter file.
Nothing is written unless all of it passes; a refused or failed sizing leaves
design/ofcc.param as it was.
"""

from __future__ import annotations

import math
import os
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ia
from . import params as param_file
from . import predict, tables

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "design" / "targets.toml"
GRID_UM = 0.01  # widths rounded to 10 nm
LIMITS = {  # the specification's binding rows that the predictions cover
    "beta": (0.97, 1.03), "alpha": (0.97, 1.03), "gamma": (0.97, 1.03),
    "zt0_kohm": (200.0, None), "idd_ua": (None, 150.0),
}
ROLES = ("mirror", "cascode", "pair", "output", "class_ab")


class SizingError(Exception):
    """A sizing that cannot be made or is refused; the message names the key, device or row."""


def _get(section: dict, key: str, where: str, kind=float):
    if key not in section:
        raise SizingError(f"{where}: missing key {key}")
    value = section[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{where}.{key} = {value!r} is not a number")
        return float(value)
    if not isinstance(value, kind):
        raise SizingError(f"{where}.{key} = {value!r} is not a {kind.__name__}")
    return value


def read_targets(path: Path = TARGETS) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no targets file {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is garbled: {error}") from None
    t = {}
    for section in ("supply", "bias", "currents", "roles", "cascode_bias", "compensation", "bench"):
        if section not in raw or not isinstance(raw[section], dict):
            raise SizingError(f"{path}: missing section [{section}]")
    s = raw["supply"]
    t["vdd"], t["vdd_min"], t["temp"] = (_get(s, k, "supply") for k in ("vdd", "vdd_min", "temp"))
    t["corner"] = _get(s, "corner", "supply", str)
    b = raw["bias"]
    t["unit_current"] = _get(b, "unit_current_ua", "bias") * 1e-6
    for key in ("k_b", "w_rb_um", "w_st_um", "l_st_um", "w_inj_um", "l_inj_um"):
        t[key] = _get(b, key, "bias")
    if t["k_b"] <= 1 or not float(t["k_b"]).is_integer():
        raise SizingError(f"bias.k_b = {t['k_b']:g}: the multiplier's ratio K must be a whole number above 1")
    for key, least in (("w_rb_um", 0.5), ("w_st_um", 0.15), ("l_st_um", 0.13), ("w_inj_um", 0.15),
                       ("l_inj_um", 0.13)):
        if t[key] < least:
            raise SizingError(f"bias.{key} = {t[key]:g}: under the kit's {least:g} um")
    c = raw["currents"]
    t["currents"] = {k: _get(c, k, "currents") for k in ("tail", "top", "fold", "output", "zt_copy", "class_ab")}
    if t["unit_current"] <= 0:
        raise SizingError(f"bias.unit_current_ua = {t['unit_current'] * 1e6:g}: a current must be positive")
    for k, value in t["currents"].items():
        if value <= 0 or not float(value).is_integer():
            raise SizingError(f"currents.{k} = {value:g}: a branch current must be a positive whole number of units")
    if t["currents"]["top"] * 2 <= t["currents"]["tail"]:
        raise SizingError("currents.top must exceed half of currents.tail: the fold current would be none")
    t["roles"] = {}
    for role in ROLES:
        if role not in raw["roles"]:
            raise SizingError(f"{path}: missing section [roles.{role}]")
        r = raw["roles"][role]
        t["roles"][role] = {"gm_id": _get(r, "gm_id", f"roles.{role}"), "l": _get(r, "l_um", f"roles.{role}") * 1e-6,
                            "vds": _get(r, "vds", f"roles.{role}"), "vsb": float(r.get("vsb", 0.0))}
        if t["roles"][role]["gm_id"] <= 0:
            raise SizingError(f"roles.{role}.gm_id = {t['roles'][role]['gm_id']:g}: gm/ID must be positive")
    t["fingers"] = _get(raw["roles"]["pair"], "fingers", "roles.pair")
    cb = raw["cascode_bias"]
    for key in ("mirror_vds_n", "mirror_vds_p", "l_bcn_um", "l_bcp_um"):
        t[key] = _get(cb, key, "cascode_bias")
    t["compensation"] = {k: _get(raw["compensation"], k, "compensation")
                         for k in ("w_cm_um", "l_cm_um", "m_cmp", "m_cmn", "w_cz_um", "l_cz_um", "m_cz")}
    t["rf"] = _get(raw["bench"], "rf_kohm", "bench") * 1e3
    try:
        t["ia"] = ia.read_targets(raw, str(path))
    except ia.IaError as error:
        raise SizingError(str(error)) from None
    return t


def _round_w(w: float) -> float:
    return max(round(w / (GRID_UM * 1e-6)), 15) * GRID_UM * 1e-6  # at least 0.15 um


def _width(kit: predict.Kit, type_: str, role: dict, current: float, name: str) -> float:
    """W = ID / (ID/W) at the role's gm/ID, L, VDS and VSB."""
    table = kit.table[type_]
    try:
        id_w = table.at_gm_id("id_w", role["gm_id"], role["l"], role["vds"], role["vsb"])
    except tables.TableError as error:
        raise SizingError(f"{name}: {error}") from None
    return current / id_w


def size(t: dict, folder: Path = tables.OUT, say=print) -> dict:
    """The parameters of design/ofcc.param from the targets, checked as the module says."""
    kit = predict.Kit(t["corner"], t["temp"], folder)
    iu = t["unit_current"]
    cur = t["currents"]
    r = t["roles"]
    p = {}
    p["l_u"] = r["mirror"]["l"]
    p["w_un"] = _round_w(_width(kit, "nmos", r["mirror"], iu, "w_un (NMOS mirror)"))
    p["w_up"] = _round_w(_width(kit, "pmos", r["mirror"], iu, "w_up (PMOS mirror)"))
    p["ng_u"] = 1
    p["l_c"] = r["cascode"]["l"]
    p["w_cn"] = _round_w(_width(kit, "nmos", r["cascode"], iu, "w_cn (NMOS cascode)"))
    p["w_cp"] = _round_w(_width(kit, "pmos", r["cascode"], iu, "w_cp (PMOS cascode)"))
    p["l_pair"] = r["pair"]["l"]
    p["w_pair"] = _round_w(_width(kit, "nmos", r["pair"], cur["tail"] * iu / 2, "w_pair (input pair)"))
    p["ng_pair"] = t["fingers"]
    p["l_f"] = r["class_ab"]["l"]
    p["w_f"] = _round_w(_width(kit, "nmos", r["class_ab"], cur["fold"] * iu, "w_f (class-AB device)"))
    p["l_o"] = r["output"]["l"]
    p["w_on"] = _round_w(_width(kit, "nmos", r["output"], iu, "w_on (NMOS output)"))
    p["w_op"] = _round_w(_width(kit, "pmos", r["output"], iu, "w_op (PMOS output)"))

    # Cascode bias: vcn = VGS of an NMOS cascode at one unit (source at the mirror's
    # drain) + the mirror's drain-source voltage; the diode MBCN (l_bcn) carries one
    # unit at VGS = VDS = vcn. Likewise vcp below VDD.
    vdd = t["vdd"]
    b_n = t["mirror_vds_n"]
    vgs_c = kit.vgs_for("nmos", p["w_cn"], p["l_c"], 1, iu, 0.3, b_n, name="w_cn")
    vcn = vgs_c + b_n
    l_bcn = t["l_bcn_um"] * 1e-6
    per_w = kit.current("nmos", 1e-6, l_bcn, 1, vcn, vcn) / 1e-6
    p["w_bcn"] = _round_w(iu / per_w)
    b_p = t["mirror_vds_p"]
    vsg_c = kit.vgs_for("pmos", p["w_cp"], p["l_c"], 1, iu, 0.3, b_p, name="w_cp")
    vsg_bcp = vsg_c + b_p
    l_bcp = t["l_bcp_um"] * 1e-6
    per_w = kit.current("pmos", 1e-6, l_bcp, 1, vsg_bcp, vsg_bcp) / 1e-6
    p["l_bcn"], p["l_bcp"] = l_bcn, l_bcp
    p["w_bcp"] = _round_w(iu / per_w)
    say(f"size: cascode bias vcn {vcn:.3f} V (mirror VDS {b_n:.3f} V), vcp VDD - {vsg_bcp:.3f} V "
        f"(mirror VSD {b_p:.3f} V) at {t['corner']}, {t['temp']:g} C")

    comp = t["compensation"]
    p["w_cz"], p["l_cz"], p["m_cz"] = comp["w_cz_um"] * 1e-6, comp["l_cz_um"] * 1e-6, comp["m_cz"]
    p["k_b"] = t["k_b"]
    p["w_rb"] = t["w_rb_um"] * 1e-6
    p["l_rb"] = None  # the rppd's length: sized by size_bias, or carried over
    p["w_st"], p["l_st"] = t["w_st_um"] * 1e-6, t["l_st_um"] * 1e-6
    p["w_inj"], p["l_inj"] = t["w_inj_um"] * 1e-6, t["l_inj_um"] * 1e-6
    p["rf"] = t["rf"]
    p["w_cm"], p["l_cm"] = comp["w_cm_um"] * 1e-6, comp["l_cm_um"] * 1e-6
    p["m_cmp"], p["m_cmn"] = comp["m_cmp"], comp["m_cmn"]
    p["m_tail"], p["m_top"], p["m_fold"] = cur["tail"], cur["top"], cur["fold"]
    p["m_out"], p["m_zt"], p["m_ab"] = cur["output"], cur["zt_copy"], cur["class_ab"]
    return p


def check(p: dict, t: dict, folder: Path = tables.OUT, say=print, points=None) -> dict:
    """Refuse a sizing with a cascode or tail out of saturation at vdd_min, or with a row
    predicted outside its limit; returns each row's worst prediction and its point."""
    low = predict.predict_point(t["corner"], t["temp"], t["vdd_min"], "typ", p=p, folder=folder)
    out = [f"{name} (VDS {d['vds']:.3f} V, VDSAT {d['vdss']:.3f} V)" for name, d in low["devices"].items()
           if d["role"] in ("cascode", "tail") and d["id"] > 0 and d["vds"] < d["vdss"]]
    if out:
        raise SizingError(f"refused: out of saturation at {t['vdd_min']:g} V, {t['corner']}, {t['temp']:g} C: "
                          + ", ".join(out))
    worst = {}
    points = points or [(c, temp, vdd) for c in predict.CORNERS for temp in predict.TEMPS for vdd in predict.VDDS]
    for corner, temp, vdd in points:
        figures = predict.predict_point(corner, temp, vdd, p=p, folder=folder)["figures"]
        for row, (lo, hi) in LIMITS.items():
            value = float(figures[row])
            margin = min(value - lo if lo is not None else math.inf, hi - value if hi is not None else math.inf)
            if row not in worst or margin < worst[row][2]:
                worst[row] = (value, f"{corner} {temp:g} C {vdd:g} V", margin)
    for row, (value, where, margin) in worst.items():
        say(f"size: {row} binds at {where}: predicted {value:.6g} (margin {margin:.4g})")
    failed = [f"{row} {value:.6g} at {where}" for row, (value, where, margin) in worst.items() if margin < 0]
    if failed:
        raise SizingError("refused: predicted outside the limit: " + "; ".join(failed))
    return worst


ORDER = ("l_u", "w_un", "w_up", "ng_u", "l_c", "w_cn", "w_cp", "l_pair", "w_pair", "ng_pair", "l_f", "w_f", "l_o",
         "w_on", "w_op", "w_bcn", "l_bcn", "w_bcp", "l_bcp", "w_cz", "l_cz", "m_cz", "k_b", "w_rb", "l_rb", "w_st",
         "l_st", "w_inj", "l_inj", "rf", "w_cm", "l_cm", "m_cmp", "m_cmn", "m_tail", "m_top", "m_fold", "m_out", "m_zt", "m_ab")


# --- the bias (`canvey size --bias`) -------------------------------------------------------

MOVE_MAX_PCT = 2.5     # the move of the bias current over 1.08..1.32 V that the bias is sized
                       # for: half the specification's 5 % (architecture, section 4)
STARTUP_MAX_PCT = 1.0  # the start-up branch's current at the operating point, in % of Iref
                       # (architecture, section 4)
L_RB_UM = (2.0, 200.0)  # the lengths of each rppd bar the sizing may choose
V_IBM = 0.6            # IBM's drain in the bias bench


def ibm_current(kit: predict.Kit, p: dict, b: dict, v_ibm: float = V_IBM) -> float:
    """The current of the cascoded IBM copy (MIB under MIBC) with IBM held at v_ibm."""
    n = "nmos"

    def excess(ib1):
        return (kit.current(n, p["w_un"], p["l_u"], 1, b["vbn"], ib1)
                - kit.current(n, p["w_cn"], p["l_c"], 1, b["vcn"] - ib1, v_ibm - ib1, ib1))

    top = min(b["vcn"], v_ibm) - 1e-6
    if excess(top) <= 0:  # MIB carries more than MIBC even with its drain at the top
        return kit.current(n, p["w_cn"], p["l_c"], 1, b["vcn"] - top, v_ibm - top, top)
    ib1 = brentq(excess, 1e-6, top, xtol=1e-9)
    return kit.current(n, p["w_un"], p["l_u"], 1, b["vbn"], ib1)


def equation_current(kit: predict.Kit, p: dict, b: dict, r_bias: float) -> float:
    """Iref by the equation of architecture section 4, I = 2 / (uCox (W/L) R^2) (1 - 1/sqrt K)^2,
    with uCox (W/L) of MB1 read off its table as gm^2 / (2 ID) at its operating point (the
    square law's gm = sqrt(2 uCox (W/L) ID))."""
    i1, vbn = b["i1"], b["vbn"]
    gm_id = kit.quantity("nmos", "gm_id", p["w_un"], p["l_u"], 1, vbn, vbn, 0.0)
    beta = (gm_id * i1) ** 2 / (2 * i1)
    return 2 / (beta * r_bias ** 2) * (1 - 1 / math.sqrt(p["k_b"])) ** 2


def bias_at(kit: predict.Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """The bias at one supply: Iref (MB1), the IBM copy at 0.6 V and the start-up current."""
    b = predict.bias_core(kit, p, vdd, r_bias)
    return {"iref": b["i1"], "ibm": ibm_current(kit, p, b), "startup": b["i_ms3"] + b["i_ms1"], "core": b}


def size_bias(p: dict, t: dict, folder: Path = tables.OUT, say=print) -> dict:
    """The rppd's length for Iref = the unit current at the sizing point: the resistance
    from the multiplier's on-state (tables), the length of each of its bars (RB1, RB2 in
    series) from two ngspice ops of the rppd (R = a + b L), checked with a third."""
    p = dict(p)
    kit = predict.Kit(t["corner"], t["temp"], folder)
    res = predict.CORNERS.get(t["corner"], (t["corner"], "typ"))[1]
    target, vdd = t["unit_current"], t["vdd"]

    def iref(r):
        return predict.bias_core(kit, p, vdd, r)["i1"]

    def iref_or_none(r):
        try:
            return iref(r)
        except predict.PredictError:
            return None

    # each resistance of the grid solved once; a pair brackets the target where the
    # current falls through it (a point with no on-state brackets nothing)
    grid = np.geomspace(1e3, 1e7, 41)
    bracket = None
    i_a = iref_or_none(grid[0])
    for a, b in zip(grid[:-1], grid[1:]):
        i_b = iref_or_none(b)
        if i_a is not None and i_b is not None and i_a >= target > i_b:
            bracket = (a, b)
            break
        i_a = i_b
    if bracket is None:
        raise SizingError(f"bias.unit_current_ua = {target * 1e6:g}: no rppd between 1 kOhm and 10 MOhm "
                          f"gives it at {t['corner']}, {t['temp']:g} C, {vdd:g} V")
    r_need = brentq(lambda r: iref(r) - target, *bracket, xtol=1e-3)
    w = p["w_rb"]
    l_a, l_b = 10e-6, 100e-6
    r_a = predict.rppd_ohms(res, t["temp"], w, l_a)
    r_b = predict.rppd_ohms(res, t["temp"], w, l_b)
    per_m = (r_b - r_a) / (l_b - l_a)
    length = round((l_a + (r_need - r_a) / per_m) / (GRID_UM * 1e-6)) * GRID_UM * 1e-6
    lo, hi = L_RB_UM
    if not lo * 1e-6 <= length <= hi * 1e-6:
        raise SizingError(f"bias.unit_current_ua = {target * 1e6:g}: the rppd's bars would be {length * 1e6:.4g} um long "
                          f"(W {w * 1e6:g} um, {r_need / 1e3:.4g} kOhm), outside {lo:g}..{hi:g} um")
    p["l_rb"] = length
    r_check = predict.rppd_ohms(res, t["temp"], w, length)
    got = iref(r_check)
    if abs(got / target - 1) > 0.02:  # the linear fit of R(L) missed: the third op disagrees
        raise SizingError(f"bias: the rppd's bars of {length * 1e6:.4g} um give {r_check / 1e3:.4g} kOhm and "
                          f"Iref {got * 1e6:.4g} uA, not {target * 1e6:g} uA within 2 %")
    say(f"size --bias: rppd {predict.RB_BARS} bars of {w * 1e6:g} x {length * 1e6:.4g} um, {r_check / 1e3:.4g} kOhm at res_{res}, "
        f"{t['temp']:g} C (asked {r_need / 1e3:.4g} kOhm); Iref {got * 1e6:.4g} uA for {target * 1e6:g} uA")
    return p


def predict_bias(p: dict, folder: Path = tables.OUT, say=print, points=None) -> dict:
    """Iref at each corner and temperature (tables and equation), its move over the supply
    and the start-up current; refuses a move over MOVE_MAX_PCT or a start-up current over
    STARTUP_MAX_PCT of Iref, naming the point. Returns the worst of each and its point."""
    points = points or [(c, temp) for c in predict.CORNERS for temp in predict.TEMPS]
    vdd_lo, vdd_mid, vdd_hi = predict.VDDS
    say(f"size --bias: {'corner':7s} {'temp':>5s} {'Iref uA':>8s} {'equation':>8s} {'IBM uA':>7s} "
        f"{'move %':>7s} {'start-up %':>10s}")
    worst = {}
    r_cache = {}
    for corner, temp in points:
        mos, res = predict.CORNERS[corner]
        kit = predict.Kit(mos, temp, folder)
        if (res, temp) not in r_cache:
            r_cache[(res, temp)] = predict.rppd_ohms(res, temp, p["w_rb"], p["l_rb"])
        r_bias = r_cache[(res, temp)]
        at = {vdd: bias_at(kit, p, vdd, r_bias) for vdd in (vdd_lo, vdd_mid, vdd_hi)}
        mid = at[vdd_mid]
        move = max(abs(at[v]["ibm"] / mid["ibm"] - 1) for v in at) * 100
        startup = max(at[v]["startup"] / at[v]["iref"] for v in at) * 100
        eq = equation_current(kit, p, mid["core"], r_bias)
        where = f"{corner} {temp:g} C"
        say(f"size --bias: {corner:7s} {temp:5.0f} {mid['iref'] * 1e6:8.3f} {eq * 1e6:8.3f} {mid['ibm'] * 1e6:7.3f} "
            f"{move:7.3f} {startup:10.4f}")
        for name, value in (("move_pct", move), ("startup_pct", startup)):
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, where)
        for name, value, better in (("iref_min", mid["iref"], lambda a, b: a < b),
                                    ("iref_max", mid["iref"], lambda a, b: a > b)):
            if name not in worst or better(value, worst[name][0]):
                worst[name] = (value, where)
    say(f"size --bias: Iref {worst['iref_min'][0] * 1e6:.3f} uA ({worst['iref_min'][1]}) to "
        f"{worst['iref_max'][0] * 1e6:.3f} uA ({worst['iref_max'][1]}) at {vdd_mid:g} V; move at most "
        f"{worst['move_pct'][0]:.3f} % ({worst['move_pct'][1]}); start-up at most {worst['startup_pct'][0]:.4f} % "
        f"({worst['startup_pct'][1]})")
    failed = []
    if worst["move_pct"][0] > MOVE_MAX_PCT:
        failed.append(f"the move over {vdd_lo:g}..{vdd_hi:g} V is {worst['move_pct'][0]:.3f} % at "
                      f"{worst['move_pct'][1]}, over {MOVE_MAX_PCT:g} %")
    if worst["startup_pct"][0] > STARTUP_MAX_PCT:
        failed.append(f"the start-up branch carries {worst['startup_pct'][0]:.4f} % of Iref at "
                      f"{worst['startup_pct'][1]}, over {STARTUP_MAX_PCT:g} %")
    if failed:
        raise SizingError("refused: " + "; ".join(failed))
    return worst


def write(p: dict, path: Path, command: str, targets: Path, bias: bool = True, amplifier: bool = True):
    carried = ["* The rppd's length l_rb is carried over from the file before; `canvey size --bias`",
               "* sizes it for the unit current."] if not bias else []
    if not amplifier:
        carried += ["* The amplifier's resistors (ia_*, *_ia_*) are carried over from the file before;",
                    "* `canvey size --ia` sizes them."]
    lines = ["* design/ofcc.param: the sizes of cell ofcc (OFCC core and bias), the one parameter file.",
             f"* Generated by `{command}` (canvey/sizing.py) from {targets.relative_to(ROOT) if targets.is_relative_to(ROOT) else targets}",
             "* and the gm/ID tables; do not edit: change the targets and run it again.",
             *carried,
             "* SPICE .param lines; the schematics (design/*.sch) and the layout (layout/ofcc.tcl) read them.",
             "* Units: metres (u = 1e-6), ohms; m_* are device counts, ng_* finger counts."]
    for name in ORDER + ia.NAMES:
        lines.append(f".param {name} = {param_file.spice(p[name])}")
    text = "\n".join(lines) + "\n"
    tmp = Path(str(path) + ".new")
    tmp.write_text(text)
    param_file.read(tmp)  # what was written reads back
    os.replace(tmp, path)


def carried(out: Path, names, option: str) -> dict:
    """Parameters carried over from the parameter file `out`, which must hold them all."""
    label = f"{names[0]} is" if len(names) == 1 else "the amplifier's resistors are"
    try:
        before = param_file.read(out)
    except param_file.ParamError as error:
        raise SizingError(f"{label} carried over, but {error}: run canvey size {option}") from None
    lacking = [name for name in names if name not in before]
    if lacking:
        raise SizingError(f"{label} carried over, but {out} has no {', '.join(lacking)}: "
                          f"run canvey size {option}")
    return {name: before[name] for name in names}


def run(targets: Path = TARGETS, out: Path = param_file.PARAM_FILE, folder: Path = tables.OUT,
        command: str = "canvey size", say=print, points=None, bias: bool = False,
        bias_points=None, amplifier: bool = False) -> dict:
    """`canvey size`; with bias, `--bias` (the rppd sized and the bias predicted), with
    amplifier, `--ia` (the amplifier's resistors sized). What is not sized is carried over
    from the file `out`."""
    t = read_targets(targets)
    p = size(t, folder, say)
    if bias:
        p = size_bias(p, t, folder, say)
    else:
        p.update(carried(Path(out), ("l_rb",), "--bias"))
    if not amplifier:
        p.update(carried(Path(out), ia.NAMES, "--ia"))
    for name in ORDER:
        say(f"size: {name} = {param_file.spice(p[name])}")
    if bias:
        predict_bias(p, folder, say, bias_points)
    check(p, t, folder, say, points)
    if amplifier:
        try:
            p.update(ia.size(p, t, folder, say))
        except ia.IaError as error:
            raise SizingError(str(error)) from None
    for name in ia.NAMES:
        say(f"size: {name} = {param_file.spice(p[name])}")
    write(p, Path(out), command, Path(targets), bias, amplifier)
    say(f"size: wrote {out}")
    return p
