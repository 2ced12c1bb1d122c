"""`canvey predict-check`: canvey.predict against ngspice on the schematic netlist
(architecture, section 3, Predictions; design review D13).

At each MOS corner tt, ff and ss (27 C, 1.2 V, typical rppd) three ngspice runs on
build/netlist/ofcc.spice, each in a folder of its own under build/predict-check/CORNER/:
    op  benches/predict_op.sp   ids and gm of every MOS device; beta, alpha, gamma at 1 kHz
    zt  benches/predict_zt.sp   zt0_kohm at 10 Hz
    t   benches/predict_t.sp    T, the open-loop gain of the Y-to-X follower at 1 Hz, on a
                                copy of the netlist with the X buffer's inverting input cut
Each is compared with predict.predict_point at the same point, one table a corner.

Gated at 20 % relative, error = (predicted - simulated) / |simulated|: ID and gm of
every device and beta, alpha, gamma, zt0_kohm. A device predicted off (id 0) passes
when |ids| < 10 nA and its gm is not compared; MOS capacitors (role "cap") are listed,
not compared. 1 - beta and 1 - alpha are held to 5e-4 absolute: a miss is printed as
'predict-errors miss:' and does not fail the check.
A device whose ID is under 10 nA both predicted and simulated (leakage level: the start-up
branch running) has its ID compared at 20 % and its gm not; a miss is printed as
'predict-leakage miss:' and does not fail the check (signoff/pending, canvey:predict-leakage).
T and the supply current are printed, not gated.

The device list comes from the netlist (the MOS devices below subcircuit ofcc), so a
device that ngspice does not report, or that the prediction lacks, fails the check; so do
a line of ngspice's output that cannot be read, a missing figure, ngspice's non-zero exit
and an error line in its log.
"""

from __future__ import annotations

import concurrent.futures
import math
import numbers
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tables
from .tables import ERROR_LINE

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "ofcc.spice"
NODESET = ROOT / "benches" / "ofcc_nodeset.sym"
OUT = ROOT / "build" / "predict-check"
DECKS = {"op": ROOT / "benches" / "predict_op.sp",
         "zt": ROOT / "benches" / "predict_zt.sp",
         "t": ROOT / "benches" / "predict_t.sp"}

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ff", "ss")
TEMP = 27.0
VDD = 1.2
RES = "typ"
JOBS = 3  # ngspice runs at once; the machine's rule is three at most

LIMIT = 0.20  # relative, for ID, gm, beta, alpha, gamma, zt0_kohm
ERRORS_TOLERANCE = 5e-4  # absolute, for 1 - beta and 1 - alpha
OFF_AMPS = 10e-9  # a device predicted off passes below this drain current

CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# The figures each deck prints as `name = number`.
DECK_FIGURES = {"op": ("idd_ua", "beta", "alpha", "gamma", "one_minus_beta", "one_minus_alpha"),
                "zt": ("zt0_kohm",),
                "t": ("t",)}
# Figure rows of the table: name, quantity, how it is judged.
#   rel   20 % relative, a miss fails      abs   5e-4 absolute, a miss is listed
#   info  printed, not gated
FIGURES = (("beta", "Vx/Vy at 1 kHz", "rel"),
           ("alpha", "Izp/Iw at 1 kHz", "rel"),
           ("gamma", "-Izn/Iw at 1 kHz", "rel"),
           ("zt0_kohm", "Zt0 (kOhm) at 10 Hz", "rel"),
           ("one_minus_beta", "1 - beta", "abs"),
           ("one_minus_alpha", "1 - alpha", "abs"),
           ("t", "T at 1 Hz", "info"),
           ("idd_ua", "IDD (uA)", "info"))


class PredictCheckError(Exception):
    """predict-check could not run, or a run gave no usable answer; the message names it."""


# --- the netlist -------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuations joined; comments and blank lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PredictCheckError(f"netlist: a continuation line with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict[str, list[str]]:
    """The body lines of each .subckt, by lowercase name."""
    subs: dict[str, list[str]] = {}
    name = None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if name is not None or len(words) < 2:
                raise PredictCheckError(f"netlist: .subckt inside .subckt {name} or without a name: '{line}'")
            name = words[1].lower()
            subs[name] = []
        elif key == ".ends":
            if name is None:
                raise PredictCheckError("netlist: .ends without .subckt")
            name = None
        elif name is not None:
            subs[name].append(line)
    if name is not None:
        raise PredictCheckError(f"netlist: .subckt {name} has no .ends")
    return subs


