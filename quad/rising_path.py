# ==============================================================================
# rising_path.py    Stage delay spread and rail levels over the seeds
# ==============================================================================
"""Gather the per-seed runs of review/rising_path.sp and sum them up.

Slice k prints the mean crossing times of its Y, Y1, Y2 and PH after the
rising crossing of the latch pair it reads, and the times of Z and P of slice
k-1 after the same crossing, so the rising edge of Pk is made by the phase
chain of slice k+1 and the gate of slice k.  Every node also has its lowest
high and highest low over the window.
"""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

from quad.floor import FloorError, read_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "review" / "rising_path.sp"
RUNS = ROOT / "build" / "review" / "rising_path"

SLICES      = 4
PERIOD_PS   = 2 / 4.8e9 * 1e12
PHASE_NODES = ("y", "y1", "y2", "ph")
GATE_NODES  = ("z", "p")
SLICE_NODES = ("y", "y1", "y2", "ph", "ab", "z", "p")
LATCH_NODES = ("ip", "in", "qp", "qn")
STAGES      = ("latch-Y", "Y-Y1", "Y1-Y2", "Y2-PH", "PH-Z", "Z-P")
RAIL_SHARE  = 0.1


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figure_names():
    names = ["vdd", "divides", "measured"]
    for k in range(SLICES):
        names += [f"at_ps_{node}_{k}" for node in PHASE_NODES + GATE_NODES]
        names += [f"{side}_v_{node}_{k}" for node in SLICE_NODES for side in ("high", "low")]
    names += [f"{side}_v_{node}" for node in LATCH_NODES for side in ("high", "low")]
    return names


def read_run(path):
    """Figures of one run.log; a seed that did not divide or measure fails."""
    figures = read_figures(path)
    missing = [name for name in figure_names() if name not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise FloorError(f"{path}: no {shown}")
    if figures["divides"] != 1:
        raise FloorError(f"{path}: an output or latch pair misses rising edges, no division")
    if figures["measured"] != 1:
        raise FloorError(f"{path}: a measure failed")
    if figures["vdd"] <= 0:
        raise FloorError(f"{path}: vdd = {figures['vdd']}")
    return figures


def collect(root, corner, seeds):
    """Runs of the given seeds, by seed; every seed that is missing or failed is named."""
    runs, errors = collect_known(root, corner, seeds)
    if errors:
        raise FloorError("\n".join(errors))
    return runs


def collect_known(root, corner, seeds):
    """Runs of the seeds that read, and one error line for each seed that did not."""
    runs, errors = {}, []
    for seed in seeds:
        try:
            runs[seed] = read_run(pathlib.Path(root) / f"{corner}_seed_{seed}" / "run.log")
        except FloorError as error:
            errors.append(str(error))
    return runs, errors


def run_seeds(corner, seeds, jobs):
    """Run the deck for every seed, jobs at a time."""
    from quad import review

    def one(seed):
        folder, _, failed = review.run(DECK, corner, RUNS.parent, seed)
        return folder, failed

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, seeds))
    failed = [folder for folder, bad in results if bad]
    for folder in failed:
        print(f"rising_path: {folder} failed, see its run.log", file=sys.stderr)
    return not failed


# ------------------------------------------------------------------------------
# Stage delays
# ------------------------------------------------------------------------------

def crossings(figures, output):
    """Crossing times along the rising path of one output, latch crossing first (ps)."""
    phase = (output + 1) % SLICES
    times = [0.0]
    times += [figures[f"at_ps_{node}_{phase}"] for node in PHASE_NODES]
    times += [figures[f"at_ps_{node}_{output}"] for node in GATE_NODES]
    return np.array(times)


def stage_delays(runs):
    """Delays of one seed a row, by output and stage (ps), seeds in order."""
    if len(runs) < 2:
        raise FloorError(f"{len(runs)} runs, at least 2 are needed")
    return np.array([[np.diff(crossings(runs[seed], output)) for output in range(SLICES)]
                     for seed in sorted(runs)])


def stage_sigma(delays):
    """Sample sigma over the seeds of every stage and of the whole path (ps)."""
    whole = delays.sum(axis=2, keepdims=True)
    return np.concatenate([delays, whole], axis=2).std(axis=0, ddof=1)


