from __future__ import annotations

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "ofcc" / "spec" / "ia"
IDLE = ROOT / "build" / "ia-idle" / "spec" / "ia"

FIGURES = ("cmrr_db", "ad_kohm", "ad_err_pct")
TERMS = {
    "t_dr1": "dR1/R1 (the two R1)",
    "t_beta3": "1 - beta3 (OFCC3's loop gain and input pair)",
    "t_zt": "OFCC1's transimpedance against OFCC2's",
    "t_rest": "the rest (OFCC3's Zt node and output stages)",
}
CELLS = (1, 2, 3)
OFFSETS = ("ios_ua", "ix1_ua", "ix2_ua") + tuple(f"vos_x{n}_mv" for n in CELLS) + tuple(f"vos_w{n}_mv" for n in CELLS)
DEVICES = {"op": "Mop", "on": "Mon"}
CURRENTS = tuple(f"i{device}{n}_ua" for n in CELLS for device in DEVICES)
GAINS = tuple(f"gain_w{n}" for n in CELLS)
SETTLING = ("settle_pct", "ad_peak_db")
NAMES = (FIGURES + ("acm_ad_re", "acm_ad_im") + tuple(f"{t}_{part}" for t in TERMS for part in ("re", "im"))
         + OFFSETS + CURRENTS + GAINS + SETTLING)
# ZP3's late peak to peak after a small step, in % of the step, past which a sample has not
# settled; the bench then prints no cmrr_db
SETTLE_PCT = 10.0

# a W stage has left its idle point where an output device carries under a tenth of its
# idle current, or its follower's gain is under 0.99 of its idle gain
CURRENT_SHARE = 0.1
GAIN_SHARE = 0.99
LINE = re.compile(r"^(\w+) = (.*)$")


class RunsError(Exception):
    """A sample that cannot be read."""


def read_run(log: Path) -> dict | None:
    """The figures of one run's log: every name of NAMES once, each a finite number, or None
    where the log holds none of them (the bench printed no figure). A sample whose settle_pct
    is over SETTLE_PCT has no cmrr_db, and its "cmrr_db" is None."""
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
    unsettled = "settle_pct" in found and found["settle_pct"] > SETTLE_PCT
    lacking = [name for name in NAMES if name not in found and not (unsettled and name == "cmrr_db")]
    if lacking:
        raise RunsError(f"{log}: lacks {', '.join(lacking)}")
    if unsettled and "cmrr_db" in found:
        raise RunsError(f"{log}: cmrr_db printed though settle_pct = {found['settle_pct']:g} is over {SETTLE_PCT:g}")
    run = {name: found.get(name) for name in FIGURES}
    run["acm_ad"] = complex(found["acm_ad_re"], found["acm_ad_im"])
    run["terms"] = {t: complex(found[t + "_re"], found[t + "_im"]) for t in TERMS}
    run["offsets"] = {name: found[name] for name in OFFSETS}
    run["stage"] = {name: found[name] for name in CURRENTS + GAINS}
    run["settling"] = {name: found[name] for name in SETTLING}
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


def read_idle(folder: Path = IDLE) -> dict:
    """The nominal run of bench ia (signoff sim ... ia --samples 0), whose output devices'
    currents and follower gains are the idle point."""
    folder = Path(folder)
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if len(runs) != 1:
        raise RunsError(f"{folder}: {len(runs)} runs, where the idle point needs exactly one nominal run")
    if "_sample_" in runs[0].name:
        raise RunsError(f"{runs[0]}: a mismatch sample, not the nominal run")
    run = read_run(runs[0] / "run.log")
    if run is None:
        raise RunsError(f"{runs[0]}: the nominal run printed no figure")
    if run["cmrr_db"] is None:
        raise RunsError(f"{runs[0]}: the nominal run has not settled (settle_pct = {run['settling']['settle_pct']:g})")
    for name in CURRENTS + GAINS:
        if run["stage"][name] <= 0:
            raise RunsError(f"{runs[0]}: idle {name} = {run['stage'][name]}, not a working W stage")
    return run


def off_idle(run: dict, idle: dict) -> list[str]:
    """What of each W stage has left its idle point, one entry a device or follower."""
    found = []
    for n in CELLS:
        for device, label in DEVICES.items():
            name = f"i{device}{n}_ua"
            if run["stage"][name] < CURRENT_SHARE * idle["stage"][name]:
                found.append(f"OFCC{n} {label} {run['stage'][name]:.3g} of {idle['stage'][name]:.3g} uA")
        name = f"gain_w{n}"
        if run["stage"][name] < GAIN_SHARE * idle["stage"][name]:
            found.append(f"OFCC{n} W gain {run['stage'][name]:.4g} of {idle['stage'][name]:.4g}")
    return found


def fit(runs: dict) -> dict | None:
    """Least-squares line of t_rest's real part against ios_ua over the measured samples, or
    None where there are fewer than two distinct ios_ua."""
    points = [(run["offsets"]["ios_ua"], run["terms"]["t_rest"].real) for run in measured(runs).values()]
    if len({x for x, _ in points}) < 2:
        return None
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    syy = sum((y - mean_y) ** 2 for _, y in points)
    slope = sxy / sxx
    return {"count": count, "slope": slope, "intercept": mean_y - slope * mean_x,
            "r": sxy / math.sqrt(sxx * syy) if syy > 0 else 0.0}


def measured(runs: dict) -> dict:
    """The samples with a CMRR: printed a figure and settled."""
    return {name: run for name, run in runs.items() if run is not None and run["cmrr_db"] is not None}


def unsettled(runs: dict) -> dict:
    """The samples that printed their figures but had not settled after the small step."""
    return {name: run for name, run in runs.items() if run is not None and run["cmrr_db"] is None}


