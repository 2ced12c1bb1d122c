from __future__ import annotations

import csv
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "spec" / "values.csv"
LIMITS = (ROOT / "signoff" / "ofcc.limits.toml", ROOT / "signoff" / "ofcc.toml")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class MarginsError(Exception):
    """A limits file or a values file that cannot be read."""


def read_limits(paths=LIMITS) -> list[dict]:
    """The binding rows of the specification and the project's own, in their order, each with
    min and/or max."""
    rows = []
    for path in paths:
        try:
            raw = tomllib.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise MarginsError(f"the specification {path} cannot be read: {error}") from None
        for row in raw.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise MarginsError(f"{path}: a [[spec]] row without a name")
            if row.get("stretch"):
                continue
            bounds = {}
            for key in ("min", "max"):
                if key in row:
                    value = row[key]
                    if isinstance(value, bool) or not isinstance(value, (int, float)):
                        raise MarginsError(f"{path}: row {row['name']}: {key} = {value!r} is not a number")
                    bounds[key] = float(value)
            if not bounds:
                raise MarginsError(f"{path}: binding row {row['name']} has neither min nor max")
            rows.append({"name": row["name"], "unit": row.get("unit", ""), **bounds})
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


def worst(rows: list[dict], values: dict) -> list[dict]:
    """For each binding row, its point of least margin; a row without values, or with a point
    that measured nothing, is reported as not measured."""
    out = []
    for row in rows:
        points = values.get(row["name"], [])
        missing = [where for where, value in points if value is None]
        if not points or missing:
            out.append({**row, "status": "not measured", "points": len(points),
                        "missing": missing or ["every point"]})
            continue
        where, value = min(points, key=lambda point: margin(row, point[1]))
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
                         f"not measured ({', '.join(row['missing'][:3])}) |")
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | {row['unit']} | {row['value']:.5g} | {row['where']} | "
                     f"{row['margin']:.4g} | {100 * row['share']:.1f} % | {row['points']} | {row['status']} |")
    return "\n".join(lines)


def report(values: Path = VALUES, limits: Path = LIMITS, say=print) -> int:
    result = worst(read_limits(limits), read_values(values))
    say(table(result))
    return 0 if all(row["status"] == "met" for row in result) else 1
