# ==============================================================================
# plot.py    Output and divider-input waveforms of a channel run
# ==============================================================================
"""Plot the four outputs and the divider input of one channel run."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding params.txt and waves.raw")
    parser.add_argument("target", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        plot_run(args.folder, args.target)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
