from __future__ import annotations

import concurrent.futures
import math
import os
from pathlib import Path

import numpy as np

from . import bias, ia, predict, tables
from . import params as param_file

T_LOW_HZ, T_HZ = 1.0, 1e3  # T as predict-check reads it, and where the amplifier's budget asks 80 dB


# the cell

def predict_point(corner: str = "tt", temp: float = 27.0, vdd: float = 1.2, res: str | None = None,
                  p: dict | None = None, folder: Path = tables.OUT, kit: predict.Kit | None = None,
                  r_bias: float | None = None) -> dict:
    """The prediction at one point: `corner` a MOS corner (tt, ff, ss) with `res`
    (typ, bcs, wcs), or one of the specification's corners (tt, ff_rlo, ...)."""
    [result] = _predict([(corner, temp, vdd, res, kit, r_bias)], p, folder)
    return result


def predict_points(points, p: dict | None = None, folder: Path = tables.OUT) -> list[dict]:
    """predict_point at each of `points`, (corner, temp, vdd) or (corner, temp, vdd, res),
    in their order."""
    asked = []
    for corner, temp, vdd, *res in points:
        asked.append((corner, temp, vdd, res[0] if res else None, None, None))
    if p is None:
        p = param_file.read()
    predict.preload([(predict.CORNERS.get(corner, (corner,))[0], temp) for corner, temp, *_ in asked], folder)
    return list(predict.in_workers(_predict, asked, p, folder))


def _predict(asked, p, folder):
    if p is None:
        p = param_file.read()
    lacking = [name for name in predict.NEEDED if name not in p]
    if lacking:
        raise predict.PredictError(f"design/ofcc.param lacks {', '.join(lacking)}")

    # the narrow devices' ngspice ops run while the next point's first pass is solved; an
    # error is raised at its own point, in the order of the points
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1)
    try:
        started = []
        for corner, temp, vdd, res, kit, r_bias in asked:
            try:
                started.append(_first_pass(corner, temp, vdd, res, p, folder, kit, r_bias, pool))
            except Exception as error:
                started.append(error)
        for first in started:
            if isinstance(first, Exception):
                raise first
            yield _second_pass(first)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def _first_pass(corner, temp, vdd, res, p, folder, kit, r_bias, pool) -> dict:
    if corner in predict.CORNERS and res is None:
        mos, res = predict.CORNERS[corner]
    else:
        mos, res = corner, res or "typ"
    kit = kit or predict.Kit(mos, temp, folder)
    if r_bias is None:
        r_bias = predict.rppd_ohms(res, temp, p["w_rb"], p["l_rb"])
    parts = predict.devices(p)
    kit.narrow = {}
    v = predict.operating_point(kit, p, vdd, bias.core(kit, p, vdd, r_bias))
    predict.bias_point(kit, parts, v)

    # devices narrower than the tables model: their current per width from ngspice at the
    # bias of this pass, then the operating point again
    narrow = {(device.type, device.w, device.l): (device.vgs, device.vds) for device in parts
              if device.w < predict.W_NARROW and device.role != "cap" and device.vgs > 0 and device.vds > 0}
    runs = {key: pool.submit(predict.narrow_factor, kit, *key, *at) for key, at in narrow.items()}
    cz = pool.submit(predict.cz_gate, mos, temp, p["w_cz"], p["l_cz"])
    return {"mos": mos, "res": res, "temp": temp, "vdd": vdd, "kit": kit, "p": p, "r_bias": r_bias,
            "parts": parts, "v": v, "runs": runs, "cz": cz}


def _second_pass(first: dict) -> dict:
    kit, p, parts, v, vdd, r_bias = (first[name] for name in ("kit", "p", "parts", "v", "vdd", "r_bias"))
    if first["runs"]:
        kit.narrow = {key: run.result() for key, run in first["runs"].items()}
        v = predict.operating_point(kit, p, vdd, bias.core(kit, p, vdd, r_bias))
        predict.bias_point(kit, parts, v)
        for device in parts:
            if (device.type, device.w, device.l) in kit.narrow:
                device.note = (device.note + " narrow").strip()
    cell = {device.name: device for device in parts}
    figures = predict.small_signal(kit, cell, v, p, first["cz"].result())
    branch = predict.branches(cell)
    figures["idd_ua"] = sum(branch.values()) * 1e6
    found = {device.name: {"type": device.type, "id": device.id, "gm": device.gm, "gds": device.gds,
                           "role": device.role, "vgs": device.vgs, "vds": device.vds, "vsb": device.vsb,
                           "vdss": device.vdss, "vth": device.vth, "note": device.note}
             for device in parts}
    result = {"devices": found, "figures": figures, "nodes": v, "branches": branch, "r_bias": r_bias,
              "corner": first["mos"], "res": first["res"], "temp": first["temp"], "vdd": vdd}
    figures.update(follower(kit, p, result, parts))
    return result