def difference_sigma(delays):
    """Sigma of each output's stage delays less those of P0, P1 to P3 (ps)."""
    whole = delays.sum(axis=2, keepdims=True)
    paths = np.concatenate([delays, whole], axis=2)
    return (paths[:, 1:, :] - paths[:, :1, :]).std(axis=0, ddof=1)


# ------------------------------------------------------------------------------
# Rail levels
# ------------------------------------------------------------------------------

def rail_levels(runs, node):
    """Lowest high and highest low of a node over seeds and slices, as a share of VDD.

    Each comes with its seed and slice (None for a latch output), and the
    lower seed and slice win a tie.
    """
    if not runs:
        raise FloorError("no run")
    places = [(node, None)] if node in LATCH_NODES else [(f"{node}_{k}", k) for k in range(SLICES)]
    highs, lows = [], []
    for seed in sorted(runs):
        vdd = runs[seed]["vdd"]
        for name, where in places:
            highs.append((runs[seed][f"high_v_{name}"] / vdd, seed, where))
            lows.append((runs[seed][f"low_v_{name}"] / vdd, seed, where))
    high = min(highs, key=lambda item: item[0])
    low = max(lows, key=lambda item: item[0])
    return high, low


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def delay_table(delays):
    means = np.concatenate([delays, delays.sum(axis=2, keepdims=True)], axis=2).mean(axis=0)
    sigma = stage_sigma(delays)
    differences = difference_sigma(delays)
    header = (f"{'stage':8} {'mean P0 to P3 (ps)':>27}   {'sigma P0 to P3 (ps)':>23}   "
              f"{'sigma of Pk less P0 (ps)':>24}")
    lines = [header]
    for column, stage in enumerate(STAGES + ("total",)):
        lines.append(f"{stage:8} " + " ".join(f"{value:6.1f}" for value in means[:, column])
                     + "   " + " ".join(f"{value:5.2f}" for value in sigma[:, column])
                     + "   " + " ".join(f"{value:7.2f}" for value in differences[:, column]))
    total = differences[:, -1]
    lines.append(f"sigma of Pk less P0, whole path: " + ", ".join(
        f"P{k} {value:.2f} ps ({value / PERIOD_PS * 360:.2f} deg)" for k, value in enumerate(total, 1)))
    return "\n".join(lines)


def rail_table(runs):
    lines = [f"{'node':5} {'lowest high':>11} {'seed':>5} {'slice':>5}   "
             f"{'highest low':>11} {'seed':>5} {'slice':>5}   within {RAIL_SHARE:.0%} of both rails"]
    for node in SLICE_NODES + LATCH_NODES:
        (high, high_seed, high_slice), (low, low_seed, low_slice) = rail_levels(runs, node)
        railed = "yes" if high >= 1 - RAIL_SHARE and low <= RAIL_SHARE else "no"
        lines.append(f"{node:5} {high:11.3f} {high_seed:5d} {'-' if high_slice is None else high_slice:>5}   "
                     f"{low:11.3f} {low_seed:5d} {'-' if low_slice is None else low_slice:>5}   {railed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(RUNS))
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--run", action="store_true", help="run the seeds first, into build/review")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    seeds = range(1, args.seeds + 1)
    ran = run_seeds(args.corner, seeds, args.jobs) if args.run else True

    # A seed that failed is named and fails the command, and the tables cover
    # the others so that the stages of a run with one runt can still be read.
    runs, errors = collect_known(args.root, args.corner, seeds)
    for line in errors:
        print(f"rising_path: {line}", file=sys.stderr)
    if len(runs) >= 2:
        try:
            delays = stage_delays(runs)
            left_out = sorted(set(seeds) - set(runs))
            label = "seed" if len(left_out) == 1 else "seeds"
            note = f", {label} {', '.join(map(str, left_out))} left out as failed" if left_out else ""
            print(f"rising path at {args.corner}, {len(runs)} seeds{note}; Pk rises from the latch pair "
                  f"and phase chain of slice k+1 through the gate of slice k")
            print(delay_table(delays))
            print("rail levels over every seed and slice, as a share of VDD")
            print(rail_table(runs))
        except FloorError as error:
            print(f"rising_path: {error}", file=sys.stderr)
            return 1
    return 0 if ran and not errors and len(runs) >= 2 else 1


if __name__ == "__main__":
    sys.exit(main())
