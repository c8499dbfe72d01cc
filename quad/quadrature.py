# ==============================================================================
# quadrature.py    Quadrature error from device mismatch sensitivities
# ==============================================================================
"""Phase sigma, quadrature error and division yield from the perturbation runs.

Each draw j is one device's threshold, length or width at one kit sigma, and
a_j holds the shift of every edge phase it causes (degrees).  The edges of a
sample are the baseline plus z @ A with z standard normal, which is the linear
model of the kit's mismatch draw.
"""

import json
import math
import pathlib
import re

import numpy as np

OUTPUTS    = ("p0", "p1", "p2", "p3")
PARAMETERS = ("vt", "l", "w")
QERR_LIMIT = 4.0
PEAK_LEVEL = 0.8
KEPT       = "kept at every step"


class QuadratureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

def kit_mismatch(kit):
    """Avt (V m), length and width sigmas (m) of each MOS model, from the kit."""
    path = pathlib.Path(kit) / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    values = dict(re.findall(r"\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", path.read_text()))
    table = {}
    for kind in ("nmos", "pmos"):
        try:
            table[f"sg13_lv_{kind}"] = {
                "avt": float(values[f"sg13g2_lv_{kind}_delvto_mm"]) * 1e-6,
                "dl": float(values[f"sg13g2_lv_{kind}_dl_mm"]),
                "dw": float(values[f"sg13g2_lv_{kind}_dw_mm"]),
            }
        except KeyError as missing:
            raise QuadratureError(f"{path}: no {missing}") from None
    return table


def sigmas(model, size, kit):
    """Kit draw of one device: sigma_vt = Avt / sqrt(m W L), and fixed dL, dW."""
    draw = kit[model]
    return {"vt": draw["avt"] / math.sqrt(size["m"] * size["w"] * size["l"]),
            "l": draw["dl"], "w": draw["dw"]}


# ------------------------------------------------------------------------------
# Sensitivity file
# ------------------------------------------------------------------------------