def follower(kit: predict.Kit, p: dict, result: dict, parts: list[predict.Device]) -> dict:
    """T, the X follower's loop gain with its inverting input cut, in the app bench's set-up
    (predict.R_X from X to mid-rail, RF from W to X, ZP and ZN held), at T_LOW_HZ and T_HZ, and beta
    with it; from the cell's small-signal network of canvey.ia, its buffers solved again
    from the prediction's nodes."""
    model = ia.Model(kit, p, result, {device.name: device for device in parts})
    try:
        nodes = ia.operating_point(model)
        low, high = (ia.loop_gain(model, nodes, predict.R_X, p["rf"], freq) for freq in (T_LOW_HZ, T_HZ))
    except (ia.IaError, np.linalg.LinAlgError) as error:
        raise predict.PredictError(f"T: {error}") from None
    one_minus_beta = (1 / (1 + high)).real + result["figures"]["pair_common_mode"]
    return {"t": abs(low), "t_1khz": abs(high), "t_db": 20 * math.log10(abs(high)),
            "one_minus_beta": one_minus_beta, "beta": 1 - one_minus_beta}


def report(corner="tt", temp=27.0, vdd=1.2, folder=tables.OUT, say=print):
    p = param_file.read()
    result = predict_point(corner, temp, vdd, p=p, folder=folder)
    say(f"predict: {corner} ({result['corner']}, res {result['res']}), {temp:g} C, {vdd:g} V; "
        f"rppd {result['r_bias'] / 1e3:.2f} kOhm")
    say(f"{'device':18s} {'role':9s} {'ID uA':>8s} {'gm uS':>8s} {'gm/ID':>6s} {'gm/gds':>7s} {'VGS':>6s} {'VDS':>6s} "
        f"{'VDSAT':>6s} note")
    for name, device in result["devices"].items():
        gm_id = device["gm"] / device["id"] if device["id"] > 0 else 0.0
        gds = device["gds"]
        gain = device["gm"] / gds if gds and math.isfinite(gds) and gds > 0 else 0.0
        say(f"{name:18s} {device['role']:9s} {device['id'] * 1e6:8.3f} {device['gm'] * 1e6:8.2f} {gm_id:6.1f} "
            f"{gain:7.1f} {device['vgs']:6.3f} {device['vds']:6.3f} {device['vdss']:6.3f} {device['note']}")
    figures = result["figures"]
    say(f"T {figures['t']:.4g} at {T_LOW_HZ:g} Hz, {figures['t_1khz']:.4g} ({figures['t_db']:.1f} dB) at "
        f"{T_HZ / 1e3:g} kHz; beta {figures['beta']:.6f} "
        f"(1 - beta {figures['one_minus_beta']:.3g}); alpha {figures['alpha']:.6f} "
        f"(1 - alpha {figures['one_minus_alpha']:.3g}); gamma {figures['gamma']:.6f}")
    say(f"Zt0 {figures['zt0_kohm']:.1f} kOhm (Zt node {figures['r_zt_mohm']:.3g} MOhm, "
        f"Cz gate conductance to X {figures['g_leak_cz_ns']:.3g} nS)")
    say(f"Cz {figures['cz_pf']:.2f} pF: {p['m_cz']:g} gates of {figures['cz_gate_pf']:.4f} pF "
        f"(ngspice C-V of one gate, {predict.CZ_DECK.name}, 0 V from the Zt node to X)")
    say(f"idd {figures['idd_ua']:.2f} uA, by branch:")
    for name, value in result["branches"].items():
        say(f"  {name:52s} {value * 1e6:7.3f} uA")
    say(f"  {'sum':52s} {figures['idd_ua']:7.3f} uA "
        f"(budget {predict.IDD_BUDGET_UA:g} uA at {predict.budget_point()})")
    return result


