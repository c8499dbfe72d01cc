# ==============================================================================
# run_check.py    Device voltage and settling of every sign-off run
# ==============================================================================
"""Hold stress_v and settle_pct of every run of the last sign-off.

Every sg13_lv device keeps Vds, Vgs and Vgd below 1.5 V at every corner, and
the divider-input amplitude of every run moves by 1% or less from the first to
the last quarter of its window. A figure out of bounds fails unless
signoff/pending lists it under its own name, and is then printed as a listed
miss. A run that lacks a figure fails.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
CORE_CONFIG = ROOT / "signoff" / "core.toml"


class RunError(Exception):
    pass


# figure: benches of each configuration, bound, and the test it must pass
FIGURES = {
    "stress_v": {
        "benches": {"channel": ("typical", "band", "ring"), "crossings": ("band",)},
        "bound": "below 1.5 V",
        "holds": lambda value: value < 1.5,
    },
    "settle_pct": {
        "benches": {"channel": ("typical", "band", "ring", "mismatch", "ripple"),
                    "crossings": ("band",), "core": ("delivery",)},
        "bound": "within 1%",
        "holds": lambda value: abs(value) <= 1.0,
    },
}


def read_figure(log, figure):
    pattern = re.compile(rf"^{figure} = (\S+)$")
    found = [match.group(1) for line in log.read_text().splitlines()
             if (match := pattern.match(line.strip()))]
    if not found:
        raise RunError(f"{log}: no {figure}")
    if len(found) > 1:
        raise RunError(f"{log}: {figure} is printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"{log}: {figure} is {found[0]!r}") from None


def collect(figure, build=BUILD, with_core=None):
    with_core = CORE_CONFIG.is_file() if with_core is None else with_core
    found = {}
    for config, benches in FIGURES[figure]["benches"].items():
        if config == "core" and not with_core:
            continue
        for bench in benches:
            runs = build / config / "spec" / bench
            folders = sorted(path for path in runs.glob("*") if path.is_dir())
            if not folders:
                raise RunError(f"no {bench} runs under {runs}")
            for folder in folders:
                log = folder / "post.log"
                if not log.is_file():
                    raise RunError(f"{folder} has no post.log")
                found[f"{config}/{bench}/{folder.name}"] = read_figure(log, figure)
    return found


def listed(pending, figure):
    if not pending.is_file():
        raise RunError(f"{pending} is missing")
    return any(line.split()[:1] == [figure] for line in pending.read_text().splitlines())


def check(figure, build, pending, with_core):
    found = collect(figure, build, with_core)
    allowed = listed(pending, figure)
    rule = FIGURES[figure]
    worst = max(found, key=lambda run: abs(found[run]))
    print(f"run_check: {figure} over {len(found)} runs, worst {found[worst]:.4g} at {worst}")
    missed = sorted(run for run, value in found.items() if not rule["holds"](value))
    if not missed:
        return True
    print(f"run_check: {figure} not {rule['bound']} in {len(missed)} runs: {', '.join(missed)}")
    if allowed:
        print(f"run_check: listed miss (signoff/pending, {figure})")
        return True
    return False


def main(build=BUILD, pending=ROOT / "signoff" / "pending", with_core=None):
    status = 0
    for figure in FIGURES:
        try:
            status |= not check(figure, build, pending, with_core)
        except RunError as error:
            print(f"run_check: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
