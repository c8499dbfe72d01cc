# ==============================================================================
# test_measure.py    Known-answer tests of the bench figures
# ==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from quad import measure
from quad.measure import MeasureError

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIN    = 4.8e9
T_OUT  = 2 / FIN
VDD    = 1.2
T_STOP = 12e-9
EDGE   = 20e-12
PS     = 1e-12


# ------------------------------------------------------------------------------
# Writers in the formats that ngspice uses
# ------------------------------------------------------------------------------

def write_raw(path, vectors, binary=True):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage"
             for name in names]
    lines = ["Title: measure test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        text = "\n".join(lines + ["Binary:"]) + "\n"
        pathlib.Path(path).write_bytes(text.encode() + data.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(data):
            rows.append(f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{x:.15e}\n" for x in row[1:]))
        pathlib.Path(path).write_text("\n".join(lines + ["Values:"]) + "\n" + "\n".join(rows))


def write_params(folder, **values):
    text = "".join(f"{name} {value:.6E}\n" for name, value in values.items())
    (pathlib.Path(folder) / "params.txt").write_text(text)


def write_flat(path, devices):
    model = ".model x1.xm1:sg13g2_lv_nmos_psp psp103va type=+1 " + "toxo=2.24e-09 " * 300
    lines = ["\tmeasure test listing", "", "     1 : measure test listing",
             "   587 : vdd vdd 0    1.200000000000000e+00   ", f"   183 : {model}"]
    for name, drain, gate, source, bulk in devices:
        kind = "pmos" if "pmos" in name else "nmos"
        instance = name[2:].rsplit(".", 1)[0]
        lines.append(f"   214 : {name} {drain} {gate} {source} {bulk} "
                     f"{instance}:sg13g2_lv_{kind}_psp w=    1.000000000000000e-06     "
                     f"l=    1.300000000000000e-07     nf=    1.000000000000000e+00")
    lines.append("   853 : .end")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def time_grid(stop=T_STOP, seed=7, shortest=0.5 * PS, longest=3 * PS):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def pulses(t, delay, duty_pct, period=T_OUT, vdd=VDD):
    """Trapezoid pulses whose vdd/2 crossings fall exactly at the given times."""
    high = duty_pct / 100 * period
    phase = (t - delay + EDGE) % period - EDGE
    ramp = np.minimum((phase + EDGE / 2) / EDGE, (high + EDGE / 2 - phase) / EDGE)
    return vdd * np.clip(ramp, 0, 1)


def four_phases(t, duties=(25, 25, 25, 25), shifts=(0, 0, 0, 0), period=T_OUT):
    return {f"v(p{k})": pulses(t, period * (0.1 + k / 4) + shifts[k], duties[k], period)
            for k in range(4)}


def gates(t, delay=30 * PS):
    """Serializer gate outputs, each following its output pulse."""
    return {f"v(xl{k}.g)": pulses(t, T_OUT * (0.1 + k / 4) + delay, 25) for k in range(4)}


def degrees(angle):
    return angle / 360 * T_OUT


def tank(t, amplitude=0.35, hd3=0.01, common=1.2):
    omega = 2 * math.pi * FIN
    half = amplitude * (np.sin(omega * t) + hd3 * np.sin(3 * omega * t + 0.7))
    return {"v(xdut.tankp)": common + half, "v(xdut.tankn)": common - half}


def drop_pulse(t, v, near):
    """Hold an output low over the pulse that rises at a given time."""
    v = v.copy()
    v[(t > near - T_OUT / 8) & (t < near + T_OUT / 2)] = 0
    return v


def move_pulse(t, v, near, shift, delay, duty=25):
    v = drop_pulse(t, v, near)
    span = (t > near - T_OUT / 8) & (t < near + T_OUT / 2)
    v[span] = pulses(t[span], delay + shift, duty)
    return v


def runt(t, v, at):
    v = v.copy()
    v[np.abs(t - at) < 15 * PS] = VDD
    return v


def in_memory(t, vectors):
    return measure.Waves("memory", ["time", *vectors], np.column_stack([t, *vectors.values()]))


def edges_of(t, vectors):
    params = {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP}
    return measure.output_edges(in_memory(t, vectors), params)


# ------------------------------------------------------------------------------
# Three devices, one over-stressed
# ------------------------------------------------------------------------------

def stress_case(t, stressed_first=False):
    nodes = {
        "v(in)":     0.6 + 0.6 * np.sin(2 * math.pi * FIN * t),
        "v(out)":    0.6 - 0.6 * np.sin(2 * math.pi * FIN * t),
        "v(vdd)":    np.full_like(t, VDD),
        "v(x2.gate)": np.where(np.abs(t - 3e-9) < 2 * PS, -0.4, 0.3),
        "v(x2.mid)": np.full_like(t, VDD),

        # device-internal node, never a terminal
        "v(n.x2.xm1.nsg13_lv_nmos#gp)": np.full_like(t, 9.0),
    }
    devices = [
        ("n.x1.xm1.nsg13_lv_nmos", "out", "in", "0", "0"),
        ("n.x1.xm2.nsg13_lv_pmos", "out", "in", "vdd", "vdd"),
        ("n.x2.xm1.nsg13_lv_nmos", "x2.mid", "x2.gate", "0", "0"),
    ]
    return nodes, devices[::-1] if stressed_first else devices


# ------------------------------------------------------------------------------
# Run folders and the command line
# ------------------------------------------------------------------------------

def channel_folder(folder, duties=(25, 25, 25, 25), shifts=(0, 0, 0, 0), cycles=20, **changes):
    t = time_grid()
    vectors = {"time": t, **four_phases(t, duties, shifts), **gates(t), **tank(t),
               "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -10e-3),
               "v(xdut.ip)": 0.85 + 0.2 * np.sin(2 * math.pi * FIN / 2 * t) + 0.003,
               "v(xdut.in)": 0.85 - 0.2 * np.sin(2 * math.pi * FIN / 2 * t)}
    for name, values in changes.items():
        if values is None:
            del vectors[name]
        else:
            vectors[name] = values(t)
    write_raw(folder / "waves.raw", vectors)
    write_params(folder, fin_hz=FIN, vdd=VDD, t_stop=T_STOP, t_kick=0.5e-9, cycles=cycles)
    stress_files(folder, t)
    return folder


def stress_files(folder, t):
    nodes, devices = stress_case(t)
    write_raw(folder / "stress.raw", {"time": t, **nodes})
    write_flat(folder / "flat.txt", devices)


def run_cli(bench, folder, *options):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "quad.measure", bench, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_real_binary_and_ascii_raw_agree(tmp_path):
    deck = tmp_path / "raw_formats.sp"
    deck.write_text((CASES / "raw_formats.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    binary = measure.read_raw(tmp_path / "binary.raw")
    text = measure.read_raw(tmp_path / "ascii.raw")
    assert binary.names == ["time", "v(p0)", "v(p1)", "i(vdd)"]
    assert text.names == binary.names
    np.testing.assert_allclose(text.data, binary.data, rtol=1e-12, atol=1e-18)
    assert binary.vector("i(vdd)").mean() < 0
    assert len(measure.rising_edges(binary.time, binary.vector("v(p1)"), 0.6)) == 1


@pytest.mark.parametrize("binary", [True, False])
def test_written_raw_reads_back(tmp_path, binary):
    t = time_grid(1e-9)
    write_raw(tmp_path / "w.raw", {"time": t, "v(a)": np.sin(t * 1e10), "i(vdd)": -t}, binary)
    waves = measure.read_raw(tmp_path / "w.raw")
    np.testing.assert_allclose(waves.vector("v(a)"), np.sin(t * 1e10), rtol=1e-14)
    np.testing.assert_allclose(waves.time, t)


def test_params_read_and_unknown_keys_ignored(tmp_path):
    (tmp_path / "params.txt").write_text("fin_hz 4.8E+09\nvdd 1.08\n\nt_stop 1.7E-08\ncode 2\n")
    params = measure.read_params(tmp_path / "params.txt")
    assert params["fin_hz"] == 4.8e9 and params["vdd"] == 1.08
    assert measure.need(params, "t_stop") == 1.7e-8


@pytest.mark.parametrize("text", ["fin_hz\n", "fin_hz 4.8E+09 4.8E+09\n", "fin_hz abc\n",
                                  "vdd nan\n", "vdd 1.2\nvdd 1.2\n"])
def test_garbled_params_fail(tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_params(tmp_path / "params.txt")


def test_missing_params_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_params(tmp_path / "params.txt")
    with pytest.raises(MeasureError):
        measure.need({"fin_hz": FIN}, "t_kick")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    t = time_grid(1e-9)
    write_raw(tmp_path / "w.raw", {"time": t, "v(a)": t}, binary)
    blob = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(blob[:-100])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "w.raw")


def test_garbled_header_fails(tmp_path):
    t = time_grid(1e-9)
    write_raw(tmp_path / "w.raw", {"time": t, "v(a)": t})
    blob = (tmp_path / "w.raw").read_bytes().replace(b"No. Points", b"No. Pts")
    (tmp_path / "w.raw").write_bytes(blob)
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "w.raw")


def test_missing_raw_vector_and_nan_fail(tmp_path):
    t = time_grid(1e-9)
    bad = np.sin(t * 1e10)
    bad[100] = np.nan
    write_raw(tmp_path / "w.raw", {"time": t, "v(a)": bad})
    waves = measure.read_raw(tmp_path / "w.raw")
    with pytest.raises(MeasureError):
        waves.vector("v(b)")
    with pytest.raises(MeasureError):
        waves.vector("v(a)")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def test_edges_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    v = np.array([0.0, 0.5, 1.5, 1.5, 0.5])
    np.testing.assert_allclose(measure.rising_edges(t, v, 0.6), [1.2])
    np.testing.assert_allclose(measure.falling_edges(t, v, 0.6), [5.8])


def test_window_the_data_does_not_cover_fails():
    t = time_grid()
    vectors = four_phases(t)
    with pytest.raises(MeasureError):
        measure.window_mean(t, vectors["v(p0)"], T_STOP - 1e-9, T_STOP + 1e-10)
    waves = in_memory(t, vectors)
    with pytest.raises(MeasureError):
        measure.output_edges(waves, {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP + 0.5e-9})
    with pytest.raises(MeasureError):
        measure.output_edges(waves, {"fin_hz": FIN / 10, "vdd": VDD, "t_stop": T_STOP})


# ------------------------------------------------------------------------------
# Duty cycle, power, order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duties", [(25, 27, 25, 25), (23, 25, 26, 27), (27, 26, 25, 23)])
def test_duty_cycles(duties):
    t = time_grid()
    rises, falls, start, stop, _ = edges_of(t, four_phases(t, duties))
    np.testing.assert_allclose(measure.duty_cycles(rises, falls, start, stop), duties, atol=1e-6)


def test_duty_with_a_stuck_output_fails():
    t = time_grid()
    vectors = four_phases(t)
    vectors["v(p2)"] = np.zeros_like(t)
    rises, falls, start, stop, _ = edges_of(t, vectors)
    with pytest.raises(MeasureError):
        measure.duty_cycles(rises, falls, start, stop)


def test_power_is_time_weighted():
    fine = np.linspace(0, T_STOP, 60001)
    keep = (np.sin(2 * math.pi * FIN * fine) >= 0) | (np.arange(len(fine)) % 25 == 0)
    keep[-1] = True
    t = fine[keep]
    current = -10e-3 - 4e-3 * np.sin(2 * math.pi * FIN * t)
    waves = in_memory(t, {"v(vdd)": np.full_like(t, VDD), "i(vdd)": current})
    start = T_STOP - 20 * T_OUT
    assert measure.power_mw(waves, start, T_STOP) == pytest.approx(12.0, abs=0.01)
    assert -1e3 * np.mean(VDD * current[t >= start]) > 13.0

    waves.data[:, 2] *= -1
    assert measure.power_mw(waves, start, T_STOP) == pytest.approx(-12.0, abs=0.01)


def test_in_order_and_a_swapped_pair():
    t = time_grid()
    rises, _, start, stop, _ = edges_of(t, four_phases(t))
    assert measure.in_order(rises, start, stop) == 1
    swapped = four_phases(t, shifts=(0, degrees(90), degrees(-90), 0))
    rises, _, start, stop, _ = edges_of(t, swapped)
    assert measure.in_order(rises, start, stop) == 0


@pytest.mark.parametrize("period", [T_OUT / 2, 2 * T_OUT])
def test_in_order_needs_twenty_cycles(period):
    t = time_grid()
    rises, _, start, stop, _ = edges_of(t, four_phases(t, period=period))
    assert measure.in_order(rises, start, stop) == 0


def test_in_order_misses_one_pulse():
    t = time_grid()
    vectors = four_phases(t)
    vectors["v(p1)"] = drop_pulse(t, vectors["v(p1)"], T_OUT * 24.35)
    rises, _, start, stop, _ = edges_of(t, vectors)
    assert measure.in_order(rises, start, stop) == 0


# ------------------------------------------------------------------------------
# Division and quadrature error
# ------------------------------------------------------------------------------

def stop_after(t, vectors, names, when):
    return {**vectors, **{name: np.where(t > when, 0, vectors[name]) for name in names}}


DIVISION_CASES = {
    "dividing":      (1, lambda t, v: v),
    "missing pulse": (0, lambda t, v: {**v, "v(p2)": drop_pulse(t, v["v(p2)"], T_OUT * 22.6)}),
    "one stops":     (0, lambda t, v: stop_after(t, v, ["v(p3)"], T_STOP - 1.2 * T_OUT)),
    "all stop":      (0, lambda t, v: stop_after(t, v, list(v), T_STOP - 0.9 * T_OUT)),
    "stuck":         (0, lambda t, v: {**v, "v(p1)": np.full_like(t, VDD)}),
    "at fin":        (0, lambda t, v: {**v, "v(p1)": pulses(t, T_OUT * 0.35, 25, T_OUT / 2)}),
    "runt":          (0, lambda t, v: {**v, "v(p0)": runt(t, v["v(p0)"], T_OUT * 25.6)}),
    "order":         (0, lambda t, v: four_phases(t, shifts=(0, degrees(180), 0, degrees(-180)))),
}


@pytest.mark.parametrize("case", DIVISION_CASES)
def test_divides(case):
    expected, change = DIVISION_CASES[case]
    t = time_grid()
    rises, _, start, stop, period = edges_of(t, change(t, four_phases(t)))
    assert measure.divides(rises, start, stop, period) == expected


@pytest.mark.parametrize("stretch, expected", [(1.03, 1), (1.07, 0)])
def test_divides_holds_the_frequency(stretch, expected):
    t = time_grid()
    rises, _, start, stop, period = edges_of(t, four_phases(t, period=stretch * T_OUT))
    assert measure.divides(rises, start, stop, period) == expected


@pytest.mark.parametrize("jump, expected", [(0.04, 1), (-0.04, 1), (0.07, 0), (-0.07, 0)])
def test_divides_holds_each_period_to_five_percent(jump, expected):
    t = time_grid()
    vectors = four_phases(t)
    vectors["v(p2)"] = move_pulse(t, vectors["v(p2)"], T_OUT * 22.6, jump * T_OUT, T_OUT * 0.6)
    rises, _, start, stop, period = edges_of(t, vectors)
    assert measure.divides(rises, start, stop, period) == expected


@pytest.mark.parametrize("offsets, errors", [
    ((0, 3, 0, 0), (3, 0, 0)),
    ((0, 3, 0, -4), (3, 0, -4)),
    ((0, -4, 0, 3), (-4, 0, 3)),
    ((3, 0, 0, 0), (-3, -3, -3)),
])
def test_phase_errors_keep_their_sign(offsets, errors):
    t = time_grid()
    rises, _, start, stop, period = edges_of(
        t, four_phases(t, shifts=[degrees(angle) for angle in offsets]))
    np.testing.assert_allclose(measure.phase_errors(rises, start, stop, period), errors, atol=1e-6)
    worst = max(abs(error) for error in errors)
    assert measure.qerr_deg(rises, start, stop, period) == pytest.approx(worst, abs=1e-6)


def test_wrap_degrees():
    assert measure.wrap_degrees(181) == pytest.approx(-179)
    assert measure.wrap_degrees(-180) == pytest.approx(180)
    assert measure.wrap_degrees(180) == pytest.approx(180)
    assert measure.wrap_degrees(-3) == pytest.approx(-3)


# ------------------------------------------------------------------------------
# Divider input and ringing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(0.01, -40.0), (0.02, -33.98), (0.1, -20.0)])
def test_hd3_from_a_sum_of_sines(ratio, expected):
    t = time_grid(longest=8 * PS)
    omega = 2 * math.pi * FIN
    v = (0.3 + 0.7 * np.sin(omega * t) + 0.05 * np.sin(2 * omega * t)
         + 0.7 * ratio * np.sin(3 * omega * t + 1.1))
    assert measure.hd3_dbc(t, v, FIN) == pytest.approx(expected, abs=0.02)


def test_hd3_and_swing_use_the_last_cycles():
    t = time_grid()
    late = t > T_STOP - 17 / FIN
    omega = 2 * math.pi * FIN
    amplitude = np.where(late, 0.7, 1.4)
    distortion = np.where(late, 0.007, 0.2)
    v = amplitude * np.sin(omega * t) + distortion * np.sin(3 * omega * t)
    assert measure.hd3_dbc(t, v, FIN, stop=T_STOP) == pytest.approx(-40.0, abs=0.02)
    start, stop = measure.input_window({"fin_hz": FIN, "t_stop": T_STOP})
    assert stop - start == pytest.approx(16 / FIN)
    plain = 0.7 * np.sin(omega * t)
    swing = measure.peak_to_peak(t, np.where(late, plain, 2 * plain), start, stop)
    assert swing == pytest.approx(1.4, abs=1e-3)


def test_ring_amplitude_in_millivolts():
    t_kick = 0.5e-9
    t = time_grid(13e-9, longest=1 * PS)
    envelope = np.where(t < t_kick + 9.5e-9, 0.1, 0.0025)
    v = envelope * np.sin(2 * math.pi * FIN * t)
    assert measure.ring_mvpp(t, v, t_kick) == pytest.approx(5.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.ring_mvpp(t, v, 1.5e-9)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stressed_first", [True, False])
def test_stress_finds_the_device(tmp_path, stressed_first):
    t = time_grid(4e-9)
    nodes, devices = stress_case(t, stressed_first)
    write_raw(tmp_path / "stress.raw", {"time": t, **nodes})
    write_flat(tmp_path / "flat.txt", devices)
    found = measure.mos_devices(tmp_path / "flat.txt")
    assert [device[:4] for device in devices] == found
    value, name, pair = measure.stress_v(found, measure.read_raw(tmp_path / "stress.raw"))
    assert value == pytest.approx(1.6, abs=1e-9)
    assert (name, pair) == ("n.x2.xm1.nsg13_lv_nmos", "vgd")


def test_stress_without_devices_or_nodes_fails(tmp_path):
    t = time_grid(1e-9)
    write_flat(tmp_path / "flat.txt", [])
    with pytest.raises(MeasureError):
        measure.mos_devices(tmp_path / "flat.txt")
    write_flat(tmp_path / "flat.txt", [("n.x1.xm1.nsg13_lv_nmos", "out", "in", "0", "0")])
    write_raw(tmp_path / "stress.raw", {"time": t, "v(out)": t})
    devices = measure.mos_devices(tmp_path / "flat.txt")
    with pytest.raises(MeasureError):
        measure.stress_v(devices, measure.read_raw(tmp_path / "stress.raw"))


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shifts", [(2 * PS, -1 * PS, 0, 0.5 * PS),
                                    (0.5 * PS, 0, -1 * PS, -2 * PS)])
def test_edge_shift(shifts):
    t = time_grid()
    clean = in_memory(t, four_phases(t))
    moved = four_phases(t, shifts=shifts)
    params = {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP}
    assert measure.edge_shift_ps(clean, in_memory(t, moved), params) == pytest.approx(2.0, abs=1e-6)

    moved["v(p1)"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.edge_shift_ps(clean, in_memory(t, moved), params)


# ------------------------------------------------------------------------------
# Command line, one run folder per bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duties", [(23, 25, 26, 27), (27, 26, 25, 23)])
def test_cli_typical(tmp_path, duties):
    result = run_cli("typical", channel_folder(tmp_path, duties))
    figures = printed(result)
    assert list(figures) == ["in_order", "duty_min_pct", "duty_max_pct", "power_mw", "input_vpp",
                             "settle_pct", "stress_v"]
    assert figures["in_order"] == 1
    assert figures["duty_min_pct"] == pytest.approx(23, abs=1e-3)
    assert figures["duty_max_pct"] == pytest.approx(27, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(12.0, abs=1e-3)
    phase = np.linspace(0, 2 * math.pi, 100001)
    swing = 0.7 * np.ptp(np.sin(phase) + 0.01 * np.sin(3 * phase + 0.7))
    assert figures["input_vpp"] == pytest.approx(swing, abs=2e-3)
    assert figures["stress_v"] == pytest.approx(1.6, abs=1e-4)
    assert "# stress_v worst device n.x2.xm1.nsg13_lv_nmos vgd" in result.stdout


def test_cli_band(tmp_path):
    figures = printed(run_cli("band", channel_folder(tmp_path)))
    assert list(figures) == ["divides", "serializer_divides", "input_vpp", "hd3_dbc", "settle_pct",
                             "stress_v"]
    assert figures["divides"] == 1
    assert figures["serializer_divides"] == 1
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert abs(figures["settle_pct"]) < 0.05


GATE_MISSES = {
    "gate misses a pulse": lambda t: drop_pulse(t, gates(t)["v(xl2.g)"], T_OUT * 22.65),
    "gate stuck high":     lambda t: np.full_like(t, VDD),
    "gate stuck low":      lambda t: np.zeros_like(t),
}


@pytest.mark.parametrize("miss", GATE_MISSES)
def test_cli_band_needs_every_serializer_gate(tmp_path, miss):
    figures = printed(run_cli("band", channel_folder(tmp_path, **{"v(xl2.g)": GATE_MISSES[miss]})))
    assert figures["serializer_divides"] == 0
    assert figures["divides"] == 1


@pytest.mark.parametrize("delay, expected", [(0.05, 1), (0.45, 1), (0.55, 0), (-0.05, 0)])
def test_gates_follow_within_half_a_period(delay, expected):
    t = time_grid()
    vectors = {**four_phases(t), **gates(t, delay * T_OUT)}
    rises, _, start, stop, period = edges_of(t, vectors)
    followers = measure.output_edges(in_memory(t, vectors), {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP},
                                     names=measure.GATES)[0]
    assert measure.gates_follow(rises, followers, start, stop, period) == expected


def test_gates_follow_rejects_a_second_switch():
    t = time_grid()
    twice = gates(t)["v(xl1.g)"] + pulses(t, T_OUT * 0.75, 10)
    vectors = {**four_phases(t), **gates(t), "v(xl1.g)": np.minimum(twice, VDD)}
    rises, _, start, stop, period = edges_of(t, vectors)
    followers = measure.output_edges(in_memory(t, vectors), {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP},
                                     names=measure.GATES)[0]
    assert measure.gates_follow(rises, followers, start, stop, period) == 0


def test_cli_band_gate_cannot_stand_in_for_its_output(tmp_path):
    runt_output = lambda t: drop_pulse(t, four_phases(t)["v(p1)"], T_OUT * 22.35)
    figures = printed(run_cli("band", channel_folder(tmp_path, **{"v(p1)": runt_output})))
    assert figures["divides"] == 0
    assert figures["serializer_divides"] == 0


def test_cli_band_without_gate_vectors_fails(tmp_path):
    result = run_cli("band", channel_folder(tmp_path, **{"v(xl3.g)": None}))
    assert result.returncode != 0
    assert "xl3.g" in result.stderr


def ring_case(t, t_run, t_kick):
    """Tank running at 1.0 Vpp until t_run, then 50 mVpp, then 8 mVpp from 9.5 ns after the kick."""
    amplitude = np.where(t < t_run, 0.5, np.where(t < t_kick + 9.5e-9, 0.025, 0.004))
    return amplitude * np.sin(2 * math.pi * FIN * t)


def test_cli_ring(tmp_path):
    t = time_grid(23e-9)
    ring = ring_case(t, 9.5e-9, 10.5e-9)
    write_raw(tmp_path / "waves.raw", {"time": t, "v(xdut.tankp)": 1.2 + ring / 2,
                                       "v(xdut.tankn)": 1.2 - ring / 2})
    stress_files(tmp_path, t)
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=9.5e-9, t_kick=10.5e-9, cycles=20)
    figures = printed(run_cli("ring", tmp_path))
    assert list(figures) == ["ring_mvpp", "settle_pct", "stress_v"]
    assert figures["ring_mvpp"] == pytest.approx(8.0, abs=0.01)
    assert abs(figures["settle_pct"]) < 0.05

    # a settling window that reaches past the stop sees the amplitude fall
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=11.6e-9, t_kick=10.5e-9, cycles=20)
    assert printed(run_cli("ring", tmp_path))["settle_pct"] < -100

    # a window of 4 cycles, 1.7 ns, ends in time or just past the stop
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=9.5e-9, t_kick=10.5e-9, cycles=4)
    assert abs(printed(run_cli("ring", tmp_path))["settle_pct"]) < 0.05
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=10.0e-9, t_kick=10.5e-9, cycles=4)
    assert printed(run_cli("ring", tmp_path))["settle_pct"] < -100

    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=9.5e-9, t_kick=13.5e-9, cycles=20)
    assert run_cli("ring", tmp_path).returncode != 0
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_kick=10.5e-9, cycles=20)
    assert run_cli("ring", tmp_path).returncode != 0
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=23e-9, t_run=9.5e-9, t_kick=10.5e-9)
    assert run_cli("ring", tmp_path).returncode != 0


