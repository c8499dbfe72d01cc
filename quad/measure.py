# ==============================================================================
# measure.py    Channel bench figures from ngspice waveforms
# ==============================================================================
"""Print the figures of one channel bench from the files in its run folder."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

OUTPUTS      = ("v(p0)", "v(p1)", "v(p2)", "v(p3)")
GATES        = ("v(xl0.g)", "v(xl1.g)", "v(xl2.g)", "v(xl3.g)")
TANK         = ("v(xdut.tankp)", "v(xdut.tankn)")
CORE_TANK    = ("v(tankp)", "v(tankn)")
LATCH        = ("v(xdut.ip)", "v(xdut.in)")
SUPPLY       = ("v(vdd)", "i(vdd)")
OUT_CYCLES   = 20
IN_CYCLES    = 16
SETTLE_PARTS = 4
PERIOD_SLACK = 0.05
RING_START   = 10e-9
RING_STOP    = 12e-9


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {text}")
        if name in params:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        params[name] = value
    return params


def need(params, name):
    if name not in params:
        raise MeasureError(f"params.txt has no {name}")
    value = params[name]
    if value <= 0:
        raise MeasureError(f"params.txt gives {name} = {value}, expected a positive value")
    return value


class Waves:
    """Vectors of one ngspice raw file, time first."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.index = {name: column for column, name in enumerate(names)}
        self.time = self.vector("time")
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{path}: time runs backwards")

    def vector(self, name):
        column = self.index.get(name)
        if column is None and name.startswith("i(") and name.endswith(")"):
            column = self.index.get(name[2:-1] + "#branch")
        if column is None:
            raise MeasureError(f"{self.path} has no vector {name}")
        values = self.data[:, column]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: {name} holds a NaN or an infinity")
        return values

    def node(self, name):
        if name == "0":
            return np.zeros_like(self.time)
        return self.vector(f"v({name})")


def read_raw(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before Binary: or Values:")
        line = blob[position:end].decode("latin-1").strip()
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        if line == "Variables:":
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, expected a transient")
    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if len(names) != count or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    if names[0] != "time":
        raise MeasureError(f"{path}: first vector is {names[0]}, expected time")

    body = blob[position:]
    if kind == "Binary":
        size = 8 * count * points
        if len(body) < size:
            raise MeasureError(f"{path}: {len(body)} bytes of data, expected {size} (truncated)")
        if body[size:].strip():
            raise MeasureError(f"{path}: data continues past {points} points")
        data = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        tokens = body.split()
        if len(tokens) != (count + 1) * points:
            raise MeasureError(f"{path}: {len(tokens)} values, expected {(count + 1) * points}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise MeasureError(f"{path}: data holds a value that is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasureError(f"{path}: point numbers are out of sequence")
        data = table[:, 1:]
    return Waves(path, names, data)


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no valid '{key}'") from None


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def rising_edges(t, v, level):
    s = v - level
    i = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    return t[i] + (t[i + 1] - t[i]) * -s[i] / (s[i + 1] - s[i])


def falling_edges(t, v, level):
    s = v - level
    i = np.flatnonzero((s[:-1] >= 0) & (s[1:] < 0))
    return t[i] + (t[i + 1] - t[i]) * s[i] / (s[i] - s[i + 1])


def check_covered(t, start, stop):
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:.4e} s to {stop:.4e} s is outside the simulation, "
                           f"which runs from {t[0]:.4e} s to {t[-1]:.4e} s")