def _cell(words: list[str]) -> str:
    """The subcircuit an X line calls: its last word that is not a parameter."""
    nodes = [w for w in words[1:] if "=" not in w]
    if not nodes:
        raise PredictCheckError(f"netlist: an X line without a cell: '{' '.join(words)}'")
    return nodes[-1].lower()


def netlist_devices(text: str, top: str = "ofcc") -> dict[str, str]:
    """Every MOS device below subcircuit `top`, by lowercase path (x1.xbx.xmtail): nmos or pmos.
    An sg13 MOS cell other than sg13_lv_nmos and sg13_lv_pmos fails: it cannot be probed here."""
    subs = subcircuits(text)
    if top not in subs:
        raise PredictCheckError(f"netlist: no .subckt {top}")
    devices: dict[str, str] = {}

    def walk(name: str, prefix: str, seen: tuple[str, ...]):
        if name in seen:
            raise PredictCheckError(f"netlist: subcircuit {name} calls itself")
        for line in subs[name]:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            cell = _cell(words)
            path = prefix + words[0].lower()
            if cell in CELLS:
                devices[path] = CELLS[cell]
            elif cell in subs:
                walk(cell, path + ".", seen + (name,))
            elif re.fullmatch(r"sg13\w*mos\w*", cell):
                raise PredictCheckError(f"netlist: device {path} is a {cell}, which predict-check cannot probe")
    walk(top, "", ())
    if not devices:
        raise PredictCheckError(f"netlist: subcircuit {top} holds no MOS device")
    return devices


def t_netlist(text: str) -> str:
    """The netlist with the X buffer's inverting input cut from X: ofcc_core's line
    `xbx Y X X ...` becomes `xbx Y xfb X ...`, and ofcc_core gains Lfb X xfb 1G and
    Cfb xfb VSS 1 (DC follows X, AC held). Anything else in that place fails."""
    lines = text.splitlines()

    def word(i, k=0):
        words = lines[i].split()
        return words[k].lower() if len(words) > k else ""

    start = [i for i in range(len(lines)) if word(i) == ".subckt" and word(i, 1) == "ofcc_core"]
    if len(start) != 1:
        raise PredictCheckError(f"netlist: {len(start)} .subckt ofcc_core, not one")
    end = next((i for i in range(start[0] + 1, len(lines)) if word(i) == ".ends"), None)
    if end is None:
        raise PredictCheckError("netlist: .subckt ofcc_core has no .ends")
    found = [i for i in range(start[0] + 1, end) if word(i) == "xbx"]
    if len(found) != 1:
        raise PredictCheckError(f"netlist: ofcc_core holds {len(found)} lines xbx, not one")
    words = lines[found[0]].split()
    if len(words) < 5 or [w.lower() for w in words[1:4]] != ["y", "x", "x"] or _cell(words) != "ofcc_buf" \
            or (found[0] + 1 < end and lines[found[0] + 1].lstrip().startswith("+")):
        raise PredictCheckError(f"netlist: ofcc_core's line xbx is not 'xbx Y X X ... ofcc_buf': '{lines[found[0]]}'")
    words[2] = "xfb"
    lines[found[0]] = " ".join(words)
    lines[end:end] = ["* predict-check: the X buffer's inverting input held at AC, following X at DC",
                      "Lfb X xfb 1G", "Cfb xfb VSS 1"]
    return "\n".join(lines) + "\n"