def test_cli_mismatch(tmp_path):
    folder = channel_folder(tmp_path, shifts=(0, degrees(2), degrees(-3.5), 0))
    figures = printed(run_cli("mismatch", folder))
    assert figures == {"divides": 1, "qerr_deg": pytest.approx(3.5, abs=1e-3),
                       "latch_offset_mv": pytest.approx(3.0, abs=0.05),
                       "settle_pct": pytest.approx(0, abs=0.05)}

    folder = channel_folder(tmp_path, **{"v(p3)": lambda t: np.zeros_like(t)})
    figures = printed(run_cli("mismatch", folder))
    assert figures["divides"] == 0 and figures["qerr_deg"] == 180


def late_shift(angle, cycles):
    """P2 moved by an angle over the last cycles of the run only."""
    def vector(t):
        v = four_phases(t)["v(p2)"]
        late = t > T_STOP - (cycles + 0.5) * T_OUT
        v[late] = four_phases(t[late], shifts=(0, 0, degrees(angle), 0))["v(p2)"]
        return v
    return vector


@pytest.mark.parametrize("cycles, low, high", [(8, 5.999, 6.001), (20, 2.0, 3.0)])
def test_mismatch_window_follows_cycles(tmp_path, cycles, low, high):
    # the mean phase of 20 cycles holds the move in 8 or 9 of them
    folder = channel_folder(tmp_path, cycles=cycles, **{"v(p2)": late_shift(6.0, 8)})
    figures = printed(run_cli("mismatch", folder))
    assert figures["divides"] == 1 and low < figures["qerr_deg"] < high


