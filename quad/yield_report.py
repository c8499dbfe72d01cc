# ==============================================================================
# yield_report.py    Quadrature and division yield at the slow corners
# ==============================================================================
"""Sensitivity runs at ss_cold and ss_hot, the 2000-sample draw and its report.

`make yield` runs this and writes build/yield/result.txt and
doc/yield_quadrature.png, which is generated here and not edited by hand.
"""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quad import review, sensitivity
from quad.measure import MeasureError
from quad.quadrature import OUTPUTS, QERR_LIMIT, QuadratureError, corner_yield, kit_mismatch, load, worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "yield"
PICTURE = ROOT / "doc" / "yield_quadrature.png"
CORNERS = ("ss_cold", "ss_hot")
SAMPLES = 2000
SEED = 1


def report(results, cpu_minutes):
    steps = ", ".join(f"{name} {value:g} sigma" for name, value in sensitivity.STEP_SIGMAS.items())
    lines = [f"Quadrature error and division over {SAMPLES} mismatch samples (seed {SEED}), "
             f"divider and four slices at 1.08 V, linear model of the edge phases",
             f"steps: {steps}, each taken both ways", ""]
    for name, result in results.items():
        if result["lost"]:
            steps = ", ".join(f"{path} {parameter}" for path, parameter, _ in result["lost"][:6])
            lines += [
                f"{name}: {len(result['lost'])} of {result['runs']} single-device steps stop division "
                f"({steps}{', ...' if len(result['lost']) > 6 else ''}), so the linear model does not hold "
                f"and no yield is drawn",
                "  pulse peak (fraction of VDD)  " + "  ".join(f"{value:5.2f}" for value in result["peak"]),
                f"  first loss: {result['lost'][0][2]}",
                "",
            ]
            continue
        clock = f", clock {result['clock_vpp']:.2f} Vpp at the divider input" if result.get("clock_vpp") else ""
        lines += [
            f"{name}: {result['draws']} draws{clock}, baseline error {result['baseline_error']:.2f} deg",
            "  sigma per output (deg)        " + "  ".join(f"{value:5.2f}" for value in result["sigma_absolute"]),
            "  sigma, common mean removed    " + "  ".join(f"{value:5.2f}" for value in result["sigma_centred"]),
            "  sigma after p0 (p1 p2 p3)            " + "  ".join(f"{value:5.2f}" for value in result["sigma_difference"]),
            "  pulse width at VDD/2 (deg)    " + "  ".join(f"{value:5.1f}" for value in result["width_nominal"]),
            "  pulse peak (fraction of VDD)  " + "  ".join(f"{value:5.2f}" for value in result["peak"]),
            "  width to peak at 80% (deg)    " + "  ".join(f"{value:5.1f}" for value in result["width_minimum"]),
            "  width sigma (deg)             " + "  ".join(f"{value:5.2f}" for value in result["width_sigma"]),
            f"  quadrature error median {result['median_error']:.2f} deg, 99th percentile "
            f"{result['p99_error']:.2f} deg, worst {result['worst_error']:.2f} deg",
            f"  with p0 as reference (as review/divider_mismatch.sp): median {result['first_median']:.2f} deg, "
            f"{100 * result['first_yield']:.1f} % within {QERR_LIMIT:g} deg",
            f"  yield, error within {QERR_LIMIT:g} deg and dividing   {100 * result['qerr_yield']:.1f} %",
            f"  yield, error within {QERR_LIMIT:g} deg                {100 * result['qerr_only_yield']:.1f} %",
            f"  yield, division                           {100 * result['division_yield']:.1f} % "
            f"(every pulse wider than {result['threshold']:.1f} deg in the model)",
            f"  yield, every pulse peaks above 80% of VDD {100 * result['peak_yield']:.1f} %",
            *collapse_lines(result["collapse"]),
            "  largest shares of the error variance: "
            + ", ".join(f"{name_} {100 * part:.0f}%" for part, name_ in result["share"][:6]),
            "",
        ]
    drawn = {name: result for name, result in results.items() if not result["lost"]}
    failed = [name for name in results if name not in drawn]
    if failed:
        lines.append(f"worst corner {failed[0]}: a single-device step stops division")
        lines.append(f"simulation CPU time {cpu_minutes:.1f} min")
        return "\n".join(lines) + "\n"
    lowest = worst(results, "qerr_yield")
    lines.append(f"worst corner {lowest}: {100 * results[lowest]['qerr_yield']:.1f} % within "
                 f"{QERR_LIMIT:g} deg and dividing")
    lines.append(f"simulation CPU time {cpu_minutes:.1f} min")
    return "\n".join(lines) + "\n"


def collapse_lines(collapse):
    if not collapse:
        return ["  no collapse runs: a pulse counts as lost only at zero model width"]
    lines = []
    for entry in collapse:
        steps = ", ".join(f"{step}x {'lost' if gone else 'kept'} ({width:.0f} deg)"
                          for step, gone, width in zip(entry["steps"], entry["lost"], entry["model_width"]))
        note = f", {entry['bound']}" if entry.get("bound") else ""
        lines.append(f"  collapse runs on {entry['run']} ({entry['output']}): {steps}{note}")
    return lines


def picture(results, path):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    top = max([result["errors"].max() for result in results.values() if not result["lost"]] + [0])
    bins = np.linspace(0, max(top, QERR_LIMIT * 1.5), 41)
    for name, result in results.items():
        if result["lost"]:
            axes.plot([], [], " ", label=f"{name}, division lost, no draw")
            continue
        clock = f", {result['clock_vpp']:.2f} Vpp clock" if result.get("clock_vpp") else ""
        axes.hist(result["errors"], bins=bins, histtype="step", linewidth=1.4,
                  label=f"{name}{clock}, {100 * result['qerr_yield']:.1f}% within {QERR_LIMIT:g} deg, "
                        f"{100 * result['division_yield']:.1f}% dividing")
    axes.axvline(QERR_LIMIT, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("quadrature error (deg)")
    axes.set_ylabel(f"samples of {SAMPLES}")
    axes.set_title("Divider and slices under mismatch, 1.08 V", fontsize=10)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.99, 0.01, "generated by make yield (quad/yield_report.py)", fontsize=6, ha="right", va="bottom",
                color="0.4")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "make yield (quad/yield_report.py)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="use the sensitivity files already in build/yield")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    try:
        for name in CORNERS:
            target = OUT / f"sensitivity_{name}.json"
            if not args.reuse:
                record = sensitivity.collect(name, OUT, args.jobs)
                target.write_text(json.dumps(record, indent=1))
            cpu += load(target).get("run_seconds", 0.0)
        kit = kit_mismatch(review.kit_root())
        results = {name: corner_yield(load(OUT / f"sensitivity_{name}.json"), kit, SAMPLES, SEED)
                   for name in CORNERS}
    except (sensitivity.SensitivityError, MeasureError, QuadratureError) as failure:
        print(f"yield: {failure}", file=sys.stderr)
        return 1
    text = report(results, cpu / 60)
    (OUT / "result.txt").write_text(text)
    picture(results, PICTURE)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