def nodeset_lines(sym_text: str) -> str:
    """The .nodeset lines of benches/ofcc_nodeset.sym (its netlist text): one .nodeset line
    with its '+' lines, or an .if ... .endif block of them; xschem's escapes undone."""
    lines = sym_text.splitlines()
    ifs = [i for i, l in enumerate(lines) if l.lower().startswith(".if")]
    if ifs:
        ends = [i for i, l in enumerate(lines) if i > ifs[0] and l.lower().startswith(".endif")]
        if not ends:
            raise PredictCheckError(f"{NODESET.name}: an .if without its .endif")
        out = lines[ifs[0]:ends[0] + 1]
        if not any(l.lower().startswith(".nodeset") for l in out):
            raise PredictCheckError(f"{NODESET.name}: an .if block without a .nodeset line")
    else:
        start = [i for i, l in enumerate(lines) if l.lower().startswith(".nodeset")]
        if len(start) != 1:
            raise PredictCheckError(f"{NODESET.name}: {len(start)} lines start with '.nodeset', not one")
        out = [lines[start[0]]]
        for line in lines[start[0] + 1:]:
            if not line.startswith("+"):
                break
            out.append(line)
    text = "\n".join(out).replace("\\{", "{").replace("\\}", "}")
    if "\\" in text or '"' in text:
        raise PredictCheckError(f"{NODESET.name}: the .nodeset lines hold an escape that predict-check does not read")
    return text + "\n"


# --- the decks ---------------------------------------------------------------------

def set_line(text: str, start: str, line: str, deck: str) -> str:
    """Replace the one line of the deck that starts with `start` (as canvey.tables does)."""
    return tables.replace_line(text, start, line, deck, PredictCheckError)


def deck_text(template: str, deck: str, corner: str, temp: float = TEMP, vdd: float = VDD, res: str = RES,
              devices: dict[str, str] | None = None) -> str:
    """A deck for one run: the template's corner, temperature, supply and (op) device lists replaced."""
    if corner not in CORNERS:
        raise PredictCheckError(f"no corner {corner} (the corners are {', '.join(CORNERS)})")
    text = set_line(template, ".lib cornerMOSlv.lib", f".lib cornerMOSlv.lib mos_{corner}", deck)
    text = set_line(text, ".lib cornerRES.lib", f".lib cornerRES.lib res_{res}", deck)
    text = set_line(text, ".temp", f".temp {temp:g}", deck)
    text = set_line(text, ".param vdd", f".param vdd={vdd:g}", deck)
    if devices is not None:
        for type_ in ("nmos", "pmos"):
            names = " ".join(path for path, t in devices.items() if t == type_)
            text = set_line(text, f"set predict_{type_}", f"set predict_{type_} = ( {names} )", deck)
    return text


def probe(path: str, type_: str, quantity: str) -> str:
    """The operating-point vector of one device below xdut: the only probe form that
    works on the kit's devices (@n.xdut.PATH.nsg13_lv_nmos[ids])."""
    return f"@n.xdut.{path}.nsg13_lv_{type_}[{quantity}]"


# --- ngspice's output ----------------------------------------------------------------

VALUE_LINE = re.compile(r"^(\S+) = (\S+)$")


def parse_values(text: str, figures=(), where: str = "ngspice") -> dict[str, float]:
    """The `name = number` lines of an ngspice log: every line that starts with '@' or
    with a figure's name must be one, with a finite number, and no name twice."""
    values: dict[str, float] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        head = re.split(r"[\s=]", line, maxsplit=1)[0]
        if not (line.startswith("@") or head in figures):
            continue
        found = VALUE_LINE.match(line)
        value = None
        if found:
            try:
                value = float(found[2])
            except ValueError:
                value = None
        if value is None or not math.isfinite(value):
            raise PredictCheckError(f"{where}: line {n} cannot be read as 'name = number': '{raw}'")
        name = found[1].lower()
        if name in values:
            raise PredictCheckError(f"{where}: {name} is printed twice")
        values[name] = value
    return values


def simulated_point(values: dict[str, float], devices: dict[str, str], where: str = "ngspice") -> dict:
    """{"devices": {path: {"id": |ids|, "gm": |gm|}}, "figures": {...}} from the parsed values;
    a device or a figure that is not there fails, naming it."""
    out = {"devices": {}, "figures": {}}
    for path, type_ in devices.items():
        got = {}
        for quantity, key in (("ids", "id"), ("gm", "gm")):
            name = probe(path, type_, quantity)
            if name not in values:
                raise PredictCheckError(f"{where}: ngspice gave no {quantity} of device {path} ({name})")
            got[key] = abs(values[name])
        out["devices"][path] = got
    for figure, _, _ in FIGURES:
        if figure not in values:
            raise PredictCheckError(f"{where}: ngspice gave no figure {figure}")
        out["figures"][figure] = values[figure]
    return out