def report_all(folder=tables.OUT, say=print):
    p = param_file.read()
    say(f"{'corner':7s} {'temp':>5s} {'vdd':>5s} {'idd uA':>7s} {'beta':>9s} {'alpha':>8s} {'gamma':>8s} "
        f"{'zt0 kOhm':>9s} {'T dB 1k':>7s}  idd by branch (uA)")
    points = [(corner, temp, vdd) for corner in predict.CORNERS for temp in predict.TEMPS
              for vdd in predict.VDDS]
    results = predict_points(points, p=p, folder=folder)
    for (corner, temp, vdd), result in zip(points, results):
        figures = result["figures"]
        branch = " ".join(f"{value * 1e6:.2f}" for value in result["branches"].values())
        say(f"{corner:7s} {temp:5.0f} {vdd:5.2f} {figures['idd_ua']:7.2f} {figures['beta']:9.6f} "
            f"{figures['alpha']:8.5f} {figures['gamma']:8.5f} {figures['zt0_kohm']:9.1f} {figures['t_db']:7.1f}  "
            f"{branch}")
    say("branches: " + "; ".join(result["branches"]))
    budget = points.index(predict.IDD_BUDGET_POINT)
    say(f"idd at {predict.budget_point()}: {results[budget]['figures']['idd_ua']:.2f} uA "
        f"of the {predict.IDD_BUDGET_UA:g} uA budget")


# the amplifier, on the cell's prediction

def size_ia(p: dict, targets: dict, folder: Path = tables.OUT, say=print) -> dict:
    """The amplifier's resistors from the targets and the sized cell p."""
    amplifier = targets["ia"]
    out = ia.size_r1(amplifier, say)
    kit = predict.Kit(targets["corner"], targets["temp"], folder)
    point = predict_point(targets["corner"], targets["temp"], targets["vdd_min"], p=p, kit=kit)
    model = ia.Model(kit, p, point, {d.name: d for d in predict.devices(p)})
    nodes = ia.operating_point(model)
    r2_probe = amplifier["r2_max_kohm"] * 1e3
    nominal = ia.nominal_terms(model, nodes, r2_probe, targets["rf"], ia.FREQ)
    per_ohm = {name: nominal[name] / r2_probe for name in ("ycm", "gout")}
    r2, why = ia.choose_r2(per_ohm, amplifier)
    say(f"size --ia: R2 = {r2 / 1e3:g} kOhm ({targets['corner']}, {targets['temp']:g} C, {targets['vdd_min']:g} V, "
        f"{ia.FREQ / 1e3:g} kHz): {why}")
    out["ia_r2"] = r2
    out["ia_r3"] = amplifier["gain"] * r2
    for key, ohms in (("r2", r2), ("r3", out["ia_r3"]), ("rf", targets["rf"])):
        w = amplifier[f"w_{key}_um"] * 1e-6
        length, got = ia.rppd_length(ohms, w)
        out[f"w_ia_{key}"], out[f"l_ia_{key}"] = w, length
        say(f"size --ia: {key.upper()} one bar of {w * 1e6:g} x {length * 1e6:.4g} um, {got:.2f} ohm "
            f"for {ohms:g} ohm")
    return out


def predict_ia(corner: str = "tt", temp: float = 27.0, vdd: float = ia.VDD, p: dict | None = None,
               folder: Path = tables.OUT, rppd: dict | None = None, faults: bool = True,
               freq: float = ia.FREQ) -> ia.Prediction:
    """Every term of Acm/Ad at one point, the CMRR nominal and at 3 sigma, and the fault half_w_input."""
    p = param_file.read() if p is None else p
    sizes = ia.resistors(p)
    mismatch = ia.mos_mismatch()
    if rppd is None:
        rppd = ia.rppd_sigma(sizes["w_ia_r1"], sizes["l_ia_r1"])
    mos = predict.CORNERS.get(corner, (corner, "typ"))[0]
    kit = predict.Kit(mos, temp, folder)
    point = predict_point(corner, temp, vdd, p=p, kit=kit)
    model = ia.Model(kit, p, point, {d.name: d for d in predict.devices(p)})

    def evaluate():
        nodes = ia.operating_point(model, sizes["ia_r2"])
        terms = ia.nominal_terms(model, nodes, sizes["ia_r2"], p["rf"], freq)
        nominal = {"loop": terms["loop"], "pair_nominal": terms["pair"], "ycm": terms["ycm"], "gout": terms["gout"]}
        return nodes, terms, nominal

    nodes, terms, nominal = evaluate()
    sigmas = ia.random_terms(model, nodes, sizes, p["rf"], freq, mismatch, rppd)
    spread = [sigmas[k] for k in ("dr1", "pair", "zt", "copies")]
    total = ia.combine(list(nominal.values()), spread)
    zt = ia.r1_over_zt(ia.network(model, ia.operating_point(model)), sizes["ia_r1"], freq)
    ad_model = abs(sizes["ia_r1"] / (1 + zt) * sizes["ia_r3"] * terms["izp_d"])
    offsets = ia.offsets(model, mismatch, sizes["ia_r2"])
    found = {}
    # the fault's random part is taken as the clean cell's
    for label, device in ia.PAIR.items() if faults else ():
        model.widths = {f"x1.{b}.{device}": model.devices[f"x1.{b}.{device}"].w / 2 for b in ("xbx", "xbw")}
        try:
            fault_nodes, fault_terms, fault_nominal = evaluate()
            found[label] = {"terms": fault_terms, "nominal": fault_nominal,
                            "total": ia.combine(list(fault_nominal.values()), spread),
                            "offset": fault_nodes["xbx.out"] - fault_nodes["xbx.inp"]}
        except ia.IaError as error:
            offset = ia.buffer_dc(model, model.point["nodes"], "xbx")
            found[label] = {"error": str(error), "offset": offset["xbx.out"] - offset["xbx.inp"]}
        model.widths = {}
    return ia.Prediction(corner, temp, vdd, terms, nominal, sigmas, total, ia.ad(sizes), ad_model, rppd,
                         sigmas["shares"], found, offsets)


