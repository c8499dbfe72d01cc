# ==============================================================================
# floor.py    Latch and output quadrature over the mismatch seeds
# ==============================================================================
"""Gather the per-seed runs of review/divider_floor.sp and sum them up.

Each run folder holds the run.log that quad.review leaves, with the latch
offsets (offset_deg_lat1 to lat3, against lat0) and the output offsets
(offset_deg_p1 to p3, against P0).  A variant run, such as one with the
slices held at nominal, is told apart by the suffix of its folder name.
"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "review" / "divider_floor.sp"
RUNS = ROOT / "build" / "review" / "divider_floor"

# Variants of make floor: folder suffix and the cell held at nominal
VARIANTS = {"full": ("", None),
            "slices_nominal": ("_pulse_buffer_nominal", "pulse_buffer"),
            "divider_nominal": ("_divider_nominal", "divider")}

LATCHES    = ("lat1", "lat2", "lat3")
OUTPUTS    = ("p1", "p2", "p3")
QERR_LIMIT = 4.0
WINDOW     = (8e-9, 16.333e-9)
FIGURE     = re.compile(r"^(?:\S+ \S+: )?([A-Za-z_]\w*) = (\S+)$")


class FloorError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figures(path):
    """Every name = number line of one run.log; a garbled or non-finite figure fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FloorError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FloorError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise FloorError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def read_run(path):
    """Figures of one run.log; a run that did not measure every edge fails."""
    path = pathlib.Path(path)
    figures = read_figures(path)
    if figures.get("divides") == 0:
        return figures
    names = ["measured", "qerr_deg", "latch_qerr_deg"]
    names += [f"offset_deg_{edge}" for edge in LATCHES + OUTPUTS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FloorError(f"{path}: no {', '.join(missing)}")
    if figures["measured"] != 1:
        raise FloorError(f"{path}: a measure failed")
    return figures


def collect(root, corner, seeds, suffix="", reader=read_run):
    """Runs of the given seeds, by seed; every seed must have run."""
    runs = {}
    for seed in seeds:
        runs[seed] = reader(pathlib.Path(root) / f"{corner}_seed_{seed}{suffix}" / "run.log")
    return runs


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def dividing(runs):
    return {seed: figures for seed, figures in runs.items() if figures.get("divides") != 0}


def offsets(runs, edges):
    """Matrix of offsets, one row a dividing seed and one column an edge (degrees)."""
    kept = dividing(runs)
    if len(kept) < 2:
        raise FloorError(f"{len(kept)} dividing runs, at least 2 are needed")
    return np.array([[kept[seed][f"offset_deg_{edge}"] for edge in edges] for seed in sorted(kept)])


def spread(runs, edges):
    """Sample sigma of each edge's offset over the dividing seeds (degrees)."""
    return dict(zip(edges, offsets(runs, edges).std(axis=0, ddof=1)))


def worst(runs, name):
    """Largest figure and its seed; the lower seed wins a tie."""
    kept = dividing(runs)
    if not kept:
        raise FloorError("no dividing run")
    seed = max(sorted(kept), key=lambda key: kept[key][name])
    return kept[seed][name], seed


def within(runs, name, limit=QERR_LIMIT):
    return sum(1 for figures in dividing(runs).values() if figures[name] <= limit)


def worst_of_seeds(covariance, seeds=40, trials=4000, seed=1):
    """Median over trials of the worst quadrature error of a set of seeds.

    The offsets of one seed are drawn from the given covariance, and its
    error is the largest offset in magnitude, as in the deck.
    """
    covariance = np.atleast_2d(np.asarray(covariance, dtype=float))
    if covariance.shape[0] != covariance.shape[1] or np.any(np.diag(covariance) < 0):
        raise FloorError("covariance must be square with a non-negative diagonal")
    generator = np.random.default_rng(seed)
    draws = generator.multivariate_normal(np.zeros(len(covariance)), covariance, size=(trials, seeds))
    return float(np.median(np.abs(draws).max(axis=2).max(axis=1)))


def latch_levels(waves, start=WINDOW[0], stop=WINDOW[1]):
    """Mean differential level of each latch and the I swing less the Q swing (V).

    The means are taken over time, since the simulator's steps crowd at the
    edges and a plain mean of the samples leans towards them.
    """
    from quad.measure import MeasureError, peak_to_peak, window_mean

    inphase = waves.node("ip") - waves.node("in")
    quadrature = waves.node("qp") - waves.node("qn")
    try:
        return np.array([window_mean(waves.time, inphase, start, stop),
                         window_mean(waves.time, quadrature, start, stop),
                         peak_to_peak(waves.time, inphase, start, stop)
                         - peak_to_peak(waves.time, quadrature, start, stop)])
    except MeasureError as error:
        raise FloorError(f"{waves.path}: {error}") from None


def level_fit(levels, excess):
    """Least-squares fit of each output's excess offset on the latch levels.

    Returns the slopes (degrees a volt, one row an output) and the share of
    each output's variance that the fit explains.
    """
    levels = np.asarray(levels, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if levels.ndim != 2 or excess.ndim != 2 or len(levels) != len(excess) or len(levels) <= levels.shape[1] + 1:
        raise FloorError("one row of levels and of offsets a seed, and more seeds than terms")
    design = np.column_stack([np.ones(len(levels)), levels])
    slopes, explained = [], []
    for column in excess.T:
        coefficients, *_ = np.linalg.lstsq(design, column, rcond=None)
        variance = np.var(column)
        explained.append(1 - np.var(column - design @ coefficients) / variance if variance > 0 else 1.0)
        slopes.append(coefficients[1:])
    return np.array(slopes), np.array(explained)


def excess_fit(runs, root, corner, suffix):
    """Fit of the output offsets beyond the latch offsets on each seed's latch levels."""
    from quad.measure import MeasureError, read_raw

    kept = dividing(runs)
    levels, excess = [], []
    for seed in sorted(kept):
        try:
            waves = read_raw(pathlib.Path(root) / f"{corner}_seed_{seed}{suffix}" / "waves.raw")
        except MeasureError as error:
            raise FloorError(str(error)) from None
        levels.append(latch_levels(waves))
        excess.append([kept[seed][f"offset_deg_{output}"] - kept[seed][f"offset_deg_{latch}"]
                       for output, latch in zip(OUTPUTS, LATCHES)])
    return level_fit(levels, excess)


def least_power(sigmas, powers, target):
    """Area factors of the shares that reach a target sigma at the least power.

    Share i grown by an area factor A_i leaves sigma_i / sqrt(A_i) and takes
    power P_i * A_i.  The shares add as a root sum of squares, and the least
    total power is (sum of sigma_i * sqrt(P_i))**2 / target**2.  A factor
    under 1 would mean a smaller block.
    """
    sigmas = np.asarray(sigmas, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if sigmas.shape != powers.shape or np.any(sigmas <= 0) or np.any(powers <= 0) or target <= 0:
        raise FloorError("sigmas, powers and the target must be positive, one power a sigma")
    weights = sigmas * np.sqrt(powers)
    shares = target ** 2 * weights / weights.sum()
    factors = sigmas ** 2 / shares
    return factors, float((powers * factors).sum())


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def seed_table(variants):
    """One line a seed: latch and output error of each variant (degrees)."""
    names = list(variants)
    seeds = sorted(next(iter(variants.values())))
    header = "seed " + " ".join(f"{name + ' latch':>16} {name + ' out':>14}" for name in names)
    lines = [header]
    for seed in seeds:
        cells = []
        for name in names:
            figures = variants[name][seed]
            if figures.get("divides") == 0:
                cells.append(f"{'-':>16} {'no division':>14}")
            else:
                cells.append(f"{figures['latch_qerr_deg']:16.2f} {figures['qerr_deg']:14.2f}")
        lines.append(f"{seed:4d} " + " ".join(cells))
    return "\n".join(lines)


def summary(name, runs):
    lines = [f"{name}: {len(dividing(runs))} of {len(runs)} seeds divide"]
    for label, edges, figure in (("latch", LATCHES, "latch_qerr_deg"), ("output", OUTPUTS, "qerr_deg")):
        sigma = spread(runs, edges)
        matrix = offsets(runs, edges)
        covariance = np.cov(matrix, rowvar=False)
        value, seed = worst(runs, figure)
        expected = worst_of_seeds(covariance)
        largest = max(sigma.values())
        lines.append(f"  {label} sigma " + ", ".join(f"{edge} {sigma[edge]:.2f}" for edge in edges)
                     + f" deg; worst {value:.2f} deg (seed {seed}); "
                     + f"{within(runs, figure)} within {QERR_LIMIT:g} deg; "
                     + f"median worst of 40 from the covariance {expected:.2f} deg, "
                     + f"{expected / largest:.2f} times the largest sigma")
    return "\n".join(lines)


def run_seeds(corner, seeds, variants, jobs):
    """Run the deck for every seed of every variant, jobs at a time."""
    from quad import review

    def one(corner, seed, cell):
        nominal = (cell,) if cell else ()
        folder, _, failed = review.run(DECK, corner, RUNS.parent, seed, nominal=nominal)
        return folder, failed

    # The typical run without mismatch gives the power of each block
    queue = [("tt", None, None)]
    queue += [(corner, seed, VARIANTS[name][1]) for name in variants for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, *job) for job in queue]
        failed = [folder for folder, bad in (future.result() for future in futures) if bad]
    for folder in failed:
        print(f"floor: {folder} failed, see its run.log", file=sys.stderr)
    return not failed


def projection(runs, power_log, limit=QERR_LIMIT):
    """Area and power each share needs for the worst of 40 seeds to meet the limit."""
    power = read_run(power_log)
    for name in ("divider_mw", "slices_mw"):
        if name not in power:
            raise FloorError(f"{power_log}: no {name}")
    whole = spread(runs["full"], OUTPUTS)
    largest = max(whole.values())
    ratio = worst_of_seeds(np.cov(offsets(runs["full"], OUTPUTS), rowvar=False)) / largest
    target = limit / ratio
    sigmas = [max(spread(runs[name], OUTPUTS).values()) for name in ("slices_nominal", "divider_nominal")]
    powers = [power["divider_mw"], power["slices_mw"]]
    factors, total = least_power(sigmas, powers, target)
    lines = [f"projection: worst of 40 is {ratio:.2f} times the largest sigma, so the largest sigma "
             f"must be {target:.2f} deg or less",
             f"  divider share {sigmas[0]:.2f} deg at {powers[0]:.2f} mW, "
             f"slice share {sigmas[1]:.2f} deg at {powers[1]:.2f} mW "
             f"(root sum {math.hypot(*sigmas):.2f} against {largest:.2f} whole)",
             f"  least power: divider x{factors[0]:.1f} ({powers[0] * factors[0]:.1f} mW), "
             f"slices x{factors[1]:.1f} ({powers[1] * factors[1]:.1f} mW), {total:.1f} mW in all",
             f"  divider share alone: x{(sigmas[0] / target) ** 2:.1f} "
             f"({powers[0] * (sigmas[0] / target) ** 2:.1f} mW) with ideal slices"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(RUNS))
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--variant", action="append", choices=sorted(VARIANTS), default=[],
                        help="full, slices_nominal or divider_nominal; full alone if not given")
    parser.add_argument("--run", action="store_true", help="run the seeds first, into build/review")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    names = list(dict.fromkeys(args.variant or ["full"]))
    variants = {name: VARIANTS[name][0] for name in names}
    seeds = range(1, args.seeds + 1)
    if args.run and not run_seeds(args.corner, seeds, names, args.jobs):
        return 1
    power_log = pathlib.Path(args.root) / "tt" / "run.log"
    try:
        runs = {name: collect(args.root, args.corner, seeds, suffix) for name, suffix in variants.items()}
    except FloorError as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    print(seed_table(runs))
    for name, variant in runs.items():
        print(summary(name, variant))
    if "slices_nominal" in runs:
        try:
            slopes, explained = excess_fit(runs["slices_nominal"], args.root, args.corner,
                                           VARIANTS["slices_nominal"][0])
        except FloorError as error:
            print(f"floor: {error}", file=sys.stderr)
            return 1
        print("slices_nominal: output offset less latch offset against mean I level, mean Q level "
              "and I less Q swing (deg/V)")
        for output, slope, share in zip(OUTPUTS, slopes, explained):
            print(f"  {output} " + ", ".join(f"{value:.0f}" for value in slope) + f"; fit explains {share:.0%}")
    if set(VARIANTS) <= set(runs):
        try:
            print(projection(runs, power_log))
        except FloorError as error:
            print(f"floor: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