# --- the comparison --------------------------------------------------------------------

ID, GM = "ID (uA)", "gm (uS)"  # the device rows' quantities


@dataclass
class Row:
    corner: str
    name: str  # device path or figure
    quantity: str
    kind: str  # rel, abs, leak, off, cap, info, none
    predicted: float
    simulated: float
    error: float | None  # relative (rel, info) or absolute (abs)
    status: str  # ok, outside 20%, miss, leak miss, off, cap, info, not compared

    @property
    def failed(self) -> bool:
        return self.status == "outside 20%"

    def scaled(self, value: float) -> str:
        """The value as printed: device currents in uA and gm in uS (they are held in A and S)."""
        if self.quantity in (ID, GM):
            return f"{value * 1e6:.4g}"
        return f"{value:.6g}"

    def error_text(self) -> str:
        if self.error is None:
            return "-"
        if self.kind == "abs":
            return f"{self.error:+.2e} abs"
        return f"{100 * self.error:+.2f}"


def relative_error(predicted: float, simulated: float) -> float:
    """(predicted - simulated) / |simulated|; infinite where ngspice gives 0 and the prediction does not."""
    if simulated == 0:
        return 0.0 if predicted == 0 else math.inf
    return (predicted - simulated) / abs(simulated)


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PredictCheckError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _gated(corner, name, quantity, predicted, simulated) -> Row:
    error = relative_error(predicted, simulated)
    status = "ok" if abs(error) <= LIMIT else "outside 20%"
    return Row(corner, name, quantity, "rel", predicted, simulated, error, status)


def compare(corner: str, predicted: dict, simulated: dict, devices: dict[str, str]) -> list[Row]:
    """The table of one corner: every device of the netlist, then the figures."""
    where = f"canvey.predict at {corner}"
    if not isinstance(predicted, dict) or not isinstance(predicted.get("devices"), dict) \
            or not isinstance(predicted.get("figures"), dict):
        raise PredictCheckError(f"{where}: no 'devices' and 'figures'")
    pdev = {str(k).lower(): v for k, v in predicted["devices"].items()}
    extra = sorted(set(pdev) - set(devices))
    if extra:
        raise PredictCheckError(f"{where}: predicts devices that the netlist lacks: {', '.join(extra)}")
    rows: list[Row] = []
    for path, type_ in devices.items():
        if path not in pdev:
            raise PredictCheckError(f"{where}: no prediction for device {path}")
        p = pdev[path]
        if not isinstance(p, dict):
            raise PredictCheckError(f"{where}: device {path}: not a dict")
        for key in ("type", "id", "gm", "role"):
            if key not in p:
                raise PredictCheckError(f"{where}: device {path} lacks '{key}'")
        if p["type"] != type_:
            raise PredictCheckError(f"{where}: device {path} is predicted as {p['type']}, the netlist has {type_}")
        pid = _number(p["id"], f"{where}: id of {path}")
        pgm = _number(p["gm"], f"{where}: gm of {path}")
        sid, sgm = simulated["devices"][path]["id"], simulated["devices"][path]["gm"]
        if p["role"] == "cap":
            rows.append(Row(corner, path, ID, "cap", pid, sid, None, "cap"))
            rows.append(Row(corner, path, GM, "cap", pgm, sgm, None, "cap"))
        elif pid == 0:
            status = "off" if sid < OFF_AMPS else "outside 20%"
            rows.append(Row(corner, path, ID, "off", pid, sid, None, status))
            rows.append(Row(corner, path, GM, "none", pgm, sgm, None, "not compared"))
        elif pid < OFF_AMPS and sid < OFF_AMPS:
            error = relative_error(pid, sid)
            rows.append(Row(corner, path, ID, "leak", pid, sid, error,
                            "ok" if abs(error) <= LIMIT else "leak miss"))
            rows.append(Row(corner, path, GM, "none", pgm, sgm, None, "not compared"))
        else:
            rows.append(_gated(corner, path, ID, pid, sid))
            rows.append(_gated(corner, path, GM, pgm, sgm))
    for name, quantity, kind in FIGURES:
        if name not in predicted["figures"]:
            raise PredictCheckError(f"{where}: no figure {name}")
        pv = predicted["figures"][name]
        if kind == "info":
            # T may be predicted as infinite; it is printed, not gated.
            if isinstance(pv, bool) or not isinstance(pv, numbers.Real) or math.isnan(pv):
                raise PredictCheckError(f"{where}: figure {name} is not a number: {pv!r}")
            pv = float(pv)
        else:
            pv = _number(pv, f"{where}: figure {name}")
        sv = simulated["figures"][name]
        if kind == "rel":
            rows.append(_gated(corner, name, quantity, pv, sv))
        elif kind == "abs":
            error = pv - sv
            rows.append(Row(corner, name, quantity, "abs", pv, sv, error,
                            "ok" if abs(error) <= ERRORS_TOLERANCE else "miss"))
        else:
            error = relative_error(pv, sv) if math.isfinite(pv) else None
            rows.append(Row(corner, name, quantity, "info", pv, sv, error, "info"))
    return rows


