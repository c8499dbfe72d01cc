# ==============================================================================
# curves.py    Divider-input amplitude against frequency, every bank code
# ==============================================================================
"""Sweep the delivery bench over frequency at each bank code and plot input_vpp."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from quad import review

ROOT = review.ROOT
DECK = ROOT / "benches" / "delivery.sp"
CORNERS = ("tt", "ss_hot", "ff_cold")
CODES = (0, 1, 2, 3)
FREQUENCIES_GHZ = tuple(round(4.4 + 0.2 * step, 2) for step in range(6))
FIN_LINE = re.compile(r"^\.param fin=\S+", re.MULTILINE)
FLOOR_VPP = 0.8


class SweepError(Exception):
    pass


def sweep_deck(template, code, fin_ghz):
    """The delivery deck at one code and frequency."""
    if len(FIN_LINE.findall(template)) != 1:
        raise SweepError(f"{DECK} must hold exactly one '.param fin=' line")
    text = FIN_LINE.sub(f".param fin={fin_ghz}e9", template)
    text = re.sub(r"^\.param code=\S+", f".param code={code}", text, count=1, flags=re.MULTILINE)
    return text


def run_point(corner, code, fin_ghz, out_root):
    folder = pathlib.Path(out_root) / f"{corner}_code{code}_{fin_ghz:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "delivery.sp"
    deck.write_text(sweep_deck(DECK.read_text(), code, fin_ghz))
    _, figures, failed = review.run(deck, corner, folder / "run", extracted=True)
    values = dict(line.split(" = ") for line in figures)
    if failed or "input_vpp" not in values:
        raise SweepError(f"{corner} code {code} at {fin_ghz} GHz failed; see {folder}/run")
    return float(values["input_vpp"])


def sweep(out_root, jobs):
    points = [(corner, code, fin) for corner in CORNERS for code in CODES for fin in FREQUENCIES_GHZ]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {point: pool.submit(run_point, *point, out_root) for point in points}
        return {point: future.result() for point, future in futures.items()}


def write_table(results, target):
    lines = ["corner,code,fin_ghz,input_vpp"]
    lines += [f"{corner},{code},{fin:.2f},{vpp:.4f}" for (corner, code, fin), vpp in sorted(results.items())]
    target.write_text("\n".join(lines) + "\n")


def plot(results, target):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code in CODES:
            axis.plot(FREQUENCIES_GHZ, [results[(corner, code, fin)] for fin in FREQUENCIES_GHZ],
                      marker=".", linewidth=1, label=f"code {code}")
        axis.axhline(FLOOR_VPP, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("input frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("divider input (Vpp)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "curves"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--plot", default=str(ROOT / "doc" / "divider_input_curves.png"))
    args = parser.parse_args(argv)
    try:
        results = sweep(args.out, args.jobs)
    except SweepError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    write_table(results, pathlib.Path(args.out) / "input_vpp.csv")
    plot(results, args.plot)
    print(f"curves: {len(results)} runs, table in {args.out}/input_vpp.csv, plot in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
