from __future__ import annotations

import concurrent.futures
import math
import numbers
import os
import re
import shutil
import subprocess
import time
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
JOBS = 3  # ngspice runs at once, at most

LIMIT = 0.20  # relative, for ID, gm, beta, alpha, gamma, zt0_kohm, t_1khz
ERRORS_TOLERANCE = 5e-4  # absolute, for 1 - beta and 1 - alpha
OFF_AMPS = 10e-9  # a device predicted off passes below this drain current

CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# what each deck prints as `name = number`
DECK_FIGURES = {"op": ("idd_ua", "beta", "alpha", "gamma", "one_minus_beta", "one_minus_alpha"),
                "zt": ("zt0_kohm",),
                "t": ("t", "t_1khz")}
# rel fails past 20 %, abs is listed past 5e-4 absolute, info is printed only
FIGURES = (("beta", "Vx/Vy at 1 kHz", "rel"),
           ("alpha", "Izp/Iw at 1 kHz", "rel"),
           ("gamma", "-Izn/Iw at 1 kHz", "rel"),
           ("zt0_kohm", "Zt0 (kOhm) at 10 Hz", "rel"),
           ("one_minus_beta", "1 - beta", "abs"),
           ("one_minus_alpha", "1 - alpha", "abs"),
           ("t", "T at 1 Hz", "info"),
           ("t_1khz", "T at 1 kHz", "rel"),
           ("idd_ua", "IDD (uA)", "info"))


class PredictCheckError(Exception):
    """predict-check could not run, or a run gave no usable answer."""


# the netlist

def _logical_lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuations joined, without comments and blank lines."""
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
    bodies: dict[str, list[str]] = {}
    name = None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if name is not None or len(words) < 2:
                raise PredictCheckError(f"netlist: .subckt inside .subckt {name} or without a name: '{line}'")
            name = words[1].lower()
            bodies[name] = []
        elif key == ".ends":
            if name is None:
                raise PredictCheckError("netlist: .ends without .subckt")
            name = None
        elif name is not None:
            bodies[name].append(line)
    if name is not None:
        raise PredictCheckError(f"netlist: .subckt {name} has no .ends")
    return bodies


def _cell(words: list[str]) -> str:
    """The subcircuit an X line calls: its last word that is not a parameter."""
    nodes = [w for w in words[1:] if "=" not in w]
    if not nodes:
        raise PredictCheckError(f"netlist: an X line without a cell: '{' '.join(words)}'")
    return nodes[-1].lower()


def netlist_devices(text: str, top: str = "ofcc") -> dict[str, str]:
    """nmos or pmos by lowercase path (x1.xbx.xmtail), for every MOS device below `top`."""
    bodies = subcircuits(text)
    if top not in bodies:
        raise PredictCheckError(f"netlist: no .subckt {top}")
    devices: dict[str, str] = {}

    def walk(name: str, prefix: str, seen: tuple[str, ...]):
        if name in seen:
            raise PredictCheckError(f"netlist: subcircuit {name} calls itself")
        for line in bodies[name]:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            cell = _cell(words)
            path = prefix + words[0].lower()
            if cell in CELLS:
                devices[path] = CELLS[cell]
            elif cell in bodies:
                walk(cell, path + ".", seen + (name,))
            # any other sg13 MOS cell cannot be probed here
            elif re.fullmatch(r"sg13\w*mos\w*", cell):
                raise PredictCheckError(f"netlist: device {path} is a {cell}, which predict-check cannot probe")
    walk(top, "", ())
    if not devices:
        raise PredictCheckError(f"netlist: subcircuit {top} holds no MOS device")
    return devices


def t_netlist(text: str) -> str:
    """The netlist with `xbx Y X X ...` of ofcc_core made `xbx Y xfb X ...`, xfb following X at DC only."""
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
    """One .nodeset line with its '+' lines, or an .if ... .endif block of them, unescaped."""
    lines = sym_text.splitlines()
    ifs = [i for i, line in enumerate(lines) if line.lower().startswith(".if")]
    if ifs:
        ends = [i for i, line in enumerate(lines) if i > ifs[0] and line.lower().startswith(".endif")]
        if not ends:
            raise PredictCheckError(f"{NODESET.name}: an .if without its .endif")
        out = lines[ifs[0]:ends[0] + 1]
        if not any(line.lower().startswith(".nodeset") for line in out):
            raise PredictCheckError(f"{NODESET.name}: an .if block without a .nodeset line")
    else:
        start = [i for i, line in enumerate(lines) if line.lower().startswith(".nodeset")]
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


# the decks

def set_line(text: str, start: str, line: str, deck: str) -> str:
    """The deck with its one line that starts with `start` replaced."""
    return tables.replace_line(text, start, line, deck, PredictCheckError)


def deck_text(template: str, deck: str, corner: str, temp: float = TEMP, vdd: float = VDD, res: str = RES,
              devices: dict[str, str] | None = None) -> str:
    """The template with its corner, temperature, supply and (op) device lists set."""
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
    """@n.xdut.PATH.nsg13_lv_nmos[ids], the only probe form that works on the kit's devices."""
    return f"@n.xdut.{path}.nsg13_lv_{type_}[{quantity}]"