def largest(rows: list[Row]) -> Row | None:
    """The gated row with the largest relative error (the first of equals)."""
    best = None
    for row in rows:
        if row.kind == "rel" and (best is None or abs(row.error) > abs(best.error)):
            best = row
    return best


def _describe(row: Row) -> str:
    unit = {ID: " uA", GM: " uS"}.get(row.quantity, "")
    head = f"{row.name} {row.quantity.split(' (')[0]} at {row.corner}"
    if row.kind == "off":
        return (f"{head}: predicted off (0 uA), simulated {row.scaled(row.simulated)} uA, "
                f"not under {OFF_AMPS * 1e9:g} nA")
    return (f"{head}: predicted {row.scaled(row.predicted)}{unit}, simulated {row.scaled(row.simulated)}{unit}, "
            f"error {row.error_text()}{' %' if row.kind != 'abs' else ''}")


def table(rows: list[Row]) -> str:
    """One corner's rows as a plain text table."""
    head = ("name", "quantity", "predicted", "simulated", "error (%)", "status")
    body = [(r.name, r.quantity, r.scaled(r.predicted), r.scaled(r.simulated), r.error_text(), r.status)
            for r in rows]
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]
    out = []
    for k, line in enumerate([head] + body):
        out.append("  ".join(cell.ljust(widths[i]) if i < 2 else cell.rjust(widths[i]) if i < 5 else cell
                             for i, cell in enumerate(line)).rstrip())
        if k == 0:
            out.append("  ".join("-" * w for w in widths))
    return "\n".join(out)


def verdict(rows: list[Row]) -> tuple[list[str], int]:
    """The closing lines and the exit code: 1 where any gated row is outside, else 0.
    'predict-errors miss:' lines are listed and do not fail."""
    lines = [f"prediction outside 20%: {_describe(r)}" for r in rows if r.failed]
    lines += [f"predict-errors miss: {_describe(r)} (tolerance {ERRORS_TOLERANCE:g})"
              for r in rows if r.status == "miss"]
    lines += [f"predict-leakage miss: {_describe(r)} (both under {OFF_AMPS * 1e9:g} nA)"
              for r in rows if r.status == "leak miss"]
    worst = largest(rows)
    if worst is not None:
        lines.append(f"largest error: {100 * abs(worst.error):.2f} % ({worst.name} "
                     f"{worst.quantity.split(' (')[0]} at {worst.corner})")
    code = 1 if any(r.failed for r in rows) else 0
    failed = sum(r.failed for r in rows)
    lines.append(f"predict-check: {'FAIL' if code else 'pass'}: {failed} of "
                 f"{sum(r.kind in ('rel', 'off') for r in rows)} gated values outside; "
                 f"{sum(r.status == 'miss' for r in rows)} predict-errors misses; "
                 f"{sum(r.status == 'leak miss' for r in rows)} predict-leakage misses")
    return lines, code


# --- the runs -----------------------------------------------------------------------------

def _tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])


