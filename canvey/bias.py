from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

# predict imports this module as well, so its names are read at call time only
from . import predict, tables

# the limits of doc/bias.md, `canvey size --bias`: the move of the IBM copy over the supply,
# half of ibias_dev's 5 %, and the start-up branch's current at the operating point
MOVE_MAX_PCT = 2.5
STARTUP_MAX_PCT = 1.0  # of Iref
L_RB_UM = (2.0, 200.0)
V_IBM = 0.6  # IBM's drain in the bias bench
GRID_UM = 0.01

# the devices the on-state reads, by type and the names of their W and L; a narrow
# factor of any other device leaves the on-state as it was
ON_STATE_DEVICES = (("pmos", "w_up", "l_u"), ("nmos", "w_un", "l_u"), ("nmos", "w_cn", "l_c"),
                    ("nmos", "w_bcn", "l_bcn"))
ON_STATE_SIZES = ("w_up", "l_u", "w_un", "w_cn", "l_c", "k_b", "w_bcn", "l_bcn")


class BiasError(Exception):
    """A bias that cannot be sized or is refused; the message names the target or the point."""


def diode_node(step, start: float) -> float:
    """A diode's node fed by a mirror: step(v) is the diode's voltage at the mirror's current
    with the node at v; 30 passes at most, stopping once a pass moves it under 0.1 uV."""
    v = start
    for _ in range(30):
        x = step(v)
        if abs(x - v) < 1e-7:
            break
        v = x
    return v