@pytest.mark.parametrize("cycles", [None, 2, 7.5])
def test_mismatch_window_without_whole_cycles_fails(tmp_path, cycles):
    folder = channel_folder(tmp_path)
    values = {"fin_hz": FIN, "vdd": VDD, "t_stop": T_STOP}
    if cycles is not None:
        values["cycles"] = cycles
    write_params(folder, **values)
    result = run_cli("mismatch", folder)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("sign", [1, -1])
def test_latch_offset_sign_and_size(sign):
    t = time_grid()
    swing = 0.2 * np.sin(2 * math.pi * FIN / 2 * t)
    waves = in_memory(t, {"v(xdut.ip)": 0.85 + swing + sign * 0.004, "v(xdut.in)": 0.85 - swing})
    start, stop = T_STOP - 20 * T_OUT, T_STOP
    assert measure.latch_offset_mv(waves, start, stop) == pytest.approx(sign * 4.0, abs=0.05)


def test_latch_offset_needs_both_outputs():
    t = time_grid()
    waves = in_memory(t, {"v(xdut.ip)": np.full_like(t, 0.9)})
    with pytest.raises(MeasureError):
        measure.latch_offset_mv(waves, T_STOP - 20 * T_OUT, T_STOP)


def test_cli_ripple(tmp_path):
    t = time_grid()
    write_raw(tmp_path / "clean.raw", {"time": t, **four_phases(t), **tank(t)})
    write_raw(tmp_path / "ripple.raw", {"time": t, **four_phases(t, shifts=(0, 0, 1.5 * PS, 0))})
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=T_STOP)
    figures = printed(run_cli("ripple", None, "--dir", str(tmp_path)))
    assert figures["edge_shift_ps"] == pytest.approx(1.5, abs=1e-4)
    assert abs(figures["settle_pct"]) < 0.05


