from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAM_FILE = ROOT / "design" / "ofcc.param"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class ParamError(Exception):
    """A parameter file that cannot be read; the message names the line or the name."""


def value(text: str, name: str = "") -> float:
    """A SPICE number: 2u, 1k, 0.5, 1e-6."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ParamError(f"{name or 'value'} = {text!r} is not a number")
    scale = SUFFIX[found[2].lower()] if found[2] else 1.0
    return float(found[1]) * scale


def read(path: Path = PARAM_FILE) -> dict[str, float]:
    """Every .param of the file, by name, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no parameter file {path}")
    params: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        found = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if not found:
            raise ParamError(f"{path}:{number}: not a '.param name = value' line: {line.strip()}")
        params[found[1].lower()] = value(found[2], found[1])
    return params


def spice(x: float) -> str:
    """A value as the parameter file writes it: metres in u, counts as integers."""
    if float(x).is_integer() and abs(x) >= 1:
        return str(int(x))
    if abs(x) < 1e-3:
        return f"{x * 1e6:.4g}u"
    if abs(x) >= 1e3:
        return f"{x / 1e3:.4g}k"
    return f"{x:.6g}"