# ngspice's output

VALUE_LINE = re.compile(r"^(\S+) = (\S+)$")


def parse_values(text: str, figures=(), where: str = "ngspice") -> dict[str, float]:
    """Every line that starts with '@' or a figure's name, each read as `name = finite number` once."""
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
    """{"devices": {path: {"id": |ids|, "gm": |gm|}}, "figures": {...}}, every one present."""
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


# the comparison

ID, GM = "ID (uA)", "gm (uS)"


@dataclass
class Row:
    corner: str
    name: str  # a device's path or a figure
    quantity: str
    kind: str  # rel, abs, leak, off, cap, info, none
    predicted: float
    simulated: float
    error: float | None  # relative (rel, info) or absolute (abs)
    status: str  # ok, outside 20%, miss, leak miss, off, cap, cap conducts, info, not compared

    @property
    def failed(self) -> bool:
        return self.status in ("outside 20%", "cap conducts")

    def scaled(self, value: float) -> str:
        """The value as printed, device currents in uA and gm in uS."""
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
    """(predicted - simulated) / |simulated|, infinite where only ngspice gives 0."""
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
    by_path = {str(key).lower(): value for key, value in predicted["devices"].items()}
    extra = sorted(set(by_path) - set(devices))
    if extra:
        raise PredictCheckError(f"{where}: predicts devices that the netlist lacks: {', '.join(extra)}")
    rows: list[Row] = []
    for path, type_ in devices.items():
        if path not in by_path:
            raise PredictCheckError(f"{where}: no prediction for device {path}")
        device = by_path[path]
        if not isinstance(device, dict):
            raise PredictCheckError(f"{where}: device {path}: not a dict")
        for key in ("type", "id", "gm", "role"):
            if key not in device:
                raise PredictCheckError(f"{where}: device {path} lacks '{key}'")
        if device["type"] != type_:
            raise PredictCheckError(f"{where}: device {path} is predicted as {device['type']}, "
                                    f"the netlist has {type_}")
        predicted_id = _number(device["id"], f"{where}: id of {path}")
        predicted_gm = _number(device["gm"], f"{where}: gm of {path}")
        simulated_id, simulated_gm = simulated["devices"][path]["id"], simulated["devices"][path]["gm"]
        if device["role"] == "cap":
            # a gate capacitor carries no channel current: one over the off floor is a miss
            status = "cap" if abs(simulated_id) < OFF_AMPS else "cap conducts"
            rows.append(Row(corner, path, ID, "cap", predicted_id, simulated_id, None, status))
            rows.append(Row(corner, path, GM, "none", predicted_gm, simulated_gm, None, "not compared"))
        elif predicted_id == 0:
            status = "off" if simulated_id < OFF_AMPS else "outside 20%"
            rows.append(Row(corner, path, ID, "off", predicted_id, simulated_id, None, status))
            rows.append(Row(corner, path, GM, "none", predicted_gm, simulated_gm, None, "not compared"))
        elif predicted_id < OFF_AMPS and simulated_id < OFF_AMPS:
            # leakage level, the start-up branch running: listed, not failed
            error = relative_error(predicted_id, simulated_id)
            rows.append(Row(corner, path, ID, "leak", predicted_id, simulated_id, error,
                            "ok" if abs(error) <= LIMIT else "leak miss"))
            rows.append(Row(corner, path, GM, "none", predicted_gm, simulated_gm, None, "not compared"))
        else:
            rows.append(_gated(corner, path, ID, predicted_id, simulated_id))
            rows.append(_gated(corner, path, GM, predicted_gm, simulated_gm))
    for name, quantity, kind in FIGURES:
        if name not in predicted["figures"]:
            raise PredictCheckError(f"{where}: no figure {name}")
        value = predicted["figures"][name]
        if kind == "info":
            # T may be predicted as infinite, and it is printed only
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
                raise PredictCheckError(f"{where}: figure {name} is not a number: {value!r}")
            value = float(value)
        else:
            value = _number(value, f"{where}: figure {name}")
        measured = simulated["figures"][name]
        if kind == "rel":
            rows.append(_gated(corner, name, quantity, value, measured))
        elif kind == "abs":
            error = value - measured
            rows.append(Row(corner, name, quantity, "abs", value, measured, error,
                            "ok" if abs(error) <= ERRORS_TOLERANCE else "miss"))
        else:
            error = relative_error(value, measured) if math.isfinite(value) else None
            rows.append(Row(corner, name, quantity, "info", value, measured, error, "info"))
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
    if row.kind == "cap":
        return (f"{head}: a gate capacitor, simulated {row.scaled(row.simulated)} uA, "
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
    """The closing lines, and the exit code, 1 where any gated row is outside."""
    lines = [f"prediction outside 20%: {_describe(r)}" for r in rows if r.status == "outside 20%"]
    lines += [f"capacitor conducts: {_describe(r)}" for r in rows if r.status == "cap conducts"]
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
                 f"{sum(r.kind in ('rel', 'off', 'cap') for r in rows)} gated values outside; "
                 f"{sum(r.status == 'miss' for r in rows)} predict-errors misses; "
                 f"{sum(r.status == 'leak miss' for r in rows)} predict-leakage misses")
    return lines, code


