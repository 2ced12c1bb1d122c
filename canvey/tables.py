from __future__ import annotations

import concurrent.futures
import hashlib
import io
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sweep.sp"
OUT = ROOT / "build" / "tables"

KIT = "ihp-sg13g2"
TYPES = ("nmos", "pmos")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ff", "ss")
TEMPS = (-40, 27, 125)
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 5.0)
VSB = (0.0, 0.2, 0.4, 0.6)
VEND = 1.325  # one step past 1.32 V, so that 1.32 V lies inside the grid
VSTEP = 0.025
W_UM = 2.0
NOISE_AT_HZ = 1.0  # sfl as psp103 reports it

FIELDS = ("id_w", "gm_id", "gm_gds", "gmb_w", "vth", "cgg_w", "cgd_w", "cdd_w", "sid_w", "sfl_w", "ig_w", "vdss")
AXES = ("l_m", "vsb", "vds", "vgs")
META = ("format", "kit", "type", "model", "corner", "temp_asked", "temp_ngspice", "command", "w_m", "noise_at_hz")
FORMAT = 3
# exponential in weak inversion, so interpolated in log
LOG_FIELDS = ("id_w", "sid_w", "sfl_w", "ig_w")
DERIVED = ("gm_w", "gds_w")
TEMP_TOLERANCE = 0.01  # C, asked against reported by ngspice
# a change of any of these remakes the tables (Makefile)
KIT_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
             "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
             "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
             "libs.tech/ngspice/osdi/psp103.osdi")
# raw file names of the operating-point values, in the order of FIELDS
RAW = ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgd", "cdd", "sid", "sfl", "ige", "vdss")

# ngspice log lines that void a run
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such command|is not available|Warning from checkvalid")


class TableError(Exception):
    """A table that cannot be built, read or looked up."""


# the kit

def kit_dir(kit: str = KIT) -> Path:
    """The kit's folder under PDK_ROOT, which must be ihp-sg13g2."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit
    if kit != KIT or not path.is_dir():
        raise TableError(f"no kit {kit} under PDK_ROOT ({root}): the tables are made for {KIT}")
    return path


def kit_version(kit: str = KIT) -> str:
    """The kit's CHANGELOG heading and a hash of the files the tables rest on."""
    path = kit_dir(kit)
    heading = "no CHANGELOG"
    changelog = path / "CHANGELOG.md"
    if changelog.is_file():
        heading = next((line[3:].strip() for line in changelog.read_text().splitlines()
                        if line.startswith("## ")), heading)
    digest = hashlib.sha256()
    for name in KIT_FILES:
        file = path / name
        if not file.is_file():
            raise TableError(f"kit {kit} lacks {name}")
        digest.update(file.read_bytes())
    return f"{kit} {heading}, models sha256 {digest.hexdigest()[:16]}"


# building

def table_name(type_: str, corner: str, temp: float) -> str:
    return f"{type_}_{corner}_{int(round(temp))}.npz"


