# ==============================================================================
# sensitivity.py    Edge-phase perturbation runs of divider and slices
# ==============================================================================
"""Shift one device's threshold, length or width and record the edge phases.

Every MOS device of the divider and the pulse slice is read from its cell, so
the runs follow whatever the cells hold.  Devices that are exact copies of one
another (same terminals, model and sizes) share one run, and the four slices
and the two latches share runs through the block's rotation symmetry, which
is checked on the netlists before it is used.
"""

import argparse
import concurrent.futures
import hashlib
import inspect
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from quad import review
from quad.measure import MeasureError, falling_edges, read_raw, rising_edges
from quad.quadrature import KEPT, kit_mismatch, sigmas

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "quadrature.sp"
OUT = ROOT / "build" / "yield"

FIN         = 4.8e9
PERIOD      = 2 / FIN
SETTLE      = 4e-9
CYCLES      = 20
OUTPUTS     = ("p0", "p1", "p2", "p3")
PHASES      = ("ph0", "ph1", "ph2", "ph3")
EDGES       = tuple(f"{node}_{kind}" for node in OUTPUTS + PHASES for kind in ("rise", "fall"))
MOS_MODELS  = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS  = ("vt", "l", "w")

# Steps in kit sigmas. The width draw is 4 nm on the whole device, which on
# most devices moves a phase less than the simulator's resolution, so its
# step is larger.
STEP_SIGMAS = {"vt": 1.0, "l": 2.5, "w": 5.0}

# At six steps the narrowing pulse still crossed VDD/2 at both slow corners,
# which gave only a bound on the division threshold, so the steps go on to 14.
COLLAPSE_STEPS = (2, 3, 4, 5, 6, 8, 10, 12, 14)

# Source amplitude (.param vpp) by corner. The deck's 1.2 Vpp source gives
# 1.16 Vpp at the divider input. The channel delivers 1.10 Vpp there at
# ss_hot (4.8 GHz, code 2, model bench), so ss_hot runs at that amplitude and
# not above it. ss_cold keeps the source of the 40-seed block runs, below the
# channel's 1.45 Vpp.
CLOCK_VPP = {"ss_hot": 1.14}

