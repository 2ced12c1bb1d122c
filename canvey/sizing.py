from __future__ import annotations

import difflib
import math
import os
import re
import tempfile
import tomllib
from pathlib import Path

from . import bias as bias_model
from . import cell, ia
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
ROLE_KEYS = ("gm_id", "l_um", "vds", "vsb")
# the keys of each section of design/targets.toml
KEYS = {
    "supply": ("vdd", "vdd_min", "temp", "corner"),
    "bias": ("unit_current_ua", "k_b", "w_rb_um", "w_st_um", "l_st_um", "w_inj_um", "l_inj_um"),
    "currents": ("tail", "top", "fold", "output", "zt_copy", "class_ab"),
    **{f"roles.{role}": ROLE_KEYS + (("fingers",) if role == "pair" else ()) for role in ROLES},
    "cascode_bias": ("mirror_vds_n", "mirror_vds_p", "l_bcn_um", "l_bcp_um", "output_vds_n", "output_vds_p",
                     "l_bcno_um", "l_bcpo_um"),
    "compensation": ("w_cm_um", "l_cm_um", "m_cmp", "m_cmn", "w_cz_um", "l_cz_um", "m_cz"),
    "bench": ("rf_kohm",),
    "ia": ia.KEYS,
}
SECTIONS = ("supply", "bias", "currents", "roles", "cascode_bias", "compensation", "bench")
KNOWN_SECTIONS = SECTIONS + ("ia",)
LEAST_UM = {"w_rb_um": 0.5, "w_st_um": 0.15, "l_st_um": 0.13, "w_inj_um": 0.15, "l_inj_um": 0.13}
SIZED_FOR = re.compile(r"^\* The rppd's length l_rb is sized for bias\.unit_current_ua = (\S+) uA\.$", re.M)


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


def _nearest(name: str, known) -> str:
    return difflib.get_close_matches(name, list(known), n=1, cutoff=0.0)[0]


def _unknown_keys(raw: dict, path: Path):
    """Refuse a section or key that the sizing does not read, naming the nearest it does."""
    for name, value in raw.items():
        if name in KNOWN_SECTIONS:
            continue
        if isinstance(value, dict):
            raise SizingError(f"{path}: unknown section [{name}] (the nearest known section is "
                              f"[{_nearest(name, KNOWN_SECTIONS)}])")
        raise SizingError(f"{path}: unknown key {name} outside any section (the nearest known section is "
                          f"[{_nearest(name, KNOWN_SECTIONS)}])")
    roles = raw.get("roles")
    for role, value in roles.items() if isinstance(roles, dict) else ():
        if role not in ROLES:
            what = f"section [roles.{role}]" if isinstance(value, dict) else f"key {role} in section [roles]"
            raise SizingError(f"{path}: unknown {what} (the nearest known section is "
                              f"[roles.{_nearest(role, ROLES)}])")
    for section, known in KEYS.items():
        found = raw
        for part in section.split("."):
            found = found.get(part) if isinstance(found, dict) else None
        for key in found if isinstance(found, dict) else ():
            if key not in known:
                raise SizingError(f"{path}: unknown key {key} in section [{section}] (the nearest known key is "
                                  f"{_nearest(key, known)})")