def nan_at_one_sample(t):
    v = pulses(t, T_OUT * 0.6, 25)
    v[len(t) // 2] = np.nan
    return v


def truncate(path, size):
    path.write_bytes(path.read_bytes()[:-size])


DAMAGE = {
    "no waves":      lambda folder: (folder / "waves.raw").unlink(),
    "truncated":     lambda folder: truncate(folder / "waves.raw", 8000),
    "no vector":     lambda folder: channel_folder(folder, **{"i(vdd)": None}),
    "nan":           lambda folder: channel_folder(folder, **{"v(p2)": nan_at_one_sample}),
    "no parameter":  lambda folder: write_params(folder, fin_hz=FIN, t_stop=T_STOP),
    "vector echoed": lambda folder: (folder / "params.txt").write_text(
        "fin_hz 4.8E+09\nvdd 1.2 1.2 1.2\nt_stop 1.2E-08\n"),
    "short run":     lambda folder: write_params(folder, fin_hz=FIN, vdd=VDD, t_stop=1.21e-8),
    "no stress":     lambda folder: (folder / "stress.raw").unlink(),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_cli_fails_on_bad_input(tmp_path, damage):
    DAMAGE[damage](channel_folder(tmp_path))
    result = run_cli("typical", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("measure typical:")


# ------------------------------------------------------------------------------
# Settling of the divider input
# ------------------------------------------------------------------------------

def stepped_tank(t, first, last, start, stop):
    """Differential sine at 'first' Vpp up to the last quarter of the window, 'last' Vpp in it."""
    amplitude = np.where(t < stop - (stop - start) / 4, first / 2, last / 2)
    return amplitude * np.sin(2 * math.pi * FIN * t)


@pytest.mark.parametrize("first, last, expected", [(1.0, 1.02, 1.9608), (1.02, 1.0, -2.0),
                                                   (1.5, 1.5, 0.0)])
def test_settle_pct_sign_and_size(first, last, expected):
    t = time_grid()
    start, stop = T_STOP - 20 * T_OUT, T_STOP
    v = stepped_tank(t, first, last, start, stop)
    assert measure.settle_pct(t, v, start, stop) == pytest.approx(expected, abs=0.01)


def test_settle_pct_compares_quarters_of_the_window():
    t = time_grid()
    start, stop = T_STOP - 20 * T_OUT, T_STOP

    # a step before the window is not seen, one in the middle half is not either
    v = np.where(t < start, 0.5, 0.55) * np.sin(2 * math.pi * FIN * t)
    assert measure.settle_pct(t, v, start, stop) == pytest.approx(0, abs=0.01)
    middle = np.where((t > start + 7 * T_OUT) & (t < start + 13 * T_OUT), 0.8, 0.5)
    v = middle * np.sin(2 * math.pi * FIN * t)
    assert measure.settle_pct(t, v, start, stop) == pytest.approx(0, abs=0.01)


def test_settle_pct_fails_on_a_flat_or_empty_window():
    t = time_grid()
    with pytest.raises(MeasureError):
        measure.settle_pct(t, np.full_like(t, 1.2), T_STOP - 20 * T_OUT, T_STOP)
    with pytest.raises(MeasureError):
        measure.settle_pct(t, np.sin(2 * math.pi * FIN * t), T_STOP, T_STOP - T_OUT)
    with pytest.raises(MeasureError):
        measure.settle_pct(t, np.sin(2 * math.pi * FIN * t), T_STOP - 20 * T_OUT, T_STOP + T_OUT)


# ------------------------------------------------------------------------------
# Drawn core benches
# ------------------------------------------------------------------------------

def core_folder(folder, first=1.2, last=1.2, cycles=20, step_before=5):
    """Tank stepped from 'first' to 'last' Vpp a number of output cycles before the stop."""
    t = time_grid()
    start = T_STOP - 4 * step_before * T_OUT
    v = stepped_tank(t, first, last, start, T_STOP)
    write_raw(folder / "waves.raw", {"time": t, "v(tankp)": 1.2 + v / 2, "v(tankn)": 1.2 - v / 2})
    write_params(folder, fin_hz=FIN, vdd=VDD, t_stop=T_STOP, cycles=cycles)
    return folder


def test_cli_delivery(tmp_path):
    figures = printed(run_cli("delivery", core_folder(tmp_path, 1.2, 1.25)))
    assert list(figures) == ["input_vpp", "settle_pct"]
    assert figures["input_vpp"] == pytest.approx(1.25, abs=1e-3)
    assert figures["settle_pct"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("cycles, step_before, expected", [(8, 12, 0.0), (20, 12, 4.0), (8, 2, 4.0),
                                                           (20, 2, 4.0)])
def test_delivery_settling_window_follows_cycles(tmp_path, cycles, step_before, expected):
    # a step 12 output cycles before the stop falls before a window of 8 cycles
    # two output cycles catch the sine's peak to about 0.1%
    folder = core_folder(tmp_path, 1.2, 1.25, cycles=cycles, step_before=step_before)
    assert printed(run_cli("delivery", folder))["settle_pct"] == pytest.approx(expected, abs=0.15)


def test_cli_delivery_without_cycles_fails(tmp_path):
    core_folder(tmp_path)
    write_params(tmp_path, fin_hz=FIN, vdd=VDD, t_stop=T_STOP)
    assert run_cli("delivery", tmp_path).returncode != 0


def test_cli_delivery_needs_the_top_level_tank(tmp_path):
    channel_folder(tmp_path)
    assert run_cli("delivery", tmp_path).returncode != 0


def test_cli_tank(tmp_path):
    t = time_grid(23e-9)
    ring = ring_case(t, 0, 0.5e-9)
    write_raw(tmp_path / "waves.raw", {"time": t, "v(tankp)": 1.2 + ring / 2,
                                       "v(tankn)": 1.2 - ring / 2})
    write_params(tmp_path, vdd=VDD, t_kick=0.5e-9)
    figures = printed(run_cli("tank", tmp_path))
    assert figures == {"ring_mvpp": pytest.approx(8.0, abs=0.01)}
    (tmp_path / "params.txt").write_text("vdd 1.2\n")
    assert run_cli("tank", tmp_path).returncode != 0


def test_cli_needs_a_folder():
    assert run_cli("band", None).returncode != 0