# Deck nets under a half clock period of delay: the latches trade places and
# every slice takes the place of the next.
ROTATION = {"ckp": "ckn", "ckn": "ckp", "ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
ROTATION.update({f"ph{k}": f"ph{(k + 1) % 4}" for k in range(4)})
ROTATION.update({f"p{k}": f"p{(k + 1) % 4}" for k in range(4)})

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SensitivityError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise SensitivityError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(line):
    fields = line.split()
    name = fields[0].lower()
    positional = [field.lower() for field in fields[1:] if "=" not in field]
    params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if name.startswith("x"):
        return {"name": name, "nodes": positional[:-1], "model": positional[-1], "params": params}
    return {"name": name, "nodes": positional[:2], "model": name[0], "params": {"value": " ".join(positional[2:])}}


def subcircuit(path, cell):
    """Ports and elements of one .subckt in a file."""
    ports, body = None, []
    for line in logical_lines(pathlib.Path(path).read_text()):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == cell:
            ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif head == ".ends" and ports is not None:
            return ports, body
        elif ports is not None and not head.startswith("."):
            body.append(element(line))
    raise SensitivityError(f"{path}: no subcircuit {cell}")


def top_instances(path):
    return {item["name"]: item for item in map(element, logical_lines(pathlib.Path(path).read_text()))
            if item["name"].startswith("x")}


def signature(item):
    return item["model"], tuple(sorted(item["params"].items()))


# ------------------------------------------------------------------------------
# Exact symmetry
# ------------------------------------------------------------------------------

def copies(elements):
    """MOS devices grouped by identical terminals, model and sizes."""
    groups = {}
    for item in elements:
        if item["model"] in MOS_MODELS:
            groups.setdefault((tuple(item["nodes"]), signature(item)), []).append(item["name"])
    return list(groups.values())


def automorphism(ports, elements, port_map):
    """Element map of a subcircuit onto itself that carries ports as given, or None."""
    nodes = dict(port_map)
    used = set(nodes.values())
    mapped = {}
    pending = list(elements)
    while pending:
        progress = False
        for item in list(pending):
            fits = []
            for other in elements:
                if other["name"] in mapped.values() or signature(other) != signature(item):
                    continue
                if len(other["nodes"]) != len(item["nodes"]):
                    continue
                trial, ok = {}, True
                for mine, theirs in zip(item["nodes"], other["nodes"]):
                    known = nodes.get(mine, trial.get(mine))
                    if known is None:
                        if theirs in used or theirs in trial.values():
                            ok = False
                            break
                        trial[mine] = theirs
                    elif known != theirs:
                        ok = False
                        break
                if ok:
                    fits.append((other, trial))
            if not fits:
                return None
            if len({tuple(other["nodes"]) for other, _ in fits}) == 1:
                other, trial = fits[0]
                mapped[item["name"]] = other["name"]
                nodes.update(trial)
                used.update(trial.values())
                pending.remove(item)
                progress = True
        if not progress:
            return None
    return mapped


def rotations(deck_instances):
    """Rotation step of every divider device and the slice instance order."""
    divider = deck_instances["xdiv"]
    slices = sorted((item for item in deck_instances.values() if item["model"] == "pulse_buffer"),
                    key=lambda item: item["name"])
    if len(slices) != 4:
        raise SensitivityError(f"deck has {len(slices)} pulse_buffer instances, expected 4")
    by_nodes = {tuple(item["nodes"]): item["name"] for item in slices}
    for position, item in enumerate(slices):
        turned = tuple(ROTATION.get(node, node) for node in item["nodes"])
        if by_nodes.get(turned) != slices[(position + 1) % 4]["name"]:
            raise SensitivityError(f"{item['name']} does not rotate onto {slices[(position + 1) % 4]['name']}")
    return divider, [item["name"] for item in slices]


def divider_orbits(ports, elements, divider):
    """Each divider device as (representative, rotation), exact or each its own."""
    port_map = {}
    for port, net in zip(ports, divider["nodes"]):
        target = ROTATION.get(net, net)
        port_map[port] = ports[divider["nodes"].index(target)]
    step = automorphism(ports, elements, port_map)
    devices = [item["name"] for item in elements if item["model"] in MOS_MODELS]
    if step is None:
        return {name: (name, 0) for name in devices}, False
    orbits = {}
    for name in devices:
        if name in orbits:
            continue
        current = name
        for turn in range(4):
            orbits.setdefault(current, (name, turn))
            current = step[current]
        if current != name:
            return {device: (device, 0) for device in devices}, False
    return orbits, True


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_size(item):
    params = item["params"]
    return {"w": spice_number(params.get("w", "0.35u")), "l": spice_number(params.get("l", "0.34u")),
            "ng": int(spice_number(params.get("ng", "1"))), "m": int(spice_number(params.get("m", "1")))}


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

def plan(deck=DECK, kit=None):
    """Devices, their symmetry and the perturbation runs of one corner."""
    kit = kit or kit_mismatch(review.kit_root())
    instances = top_instances(deck)
    divider, slices = rotations(instances)
    cells = {"divider": ROOT / "cells" / "divider.spice", "pulse_buffer": ROOT / "cells" / "pulse_buffer.spice"}
    div_ports, div_elements = subcircuit(cells["divider"], "divider")
    _, slice_elements = subcircuit(cells["pulse_buffer"], "pulse_buffer")
    orbits, exact = divider_orbits(div_ports, div_elements, divider)

    devices, sources = [], {}
    for cell, owner, elements in (("divider", divider["name"], div_elements),
                                  ("pulse_buffer", slices[0], slice_elements)):
        first_copy = {name: group[0] for group in copies(elements) for name in group}
        for item in elements:
            if item["model"] not in MOS_MODELS:
                continue
            name = item["name"]
            size = device_size(item)
            if cell == "divider":
                representative, turn = orbits[name]
                placements = [(f"{owner}.{name}", turn)]
            else:
                representative = name
                placements = [(f"{instance}.{name}", position) for position, instance in enumerate(slices)]
            source = f"{owner}.{first_copy[representative]}"
            sigma = sigmas(item["model"], size, kit)
            devices.append({"cell": cell, "name": name, "model": item["model"], **size, "sigma": sigma,
                            "source": source, "placements": placements})
            sources.setdefault(source, (item["model"], size, sigma))

    # copies and rotated devices have the sizes of their source
    runs = [run_entry(source, model, size, parameter, STEP_SIGMAS[parameter] * sigma[parameter])
            for source, (model, size, sigma) in sources.items() for parameter in PARAMETERS]
    return {"devices": devices, "runs": runs, "divider_symmetry": exact, "slices": slices}


def run_entry(path, model, size, parameter, step):
    return {"label": f"{path}.{parameter}{'+' if step >= 0 else '-'}{abs(step):.3g}",
            "path": path, "model": model, "parameter": parameter, "step": step, "size": size}


def alter_line(run):
    target = f"@n.{run['path']}.n{run['model']}"
    if run["parameter"] == "vt":
        return f"alter {target}[delvto]={run['step']:.6g}"
    nominal = run["size"][run["parameter"]]
    return f"alter {target}[{run['parameter']}]={nominal + run['step']:.6g}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck_text(text, corner_name, run):
    """The deck with its corner's clock amplitude and one perturbation written in."""
    if corner_name in CLOCK_VPP:
        text, count = re.subn(r"^\.param vpp=\S+", f".param vpp={CLOCK_VPP[corner_name]:g}", text,
                              count=1, flags=re.MULTILINE)
        if count != 1:
            raise SensitivityError(f"{DECK} has no '.param vpp=' line")
    if run is not None:
        if "* perturbation\n" not in text:
            raise SensitivityError(f"{DECK} has no '* perturbation' line")
        text = text.replace("* perturbation\n", alter_line(run) + "\n", 1)
    return text


def prepare(folder, corner, run):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(review.corner_include(corner))
    shutil.copy(review.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    review.cell_folder(folder / "cells", extracted=False)
    (folder / "benches").symlink_to(ROOT / "benches")
    (folder / DECK.name).write_text(deck_text(DECK.read_text(), corner.get("name"), run))


def cycle_phase(edges, start, period, cycles):
    """Phase in degrees at the window's middle of edges that come once a cycle.

    Each edge is numbered by the cycle nearest to it once the signal's own
    mean phase is removed, so an edge near the window's start counts once
    whichever side of it a step moves it to.  The phase is read at the middle
    of the window from a straight line through the edges, because the circuit
    still drifts by up to 2 degrees over the window and a plain mean would
    move with the choice of cycles.
    """
    turns = (np.asarray(edges, dtype=float) - start) / period
    inside = turns[(turns >= 0) & (turns < cycles)]
    if len(inside) == 0:
        raise MeasureError(f"no edges in {cycles} cycles")
    centre = np.angle(np.mean(np.exp(2j * np.pi * inside))) / (2 * np.pi)
    number = np.round(turns - centre)
    kept = (number >= 0) & (number < cycles)
    turns, number = turns[kept], number[kept]
    if len(turns) != cycles or len(np.unique(number)) != cycles:
        raise MeasureError(f"{len(turns)} edges in {cycles} cycles")
    if np.any(np.abs(turns - number - centre) > 0.25):
        raise MeasureError("edges are not one a cycle")
    line = np.polyfit(turns, turns - number, 1)
    return float(np.polyval(line, cycles / 2) * 360 % 360)


def edge_phases(raw):
    """Mean phase of each edge over the window, degrees of the output period."""
    waves = read_raw(raw)
    t = waves.time
    half = waves.vector("v(vdd)")[0] / 2
    start, stop = SETTLE, SETTLE + CYCLES * PERIOD
    phases = {}
    for node in OUTPUTS + PHASES:
        v = waves.vector(f"v({node})")
        for kind, finder in (("rise", rising_edges), ("fall", falling_edges)):
            try:
                phases[f"{node}_{kind}"] = cycle_phase(finder(t, v, half), start, PERIOD, CYCLES)
            except MeasureError as lost:
                raise MeasureError(f"{raw}: {node} {kind}: {lost}") from None
        if node in OUTPUTS:
            cycle = np.floor((t - start) / PERIOD)
            peaks = [v[cycle == number].max() for number in range(CYCLES)]
            phases[f"{node}_peak"] = float(np.mean(peaks) / (2 * half))
    window = (t >= start) & (t <= stop)
    clock = waves.vector("v(ckp)") - waves.vector("v(ckn)")
    phases["clock_vpp"] = float(np.ptp(clock[window]))
    return phases


def fingerprint(folder):
    digest = hashlib.sha256()
    for path in sorted(folder.glob("*.sp")) + sorted(folder.glob("*.inc")) + sorted((folder / "cells").glob("*")):
        digest.update(path.name.encode() + path.read_bytes())
    digest.update((ROOT / "benches" / "fixture.spice").read_bytes())

    # phases kept from an older edge criterion are measured again
    for function in (edge_phases, cycle_phase):
        digest.update(inspect.getsource(function).encode())
    return digest.hexdigest()


def simulate(folder, corner, run):
    """Phases of one run, or why it has none, reused while deck, corner and cells are unchanged."""
    kept = folder / "phases.json"
    if kept.is_file():
        record = json.loads(kept.read_text())
        scratch = folder.with_name(folder.name + ".check")
        prepare(scratch, corner, run)
        same = record.get("fingerprint") == fingerprint(scratch)
        shutil.rmtree(scratch)
        if same:
            return record["phases"], record.get("failure"), record.get("cpu", 0.0)
    prepare(folder, corner, run)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = (folder / "run.log").read_text().lower()
    if done.returncode != 0 or "simulation interrupted" in text or "error" in text and "no error" not in text:
        raise SensitivityError(f"ngspice failed in {folder}; see run.log")

    # A run whose outputs stop dividing is a result, not a failure of the flow
    phases, failure = None, None
    try:
        phases = edge_phases(folder / "quadrature.raw")
    except MeasureError as lost:
        failure = str(lost).split(": ", 1)[-1]
    (folder / "quadrature.raw").unlink()
    kept.write_text(json.dumps({"fingerprint": fingerprint(folder), "phases": phases,
                                "failure": failure, "cpu": cpu}))
    return phases, failure, cpu


def job(corner_name, label, run, out):
    corner = review.corners()[corner_name]
    folder = out / corner_name / re.sub(r"[^\w.+-]", "_", label)
    return (label, *simulate(folder, corner, run))


def wrap(angle):
    return (angle + 180) % 360 - 180


def measure(corner_name, runs, out=OUT, jobs=2):
    """Baseline and perturbation runs; edge shifts in degrees, or why a run has none."""
    todo = [("baseline", None)] + [(run["label"], run) for run in runs]
    results, failures, cpu = {}, {}, 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(job, corner_name, label, run, out) for label, run in todo]
        try:
            for future in concurrent.futures.as_completed(futures):
                label, phases, failure, seconds = future.result()
                results[label] = phases
                if failure:
                    failures[label] = failure
                cpu += seconds
                print(f"sensitivity {corner_name}: {label} ({seconds:.0f} s){' ' + failure if failure else ''}",
                      flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    base = results["baseline"]
    if base is None:
        raise SensitivityError(f"{corner_name}: the baseline does not divide ({failures['baseline']})")
    shifts = {run["label"]: None if results[run["label"]] is None else state_shifts(results[run["label"]], base)
              for run in runs}
    return base, shifts, failures, cpu


def state_shifts(phases, base):
    """Edge shifts against the baseline, less a flip of the divider's start state."""
    shift = {edge: wrap(phases[edge] - base[edge]) for edge in EDGES}

    # The start kick does not always win over a large step on a latch device,
    # and the divider then starts in its other state, half an output period away.
    if np.mean([abs(shift[f"{output}_rise"]) for output in OUTPUTS]) > 90:
        shift = {edge: wrap(value - 180) for edge, value in shift.items()}
    return shift


def central(up, down):
    """Shift of one step from runs at plus and minus that step, or None if either lost division."""
    if up is None or down is None:
        return None
    missing = [edge for edge in EDGES if edge not in up or edge not in down]
    if missing:
        raise SensitivityError(f"shifts have no {', '.join(missing)}")
    return {edge: (up[edge] - down[edge]) / 2 for edge in EDGES}


def collect(corner_name, out=OUT, jobs=2, deck=DECK):
    layout = plan(deck)

    # Every step is also taken the other way and the slope read from the
    # difference, because some steps move an edge unevenly with their sign
    # (length steps on the divider up to 28% apart at ss_hot, the converter's
    # threshold steps 20% at ss_cold).
    mirrored = [run_entry(run["path"], run["model"], run["size"], run["parameter"], -run["step"])
                for run in layout["runs"]]
    base, shifts, failures, seconds = measure(corner_name, layout["runs"] + mirrored, out, jobs)
    for run, other in zip(layout["runs"], mirrored):
        run["plus"], run["minus"] = shifts[run["label"]], shifts[other["label"]]
        run["shift"] = central(run["plus"], run["minus"])
        lost = [failures[label] for label in (run["label"], other["label"]) if label in failures]
        if lost:
            run["failure"] = "; ".join(lost)
    record = {"corner": corner_name, "edges": list(EDGES), "settle": SETTLE, "cycles": CYCLES,
              "period": PERIOD, "baseline": base, "runs": layout["runs"], "devices": layout["devices"],
              "slices": layout["slices"], "divider_symmetry": layout["divider_symmetry"],
              "run_seconds": seconds}
    if not failures:
        record["collapse"] = [collapse(corner_name, record, out, jobs, block) for block in ("xdiv", "xb0")]
        record["run_seconds"] += sum(entry["run_seconds"] for entry in record["collapse"])
    return record


# ------------------------------------------------------------------------------
# Pulse collapse
# ------------------------------------------------------------------------------

def collapse(corner_name, record, out=OUT, jobs=2, block=None):
    """Linear-model width at which a narrowing output stops crossing VDD/2.

    The threshold run that narrows one output fastest, among the devices of
    one block instance when given, is repeated at growing steps until that
    output's pulse is lost, and the threshold is taken halfway between the
    model widths of the last step kept and the first step lost.
    """
    width = {output: (record["baseline"][f"{output}_fall"] - record["baseline"][f"{output}_rise"]) % 360
             for output in OUTPUTS}
    narrowing = []
    # Threshold steps only: 14 length steps take a 0.13 um device to 60 nm,
    # where the model no longer converges.
    for run in record["runs"]:
        if run["parameter"] != "vt" or block and run["path"].split(".")[0] != block:
            continue
        for output in OUTPUTS:
            change = run["shift"][f"{output}_fall"] - run["shift"][f"{output}_rise"]
            narrowing.append((-abs(change), run["label"], output, change, run))
    _, label, output, change, chosen = min(narrowing, key=lambda item: item[0])
    sign = 1 if change < 0 else -1
    runs = [run_entry(chosen["path"], chosen["model"], chosen["size"], chosen["parameter"],
                      sign * factor * chosen["step"]) for factor in COLLAPSE_STEPS]
    _, shifts, failures, seconds = measure(corner_name, runs, out / "collapse", jobs)
    model = [width[output] - factor * abs(change) for factor in COLLAPSE_STEPS]
    lost = [run["label"] in failures for run in runs]
    first = lost.index(True) if True in lost else len(lost)
    if first == len(lost):
        threshold, bound = model[-1], KEPT
    elif first == 0:
        threshold, bound = model[0], "lost at the first step"
    else:
        threshold, bound = (model[first - 1] + model[first]) / 2, ""
    return {"run": label, "output": output, "steps": list(COLLAPSE_STEPS), "model_width": model,
            "lost": lost, "threshold": threshold, "bound": bound, "run_seconds": seconds}


# ------------------------------------------------------------------------------
# Linearity and symmetry checks
# ------------------------------------------------------------------------------

def linearity(corner_name, paths, out=OUT, jobs=2):
    """Rising-edge shifts of a few devices at -2, -1, +1 and +2 steps, and one rotated copy."""
    layout = plan()
    main = json.loads((out / f"sensitivity_{corner_name}.json").read_text())
    single = {(run["path"], run["parameter"]): run.get("plus", run["shift"]) for run in main["runs"]}
    chosen = [run for run in layout["runs"] if run["path"] in paths and run["parameter"] in ("vt", "l")]
    runs = [run_entry(run["path"], run["model"], run["size"], run["parameter"], factor * run["step"])
            for run in chosen for factor in (-2, -1, 2)]
    first, second = layout["slices"][:2]
    turned = next((run for run in chosen if run["path"].startswith(first + ".") and run["parameter"] == "vt"), None)
    if turned:
        runs.append(run_entry(second + turned["path"][len(first):], turned["model"], turned["size"], "vt",
                              turned["step"]))
    _, shifts, _, seconds = measure(corner_name, runs, out / "linearity", jobs)

    lines = [f"{corner_name}: rising-edge shifts (deg) at -2, -1, +1 and +2 steps"]
    for run in chosen:
        labels = [entry["label"] for entry in runs if entry["path"] == run["path"]
                  and entry["parameter"] == run["parameter"]]
        table = [shifts[labels[0]], shifts[labels[1]], single[(run["path"], run["parameter"])], shifts[labels[2]]]
        for output in OUTPUTS:
            values = [None if shift is None else shift[f"{output}_rise"] for shift in table]
            lines.append(f"  {run['path']:12} {run['parameter']:2} {output}  "
                         + "  ".join("   lost" if value is None else f"{value:7.3f}" for value in values))
    if turned:
        copy = shifts[runs[-1]["label"]]
        source = single[(turned["path"], "vt")]
        lines.append(f"{runs[-1]['path']} vt against {turned['path']} vt one output later:")
        for index, output in enumerate(OUTPUTS):
            later = OUTPUTS[(index + 1) % 4]
            lines.append(f"  {later} {copy[f'{later}_rise']:7.3f}   {output} {source[f'{output}_rise']:7.3f}")
    return "\n".join(lines) + "\n", seconds


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plan", action="store_true", help="list the runs and stop")
    parser.add_argument("--linearity", nargs="*", metavar="DEVICE",
                        help="linearity runs on these device paths (xb0.xm1 ...)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    if args.plan:
        layout = plan()
        for run in layout["runs"]:
            print(run["label"], "|", alter_line(run))
        print(f"{len(layout['runs'])} runs, divider symmetry exact: {layout['divider_symmetry']}")
        return 0
    for corner in args.corners:
        if args.linearity is not None:
            text, seconds = linearity(corner, args.linearity, out, args.jobs)
            (out / "linearity" / f"{corner}.txt").write_text(text)
            print(text + f"{seconds / 60:.1f} min")
            continue
        try:
            record = collect(corner, out, args.jobs)
        except (SensitivityError, MeasureError) as failure:
            print(f"sensitivity: {failure}", file=sys.stderr)
            return 1
        out.mkdir(parents=True, exist_ok=True)
        (out / f"sensitivity_{corner}.json").write_text(json.dumps(record, indent=1))
        print(f"sensitivity {corner}: {len(record['runs']) + 1} runs, {record['run_seconds'] / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