def within(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def window_samples(t, y, start, stop):
    check_covered(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def window_mean(t, y, start, stop):
    times, values = window_samples(t, y, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def peak_to_peak(t, y, start, stop):
    _, values = window_samples(t, y, start, stop)
    return values.max() - values.min()


def output_window(params, cycles=OUT_CYCLES):
    period = 2 / need(params, "fin_hz")
    stop = need(params, "t_stop")
    return stop - cycles * period, stop, period


def input_window(params):
    stop = need(params, "t_stop")
    return stop - IN_CYCLES / need(params, "fin_hz"), stop


def window_cycles(params):
    """Output cycles in the window of a bench that sets its own, at least four."""
    cycles = need(params, "cycles")
    if cycles != int(cycles) or cycles < 4:
        raise MeasureError(f"window of {cycles:g} output cycles, a whole number of at least 4 is needed")
    return int(cycles)


def output_edges(waves, params, cycles=OUT_CYCLES, names=OUTPUTS):
    level = need(params, "vdd") / 2
    start, stop, period = output_window(params, cycles)
    check_covered(waves.time, start, stop)
    rises = [rising_edges(waves.time, waves.vector(name), level) for name in names]
    falls = [falling_edges(waves.time, waves.vector(name), level) for name in names]
    return rises, falls, start, stop, period


def divider_input(waves, nodes=TANK):
    return waves.vector(nodes[0]) - waves.vector(nodes[1])


def settle_pct(t, v, start, stop, parts=SETTLE_PARTS):
    """Change of peak-to-peak amplitude from the first to the last part of a window, in %.

    Signed: positive while the amplitude is still growing, negative while it decays.
    """
    if not stop > start:
        raise MeasureError(f"settling window {start:.4e} s to {stop:.4e} s is empty")
    span = (stop - start) / parts
    first = peak_to_peak(t, v, start, start + span)
    last = peak_to_peak(t, v, stop - span, stop)
    if last <= 0:
        raise MeasureError("the divider input is flat at the end of the window")
    return 100 * (last - first) / last


# ------------------------------------------------------------------------------
# Phase order and division
# ------------------------------------------------------------------------------

def rise_counts_ok(rises, start, stop, cycles=OUT_CYCLES):
    return all(abs(len(within(edges, start, stop)) - cycles) <= 1 for edges in rises)


def rises_in_order(rises, start, stop):
    """True when the rises in the window repeat P0, P1, P2, P3 with none missing."""
    times = np.concatenate([within(edges, start, stop) for edges in rises])
    labels = np.concatenate([np.full(len(within(edges, start, stop)), k)
                             for k, edges in enumerate(rises)])
    labels = labels[np.argsort(times, kind="stable")]
    return len(labels) > 0 and bool(np.all(np.diff(labels) % len(rises) == 1))


def in_order(rises, start, stop, cycles=OUT_CYCLES):
    return int(rise_counts_ok(rises, start, stop, cycles) and rises_in_order(rises, start, stop))


def periods_ok(edges, start, stop, period, slack=PERIOD_SLACK):
    inside = within(edges, start, stop)
    if len(inside) < 2:
        return False
    steps = np.diff(inside)
    if np.any(np.abs(steps - period) > slack * period):
        return False

    # gaps at the window ends, so a stop in the last cycle is seen
    return inside[0] - start < (1 + slack) * period and stop - inside[-1] < (1 + slack) * period


def divides(rises, start, stop, period, cycles=OUT_CYCLES):
    # Rises and falls of one output alternate by construction, so one rise a
    # cycle also means one fall a cycle.
    return int(rise_counts_ok(rises, start, stop, cycles)
               and all(periods_ok(edges, start, stop, period) for edges in rises)
               and rises_in_order(rises, start, stop))


def gates_follow(rises, gate_rises, start, stop, period):
    """1 when every output rise in the window is followed, within half a period, by
    exactly one rise of the gate behind it, and that gate rises at no other time.

    Rises in the last half period are left out, since their gate may switch after
    the run has stopped.
    """
    for up, gate in zip(rises, gate_rises):
        up = within(up, start, stop - period / 2)
        if len(up) < 2:
            return 0
        gate = within(gate, up[0], up[-1] + period / 2)
        if len(gate) != len(up):
            return 0
        if any(len(within(gate, edge, edge + period / 2)) != 1 for edge in up):
            return 0
    return 1


def wrap_degrees(angle):
    return -((180 - angle) % 360 - 180)


def phase_errors(rises, start, stop, period):
    """Mean rising-edge phase of P1..P3 after P0, less k*90 degrees, signed."""
    anchors = within(rises[0], start, stop)
    errors = []
    for k in range(1, len(rises)):
        edges = within(rises[k], start, stop)
        following = np.searchsorted(edges, anchors, side="left")
        matched = following < len(edges)
        delays = edges[following[matched]] - anchors[matched]
        if len(delays) == 0:
            raise MeasureError(f"no P{k} rise follows a P0 rise in the window")
        errors.append(wrap_degrees(360 * delays.mean() / period - 90 * k))
    return errors


def qerr_deg(rises, start, stop, period):
    return max(abs(error) for error in phase_errors(rises, start, stop, period))


# ------------------------------------------------------------------------------
# Duty cycle, power, divider input
# ------------------------------------------------------------------------------

def duty_cycles(rises, falls, start, stop, cycles=OUT_CYCLES):
    """Mean high time over period of each output, in %."""
    duties = []
    for k, (up, down) in enumerate(zip(rises, falls)):
        up = within(up, start, stop)
        if len(up) < cycles:
            raise MeasureError(f"P{k} has {max(len(up) - 1, 0)} whole cycles in the window, "
                               f"fewer than {cycles - 1}")
        after = np.searchsorted(down, up[:-1], side="right")
        high = down[after] - up[:-1]
        duties.append(100 * np.mean(high / np.diff(up)))
    return duties


def power_mw(waves, start, stop):
    power = -waves.vector(SUPPLY[0]) * waves.vector(SUPPLY[1])
    return 1e3 * window_mean(waves.time, power, start, stop)


def hd3_dbc(t, v, fin, cycles=IN_CYCLES, stop=None, points_per_cycle=64):
    from scipy.interpolate import CubicSpline

    stop = t[-1] if stop is None else stop
    start = stop - cycles / fin
    check_covered(t, start, stop)

    # Resample with a cubic, because linear interpolation over time steps of
    # 15 to 25 ps reads a -40 dBc third harmonic 1 to 2 dB low.
    span = slice(max(np.searchsorted(t, start) - 3, 0), np.searchsorted(t, stop) + 3)
    times, first = np.unique(t[span], return_index=True)
    spline = CubicSpline(times, v[span][first])
    samples = spline(start + np.arange(cycles * points_per_cycle) / (fin * points_per_cycle))

    spectrum = np.abs(np.fft.rfft(samples))
    if spectrum[cycles] == 0:
        raise MeasureError("the divider input has no fundamental")
    return float(20 * np.log10(spectrum[3 * cycles] / spectrum[cycles]))


def ring_mvpp(t, v, t_kick):
    return 1e3 * peak_to_peak(t, v, t_kick + RING_START, t_kick + RING_STOP)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def mos_devices(path):
    """Name and d, g, s nodes of each sg13_lv MOS in an ngspice 'listing e'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    devices = []
    with open(path, encoding="latin-1") as listing:
        for line in listing:
            _, colon, card = line.partition(" : ")
            if not colon or not card.startswith("n."):
                continue
            fields = card.split(None, 6)
            if len(fields) < 6 or not ("lv_nmos" in fields[5] or "lv_pmos" in fields[5]):
                continue
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise MeasureError(f"{path} lists no sg13_lv MOS device")
    return devices


def stress_v(devices, waves):
    """Largest |Vds|, |Vgs| or |Vgd| of any device, with its name and pair."""
    worst = (-1.0, "", "")
    for name, drain, gate, source in devices:
        d, g, s = waves.node(drain), waves.node(gate), waves.node(source)
        for pair, difference in (("vds", d - s), ("vgs", g - s), ("vgd", g - d)):
            peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, name, pair)
    return worst


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

def edge_shift_ps(clean, ripple, params):
    level = need(params, "vdd") / 2
    start, stop, period = output_window(params)
    check_covered(clean.time, start, stop)
    check_covered(ripple.time, start, stop)
    shift = 0.0
    for k, name in enumerate(OUTPUTS):
        reference = within(rising_edges(clean.time, clean.vector(name), level), start, stop)
        moved = rising_edges(ripple.time, ripple.vector(name), level)
        if len(reference) < OUT_CYCLES - 1 or len(moved) == 0:
            raise MeasureError(f"P{k} has too few rising edges to compare")
        right = np.searchsorted(moved, reference)
        neighbours = np.stack((moved[np.maximum(right - 1, 0)],
                               moved[np.minimum(right, len(moved) - 1)]))
        offsets = np.min(np.abs(neighbours - reference), axis=0)
        if offsets.max() > period / 4:
            raise MeasureError(f"P{k} under ripple has no rise within a quarter period "
                               "of a clean rise")
        shift = max(shift, float(offsets.max()))
    return 1e12 * shift


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def stress_figure(folder, notes):
    devices = mos_devices(folder / "flat.txt")
    value, device, pair = stress_v(devices, read_raw(folder / "stress.raw"))
    notes.append(f"# stress_v worst device {device} {pair} {value:.4f} V")
    return value


def typical(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    rises, falls, start, stop, _ = output_edges(waves, params)
    duties = duty_cycles(rises, falls, start, stop)
    tank = divider_input(waves)
    return [
        ("in_order", in_order(rises, start, stop)),
        ("duty_min_pct", min(duties)),
        ("duty_max_pct", max(duties)),
        ("power_mw", power_mw(waves, start, stop)),
        ("input_vpp", peak_to_peak(waves.time, tank, *input_window(params))),
        ("settle_pct", settle_pct(waves.time, tank, start, stop)),
        ("stress_v", stress_figure(folder, notes)),
    ]


def band(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    rises, _, start, stop, period = output_edges(waves, params)
    tank = divider_input(waves)

    # the serializer's division also needs the gate behind each NAND to switch on every pulse
    division = divides(rises, start, stop, period)
    followers = output_edges(waves, params, names=GATES)[0]
    serializer = division and gates_follow(rises, followers, start, stop, period)
    return [
        ("divides", division),
        ("serializer_divides", int(serializer)),
        ("input_vpp", peak_to_peak(waves.time, tank, *input_window(params))),
        ("hd3_dbc", hd3_dbc(waves.time, tank, need(params, "fin_hz"), stop=stop)),
        ("settle_pct", settle_pct(waves.time, tank, start, stop)),
        ("stress_v", stress_figure(folder, notes)),
    ]


def ring(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    tank = divider_input(waves)

    # settling is judged on the running input, over the output window that ends at its stop
    stop = need(params, "t_run")
    start = stop - window_cycles(params) * 2 / need(params, "fin_hz")
    return [
        ("ring_mvpp", ring_mvpp(waves.time, tank, need(params, "t_kick"))),
        ("settle_pct", settle_pct(waves.time, tank, start, stop)),
        ("stress_v", stress_figure(folder, notes)),
    ]


def mismatch(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    cycles = window_cycles(params)
    rises, _, start, stop, period = output_edges(waves, params, cycles)
    ok = divides(rises, start, stop, period, cycles)

    # 180 degrees marks a seed that does not divide, so its row fails visibly
    error = qerr_deg(rises, start, stop, period) if ok else 180.0
    offset = latch_offset_mv(waves, start, stop)
    settling = settle_pct(waves.time, divider_input(waves), start, stop)
    return [("divides", ok), ("qerr_deg", error), ("latch_offset_mv", offset),
            ("settle_pct", settling)]


def latch_offset_mv(waves, start, stop):
    """Mean differential output of the master latch, which mismatch moves."""
    difference = waves.vector(LATCH[0]) - waves.vector(LATCH[1])
    check_covered(waves.time, start, stop)
    return 1e3 * window_mean(waves.time, difference, start, stop)


def supply_ripple(folder, notes):
    params = read_params(folder / "params.txt")
    clean = read_raw(folder / "clean.raw")
    ripple = read_raw(folder / "ripple.raw")
    start, stop, _ = output_window(params)
    settling = settle_pct(clean.time, divider_input(clean), start, stop)
    return [("edge_shift_ps", edge_shift_ps(clean, ripple, params)), ("settle_pct", settling)]


def delivery(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    tank = divider_input(waves, CORE_TANK)
    start, stop, _ = output_window(params, window_cycles(params))
    return [
        ("input_vpp", peak_to_peak(waves.time, tank, *input_window(params))),
        ("settle_pct", settle_pct(waves.time, tank, start, stop)),
    ]


def tank_ring(folder, notes):
    params = read_params(folder / "params.txt")
    waves = read_raw(folder / "waves.raw")
    return [("ring_mvpp", ring_mvpp(waves.time, divider_input(waves, CORE_TANK),
                                    need(params, "t_kick")))]


BENCHES = {
    "typical":  typical,
    "band":     band,
    "ring":     ring,
    "mismatch": mismatch,
    "ripple":   supply_ripple,
    "delivery": delivery,
    "tank":     tank_ring,
}


def measure(bench, folder):
    notes = []
    figures = BENCHES[bench](pathlib.Path(folder), notes)
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(args.bench, folder)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
