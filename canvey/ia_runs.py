from __future__ import annotations

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "ofcc" / "spec" / "ia"

FIGURES = ("cmrr_db", "ad_kohm", "ad_err_pct")
TERMS = {
    "t_dr1": "dR1/R1 (the two R1)",
    "t_beta3": "1 - beta3 (OFCC3's loop gain and input pair)",
    "t_zt": "OFCC1's transimpedance against OFCC2's",
    "t_rest": "the rest (OFCC3's Zt node and output stages)",
}
NAMES = FIGURES + ("acm_ad_re", "acm_ad_im") + tuple(f"{t}_{part}" for t in TERMS for part in ("re", "im"))
LINE = re.compile(r"^(\w+) = (.*)$")


class RunsError(Exception):
    """A sample that cannot be read."""


def read_run(log: Path) -> dict | None:
    """The figures of one run's log: every name of NAMES once, each a finite number, or None
    where the log holds none of them (the bench printed no figure)."""
    if not log.is_file():
        raise RunsError(f"{log}: no run log")
    found = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match[1] not in NAMES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunsError(f"{log}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise RunsError(f"{log}:{number}: {match[1]} = {match[2]}")
        if match[1] in found:
            raise RunsError(f"{log}:{number}: {match[1]} printed twice")
        found[match[1]] = value
    if not found:
        return None
    lacking = [name for name in NAMES if name not in found]
    if lacking:
        raise RunsError(f"{log}: lacks {', '.join(lacking)}")
    run = {name: found[name] for name in FIGURES}
    run["acm_ad"] = complex(found["acm_ad_re"], found["acm_ad_im"])
    run["terms"] = {t: complex(found[t + "_re"], found[t + "_im"]) for t in TERMS}
    return run


def read(folder: Path = RUNS) -> dict:
    """Every sample under `folder`, one run folder of signoff's a sample, by name; a sample
    whose run printed no figure is None."""
    folder = Path(folder)
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise RunsError(f"{folder}: no sample runs")
    samples = {run.name: read_run(run / "run.log") for run in runs}
    if all(sample is None for sample in samples.values()):
        raise RunsError(f"{folder}: no sample printed a figure")
    return samples


def measured(runs: dict) -> dict:
    return {name: run for name, run in runs.items() if run is not None}


def cause(run: dict) -> str:
    """The term of largest magnitude."""
    return max(run["terms"], key=lambda t: abs(run["terms"][t]))


def worst(runs: dict) -> str:
    """The measured sample of least CMRR."""
    runs = measured(runs)
    return min(runs, key=lambda name: runs[name]["cmrr_db"])


def report(runs: dict, say=print) -> str:
    unmeasured = sorted(name for name, run in runs.items() if run is None)
    total = len(runs)
    runs = measured(runs)
    say(f"{'sample':28s} {'cmrr dB':>8s} {'Ad kOhm':>8s} {'Ad err %':>8s}  "
        + "  ".join(f"{t:>19s}" for t in TERMS) + "  largest")
    for name in sorted(runs, key=lambda n: runs[n]["cmrr_db"]):
        run = runs[name]
        terms = "  ".join(f"{z.real:+9.2e}{z.imag:+9.2e}j" for z in run["terms"].values())
        say(f"{name:28s} {run['cmrr_db']:8.2f} {run['ad_kohm']:8.4f} {run['ad_err_pct']:8.3f}  {terms}  {cause(run)}")
    name = worst(runs)
    run = runs[name]
    largest = cause(run)
    below = sum(sample["cmrr_db"] < 60 for sample in runs.values())
    say(f"worst: {name}, {run['cmrr_db']:.2f} dB, set by {TERMS[largest]} "
        f"({abs(run['terms'][largest]):.3g} of |Acm/Ad| {abs(run['acm_ad']):.3g}); "
        f"{below} of {len(runs)} {'measured ' if unmeasured else ''}samples under 60 dB")
    if unmeasured:
        say(f"not measured: {', '.join(unmeasured)} ({len(unmeasured)} of {total} samples printed no figure, "
            f"their ngspice run failed or ran out of time; sign-off counts them against the cmrr row)")
    return name


def plot(runs: dict, path: Path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [run["cmrr_db"] for run in measured(runs).values()]
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.hist(values, bins=range(int(min(values)) - 1, int(max(values)) + 2), color="0.5", edgecolor="k")
    ax.axvline(60, color="r", linestyle="--", label="60 dB")
    ax.set_xlabel("CMRR at 1 kHz (dB)")
    ax.set_ylabel("samples")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