def read_targets(path: Path = TARGETS) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no targets file {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is garbled: {error}") from None
    for section in SECTIONS:
        if section not in raw or not isinstance(raw[section], dict):
            raise SizingError(f"{path}: missing section [{section}]")
    targets = {}

    supply = raw["supply"]
    for key in ("vdd", "vdd_min", "temp"):
        targets[key] = _get(supply, key, "supply")
    targets["corner"] = _get(supply, "corner", "supply", str)

    for key in KEYS["bias"]:
        targets[key] = _get(raw["bias"], key, "bias")
    targets["unit_current"] = targets["unit_current_ua"] * 1e-6
    if targets["k_b"] <= 1 or not float(targets["k_b"]).is_integer():
        raise SizingError(f"bias.k_b = {targets['k_b']:g}: the multiplier's ratio K must be a whole number above 1")
    for key, least in LEAST_UM.items():
        if targets[key] < least:
            raise SizingError(f"bias.{key} = {targets[key]:g}: under the kit's {least:g} um")

    targets["currents"] = {key: _get(raw["currents"], key, "currents") for key in KEYS["currents"]}
    if targets["unit_current"] <= 0:
        raise SizingError(f"bias.unit_current_ua = {targets['unit_current_ua']:g}: a current must be positive")
    for key, value in targets["currents"].items():
        if value <= 0 or not float(value).is_integer():
            raise SizingError(f"currents.{key} = {value:g}: a branch current must be a positive whole number of units")
    if targets["currents"]["top"] * 2 <= targets["currents"]["tail"]:
        raise SizingError("currents.top must exceed half of currents.tail: the fold current would be none")

    targets["roles"] = {}
    for role in ROLES:
        if role not in raw["roles"]:
            raise SizingError(f"{path}: missing section [roles.{role}]")
        section, where = raw["roles"][role], f"roles.{role}"
        targets["roles"][role] = {"gm_id": _get(section, "gm_id", where), "l": _get(section, "l_um", where) * 1e-6,
                                  "vds": _get(section, "vds", where), "vsb": float(section.get("vsb", 0.0))}
        if targets["roles"][role]["gm_id"] <= 0:
            raise SizingError(f"roles.{role}.gm_id = {targets['roles'][role]['gm_id']:g}: gm/ID must be positive")
    targets["fingers"] = _get(raw["roles"]["pair"], "fingers", "roles.pair")

    for key in KEYS["cascode_bias"]:
        targets[key] = _get(raw["cascode_bias"], key, "cascode_bias")
    targets["compensation"] = {key: _get(raw["compensation"], key, "compensation") for key in KEYS["compensation"]}
    targets["rf"] = _get(raw["bench"], "rf_kohm", "bench") * 1e3
    try:
        targets["ia"] = ia.read_targets(raw, str(path))
    except ia.IaError as error:
        raise SizingError(str(error)) from None
    _unknown_keys(raw, path)
    return targets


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


def size(targets: dict, folder: Path = tables.OUT, say=print) -> dict:
    """The parameters of design/ofcc.param from the targets: each W by the gm/ID method at
    the sizing point, the cascode bias diodes for the mirrors' drain-source voltage."""
    kit = predict.Kit(targets["corner"], targets["temp"], folder)
    unit = targets["unit_current"]
    currents = targets["currents"]
    roles = targets["roles"]
    p = {}
    p["l_u"] = roles["mirror"]["l"]
    p["w_un"] = _round_w(_width(kit, "nmos", roles["mirror"], unit, "w_un (NMOS mirror)"))
    p["w_up"] = _round_w(_width(kit, "pmos", roles["mirror"], unit, "w_up (PMOS mirror)"))
    p["ng_u"] = 1
    p["l_c"] = roles["cascode"]["l"]
    p["w_cn"] = _round_w(_width(kit, "nmos", roles["cascode"], unit, "w_cn (NMOS cascode)"))
    p["w_cp"] = _round_w(_width(kit, "pmos", roles["cascode"], unit, "w_cp (PMOS cascode)"))
    p["l_pair"] = roles["pair"]["l"]
    p["w_pair"] = _round_w(_width(kit, "nmos", roles["pair"], currents["tail"] * unit / 2, "w_pair (input pair)"))
    p["ng_pair"] = targets["fingers"]
    p["l_f"] = roles["class_ab"]["l"]
    p["w_f"] = _round_w(_width(kit, "nmos", roles["class_ab"], currents["fold"] * unit, "w_f (class-AB device)"))
    p["l_o"] = roles["output"]["l"]
    p["w_on"] = _round_w(_width(kit, "nmos", roles["output"], unit, "w_on (NMOS output)"))
    p["w_op"] = _round_w(_width(kit, "pmos", roles["output"], unit, "w_op (PMOS output)"))

    # vcn is the VGS of an NMOS cascode at one unit over the mirror's drain-source
    # voltage, and the diode MBCN carries one unit at VGS = VDS = vcn; vcp likewise below VDD
    mirror_vds_n = targets["mirror_vds_n"]
    vgs_cascode = kit.vgs_for("nmos", p["w_cn"], p["l_c"], 1, unit, 0.3, mirror_vds_n, name="w_cn")
    vcn = vgs_cascode + mirror_vds_n
    l_bcn = targets["l_bcn_um"] * 1e-6
    per_width = kit.current("nmos", 1e-6, l_bcn, 1, vcn, vcn) / 1e-6
    p["w_bcn"] = _round_w(unit / per_width)
    mirror_vds_p = targets["mirror_vds_p"]
    vsg_cascode = kit.vgs_for("pmos", p["w_cp"], p["l_c"], 1, unit, 0.3, mirror_vds_p, name="w_cp")
    vsg_bcp = vsg_cascode + mirror_vds_p
    l_bcp = targets["l_bcp_um"] * 1e-6
    per_width = kit.current("pmos", 1e-6, l_bcp, 1, vsg_bcp, vsg_bcp) / 1e-6
    p["l_bcn"], p["l_bcp"] = l_bcn, l_bcp
    p["w_bcp"] = _round_w(unit / per_width)
    say(f"size: cascode bias vcn {vcn:.3f} V (mirror VDS {mirror_vds_n:.3f} V), vcp VDD - {vsg_bcp:.3f} V "
        f"(mirror VSD {mirror_vds_p:.3f} V) at {targets['corner']}, {targets['temp']:g} C")

    # vcno and vcpo, the output stages' own: the output device's drain at output_vds under
    # a cascode of the same density (w_cn, w_cp a unit), each diode (MBCNO, MBCPO) at one unit
    output_vds_n = targets["output_vds_n"]
    vcno = vgs_cascode + output_vds_n
    l_bcno = targets["l_bcno_um"] * 1e-6
    per_width = kit.current("nmos", 1e-6, l_bcno, 1, vcno, vcno) / 1e-6
    p["w_bcno"], p["l_bcno"] = _round_w(unit / per_width), l_bcno
    output_vds_p = targets["output_vds_p"]
    vsg_bcpo = vsg_cascode + output_vds_p
    l_bcpo = targets["l_bcpo_um"] * 1e-6
    per_width = kit.current("pmos", 1e-6, l_bcpo, 1, vsg_bcpo, vsg_bcpo) / 1e-6
    p["w_bcpo"], p["l_bcpo"] = _round_w(unit / per_width), l_bcpo
    say(f"size: output cascode bias vcno {vcno:.3f} V (output VDS {output_vds_n:.3f} V), vcpo VDD - {vsg_bcpo:.3f} V "
        f"(output VSD {output_vds_p:.3f} V)")

    compensation = targets["compensation"]
    p["w_cz"], p["l_cz"], p["m_cz"] = (compensation["w_cz_um"] * 1e-6, compensation["l_cz_um"] * 1e-6,
                                       compensation["m_cz"])
    mos = predict.CORNERS.get(targets["corner"], (targets["corner"],))[0]
    try:
        gate = predict.cz_gate(mos, targets["temp"], p["w_cz"], p["l_cz"])
    except predict.PredictError as error:
        raise SizingError(str(error)) from None
    say(f"size: Cz one gate of {p['w_cz'] * 1e6:g} x {p['l_cz'] * 1e6:g} um {gate['c'] * 1e12:.4f} pF at 0 V from the "
        f"Zt node to X (ngspice C-V, {predict.CZ_DECK.name}, {mos}, {targets['temp']:g} C), {p['m_cz']:g} gates "
        f"{gate['c'] * p['m_cz'] * 1e12:.2f} pF")
    p["k_b"] = targets["k_b"]
    p["w_rb"] = targets["w_rb_um"] * 1e-6
    p["l_rb"] = None  # sized by canvey.bias, or carried over
    p["w_st"], p["l_st"] = targets["w_st_um"] * 1e-6, targets["l_st_um"] * 1e-6
    p["w_inj"], p["l_inj"] = targets["w_inj_um"] * 1e-6, targets["l_inj_um"] * 1e-6
    p["rf"] = targets["rf"]
    p["w_cm"], p["l_cm"] = compensation["w_cm_um"] * 1e-6, compensation["l_cm_um"] * 1e-6
    p["m_cmp"], p["m_cmn"] = compensation["m_cmp"], compensation["m_cmn"]
    p["m_tail"], p["m_top"], p["m_fold"] = currents["tail"], currents["top"], currents["fold"]
    p["m_out"], p["m_zt"], p["m_ab"] = currents["output"], currents["zt_copy"], currents["class_ab"]
    return p


def check(p: dict, targets: dict, folder: Path = tables.OUT, say=print, points=None) -> dict:
    """Refuse a sizing with a cascode or tail out of saturation at vdd_min, or with a row
    predicted outside its limit; returns each row's worst prediction and its point."""
    low = cell.predict_point(targets["corner"], targets["temp"], targets["vdd_min"], "typ", p=p, folder=folder)
    unsaturated = [f"{name} (VDS {device['vds']:.3f} V, VDSAT {device['vdss']:.3f} V)"
                   for name, device in low["devices"].items()
                   if device["role"] in ("cascode", "tail") and device["id"] > 0 and device["vds"] < device["vdss"]]
    if unsaturated:
        raise SizingError(f"refused: out of saturation at {targets['vdd_min']:g} V, {targets['corner']}, {targets['temp']:g} C: "
                          + ", ".join(unsaturated))

    typical = cell.predict_point(*predict.IDD_BUDGET_POINT, "typ", p=p, folder=folder)
    idd_budget(typical["figures"], say)

    worst = {}
    points = points or [(corner, temp, vdd) for corner in predict.CORNERS for temp in predict.TEMPS
                        for vdd in predict.VDDS]
    for (corner, temp, vdd), result in zip(points, cell.predict_points(points, p=p, folder=folder)):
        figures = result["figures"]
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


def idd_budget(figures: dict, say=print) -> float:
    """Refuse a predicted supply current over the budget at its point (tt, 27 C, 1.2 V)."""
    value = figures.get("idd_ua")
    where = predict.budget_point()
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"no predicted supply current at {where}: {value!r}")
    say(f"size: idd at {where}: predicted {value:.2f} uA of the {predict.IDD_BUDGET_UA:g} uA budget")
    if value > predict.IDD_BUDGET_UA:
        raise SizingError(f"refused: predicted idd {value:.2f} uA at {where}, over the {predict.IDD_BUDGET_UA:g} uA "
                          f"budget")
    return value