def on_state(kit: predict.Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """The beta multiplier's on-state (i1 in MB1, i2 in MB2 and the rppd) and vcn, which
    MB2C's gate takes from it; solved once for each supply, rppd and set of sizes."""
    key = ("on_state", vdd, r_bias, tuple(p[name] for name in ON_STATE_SIZES),
           tuple(kit.narrow.get((type_, p[w], p[l]), 1.0) for type_, w, l in ON_STATE_DEVICES))
    if key not in kit.memo:
        kit.memo[key] = _on_state(kit, p, vdd, r_bias)
    return kit.memo[key]


def _on_state(kit, p, vdd, r_bias):
    nmos, pmos = "nmos", "pmos"
    current, vgs_for = kit.current, kit.vgs_for
    solved = {}

    # MB3's diode carries i2 (through MB2C), MB4 copies it into MB1
    def branch(i2, vcn):
        if (i2, vcn) not in solved:
            solved[(i2, vcn)] = multiplier_branch(i2, vcn)
        return solved[(i2, vcn)]

    def multiplier_branch(i2, vcn, vbn_guess=0.3):
        vsg3 = vgs_for(pmos, p["w_up"], p["l_u"], 1, i2, name="x2.xmb3")
        vbn = vbn_guess
        for _ in range(30):
            i1 = current(pmos, p["w_up"], p["l_u"], 1, vsg3, vdd - vbn)
            vbn_new = vgs_for(nmos, p["w_un"], p["l_u"], 1, i1, name="x2.xmb1")
            if abs(vbn_new - vbn) < 1e-7:
                break
            vbn = vbn_new
        vbp = vdd - vsg3
        vr = i2 * r_bias

        # MB2C's source b2c is the highest at which it carries i2 (above the rppd's top,
        # vr), MB2 then at VDS = b2c - vr. Where MB2C cannot carry i2 even with its source
        # at vr, MB2 is crushed and MB2C's own capacity is the current.
        def cascode(s):
            return current(nmos, p["w_cn"], p["l_c"], p["k_b"], vcn - s, vbp - s, s) - i2
        if cascode(vr) <= 0:
            return cascode(vr), vbn, vbp, vr, i1
        b2c = brentq(cascode, vr, max(vcn, vr + 1e-6), xtol=1e-9) if cascode(max(vcn, vr + 1e-6)) < 0 else vcn
        i_mb2 = current(nmos, p["w_un"], p["l_u"], p["k_b"], vbn - vr, b2c - vr, vr)
        return i_mb2 - i2, vbn, vbp, b2c, i1

    vcn = 0.55
    i2_last = None
    for _ in range(20):
        # the on-state is where MB2's excess over MB1 changes sign, searched upwards from
        # 1 nA: the zero-current state below it is the one the start-up leaves
        lo = hi = None
        grids = [np.geomspace(1e-9, 1e-4, 41)]
        if i2_last is not None:
            grids.insert(0, np.geomspace(i2_last / 1.5, i2_last * 1.5, 3))
        for grid in grids:
            for a, b in zip(grid[:-1], grid[1:]):
                try:
                    if branch(a, vcn)[0] > 0 and branch(b, vcn)[0] <= 0:
                        lo, hi = a, b
                        break
                except predict.PredictError:
                    continue
            if lo is not None:
                break
        if lo is None:
            raise predict.PredictError("x2.xmb2: the beta multiplier has no on-state between 1 nA and 100 uA")
        i2 = brentq(lambda i: branch(i, vcn)[0], lo, hi, xtol=1e-13)
        i2_last = i2
        _, vbn, vbp, b2c, i1 = branch(i2, vcn)
        vsgp = vdd - vbp

        # vcn: MD1 (unit PMOS) into the MBCN diode
        vcn_new = diode_node(lambda v: vgs_for(nmos, p["w_bcn"], p["l_bcn"], 1,
                                               current(pmos, p["w_up"], p["l_u"], 1, vsgp, vdd - v),
                                               name="x2.xmbcn"), vcn)
        done = abs(vcn_new - vcn) < 1e-6
        vcn = vcn_new
        if done:
            break
    return {"i1": i1, "i2": i2, "vbn": vbn, "vbp": vbp, "b2c": b2c, "vcn": vcn}


def core(kit: predict.Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """The bias subcircuit on its own: the beta multiplier's on-state (i1 in MB1, i2 in
    MB2 and the rppd), the cascode gate biases vcn, vcp, vcno and vcpo, the class-AB gate vabn and
    the start-up node st with the currents of MS3 and MS1 there (A and V)."""
    key = ("core", vdd, r_bias, tuple(sorted(p.items())), tuple(sorted(kit.narrow.items())))
    if key not in kit.memo:
        kit.memo[key] = _core(kit, p, vdd, r_bias)
    return dict(kit.memo[key])


def _core(kit, p, vdd, r_bias):
    nmos, pmos = "nmos", "pmos"
    current, vgs_for = kit.current, kit.vgs_for
    on = on_state(kit, p, vdd, r_bias)
    i1, i2, vbn, vbp, b2c, vcn = on["i1"], on["i2"], on["vbn"], on["vbp"], on["b2c"], on["vcn"]
    vsgp = vdd - vbp

    # vcp: MD2 (unit NMOS) from the MBCP diode
    vcp = diode_node(lambda v: vdd - vgs_for(pmos, p["w_bcp"], p["l_bcp"], 1,
                                             current(nmos, p["w_un"], p["l_u"], 1, vbn, v), name="x2.xmbcp"),
                     vdd - 0.7)

    # vcno from MD4 into the MBCNO diode, vcpo from MD5 out of the MBCPO diode
    vcno = diode_node(lambda v: vgs_for(nmos, p["w_bcno"], p["l_bcno"], 1,
                                        current(pmos, p["w_up"], p["l_u"], 1, vsgp, vdd - v), name="x2.xmbcno"),
                      vcn)
    vcpo = diode_node(lambda v: vdd - vgs_for(pmos, p["w_bcpo"], p["l_bcpo"], 1,
                                              current(nmos, p["w_un"], p["l_u"], 1, vbn, v), name="x2.xmbcpo"),
                      vcp)

    # class-AB bias: MD3 (m_ab units) into MAF over the MAR diode
    vabn = 0.65
    for _ in range(30):
        i_ab = current(pmos, p["w_up"], p["l_u"], p["m_ab"], vsgp, vdd - vabn)
        ab1 = vgs_for(nmos, p["w_on"], p["l_o"], p["m_ab"], i_ab, name="x2.xmar")
        x = ab1 + vgs_for(nmos, p["w_f"], p["l_f"], 1, i_ab, None, ab1, name="x2.xmaf")
        if abs(x - vabn) < 1e-7:
            break
        vabn = x

    # start-up: MS3 (source vcp, gate vcn, bulk VDD) against MS2 (gate vbn, in triode)
    # at st; MS1 (gate st, from vbp to VSS) then leaks at VGS = st, near 0
    i_s3 = lambda st: current(pmos, p["w_st"], p["l_st"], 1, vcp - vcn, vcp - st, vdd - vcp)
    excess = lambda s: current(nmos, p["w_un"], p["l_u"], 1, vbn, s) - i_s3(s)
    st = 1e-6 if excess(1e-6) >= 0 else brentq(excess, 1e-6, vcp - 1e-6, xtol=1e-9)
    i_s1 = current(nmos, p["w_inj"], p["l_inj"], 1, st, vbp)
    return {"vbn": vbn, "vbp": vbp, "vcn": vcn, "vcp": vcp, "vcno": vcno, "vcpo": vcpo, "vabn": vabn, "ab1": ab1,
            "b2c": b2c,
            "br": i2 * r_bias, "st": st, "i1": i1, "i2": i2, "i_ms3": i_s3(st), "i_ms1": i_s1}


def ibm_current(kit: predict.Kit, p: dict, bias: dict, v_ibm: float = V_IBM) -> float:
    """The current of the cascoded IBM copy (MIB under MIBC) with IBM held at v_ibm."""
    nmos = "nmos"

    def excess(ib1):
        return (kit.current(nmos, p["w_un"], p["l_u"], 1, bias["vbn"], ib1)
                - kit.current(nmos, p["w_cn"], p["l_c"], 1, bias["vcn"] - ib1, v_ibm - ib1, ib1))

    top = min(bias["vcn"], v_ibm) - 1e-6
    if excess(top) <= 0:  # MIB carries more than MIBC even with its drain at the top
        return kit.current(nmos, p["w_cn"], p["l_c"], 1, bias["vcn"] - top, v_ibm - top, top)
    ib1 = brentq(excess, 1e-6, top, xtol=1e-9)
    return kit.current(nmos, p["w_un"], p["l_u"], 1, bias["vbn"], ib1)


def equation_current(kit: predict.Kit, p: dict, bias: dict, r_bias: float) -> float:
    """Iref = 2 / (uCox (W/L) R^2) (1 - 1/sqrt K)^2, with uCox (W/L) of MB1 read off its
    table as gm^2 / (2 ID) at its operating point (the square law's gm = sqrt(2 uCox (W/L) ID))."""
    i1, vbn = bias["i1"], bias["vbn"]
    gm_id = kit.quantity("nmos", "gm_id", p["w_un"], p["l_u"], 1, vbn, vbn, 0.0)
    beta = (gm_id * i1) ** 2 / (2 * i1)
    return 2 / (beta * r_bias ** 2) * (1 - 1 / math.sqrt(p["k_b"])) ** 2


def at_supply(kit: predict.Kit, p: dict, vdd: float, r_bias: float) -> dict:
    """The bias at one supply: Iref (MB1), the IBM copy at 0.6 V and the start-up current."""
    bias = core(kit, p, vdd, r_bias)
    return {"iref": bias["i1"], "ibm": ibm_current(kit, p, bias), "startup": bias["i_ms3"] + bias["i_ms1"],
            "core": bias}


def size(p: dict, targets: dict, folder: Path = tables.OUT, say=print) -> dict:
    """The rppd's length for Iref = the unit current at the sizing point: the resistance
    from the multiplier's on-state (tables), the length of each of its bars (RB1, RB2 in
    series) from two ngspice ops of the rppd (R = a + b L), checked with a third."""
    p = dict(p)
    kit = predict.Kit(targets["corner"], targets["temp"], folder)
    res = predict.CORNERS.get(targets["corner"], (targets["corner"], "typ"))[1]
    unit, vdd = targets["unit_current"], targets["vdd"]

    def iref(r):
        return core(kit, p, vdd, r)["i1"]

    def iref_or_none(r):
        try:
            return iref(r)
        except predict.PredictError:
            return None

    # a pair of the grid brackets the unit current where Iref falls through it (a point
    # with no on-state brackets nothing)
    grid = np.geomspace(1e3, 1e7, 41)
    bracket = None
    i_a = iref_or_none(grid[0])
    for a, b in zip(grid[:-1], grid[1:]):
        i_b = iref_or_none(b)
        if i_a is not None and i_b is not None and i_a >= unit > i_b:
            bracket = (a, b)
            break
        i_a = i_b
    if bracket is None:
        raise BiasError(f"bias.unit_current_ua = {unit * 1e6:g}: no rppd between 1 kOhm and 10 MOhm "
                        f"gives it at {targets['corner']}, {targets['temp']:g} C, {vdd:g} V")
    r_need = brentq(lambda r: iref(r) - unit, *bracket, xtol=1e-3)

    width = p["w_rb"]
    l_a, l_b = 10e-6, 100e-6
    r_a = predict.rppd_ohms(res, targets["temp"], width, l_a)
    r_b = predict.rppd_ohms(res, targets["temp"], width, l_b)
    per_m = (r_b - r_a) / (l_b - l_a)
    length = round((l_a + (r_need - r_a) / per_m) / (GRID_UM * 1e-6)) * GRID_UM * 1e-6
    lo, hi = L_RB_UM
    if not lo * 1e-6 <= length <= hi * 1e-6:
        raise BiasError(f"bias.unit_current_ua = {unit * 1e6:g}: the rppd's bars would be {length * 1e6:.4g} um "
                        f"long (W {width * 1e6:g} um, {r_need / 1e3:.4g} kOhm), outside {lo:g}..{hi:g} um")
    p["l_rb"] = length

    r_check = predict.rppd_ohms(res, targets["temp"], width, length)
    got = iref(r_check)
    if abs(got / unit - 1) > 0.02:  # the straight line R(L) missed: the third op disagrees
        raise BiasError(f"bias: the rppd's bars of {length * 1e6:.4g} um give {r_check / 1e3:.4g} kOhm and "
                        f"Iref {got * 1e6:.4g} uA, not {unit * 1e6:g} uA within 2 %")
    say(f"size --bias: rppd {predict.RB_BARS} bars of {width * 1e6:g} x {length * 1e6:.4g} um, "
        f"{r_check / 1e3:.4g} kOhm at res_{res}, {targets['temp']:g} C (asked {r_need / 1e3:.4g} kOhm); "
        f"Iref {got * 1e6:.4g} uA for {unit * 1e6:g} uA")
    return p


def check(p: dict, folder: Path = tables.OUT, say=print, points=None) -> dict:
    """Iref at each corner and temperature (tables and equation), its move over the supply
    and the start-up current; refuses a move over MOVE_MAX_PCT or a start-up current over
    STARTUP_MAX_PCT of Iref, naming the point. Returns the worst of each and its point."""
    points = points or [(corner, temp) for corner in predict.CORNERS for temp in predict.TEMPS]
    vdd_lo, vdd_mid, vdd_hi = predict.VDDS
    say(f"size --bias: {'corner':7s} {'temp':>5s} {'Iref uA':>8s} {'equation':>8s} {'IBM uA':>7s} "
        f"{'move %':>7s} {'start-up %':>10s}")
    worst = {}
    predict.preload([(predict.CORNERS[corner][0], temp) for corner, temp in points], folder)
    for (corner, temp), (at, equation) in zip(points, predict.in_workers(_at_points, points, p, folder)):
        mid = at[vdd_mid]
        move = max(abs(at[v]["ibm"] / mid["ibm"] - 1) for v in at) * 100
        startup = max(at[v]["startup"] / at[v]["iref"] for v in at) * 100
        where = f"{corner} {temp:g} C"
        say(f"size --bias: {corner:7s} {temp:5.0f} {mid['iref'] * 1e6:8.3f} {equation * 1e6:8.3f} "
            f"{mid['ibm'] * 1e6:7.3f} {move:7.3f} {startup:10.4f}")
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
        raise BiasError("refused: " + "; ".join(failed))
    return worst


def _at_points(points, p, folder):
    vdd_mid = predict.VDDS[1]
    for corner, temp in points:
        mos, res = predict.CORNERS[corner]
        kit = predict.Kit(mos, temp, folder)
        r_bias = predict.rppd_ohms(res, temp, p["w_rb"], p["l_rb"])
        at = {vdd: at_supply(kit, p, vdd, r_bias) for vdd in predict.VDDS}
        yield at, equation_current(kit, p, at[vdd_mid]["core"], r_bias)