# the runs

def _tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])


def run_deck(name: str, corner: str, folder: Path, deck: str, netlist: str, nodesets: str, kit: Path) -> str:
    """The log of one ngspice run in `folder`, made afresh."""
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
    """The exit code, 1 where a value is outside 20 %."""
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

    say(f"predict-check: {len(devices)} MOS devices of {netlist}, corners {', '.join(corners)}, "
        f"{TEMP:g} C, {VDD:g} V, res {RES}; canvey.predict at each corner, then {len(decks)} ngspice runs, "
        f"{min(jobs, JOBS)} at once, in {out}")

    # imported only when the check runs
    try:
        from . import cell, predict
    except ImportError as error:
        raise PredictCheckError(f"canvey.predict cannot be imported: {error}") from error

    predicted = {}
    for corner in corners:
        try:
            predicted[corner] = cell.predict_point(corner=corner, temp=TEMP, vdd=VDD, res=RES)
        except predict.PredictError as error:
            # no operating point means no ID or gm at all, none of them within 20 %
            raise PredictCheckError(f"prediction outside 20%: no operating point predicted at {corner}, "
                                    f"so no ID or gm of any device: {error}") from error
        except Exception as error:
            raise PredictCheckError(f"canvey.predict failed at {corner}: {type(error).__name__}: {error}") from error

    def timed(corner, name):
        start = time.monotonic()
        log = run_deck(name, corner, Path(out) / corner / name, decks[corner, name], nets[name], nodesets, kit)
        return log, time.monotonic() - start

    logs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {pool.submit(timed, corner, name): (corner, name) for corner, name in decks}
        for future in concurrent.futures.as_completed(futures):
            corner, name = futures[future]
            try:
                logs[corner, name], seconds = future.result()
            except Exception:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            say(f"predict-check: {len(logs)} of {len(decks)}: {corner} {name} ({DECKS[name].name}), {seconds:.1f} s")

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