def replace_line(text: str, start: str, line: str, deck, error=None) -> str:
    """The deck with its one line that starts with `start` replaced, else `error` (TableError)."""
    pattern = re.compile(rf"(?m)^{re.escape(start)}.*$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise (error or TableError)(f"{deck}: {len(found)} lines start with '{start}', not one")
    return pattern.sub(lambda _: line, text)



def sweep_deck(deck: Path, type_: str, corner: str, temp: float,
               lengths_um=LENGTHS_UM, vsb=VSB, w_um=W_UM) -> str:
    """The sweep deck for one run: the template's corner, temperature and grid lines replaced."""
    if not deck.is_file():
        raise TableError(f"no sweep deck {deck}")
    if type_ not in TYPES:
        raise TableError(f"no device type {type_} (the types are {', '.join(TYPES)})")
    if corner not in CORNERS:
        raise TableError(f"no corner {corner} (the corners are {', '.join(CORNERS)})")
    text = deck.read_text()
    text = replace_line(text, ".lib cornerMOSlv.lib", f".lib cornerMOSlv.lib mos_{corner}", deck)
    text = replace_line(text, ".temp", f".temp {temp:g}", deck)
    text = replace_line(text, ".param is_pmos", f".param is_pmos={int(type_ == 'pmos')}", deck)
    text = replace_line(text, ".param w_sweep", f".param w_sweep={w_um:g}u", deck)
    lengths = " ".join(f"{length:g}u" for length in lengths_um)
    text = replace_line(text, "set sweep_lengths", f"set sweep_lengths = ( {lengths} )", deck)
    text = replace_line(text, "set sweep_vsb", "set sweep_vsb = ( " + " ".join(f"{v:g}" for v in vsb) + " )", deck)
    text = replace_line(text, "set sweep_vend", f"set sweep_vend = {VEND:g}", deck)
    text = replace_line(text, "set sweep_vstep", f"set sweep_vstep = {VSTEP:g}", deck)
    return text


def grid_axes(lengths_um=LENGTHS_UM, vsb=VSB):
    n = int(round(VEND / VSTEP)) + 1
    volts = np.round(np.arange(n) * VSTEP, 6)
    return {"l_m": np.array(lengths_um, dtype=float) * 1e-6, "vsb": np.array(vsb, dtype=float),
            "vds": volts, "vgs": volts}


def _tail(path: Path, lines: int = 15) -> str:
    if not path.is_file():
        return f"(no log {path})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def _read_raw(path: Path, type_: str, axes, vsb: float) -> dict:
    """The operating-point values of one raw file, as (VDS, VGS) arrays, the grid checked."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises many kinds for a bad file
        raise TableError(f"raw file {path} cannot be read: {error}") from None
    shape = (len(axes["vds"]), len(axes["vgs"]))
    device = f"n.xm1.nsg13_lv_{type_}"

    def trace(*candidates):
        for name in candidates:
            if name.lower() in names:
                values = np.asarray(raw.get_trace(names[name.lower()]).get_wave(), dtype=float).real
                if values.size != shape[0] * shape[1]:
                    raise TableError(f"raw file {path}: {name} has {values.size} points, not {shape[0] * shape[1]}")
                return values.reshape(shape)
        raise TableError(f"raw file {path} lacks {candidates[0]}")

    sign = -1.0 if type_ == "pmos" else 1.0
    vg, vd, vb = trace("v(g)"), trace("v(d)"), trace("v(b)")
    if (np.abs(sign * vg - axes["vgs"][None, :]).max() > 1e-6
            or np.abs(sign * vd - axes["vds"][:, None]).max() > 1e-6
            or np.abs(-sign * vb - vsb).max() > 1e-6):
        raise TableError(f"raw file {path}: the node voltages are not the grid's")
    out = {}
    for name in RAW:
        out[name] = trace(f"@{device}[{name}]", f"i(@{device}[{name}])", f"v(@{device}[{name}])")
    return out


def _quantities(op: dict, w_m: float) -> dict:
    ids = np.abs(op["ids"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    out = {
        "id_w": ids / w_m,
        "gm_id": np.divide(gm, ids, out=np.zeros_like(gm), where=ids > 0),
        "gm_gds": np.divide(gm, gds, out=np.zeros_like(gm), where=gds > 0),
        "gmb_w": np.abs(op["gmb"]) / w_m,
        "vth": np.abs(op["vth"]),
        "cgg_w": np.abs(op["cgg"]) / w_m,
        "cgd_w": np.abs(op["cgd"]) / w_m,
        "cdd_w": np.abs(op["cdd"]) / w_m,
        "sid_w": np.abs(op["sid"]) / w_m,
        "sfl_w": np.abs(op["sfl"]) / w_m,
        "ig_w": np.abs(op["ige"]) / w_m,
        "vdss": np.abs(op["vdss"]),
    }
    return out


def run_one(deck: Path, folder: Path, type_: str, corner: str, temp: float, lengths_um, vsb, w_um,
            kit: str, command: str, stage: Path):
    """Writes one table into `stage` and returns (name, points, seconds)."""
    start = time.monotonic()
    kit_path = kit_dir(kit)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.raw"):
        old.unlink()
    shutil.copy(kit_path / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(sweep_deck(deck, type_, corner, temp, lengths_um, vsb, w_um))
    env = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_path.parent), OMP_NUM_THREADS="1")
    log = folder / "sweep.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if ERROR_LINE.search(line)]
    where = f"{type_} {corner} {temp:g} C"
    if done.returncode != 0 or errors:
        raise TableError(f"ngspice failed on {where} (exit {done.returncode}); last lines of {log}:\n{_tail(log)}")
    temps = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    runs = len(lengths_um) * len(vsb)
    if len(temps) != runs:
        raise TableError(f"{log}: {len(temps)} analyses reported, not {runs}; last lines:\n{_tail(log)}")
    if max(temps) - min(temps) > 1e-9:
        raise TableError(f"{log}: ngspice reported more than one temperature: {sorted(set(temps))}")
    axes = grid_axes(lengths_um, vsb)
    w_m = w_um * 1e-6
    data = {name: np.zeros((len(axes["l_m"]), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"])), dtype=np.float32)
            for name in FIELDS}
    for il in range(len(lengths_um)):
        for iv, v in enumerate(vsb):
            op = _read_raw(folder / f"sweep_{il}_{iv}.raw", type_, axes, v)
            for name, values in _quantities(op, w_m).items():
                data[name][il, iv] = values
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{where}: {name} holds values that are not finite")
    meta = {"format": np.array(FORMAT), "kit": np.array(kit_version(kit)), "type": np.array(type_),
            "model": np.array(MODELS[type_]), "corner": np.array(corner), "temp_asked": np.array(float(temp)),
            "temp_ngspice": np.array(temps[0]), "command": np.array(command), "w_m": np.array(w_m),
            "noise_at_hz": np.array(NOISE_AT_HZ)}
    name = table_name(type_, corner, temp)
    with open(stage / name, "wb") as file:
        np.savez_compressed(file, **data, **axes, **meta)
    points = int(np.prod([len(a) for a in axes.values()]))
    return name, points, time.monotonic() - start


@dataclass
class Summary:
    tables: int
    points: int
    seconds: float
    megabytes: float

    def __str__(self):
        rate = self.points / self.seconds if self.seconds > 0 else float("nan")
        return (f"tables: {self.tables} tables, {self.points} points, {self.seconds:.1f} s, "
                f"{rate:.0f} points/s, {self.megabytes:.1f} MB")


def build(out: Path = OUT, types=TYPES, corners=CORNERS, temps=TEMPS, jobs: int | None = None,
          lengths_um=LENGTHS_UM, vsb=VSB, w_um=W_UM, deck: Path = DECK, kit: str = KIT,
          command: str = "canvey tables", say=print) -> Summary:
    """Every table of types x corners x temps, or none."""
    start = time.monotonic()
    out = Path(out)
    kit_dir(kit)
    runs = [(type_, corner, float(temp)) for type_ in types for corner in corners for temp in temps]
    for type_, corner, temp in runs:  # a bad name stops the build before any run
        sweep_deck(Path(deck), type_, corner, temp, lengths_um, vsb, w_um)
    stage = out.parent / f".{out.name}.staging"
    shutil.rmtree(stage, ignore_errors=True)
    stage.mkdir(parents=True)
    jobs = max(1, jobs or os.cpu_count() or 1)
    # one folder a run under build/runs, kept after a failure for its log
    (ROOT / "build" / "runs").mkdir(parents=True, exist_ok=True)
    runs_dir = Path(tempfile.mkdtemp(prefix="tables-", dir=ROOT / "build" / "runs"))
    done, points, failed = [], 0, True
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(run_one, Path(deck), runs_dir / f"{type_}_{corner}_{int(round(temp))}",
                                   type_, corner, temp, tuple(lengths_um), tuple(vsb), w_um, kit, command, stage):
                       (type_, corner, temp) for type_, corner, temp in runs}
            for future in concurrent.futures.as_completed(futures):
                type_, corner, temp = futures[future]
                try:
                    name, n, seconds = future.result()
                except Exception:
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise
                done.append(name)
                points += n
                say(f"tables: {len(done)} of {len(runs)}: {type_} {corner} {temp:g} C, {seconds:.1f} s")

        # moved into `out` only once every run has passed
        out.mkdir(parents=True, exist_ok=True)
        size = 0
        for name in done:
            size += (stage / name).stat().st_size
            os.replace(stage / name, out / name)
        failed = False
    finally:
        shutil.rmtree(stage, ignore_errors=True)
        if not failed:
            shutil.rmtree(runs_dir, ignore_errors=True)
    return Summary(len(done), points, time.monotonic() - start, size / 1e6)


# loading and lookups

PHRASES = {"truncated": "is truncated", "garbled": "is garbled", "wrong format": "is of another format",
           "wrong table": "is not the table asked for", "wrong grid": "has another grid",
           "wrong kit": "was built for another kit"}


class _Unusable(TableError):
    """A table that cannot be used, with what is wrong (missing, truncated, garbled, ...) and how."""

    def __init__(self, path: Path, kind: str, detail: str = ""):
        if kind == "missing":
            super().__init__(f"no table {path} (make tables)")
        else:
            super().__init__(f"table {path} {PHRASES[kind]}: {detail}")
        self.kind, self.detail = kind, detail
ZIP_START = b"PK\x03\x04"
ZIP_END = b"PK\x05\x06"
ZIP_END_SIZE = 22


def _truncated(path: Path) -> str | None:
    """How a table file was cut short, or None."""
    size = path.stat().st_size
    if size == 0:
        return "the file is empty"
    with open(path, "rb") as file:
        head = file.read(len(ZIP_START))
        file.seek(max(0, size - ZIP_END_SIZE - 0xFFFF))
        tail = file.read()
    if head != ZIP_START:
        return None

    # a cut anywhere loses the zip's closing directory, kept at its very end
    at = tail.rfind(ZIP_END)
    if at >= 0 and at + ZIP_END_SIZE <= len(tail):
        comment = int.from_bytes(tail[at + 20:at + 22], "little")
        if at + ZIP_END_SIZE + comment == len(tail):
            return None
    return f"{size} bytes, and the zip's closing directory is lost"


def _read(path: Path) -> dict:
    """Every array of a table file, each read in full so that its CRC is checked."""
    if not path.is_file():
        raise _Unusable(path, "missing")
    cut = _truncated(path)
    if cut:
        raise _Unusable(path, "truncated", cut)
    arrays = {}
    try:
        with zipfile.ZipFile(path) as archive:
            for info in archive.infolist():
                name = info.filename.removesuffix(".npy")
                arrays[name] = np.lib.format.read_array(io.BytesIO(archive.read(info)), allow_pickle=False)
    except Exception as error:  # zipfile, zlib and numpy raise many kinds for a damaged file
        raise _Unusable(path, "garbled", f"{type(error).__name__}: {error}") from None
    lacking = [name for name in FIELDS + AXES + META if name not in arrays]
    if lacking:
        raise _Unusable(path, "garbled", f"lacks the field {', '.join(lacking)}")
    return arrays


def load(type_: str, corner: str, temp: float, folder: Path = OUT) -> "Table":
    """The table of one type, corner and temperature, checked against what was asked."""
    path = Path(folder) / table_name(type_, corner, temp)
    return Table(path, _read(path), type_, corner, float(temp))


def _grid_problem(axes: dict, grid: dict) -> str | None:
    """How a table's axes differ from the grid of `canvey tables`, or None."""
    units = {"l_m": ("L", 1e6, "um"), "vsb": ("VSB", 1, "V"), "vds": ("VDS", 1, "V"), "vgs": ("VGS", 1, "V")}
    for name in AXES:
        label, scale, unit = units[name]
        have, want = axes[name] * scale, grid[name] * scale
        if have.shape != want.shape:
            points = "1 point" if len(have) == 1 else f"{len(have)} points"
            return (f"{label} holds {points} from {have[0]:g} to {have[-1]:g} {unit}, "
                    f"not the {len(want)} points from {want[0]:g} to {want[-1]:g} {unit} of canvey tables")
        off = np.abs(have - want).max()
        if not off <= 1e-6:
            return f"{label} is off the grid of canvey tables by up to {off:.3g} {unit}"
    return None


def check_tables(folder: Path = OUT, kit: str = KIT, say=None) -> int:
    """Every table of TYPES x CORNERS x TEMPS read in full and checked, else one TableError naming each."""
    start = time.monotonic()
    folder = Path(folder)
    version = kit_version(kit)
    grid = grid_axes()
    found = []
    count = 0
    for type_ in TYPES:
        for corner in CORNERS:
            for temp in TEMPS:
                count += 1
                path = folder / table_name(type_, corner, temp)
                try:
                    table = Table(path, _read(path), type_, corner, float(temp))
                    problem = _grid_problem(table.axes, grid)
                    if problem:
                        raise _Unusable(path, "wrong grid", problem)
                    if table.kit != version:
                        raise _Unusable(path, "wrong kit", f"built for '{table.kit}', the kit under PDK_ROOT is "
                                                           f"'{version}'")
                except _Unusable as error:
                    found.append(f"  {path.name}: {error.kind}" + (f" ({error.detail})" if error.detail else ""))
    if found:
        rebuild = "`make tables`"
        if folder.resolve() != OUT.resolve():
            rebuild += f" (for build/tables) or `canvey tables --out {folder}`"
        raise TableError(f"{len(found)} of the {count} tables in {folder} cannot be used:\n" + "\n".join(found)
                         + f"\nrebuild them with {rebuild}")
    if say:
        say(f"tables: {count} tables in {folder} read and checked, {time.monotonic() - start:.1f} s")
    return count


class Table:
    """One table; lookups by (L, VGS, VDS, VSB) or at a gm/ID. SI units: m, V."""

    def __init__(self, path, arrays, type_, corner, temp):
        self.path = path = Path(path)
        try:
            meta = {name: arrays[name].item() for name in META}
            self.axes = {name: np.asarray(arrays[name], dtype=float) for name in AXES}
        except (ValueError, TypeError) as error:
            detail = f"a record or an axis is not as canvey tables writes it: {error}"
            raise _Unusable(path, "garbled", detail) from None
        if meta["format"] != FORMAT:
            raise _Unusable(path, "wrong format", f"format {meta['format']}, not {FORMAT}")
        for name in ("temp_asked", "temp_ngspice", "w_m"):
            value = meta[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise _Unusable(path, "garbled", f"{name} is {meta[name]!r}, not a finite number")
        if meta["type"] != type_:
            raise _Unusable(path, "wrong table", f"it holds type {meta['type']}, not {type_}")
        if meta["model"] != MODELS.get(type_):
            raise _Unusable(path, "wrong table", f"it holds model {meta['model']}, not {MODELS.get(type_)}")
        if meta["corner"] != corner:
            raise _Unusable(path, "wrong table", f"it holds corner {meta['corner']}, not {corner}")
        if not abs(meta["temp_asked"] - temp) <= TEMP_TOLERANCE:
            raise _Unusable(path, "wrong table", f"it holds temperature {meta['temp_asked']:g} C, "
                                                 f"not {temp:g} C")
        if not abs(meta["temp_ngspice"] - temp) <= TEMP_TOLERANCE:
            raise _Unusable(path, "wrong table", f"ngspice reported temperature {meta['temp_ngspice']:g} C, "
                                                 f"not {temp:g} C")
        self.type, self.corner, self.temp = type_, corner, temp
        self.kit, self.model, self.command = meta["kit"], meta["model"], meta["command"]
        self.temp_ngspice, self.w_m = meta["temp_ngspice"], meta["w_m"]
        for name in AXES:
            axis = self.axes[name]
            if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise _Unusable(path, "garbled", f"axis {name} is not rising")
        shape = tuple(len(self.axes[name]) for name in AXES)
        self.data = {}
        for name in FIELDS:
            values = np.asarray(arrays[name], dtype=float)
            if values.shape != shape:
                raise _Unusable(path, "garbled", f"{name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise _Unusable(path, "garbled", f"{name} holds values that are not finite")
            self.data[name] = values
        self._interpolators = {}
        self._log_data = {}

    def __repr__(self):
        return f"Table({self.type}, {self.corner}, {self.temp:g} C, {self.path})"

    # on log L, and on log values for LOG_FIELDS. An axis of one point (a fixture's
    # one L) is left out.
    def _interpolator(self, name):
        if name not in self._interpolators:
            from scipy.interpolate import RegularGridInterpolator

            values = self.data[name]
            if name in LOG_FIELDS:
                values = np.log(np.maximum(values, 1e-30))
            keep = [i for i, axis in enumerate(AXES) if len(self.axes[axis]) > 1]
            values = values.reshape([len(self.axes[AXES[i]]) for i in keep])
            points = [np.log(self.axes[AXES[i]]) if AXES[i] == "l_m" else self.axes[AXES[i]] for i in keep]
            self._interpolators[name] = (keep, RegularGridInterpolator(points, values, method="linear"))
        return self._interpolators[name]

    def _check(self, axis, value, unit):
        grid = self.axes[axis]
        low, high = grid[0], grid[-1]
        tolerance = 1e-9 * max(1.0, abs(high))
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(values)):
            raise TableError(f"lookup with {axis} = {value}: not a number")
        bad = values[(values < low - tolerance) | (values > high + tolerance)]
        if bad.size:
            raise TableError(f"lookup outside the grid: {axis} = {bad[0]:g} {unit} "
                             f"(table {self.path.name} holds {low:g} .. {high:g} {unit})")
        return np.clip(values, low, high)

    def at(self, quantity: str, l: float, vgs, vds, vsb=0.0):
        """A field, gm_w or gds_w at (L, VGS, VDS, VSB), for the PMOS (L, VSG, VSD, VBS)."""
        if quantity == "gm_w":
            return self.at("gm_id", l, vgs, vds, vsb) * self.at("id_w", l, vgs, vds, vsb)
        if quantity == "gds_w":
            gain = self.at("gm_gds", l, vgs, vds, vsb)
            return np.divide(self.at("gm_w", l, vgs, vds, vsb), gain, out=np.zeros_like(gain), where=gain > 0)
        if quantity not in FIELDS:
            raise TableError(f"no quantity {quantity} (the tables hold {', '.join(FIELDS + DERIVED)})")
        if np.ndim(l) == np.ndim(vgs) == np.ndim(vds) == np.ndim(vsb) == 0:
            return self._at_point(quantity, float(l), float(vgs), float(vds), float(vsb))
        args = {"l_m": self._check("l_m", l, "m"), "vsb": self._check("vsb", vsb, "V"),
                "vds": self._check("vds", vds, "V"), "vgs": self._check("vgs", vgs, "V")}
        args["l_m"] = np.log(args["l_m"])
        shape = np.broadcast(*args.values()).shape
        keep, interpolate = self._interpolator(quantity)
        point = np.stack([np.broadcast_to(args[AXES[i]], shape) for i in keep], axis=-1)
        values = interpolate(point)
        if quantity in LOG_FIELDS:
            values = np.exp(values)
        return values.item() if np.ndim(vgs) == np.ndim(vds) == np.ndim(vsb) == np.ndim(l) == 0 else values

    def _at_point(self, quantity, l, vgs, vds, vsb):
        """One point, interpolated by hand as the interpolator would, without its overhead."""
        values = self._log_data.get(quantity)
        if values is None:
            values = self.data[quantity]
            if quantity in LOG_FIELDS:
                values = np.log(np.maximum(values, 1e-30))
            self._log_data[quantity] = values
        index, weight = [], []
        for axis, x, unit in (("l_m", l, "m"), ("vsb", vsb, "V"), ("vds", vds, "V"), ("vgs", vgs, "V")):
            grid = self.axes[axis]
            low, high = grid[0], grid[-1]
            tolerance = 1e-9 * max(1.0, abs(high))
            if not math.isfinite(x):
                raise TableError(f"lookup with {axis} = {x}: not a number")
            if x < low - tolerance or x > high + tolerance:
                raise TableError(f"lookup outside the grid: {axis} = {x:g} {unit} "
                                 f"(table {self.path.name} holds {low:g} .. {high:g} {unit})")
            if len(grid) == 1:
                index.append((0, 0))
                weight.append(0.0)
                continue
            x = min(max(x, low), high)
            i = min(int(np.searchsorted(grid, x, side="right")) - 1, len(grid) - 2)
            if axis == "l_m":
                fraction = (math.log(x) - math.log(grid[i])) / (math.log(grid[i + 1]) - math.log(grid[i]))
            else:
                fraction = (x - grid[i]) / (grid[i + 1] - grid[i])
            index.append((i, i + 1))
            weight.append(fraction)
        cube = values[index[0][0]:index[0][1] + 1, index[1][0]:index[1][1] + 1,
                      index[2][0]:index[2][1] + 1, index[3][0]:index[3][1] + 1]
        # one axis at a time
        for fraction in weight:
            cube = cube[0] * (1 - fraction) + cube[-1] * fraction if cube.shape[0] > 1 else cube[0]
        result = float(cube)
        return math.exp(result) if quantity in LOG_FIELDS else result

    def vgs_at_gm_id(self, gm_id: float, l: float, vds: float, vsb: float = 0.0) -> float:
        """The VGS (VSG) of the gm/ID asked, on the strong-inversion side of the gm/ID peak."""
        from scipy.optimize import brentq

        if not np.ndim(gm_id) == 0 or not math.isfinite(gm_id) or gm_id <= 0:
            raise TableError(f"gm/ID = {gm_id}: a positive number is needed")
        grid = self.axes["vgs"]
        vgs = np.linspace(grid[0], grid[-1], int(round((grid[-1] - grid[0]) / 1e-3)) + 1)
        g = self.at("gm_id", l, vgs, np.full_like(vgs, vds), np.full_like(vgs, vsb))
        peak = int(np.argmax(g))
        where = f"L = {l * 1e6:g} um, VDS = {vds:g} V, VSB = {vsb:g} V in {self.path.name}"
        if gm_id > g[peak]:
            raise TableError(f"gm/ID = {gm_id:g} 1/V is above the largest, {g[peak]:.2f} 1/V, at {where}")
        below = np.nonzero(g[peak:] < gm_id)[0]
        if below.size == 0:
            raise TableError(f"gm/ID = {gm_id:g} 1/V is below the smallest, {g[-1]:.2f} 1/V, at {where}")
        i = peak + int(below[0])
        if g[i - 1] == gm_id:
            return float(vgs[i - 1])
        return float(brentq(lambda v: self.at("gm_id", l, v, vds, vsb) - gm_id, vgs[i - 1], vgs[i], xtol=1e-7))

    def at_gm_id(self, quantity: str, gm_id: float, l: float, vds: float, vsb: float = 0.0) -> float:
        """A quantity at the bias where gm/ID has the value asked."""
        return self.at(quantity, l, self.vgs_at_gm_id(gm_id, l, vds, vsb), vds, vsb)


# charts

def plot(folder: Path, out: Path, lengths_um=(0.13, 0.5, 1.0, 4.0), vds: float = 0.6, temp: float = 27) -> list[Path]:
    """The classic gm/ID charts: ID/W and gm/gds against gm/ID, one PNG a type, tt, ff and ss."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    styles = {"tt": "-", "ff": "--", "ss": ":"}
    for type_ in TYPES:
        tables = {corner: load(type_, corner, temp, folder) for corner in CORNERS}
        fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
        for k, l_um in enumerate(lengths_um):
            colour = f"C{k}"
            for corner, table in tables.items():
                vgs = table.axes["vgs"]
                g = table.at("gm_id", l_um * 1e-6, vgs, np.full_like(vgs, vds))
                # from the peak of gm/ID up, since below it leakage folds the curve back
                on = (np.arange(len(g)) >= np.argmax(g)) & (g > 2)
                label = f"L = {l_um:g} um" if corner == "tt" else None
                left.semilogy(g[on], table.at("id_w", l_um * 1e-6, vgs, np.full_like(vgs, vds))[on],
                              styles[corner], color=colour, label=label)
                right.plot(g[on], table.at("gm_gds", l_um * 1e-6, vgs, np.full_like(vgs, vds))[on],
                           styles[corner], color=colour)
        name = "VSD" if type_ == "pmos" else "VDS"
        left.set_xlabel("gm/ID (1/V)")
        left.set_ylabel("ID/W (A/m)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("gm/gds")
        left.legend(fontsize=7)
        fig.suptitle(f"{MODELS[type_]}, {temp:g} C, {name} = {vds:g} V, VSB = 0: tt solid, ff dashed, ss dotted",
                     fontsize=9)
        for ax in (left, right):
            ax.grid(True, which="both", alpha=0.3)
            ax.tick_params(labelsize=7)
        fig.tight_layout()
        path = out / f"gmid_{type_}.png"
        fig.savefig(path, metadata={"Software": None})
        plt.close(fig)
        written.append(path)
    return written
