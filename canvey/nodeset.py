from __future__ import annotations

import re
from pathlib import Path

from scipy.optimize import brentq

from . import bias, cell, predict, tables
from . import params as param_file

V_IBM = bias.V_IBM
INSTANCE = "xdut"

# every net of cell ofcc that is neither a port nor a device's own node, as the schematic
# names it, against the key of predict.operating_point that holds its voltage
NETS = {net: net for net in ("vbn", "vbp", "vcn", "vcp", "vcno", "vcpo", "vabn")}
NETS.update({f"x2.{net}": net for net in ("ab1", "b2c", "br", "st")})
NETS.update({f"x1.{net}": net for net in ("zt", "zp1", "zn1", "pp1", "pn1", "qp1", "qn", "qn2", "qn3", "qp", "qp2",
                                          "nn1", "np1")})
NETS.update({"x1.gpx": "xbx.gp", "x1.gnx": "xbx.gn", "x1.gpw": "xbw.gp", "x1.gnw": "xbw.gn"})
for _buffer in ("xbx", "xbw"):
    NETS.update({f"x1.{_buffer}.{net}": f"{_buffer}.{net}"
                 for net in ("tail", "f1", "f2", "a1", "b1", "b2", "on", "op")})
# the IBM copy's source and the rppd's midpoint, which the app set-up does not solve
OWN_NETS = ("x2.ib1", "x2.rbm")


class NodesetError(Exception):
    """Nodesets that cannot be written; the message names the input."""


def voltages(corner: str, temp: float, vdd: float, folder: Path = tables.OUT, p: dict | None = None) -> dict:
    """The predicted voltage of every net of NETS and OWN_NETS at a corner of the
    specification, with IBM held at V_IBM as in the bias bench."""
    if corner not in predict.CORNERS:
        raise NodesetError(f"{corner} is not a corner of the specification ({', '.join(predict.CORNERS)})")
    p = param_file.read() if p is None else p
    result = cell.predict_point(corner, temp, vdd, p=p, folder=folder)
    nodes = result["nodes"]
    found = {net: nodes[key] for net, key in NETS.items()}

    # MIB's drain where it carries the IBM copy's current
    kit = predict.Kit(result["corner"], temp, folder)
    core = bias.core(kit, p, vdd, result["r_bias"])
    current = bias.ibm_current(kit, p, core, V_IBM)
    excess = lambda v: kit.current("nmos", p["w_un"], p["l_u"], 1, nodes["vbn"], v) - current
    top = min(core["vcn"], V_IBM)
    found["x2.ib1"] = brentq(excess, 1e-6, top, xtol=1e-7) if excess(top) > 0 else top

    # RB1 and RB2 are equal bars
    found["x2.rbm"] = nodes["br"] / 2
    return found


def netlist_names(path: Path) -> dict:
    """How the cell's netlist names each net of NETS and OWN_NETS: the schematic's own
    path where the netlist holds the cell's subcircuits, else the flat name of an
    extraction (x1_xbx_f2), and only where the netlist holds that name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NodesetError(f"the netlist {path} cannot be read: {error}") from None
    subcircuits = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    if "ofcc" not in subcircuits:
        raise NodesetError(f"the netlist {path} holds no .subckt ofcc")
    nets = list(NETS) + list(OWN_NETS)
    if {"ofcc_core", "ofcc_bias"} <= subcircuits:
        return {net: net for net in nets}
    tokens = set(re.findall(r"[^\s=()]+", text.lower()))
    return {net: net.replace(".", "_") for net in nets if net.replace(".", "_") in tokens}


def lines(found: dict, names: dict, instance: str = INSTANCE, per_line: int = 5) -> str:
    """.nodeset lines of the voltages `found`, under the names `names`, in 0.1 mV."""
    items = [f"v({instance}.{names[net]})={found[net]:.4f}" for net in names]
    if not items:
        return ""
    rows = [" ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    return ".nodeset " + "\n+ ".join(rows) + "\n"


def write(corner: str, temp: float, vdd: float, netlist: Path, folder: Path = tables.OUT,
          instance: str = INSTANCE) -> str:
    names = netlist_names(netlist)
    found = voltages(corner, temp, vdd, folder)
    head = (f"* nodesets of {instance}: canvey's predicted op at {corner}, {temp:g} C, {vdd:g} V, "
            f"{len(names)} of {len(found)} nets named in {Path(netlist).name}\n")
    return head + lines(found, names, instance)