def _complex(z: complex) -> str:
    return f"{z.real:+.2e} {z.imag:+.2e}j"


def report_ia(corner: str = "tt", temp: float = 27.0, vdd: float = ia.VDD, folder: Path = tables.OUT,
              say=print) -> ia.Prediction:
    p = param_file.read()
    sizes = ia.resistors(p)
    prediction = predict_ia(corner, temp, vdd, p=p, folder=folder)
    terms = prediction.terms
    say(f"predict --ia: {corner}, {temp:g} C, {vdd:g} V, {ia.FREQ / 1e3:g} kHz; R1 {sizes['ia_r1'] / 1e3:g} kOhm "
        f"({sizes['w_ia_r1'] * 1e6:.4g} x {sizes['l_ia_r1'] * 1e6:.4g} um), R2 {sizes['ia_r2'] / 1e3:g} kOhm, "
        f"R3 {sizes['ia_r3'] / 1e3:g} kOhm, RF3 {p['rf'] / 1e3:g} kOhm")
    say(f"Ad = R1 R3 / R2 = {prediction.ad_ohm / 1e3:.4f} kOhm; the model's {prediction.ad_model_ohm / 1e3:.4f} kOhm "
        f"({abs(prediction.ad_model_ohm / prediction.ad_ohm - 1) * 100:.3f} % off)")
    rppd = prediction.rppd
    say(f"T3 {20 * math.log10(abs(terms['t3'])):.1f} dB at {ia.FREQ / 1e3:g} kHz (pole {terms['pole_hz']:.0f} Hz); "
        f"k {terms['k']:.4f}; Cz {terms['cz_farad'] * 1e12:.2f} pF; rppd one bar's sigma {rppd['sigma']:.3g} "
        f"({rppd['count']} bars, seed {rppd['seed']})")
    say(f"{'term':40s} {'kind':8s} {'value':>22s} {'3 sigma or |value|':>18s}  budget")
    for key, term, kind in ia.ROWS:
        if kind == "random":
            value, size = f"sigma {prediction.sigmas[key]:.2e}", 3 * prediction.sigmas[key]
            budget = f"3 sigma <= {ia.BUDGET[key]:.1e}" if key in ia.BUDGET else "not in the budget"
        else:
            z = prediction.nominal[key]
            value, size = _complex(z), abs(z)
            budget = f"<= {ia.BUDGET[key]:.0e}" if key in ia.BUDGET else "in 1 - beta3, not in the budget"
        say(f"{term:40s} {kind:8s} {value:>22s} {size:18.2e}  {budget}")
    total = prediction.total
    say(f"{'sum of the nominal terms':40s} {'nominal':8s} {_complex(total['nominal']):>22s} "
        f"{abs(total['nominal']):18.2e}  <= {ia.BUDGET_NOMINAL:.0e}")
    say(f"{'random part':40s} {'random':8s} {'sigma ' + format(total['sigma'], '.2e'):>22s} "
        f"{3 * total['sigma']:18.2e}  3 sigma <= {ia.BUDGET_RANDOM:.1e}")
    say(f"{'OFCC3 alone in the cell model':40s} {'check':8s} {_complex(terms['cell']):>22s} "
        f"{abs(terms['cell']):18.2e}  beside the nominal sum")
    say(f"CMRR {total['cmrr_db']:.1f} dB nominal, {total['cmrr_3sigma_db']:.1f} dB at 3 sigma "
        f"({total['three_sigma']:.2e}; the row asks 60 dB in every sample, the budget {ia.BUDGET_TOTAL:.1e})")
    for key, label in (("pair", "1/CMRR_pair3"), ("zt", "(R1/|Zt|) dZt/Zt"), ("copies", "output-stage copies")):
        say(f"  {label}, largest shares: " + ", ".join(f"{name} {value:.2e}" for value, name in prediction.shares[key]))
    offset = prediction.offset
    say(f"X buffer's offset Vx - Vy: {offset['nominal'] * 1e3:+.3f} mV systematic, sigma {offset['sigma'] * 1e3:.3f} mV "
        f"from the kit's mismatch; one device's share (mV, threshold and current factor):")
    for role, name, vth, beta in offset["devices"]:
        say(f"  {role:16s} {name[1:].upper():6s} {1e3 * math.hypot(vth, beta):7.3f}  ({1e3 * vth:.3f}, {1e3 * beta:.3f})")
    say(f"offset current through R2, sigma(Vos2 + Vos3 - Vos1) / R2 = {offset['ios_sigma'] * 1e6:.2f} uA "
        f"({4 * offset['ios_sigma'] * 1e6:.1f} uA at 4 sigma, against the precision range of {ia.IOS_4SIGMA * 1e6:g} uA "
        f"at W)")
    say("Not modelled: a sample whose follower leaves its small-signal point (a W follower without gain); "
        "the prediction holds each cell at its operating point.")
    for label, fault in prediction.faults.items():
        device = f"{ia.PAIR[label][1:].upper()} ({'gate X' if label == 'min1' else 'gate Y'})"
        if "error" in fault:
            say(f"half_w_input, {device} at half W in every buffer: offset {fault['offset'] * 1e3:.1f} mV over R2 "
                f"({fault['offset'] / sizes['ia_r2'] * 1e6:.1f} uA into W3); not predicted: {fault['error']}")
            continue
        fault_total = fault["total"]
        say(f"half_w_input, {device} at half W in every buffer: offset {fault['offset'] * 1e3:.1f} mV over R2 "
            f"({fault['offset'] / sizes['ia_r2'] * 1e6:.1f} uA into W3); "
            f"1/(1 + T3) {_complex(fault['nominal']['loop'])}, "
            f"1/CMRR_pair3 {_complex(fault['nominal']['pair_nominal'])}, R2 (g_X3 + g_W3) "
            f"{_complex(fault['nominal']['gout'])}; CMRR {fault_total['cmrr_db']:.1f} dB nominal, "
            f"{fault_total['cmrr_3sigma_db']:.1f} dB at 3 sigma (the clean cell's random part)")
    return prediction