ORDER = ("l_u", "w_un", "w_up", "ng_u", "l_c", "w_cn", "w_cp", "l_pair", "w_pair", "ng_pair", "l_f", "w_f", "l_o",
         "w_on", "w_op", "w_bcn", "l_bcn", "w_bcp", "l_bcp", "w_bcno", "l_bcno", "w_bcpo",
         "l_bcpo", "w_cz", "l_cz", "m_cz", "k_b", "w_rb", "l_rb", "w_st",
         "l_st", "w_inj", "l_inj", "rf", "w_cm", "l_cm", "m_cmp", "m_cmn", "m_tail", "m_top", "m_fold", "m_out",
         "m_zt", "m_ab")


def write(p: dict, path: Path, command: str, targets: Path, unit_current_ua: float, bias: bool = True,
          amplifier: bool = True):
    notes = ["* The rppd's length l_rb is carried over from the file before; `canvey size --bias`",
             "* sizes it for the unit current."] if not bias else []
    if not amplifier:
        notes += ["* The amplifier's resistors (ia_*, *_ia_*) are carried over from the file before;",
                  "* `canvey size --ia` sizes them."]
    source = targets.relative_to(ROOT) if targets.is_relative_to(ROOT) else targets
    lines = ["* design/ofcc.param: the sizes of cell ofcc (OFCC core and bias), the one parameter file.",
             f"* Generated by `{command}` (canvey/sizing.py) from {source}",
             "* and the gm/ID tables; do not edit: change the targets and run it again.",
             *notes,
             f"* The rppd's length l_rb is sized for bias.unit_current_ua = {unit_current_ua!r} uA.",
             "* SPICE .param lines; the schematics (design/*.sch) and the layout (layout/ofcc.tcl) read them.",
             "* Units: metres (u = 1e-6), ohms; m_* are device counts, ng_* finger counts."]
    for name in ORDER + ia.NAMES:
        lines.append(f".param {name} = {param_file.spice(p[name])}")
    text = "\n".join(lines) + "\n"
    new = Path(str(path) + ".new")
    new.write_text(text)
    param_file.read(new)  # what was written reads back
    os.replace(new, path)


