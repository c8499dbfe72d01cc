# ==============================================================================
# stress_check.py    Device voltage of every channel run against 1.5 V
# ==============================================================================
"""Check stress_v of every typical, band and ring run of the last sign-off.

Every sg13_lv device must keep Vds, Vgs and Vgd below 1.5 V at every corner.
A miss fails unless signoff/pending lists it under the key stress_v, in which
case it is printed as a listed miss.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "channel" / "spec"
BENCHES = ("typical", "band", "ring")
RATING_V = 1.5
FIGURE = re.compile(r"^stress_v = (\S+)$")
WORST = re.compile(r"^# stress_v worst device (\S+) (\S+)")


class StressError(Exception):
    pass


def read_run(log):
    """Return (stress_v, device) from one run's post.log."""
    value = device = None
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found.group(1))
            except ValueError:
                raise StressError(f"{log}: stress_v is {found.group(1)!r}") from None
        worst = WORST.match(line.strip())
        if worst:
            device = f"{worst.group(1)} {worst.group(2)}"
    if value is None or device is None:
        raise StressError(f"{log}: no stress_v")
    return value, device


def collect(runs=RUNS):
    found = {}
    for bench in BENCHES:
        folders = sorted(path for path in (runs / bench).glob("*") if path.is_dir())
        if not folders:
            raise StressError(f"no {bench} runs under {runs}")
        for folder in folders:
            found[f"{bench}/{folder.name}"] = read_run(folder / "post.log") \
                if (folder / "post.log").is_file() else _missing(folder)
    return found


def _missing(folder):
    raise StressError(f"{folder} has no post.log")


def listed(pending):
    if not pending.is_file():
        raise StressError(f"{pending} is missing")
    return any(line.split()[:1] == ["stress_v"] for line in pending.read_text().splitlines())


def main(runs=RUNS, pending=ROOT / "signoff" / "pending"):
    try:
        found = collect(runs)
        allowed = listed(pending)
    except StressError as error:
        print(f"stress_check: {error}", file=sys.stderr)
        return 1
    worst_run = max(found, key=lambda run: found[run][0])
    value, device = found[worst_run]
    over = sorted(run for run, (stress, _) in found.items() if stress >= RATING_V)
    print(f"stress_check: {len(found)} runs, worst {value:.3f} V at {worst_run} ({device})")
    if not over:
        return 0
    print(f"stress_check: {len(over)} runs at or above {RATING_V} V: {', '.join(over)}")
    if allowed:
        print("stress_check: listed miss (signoff/pending, stress_v)")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
