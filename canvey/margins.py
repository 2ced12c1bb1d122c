from __future__ import annotations

import csv
import itertools
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "spec" / "values.csv"
LIMITS = (ROOT / "signoff" / "ofcc.limits.toml", ROOT / "signoff" / "ofcc.toml")
COLUMNS = ("row", "where", "value", "unit", "netlist")
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")


class MarginsError(Exception):
    """A limits file or a values file that cannot be read."""


def _number(path, name: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MarginsError(f"{path}: row {name}: {key} = {value!r} is not a number")
    return float(value)


def _grid(path, row: dict, corners: list[str]) -> dict:
    """The points the specification asks of a row: its corners times every combination of its
    `at` values, times its samples; a layout figure (CELL.area_um2) is one point."""
    name = row["name"]
    if str(row.get("figure", "")).rpartition(".")[2] in LAYOUT_FIGURES:
        return {"expected": 1, "grid": None}
    on = row.get("corners", corners)
    if not isinstance(on, list) or not on or any(corner not in corners for corner in on):
        raise MarginsError(f"{path}: row {name}: corners {on!r} are not among the specification's {corners}")
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise MarginsError(f"{path}: row {name}: at = {at!r} is not a table")
    axes = []
    for key in sorted(at):
        values = at[key] if isinstance(at[key], list) else [at[key]]
        if not values:
            raise MarginsError(f"{path}: row {name}: at.{key} is empty")
        axes.append([(key, _number(path, name, f"at.{key}", value)) for value in values])
    samples = row.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise MarginsError(f"{path}: row {name}: samples = {samples!r} is not a count")
    drawn = range(1, samples + 1) if samples else [None]
    grid = {(corner, tuple(point), sample)
            for corner in on for point in itertools.product(*axes) for sample in drawn}
    return {"expected": len(grid), "grid": grid}


def read_limits(paths=LIMITS) -> list[dict]:
    """The binding rows of the specification and the project's own, in their order, each with
    min and/or max and the grid of points the specification asks of it."""
    raws = []
    for path in paths:
        try:
            raws.append((path, tomllib.loads(Path(path).read_text())))
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise MarginsError(f"the specification {path} cannot be read: {error}") from None
    corners = [corner.get("name") for _, raw in raws for corner in raw.get("corner", [])
               if isinstance(corner, dict)]
    rows = []
    for path, raw in raws:
        for row in raw.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise MarginsError(f"{path}: a [[spec]] row without a name")
            if row.get("stretch"):
                continue
            bounds = {key: _number(path, row["name"], key, row[key]) for key in ("min", "max") if key in row}
            if not bounds:
                raise MarginsError(f"{path}: binding row {row['name']} has neither min nor max")
            if not corners:
                raise MarginsError(f"{', '.join(str(path) for path in paths)}: no [[corner]] with a name")
            rows.append({"name": row["name"], "unit": row.get("unit", ""), **bounds,
                         **_grid(path, row, corners)})
    if not rows:
        raise MarginsError(f"{', '.join(str(path) for path in paths)}: no binding [[spec]] row")
    return rows


def read_values(path: Path = VALUES) -> dict[str, list[tuple[str, float | None]]]:
    """Each row's points as (where, value), value None where the run measured nothing."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MarginsError(f"the values {path} cannot be read: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise MarginsError(f"{path}: the first line is not '{','.join(COLUMNS)}'")
    values: dict[str, list[tuple[str, float | None]]] = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise MarginsError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, value = line[0], line[1], line[2].strip()
        if value == "":
            measured = None
        else:
            try:
                measured = float(value)
            except ValueError:
                raise MarginsError(f"{path}:{number}: {row} at {where}: {value!r} is not a number") from None
            if not math.isfinite(measured):
                raise MarginsError(f"{path}:{number}: {row} at {where}: {value}")
        values.setdefault(row, []).append((where, measured))
    return values


def margin(row: dict, value: float) -> float:
    """The distance to the nearer limit, negative outside."""
    return min(value - row["min"] if "min" in row else math.inf, row["max"] - value if "max" in row else math.inf)


def band(row: dict) -> float:
    """What a margin is a share of: max - min for a two-sided row, the limit's size for one side."""
    if "min" in row and "max" in row:
        return row["max"] - row["min"]
    return abs(row["max"] if "max" in row else row["min"])


def point_key(row: str, where: str) -> tuple:
    """'ss_rhi temp=-40 vdd=1.08' or 'tt vdd=1.08 sample 30' as (corner, ((key, value), ...), sample)."""
    words = where.split()
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        try:
            sample = int(words[-1])
        except ValueError:
            raise MarginsError(f"{row} at '{where}': sample {words[-1]!r} is not a number") from None
        words = words[:-2]
    if not words:
        raise MarginsError(f"{row}: a point without a corner")
    at = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        try:
            at.append((key, float(value)))
        except ValueError:
            equals = ""
        if not equals or not key:
            raise MarginsError(f"{row} at '{where}': '{word}' is not KEY=NUMBER")
    return words[0], tuple(sorted(at)), sample


def point_text(key: tuple) -> str:
    corner, at, sample = key
    words = [corner] + [f"{name}={value:g}" for name, value in at]
    return " ".join(words + ([f"sample {sample}"] if sample is not None else []))


def worst(rows: list[dict], values: dict) -> list[dict]:
    """For each binding row, its point of least margin. A row with a point of the specification's
    grid absent from the values, or present without a value, is reported as not measured; a point
    off the grid, or given twice, is an error."""
    out = []
    for row in rows:
        points = values.get(row["name"], [])
        if row["grid"] is None:
            if len(points) > 1:
                raise MarginsError(f"{row['name']}: {len(points)} points, the specification asks one")
            absent = [] if points else ["the one point"]
        else:
            keys = [point_key(row["name"], where) for where, _ in points]
            for (where, _), key in zip(points, keys):
                if key not in row["grid"]:
                    raise MarginsError(f"{row['name']} at '{where}': not a point of the specification's grid")
                if keys.count(key) > 1:
                    raise MarginsError(f"{row['name']} at '{where}': given {keys.count(key)} times")
            absent = [point_text(key) for key in sorted(row["grid"] - set(keys), key=point_text)]
        measured = [(where, value) for where, value in points if value is not None]
        if absent or len(measured) < len(points):
            missing = [where for where, value in points if value is None] + absent
            out.append({**row, "status": "not measured", "points": len(measured), "missing": missing})
            continue
        where, value = min(measured, key=lambda point: margin(row, point[1]))
        left = margin(row, value)
        out.append({**row, "status": "met" if left >= 0 else "missed", "points": len(points), "where": where,
                    "value": value, "margin": left, "share": left / band(row) if band(row) else math.nan})
    return out


def limit_text(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def table(result: list[dict]) -> str:
    lines = ["| row | limit | unit | worst | where | margin | share of band | points | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in result:
        if row["status"] == "not measured":
            lines.append(f"| {row['name']} | {limit_text(row)} | {row['unit']} | | | | | {row['points']} | "
                         f"not measured ({row['points']} of {row['expected']} points; "
                         f"{', '.join(row['missing'][:3])}) |")
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | {row['unit']} | {row['value']:.5g} | {row['where']} | "
                     f"{row['margin']:.4g} | {100 * row['share']:.1f} % | {row['points']} | {row['status']} |")
    return "\n".join(lines)


def report(values: Path = VALUES, limits: Path = LIMITS, say=print) -> int:
    result = worst(read_limits(limits), read_values(values))
    say(table(result))
    return 0 if all(row["status"] == "met" for row in result) else 1