def writable(out: Path):
    """Refuse a parameter file that cannot be written, before any long work."""
    if out.is_dir():
        raise SizingError(f"cannot write the parameter file {out}: it is a folder")
    try:
        with tempfile.NamedTemporaryFile(dir=out.parent, prefix=f".{out.name}."):
            pass
        if out.exists():
            with open(out, "r+b"):
                pass
    except OSError as error:
        raise SizingError(f"cannot write the parameter file {out}: {error.strerror or error}") from None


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


def sized_for(out: Path, unit_current_ua: float):
    """Refuse to carry l_rb over from `out` unless it was sized for this unit current."""
    found = SIZED_FOR.search(out.read_text())
    if not found:
        raise SizingError(f"l_rb is carried over, but {out} does not say which unit current it was sized for: "
                          f"run canvey size --bias")
    try:
        before = float(found[1])
    except ValueError:
        raise SizingError(f"l_rb is carried over, but {out} records the unit current {found[1]!r}: "
                          f"run canvey size --bias") from None
    if before != unit_current_ua:
        raise SizingError(f"bias.unit_current_ua = {unit_current_ua!r}, but l_rb in {out} is sized for "
                          f"{before!r} uA: the bias must be resized with `canvey size --bias`")


def run(targets: Path = TARGETS, out: Path = param_file.PARAM_FILE, folder: Path = tables.OUT,
        command: str = "canvey size", say=print, points=None, bias: bool = False,
        bias_points=None, amplifier: bool = False) -> dict:
    """`canvey size`; with bias, `--bias` (the rppd sized and the bias predicted), with
    amplifier, `--ia` (the amplifier's resistors sized). What is not sized is carried over
    from the file `out`."""
    targets, out = Path(targets), Path(out)
    writable(out)
    wanted = read_targets(targets)
    kept = {}
    if not bias:
        kept.update(carried(out, ("l_rb",), "--bias"))
        sized_for(out, wanted["unit_current_ua"])
    if not amplifier:
        kept.update(carried(out, ia.NAMES, "--ia"))

    p = size(wanted, folder, say)
    if bias:
        try:
            p = bias_model.size(p, wanted, folder, say)
        except bias_model.BiasError as error:
            raise SizingError(str(error)) from None
    p.update(kept)
    for name in ORDER:
        say(f"size: {name} = {param_file.spice(p[name])}")
    if bias:
        try:
            bias_model.check(p, folder, say, bias_points)
        except bias_model.BiasError as error:
            raise SizingError(str(error)) from None
    check(p, wanted, folder, say, points)
    if amplifier:
        try:
            p.update(cell.size_ia(p, wanted, folder, say))
        except ia.IaError as error:
            raise SizingError(str(error)) from None
    for name in ia.NAMES:
        say(f"size: {name} = {param_file.spice(p[name])}")
    write(p, out, command, targets, wanted["unit_current_ua"], bias, amplifier)
    say(f"size: wrote {out}")
    return p