def report_ia_all(vdd: float = ia.VDD, folder: Path = tables.OUT, say=print) -> list:
    """The terms and the CMRR at each corner and temperature."""
    p = param_file.read()
    sizes = ia.resistors(p)
    rppd = ia.rppd_sigma(sizes["w_ia_r1"], sizes["l_ia_r1"])
    say(f"predict --ia --all: {vdd:g} V, {ia.FREQ / 1e3:g} kHz; magnitudes; dR1/R1 from the rppd's sigma at res_typ, "
        f"27 C ({rppd['sigma']:.3g} a bar), the rest at each point")
    say(f"{'corner':7s} {'temp':>5s} {'1/(1+T3)':>9s} {'pair':>9s} {'R2Ycm/k':>9s} {'R2 g':>9s} {'sum':>9s} "
        f"{'s dR1':>9s} {'s pair':>9s} {'s Zt':>9s} {'s copies':>9s} {'CMRR dB':>8s} {'3 sigma':>8s}")
    out = []
    for corner in predict.CORNERS:
        for temp in predict.TEMPS:
            prediction = predict_ia(corner, temp, vdd, p=p, folder=folder, rppd=rppd, faults=False)
            nominal, sigmas, total = prediction.nominal, prediction.sigmas, prediction.total
            say(f"{corner:7s} {temp:5.0f} {abs(nominal['loop']):9.2e} {abs(nominal['pair_nominal']):9.2e} "
                f"{abs(nominal['ycm']):9.2e} {abs(nominal['gout']):9.2e} {abs(total['nominal']):9.2e} "
                f"{sigmas['dr1']:9.2e} {sigmas['pair']:9.2e} {sigmas['zt']:9.2e} {sigmas['copies']:9.2e} "
                f"{total['cmrr_db']:8.1f} {total['cmrr_3sigma_db']:8.1f}")
            out.append(prediction)
    return out