def finite(value, where):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise QuadratureError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise QuadratureError(f"{path} is missing; run the sensitivity runs first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as bad:
        raise QuadratureError(f"{path}: not a sensitivity file ({bad})") from None
    for key in ("corner", "edges", "baseline", "runs", "devices"):
        if key not in record:
            raise QuadratureError(f"{path}: no '{key}'")
    edges = record["edges"]
    for output in OUTPUTS:
        for kind in ("rise", "fall"):
            if f"{output}_{kind}" not in edges:
                raise QuadratureError(f"{path}: edge {output}_{kind} is not listed")
    for edge in edges + [f"{output}_peak" for output in OUTPUTS]:
        finite(record["baseline"].get(edge), f"{path}: baseline {edge}")
    for run in record["runs"]:
        for key in ("path", "parameter", "step", "shift"):
            if key not in run:
                raise QuadratureError(f"{path}: a run has no '{key}'")
        if finite(run["step"], f"{path}: {run['path']} step") == 0:
            raise QuadratureError(f"{path}: {run['path']} {run['parameter']} has a zero step")
        if run["shift"] is None:
            if not run.get("failure"):
                raise QuadratureError(f"{path}: {run['path']} {run['parameter']} has no shifts and no reason")
            continue
        for edge in edges:
            finite(run["shift"].get(edge), f"{path}: {run['path']} {run['parameter']} {edge}")
    for device in record["devices"]:
        for key in ("source", "model", "w", "l", "m", "placements"):
            if key not in device:
                raise QuadratureError(f"{path}: a device has no '{key}'")
    return record


# ------------------------------------------------------------------------------
# Sensitivity matrix
# ------------------------------------------------------------------------------

def rotate(shift, turn, edges):
    """Shifts of a device whose copy sits `turn` slices later: output k takes k - turn."""
    turned = {}
    for edge in edges:
        node, kind = edge.split("_", 1)
        stem = node.rstrip("0123456789")
        index = int(node[len(stem):])
        turned[edge] = shift[f"{stem}{(index - turn) % 4}_{kind}"]
    return turned


def matrix(record, kit):
    """Draws as (device, parameter, source run) and A, degrees per kit sigma, one row a draw."""
    edges = record["edges"]
    runs = {(run["path"], run["parameter"]): run for run in record["runs"]}
    labels, rows = [], []
    for device in record["devices"]:
        size = {key: device[key] for key in ("w", "l", "m")}
        sigma = sigmas(device["model"], size, kit)
        for parameter in PARAMETERS:
            run = runs.get((device["source"], parameter))
            if run is None:
                raise QuadratureError(f"no {parameter} run for {device['source']}")
            slope = np.array([run["shift"][edge] for edge in edges]) / run["step"]
            for path, turn in device["placements"]:
                turned = rotate(dict(zip(edges, slope)), turn, edges)
                labels.append((path, parameter, device["source"]))
                rows.append([turned[edge] * sigma[parameter] for edge in edges])
    return labels, np.array(rows)


def columns(record, names):
    return [record["edges"].index(name) for name in names]


# ------------------------------------------------------------------------------
# Sigma per output and per phase difference
# ------------------------------------------------------------------------------

def output_sigma(A, rise):
    """Sigma of each rising edge, alone and with the common mean removed."""
    outputs = A[:, rise]
    centred = outputs - outputs.mean(axis=1, keepdims=True)
    return np.sqrt((outputs ** 2).sum(axis=0)), np.sqrt((centred ** 2).sum(axis=0))


def difference_sigma(A, rise):
    """Sigma of each output's phase after output 0."""
    outputs = A[:, rise]
    return np.sqrt(((outputs[:, 1:] - outputs[:, :1]) ** 2).sum(axis=0))


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def draw(A, samples, seed):
    rng = np.random.default_rng(seed)
    return rng.standard_normal((samples, A.shape[0])) @ A


def wrap(angle):
    return (np.asarray(angle) + 180) % 360 - 180


def places(rise_phases):
    """Departure of each output from k*90 degrees after the first, common mean removed."""
    rise_phases = np.atleast_2d(rise_phases)
    ideal = 90 * np.arange(rise_phases.shape[1])
    departure = wrap(rise_phases - rise_phases[:, :1] - ideal)
    return departure - departure.mean(axis=1, keepdims=True)


def quadrature_error(rise_phases):
    """Largest departure of an output from its place, per sample."""
    return np.abs(places(rise_phases)).max(axis=1)


def error_after_first(rise_phases):
    """Largest departure with output 0 as the reference, as the block deck prints it."""
    rise_phases = np.atleast_2d(rise_phases)
    ideal = 90 * np.arange(rise_phases.shape[1])
    return np.abs(wrap(rise_phases - rise_phases[:, :1] - ideal)).max(axis=1)


def pulse_widths(rise_phases, fall_phases):
    return (np.atleast_2d(fall_phases) - np.atleast_2d(rise_phases)) % 360


def divides(widths, minimum):
    """A sample divides while every output pulse stays wider than its minimum."""
    return np.all(np.atleast_2d(widths) > np.asarray(minimum), axis=1)


def worst(results, key):
    """Name of the corner with the lowest value of key."""
    return min(results, key=lambda name: (results[name][key], name))


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def lost_runs(record):
    """Steps that stopped division, where the linear model does not hold."""
    return [(run["path"], run["parameter"], run["failure"]) for run in record["runs"] if run["shift"] is None]


def collapse_runs(record):
    """Collapse entries of a sensitivity record, one per block, as a list."""
    collapse = record.get("collapse") or []
    if isinstance(collapse, dict):
        collapse = [collapse]
    for entry in collapse:
        finite(entry.get("threshold") if isinstance(entry, dict) else None,
               f"{record['corner']}: collapse threshold")
    return collapse


def division_threshold(collapse):
    """Narrowest model width that still divides, from the collapse runs.

    The block whose pulse is lost at the wider width sets it. A block whose
    pulse was kept at every step only shows that its narrowest width still
    divides, so it sets the threshold only when no block lost its pulse.
    """
    found = [entry["threshold"] for entry in collapse if entry.get("bound") != KEPT]
    kept = [entry["threshold"] for entry in collapse if entry.get("bound") == KEPT]
    return max(found or kept or [0.0])


def corner_yield(record, kit, samples=2000, seed=1, limit=QERR_LIMIT):
    lost = lost_runs(record)
    if lost:
        peak = np.array([record["baseline"][f"{output}_peak"] for output in OUTPUTS])
        return {"corner": record["corner"], "lost": lost, "runs": len(record["runs"]), "peak": peak}
    labels, A = matrix(record, kit)
    edges = record["edges"]
    rise = columns(record, [f"{output}_rise" for output in OUTPUTS])
    fall = columns(record, [f"{output}_fall" for output in OUTPUTS])
    base = np.array([record["baseline"][edge] for edge in edges])

    shifts = draw(A, samples, seed)
    phases = base + shifts
    errors = quadrature_error(phases[:, rise])
    widths = pulse_widths(phases[:, rise], phases[:, fall])

    # With its edges' slopes kept, a pulse's peak above VDD/2 scales with its
    # width at VDD/2, so one that must peak above 80% of VDD needs this width.
    nominal = pulse_widths(base[rise], base[fall])[0]
    peak = np.array([record["baseline"][f"{output}_peak"] for output in OUTPUTS])
    minimum = nominal * (PEAK_LEVEL - 0.5) / np.maximum(peak - 0.5, 1e-9)
    high_enough = divides(widths, minimum)

    # The stepped runs found where a narrowing pulse stops crossing VDD/2
    collapse = collapse_runs(record)
    threshold = division_threshold(collapse)
    divided = divides(widths, np.full(len(OUTPUTS), threshold))

    absolute, centred = output_sigma(A, rise)
    contribution = (A[:, rise] - A[:, rise].mean(axis=1, keepdims=True)) ** 2
    share = {}
    for (_, parameter, source), row in zip(labels, contribution.sum(axis=1)):
        key = f"{source.split('.', 1)[1]} {parameter}"
        share[key] = share.get(key, 0.0) + row
    total = sum(share.values())
    return {
        "corner": record["corner"],
        "draws": len(labels),
        "samples": samples,
        "seed": seed,
        "baseline_error": float(quadrature_error(base[rise])[0]),
        "clock_vpp": record["baseline"].get("clock_vpp"),
        "sigma_absolute": absolute,
        "sigma_centred": centred,
        "sigma_difference": difference_sigma(A, rise),
        "sample_sigma_centred": places(phases[:, rise]).std(axis=0),
        "errors": errors,
        "qerr_yield": float(np.mean(divided & (errors <= limit))),
        "qerr_only_yield": float(np.mean(errors <= limit)),
        "division_yield": float(np.mean(divided)),
        "threshold": threshold,
        "collapse": collapse,
        "peak_yield": float(np.mean(high_enough)),
        "peak": peak,
        "width_nominal": nominal,
        "width_minimum": minimum,
        "width_sigma": np.sqrt(((A[:, fall] - A[:, rise]) ** 2).sum(axis=0)),
        "median_error": float(np.median(errors)),
        "first_yield": float(np.mean(error_after_first(phases[:, rise]) <= limit)),
        "first_median": float(np.median(error_after_first(phases[:, rise]))),
        "p99_error": float(np.percentile(errors, 99)),
        "worst_error": float(errors.max()),
        "lost": [],
        "share": sorted(((value / total, name) for name, value in share.items()), reverse=True),
    }