def run_deck(name: str, corner: str, folder: Path, deck: str, netlist: str, nodesets: str, kit: Path) -> str:
    """One ngspice run in `folder` (made afresh); returns its log, or fails on a non-zero
    exit or an error line."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / ("ofcc_t.spice" if name == "t" else "ofcc.spice")).write_text(netlist)
    (folder / "ofcc_nodeset.spice").write_text(nodesets)
    deck_file = f"predict_{name}.sp"
    (folder / deck_file).write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    log = folder / f"predict_{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck_file], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=env)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) if errors else _tail(text)
        raise PredictCheckError(f"ngspice failed on {deck_file} at {corner} (exit {done.returncode}, "
                                f"{len(errors)} error lines); {'its error lines' if errors else 'the last lines'} "
                                f"in {log}:\n{shown}")
    return text


def check(corners=CORNERS, jobs: int = JOBS, out: Path = OUT, netlist: Path = NETLIST, say=print) -> int:
    """Runs the decks at each corner, compares with canvey.predict, prints a table a corner
    and the verdict; returns the exit code (0 pass, 1 a value outside 20 %)."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / KIT
    if not kit.is_dir():
        raise PredictCheckError(f"no kit {KIT} under PDK_ROOT ({root})")
    if shutil.which("ngspice") is None:
        raise PredictCheckError("ngspice is not on the PATH")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictCheckError(f"no netlist {netlist} (make netlist)")
    text = netlist.read_text()
    devices = netlist_devices(text)
    nets = {"op": text, "zt": text, "t": t_netlist(text)}
    nodesets = nodeset_lines(NODESET.read_text())
    templates = {}
    for name, path in DECKS.items():
        if not path.is_file():
            raise PredictCheckError(f"no deck {path}")
        templates[name] = path.read_text()
    decks = {(corner, name): deck_text(templates[name], f"benches/{DECKS[name].name}", corner,
                                       devices=devices if name == "op" else None)
             for corner in corners for name in DECKS}

    try:
        from . import predict  # imported only when the check runs
    except ImportError as error:
        raise PredictCheckError(f"canvey.predict cannot be imported: {error}") from error

    predicted = {}
    for corner in corners:
        try:
            predicted[corner] = predict.predict_point(corner=corner, temp=TEMP, vdd=VDD, res=RES)
        except predict.PredictError as error:
            # The predictor finds no operating point (a device that cannot carry its
            # branch current): no device's ID or gm is predicted, so none is within 20 %.
            raise PredictCheckError(f"prediction outside 20%: no operating point predicted at {corner}, "
                                    f"so no ID or gm of any device: {error}") from error
        except Exception as error:  # any other failure of the prediction fails the check, named
            raise PredictCheckError(f"canvey.predict failed at {corner}: {type(error).__name__}: {error}") from error

    say(f"predict-check: {len(devices)} MOS devices of {netlist}, corners {', '.join(corners)}, "
        f"{TEMP:g} C, {VDD:g} V, res {RES}; {len(decks)} ngspice runs, {min(jobs, JOBS)} at once, in {out}")
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {pool.submit(run_deck, name, corner, Path(out) / corner / name, decks[corner, name], nets[name],
                               nodesets, kit): (corner, name) for corner, name in decks}
        for future in concurrent.futures.as_completed(futures):
            try:
                logs[futures[future]] = future.result()
            except Exception:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

    rows: list[Row] = []
    for corner in corners:
        values = {}
        for name in DECKS:
            where = f"{Path(out) / corner / name / f'predict_{name}.log'}"
            part = parse_values(logs[corner, name], DECK_FIGURES[name], where)
            for figure in DECK_FIGURES[name]:
                if figure not in part:
                    raise PredictCheckError(f"{where}: ngspice gave no figure {figure}")
            values.update(part)
        simulated = simulated_point(values, devices, f"{Path(out) / corner / 'op'}")
        corner_rows = compare(corner, predicted[corner], simulated, devices)
        say(f"\n{corner}, {TEMP:g} C, {VDD:g} V, res {RES}: ID in uA, gm in uS; error = (predicted - simulated)"
            f" / |simulated|; gated at 20 %, 1 - beta and 1 - alpha at {ERRORS_TOLERANCE:g} absolute")
        say(table(corner_rows))
        rows += corner_rows
    lines, code = verdict(rows)
    say("")
    for line in lines:
        say(line)
    return code
