# ==============================================================================
# plot.py    Output and divider-input waveforms of a channel run
# ==============================================================================
"""Plot the four outputs and the divider input of one channel run, or the bias nodes of a settling run."""

import argparse
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from quad.measure import MeasureError, OUTPUTS, TANK, output_window, read_params, read_raw


def plot_run(folder, target, cycles=4):
    folder = pathlib.Path(folder)
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    _, stop, period = output_window(params)
    start = stop - cycles * period
    shown = (waves.time >= start) & (waves.time <= stop)
    time_ps = (waves.time[shown] - start) * 1e12

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    tank = waves.vector(TANK[0]) - waves.vector(TANK[1])
    bottom.plot(time_ps, tank[shown], color="black", linewidth=1)
    bottom.set_ylabel("divider input (V)")
    bottom.set_xlabel("time (ps)")
    for offset, name in enumerate(OUTPUTS):
        top.plot(time_ps, waves.vector(name)[shown] + 1.5 * (len(OUTPUTS) - 1 - offset),
                 linewidth=1, label=name[2:-1].upper())
    top.set_yticks([1.5 * (len(OUTPUTS) - 1 - k) + params["vdd"] / 2 for k in range(len(OUTPUTS))],
                   [name[2:-1].upper() for name in OUTPUTS])
    top.set_title(f"{folder.name}, {params['fin_hz'] / 1e9:.2f} GHz input")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    plt.close(figure)


BIAS_NODES = ("nbn", "nbg", "nb", "vgm", "vcg", "vclk", "vmid", "xdiv.gp")
SETTLED_AT = 6e-9


def plot_bias(folder, target):
    """Each bias node against time, with a band of 1% about its final 1 ns mean."""
    waves = read_raw(pathlib.Path(folder) / "bias.raw")
    last = waves.time >= waves.time[-1] - 1e-9
    figure, axes = plt.subplots(4, 2, figsize=(8, 7), sharex=True)
    for axis, node in zip(axes.flat, BIAS_NODES):
        values = waves.node(node)
        final = values[last].mean()
        axis.plot(waves.time * 1e9, values, linewidth=0.8)
        axis.axhspan(0.99 * final, 1.01 * final, color="green", alpha=0.15)
        axis.axvline(SETTLED_AT * 1e9, color="red", linewidth=0.6, linestyle="--")
        axis.set_ylim(0.85 * final, 1.15 * final)
        axis.set_ylabel(f"{node.upper()} (V)")
        axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("time (ns)")
    figure.suptitle(f"Bias nodes after a 1 ns supply ramp, {pathlib.Path(folder).name}", fontsize=10)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    plt.close(figure)


def plot_seeds(values, target):
    """Quadrature error of every mismatch seed, from a sign-off run's values.csv."""
    from quad.table import TableError, read_values
    try:
        rows = read_values(values)
    except TableError as error:
        raise MeasureError(str(error)) from None
    errors = rows.get("quadrature_error", [])
    divides = {where: value for where, value, _ in rows.get("mismatch_division", [])}
    if not errors or len(divides) != len(errors):
        raise MeasureError(f"{values} has no quadrature_error and mismatch_division for every seed")
    seeds = [int(where.split()[-1]) for where, _, _ in errors]
    degrees = [value for _, value, _ in errors]
    failed = [divides.get(where, 0) < 1 for where, _, _ in errors]
    order = sorted(range(len(seeds)), key=lambda index: seeds[index])
    figure, axis = plt.subplots(figsize=(7, 3))
    # a seed that does not divide prints 180 degrees, so its gray bar is drawn full height
    dividing = [degrees[index] for index in order if not failed[index]]
    top = 10 * math.ceil(1.05 * max(dividing + [4]) / 10)
    shown = [top if failed[index] else degrees[index] for index in order]
    colors = ["lightgray" if failed[index] else "tab:blue" for index in order]
    axis.bar(range(len(order)), shown, color=colors)
    axis.set_xticks(range(len(order)), [str(seeds[index]) for index in order], fontsize=6)
    axis.axhline(4, color="red", linewidth=0.8)
    axis.set_ylim(0, top)
    axis.set_xlabel("seed (gray: does not divide, printed as 180 deg)")
    axis.set_ylabel("quadrature error (deg)")
    axis.set_title(f"{len(order)} seeds at ss_cold, {sum(failed)} do not divide", fontsize=10)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding params.txt and waves.raw, or bias.raw, or a values.csv")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--bias", action="store_true", help="plot a bias settling run")
    parser.add_argument("--seeds", action="store_true", help="plot the mismatch seeds of a values.csv")
    args = parser.parse_args(argv)
    plot = plot_bias if args.bias else plot_seeds if args.seeds else plot_run
    try:
        plot(args.folder, args.target)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