def cause(run: dict) -> str:
    """The term of largest magnitude."""
    return max(run["terms"], key=lambda t: abs(run["terms"][t]))


def worst(runs: dict) -> str:
    """The measured sample of least CMRR."""
    runs = measured(runs)
    return min(runs, key=lambda name: runs[name]["cmrr_db"])


def report(runs: dict, say=print, idle: dict | None = None) -> str:
    unmeasured = sorted(name for name, run in runs.items() if run is None)
    late = unsettled(runs)
    total = len(runs)
    every = runs
    runs = measured(runs)
    if not runs:
        raise RunsError(f"no sample has a CMRR: {len(late)} not settled, {len(unmeasured)} printed no figure")
    say(f"{'sample':28s} {'cmrr dB':>8s} {'Ad kOhm':>8s} {'Ad err %':>8s} {'settle %':>8s} {'peak dB':>7s}  "
        + "  ".join(f"{t:>19s}" for t in TERMS) + "  largest")
    order = sorted(runs, key=lambda n: runs[n]["cmrr_db"]) + sorted(late, key=lambda n: -late[n]["settling"]["settle_pct"])
    for name in order:
        run = runs.get(name) or late[name]
        terms = "  ".join(f"{z.real:+9.2e}{z.imag:+9.2e}j" for z in run["terms"].values())
        cmrr = "unsettled" if run["cmrr_db"] is None else f"{run['cmrr_db']:8.2f}"
        say(f"{name:28s} {cmrr:>8s} {run['ad_kohm']:8.4f} {run['ad_err_pct']:8.3f} "
            f"{run['settling']['settle_pct']:8.2f} {run['settling']['ad_peak_db']:7.2f}  {terms}  {cause(run)}")
    name = worst(runs)
    run = runs[name]
    largest = cause(run)
    below = sum(sample["cmrr_db"] < 60 for sample in runs.values())
    say(f"worst: {name}, {run['cmrr_db']:.2f} dB, set by {TERMS[largest]} "
        f"({abs(run['terms'][largest]):.3g} of |Acm/Ad| {abs(run['acm_ad']):.3g}); "
        f"{below} of {len(runs)} {'measured ' if unmeasured or late else ''}samples under 60 dB")
    if late:
        say(f"not settled: {', '.join(sorted(late))} ({len(late)} of {total} samples over {SETTLE_PCT:g} % of the step "
            f"at ZP3 1.5 to 2 us after it, without a cmrr_db; sign-off counts them against the cmrr row)")
    if unmeasured:
        say(f"not measured: {', '.join(unmeasured)} ({len(unmeasured)} of {total} samples printed no figure, "
            f"their ngspice run failed or ran out of time; sign-off counts them against the cmrr row)")
    if idle is not None:
        stages(every, idle, say)
    return name


def stages(runs: dict, idle: dict, say=print):
    """Each sample's offsets and W stages beside its CMRR, the samples off their idle point,
    and t_rest against ios_ua."""
    late = unsettled(runs)
    runs = measured(runs)
    say("")
    say(f"{'sample':28s} {'cmrr dB':>8s} {'ios uA':>8s} {'Ix1':>7s} {'Ix2':>7s} uA  {'X1-Y1':>7s} {'X2-Y2':>7s} {'X3-W2':>7s}  "
        f"{'W1-Zt1':>7s} {'W2-Zt2':>7s} {'W3-Zt3':>7s} mV  "
        + " ".join(f"{DEVICES[d] + str(n):>6s}" for n in CELLS for d in DEVICES) + " uA  "
        + " ".join(f"{'gain W' + str(n):>8s}" for n in CELLS) + "  off idle")
    rows = ([("idle (nominal)", "", idle, False)]
            + [(name, f"{runs[name]['cmrr_db']:8.2f}", runs[name], True)
               for name in sorted(runs, key=lambda n: runs[n]["cmrr_db"])]
            + [(name, "unsettled", late[name], True) for name in sorted(late)])
    for name, cmrr, run, sample in rows:
        offsets = run["offsets"]
        off = off_idle(run, idle) if sample else []
        say(f"{name:28s} {cmrr:>8s} {offsets['ios_ua']:8.3f} "
            f"{offsets['ix1_ua']:7.3f} {offsets['ix2_ua']:7.3f}     "
            + " ".join(f"{offsets[f'vos_x{n}_mv']:7.3f}" for n in CELLS) + "  "
            + " ".join(f"{offsets[f'vos_w{n}_mv']:7.3f}" for n in CELLS) + "     "
            + " ".join(f"{run['stage'][figure]:6.2f}" for figure in CURRENTS) + "     "
            + " ".join(f"{run['stage'][figure]:8.5f}" for figure in GAINS)
            + ("  " + "; ".join(off) if off else ""))
    off = {name: off_idle(run, idle) for name, run in runs.items()}
    named = sorted((name for name in off if off[name]), key=lambda n: runs[n]["cmrr_db"])
    say(f"off the idle point: {len(named)} of {len(runs)} samples"
        + (": " + ", ".join(f"{name} ({runs[name]['cmrr_db']:.2f} dB)" for name in named) if named else "")
        + "".join(f"; {name} not settled" + (" and off it" if off_idle(late[name], idle) else "")
                  for name in sorted(late)))
    for label, chosen in (("all samples", runs), ("samples at their idle point",
                                                  {name: run for name, run in runs.items() if not off[name]})):
        line = fit(chosen)
        if line is None:
            say(f"t_rest against ios_ua, {label}: no fit, fewer than two distinct ios_ua")
        else:
            say(f"t_rest against ios_ua, {label} ({line['count']}): {line['slope']:+.3e} per uA, "
                f"{line['intercept']:+.3e} at 0 uA, r = {line['r']:+.3f}")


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
