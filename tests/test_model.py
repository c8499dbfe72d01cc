# ==============================================================================
# test_model.py    Known answers of the harmonic-transfer model
# ==============================================================================

import math

import numpy as np
import pytest

from quad import model

FREQUENCY = 4.8e9
CYCLES = 6


class FakeWaves:
    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


# ------------------------------------------------------------------------------
# Tanh pair on a resistive tank
# ------------------------------------------------------------------------------

def tanh_core(amplitudes, tail, knee, resistance=10.0, phase=0.7):
    """Core run of a cross-coupled tanh pair: it pushes tail*tanh(v/knee) into the tank."""
    time = np.arange(0, 2 * CYCLES / FREQUENCY, 1 / (FREQUENCY * 400))
    vectors, copies = {}, []
    for k, amplitude in enumerate(amplitudes, 1):
        v = amplitude * np.cos(2 * math.pi * FREQUENCY * time + phase)
        pin = -tail * np.tanh(v / knee)
        vectors[f"v(d{k}p)"] = 1.2 + v / 2 + resistance * pin
        vectors[f"v(d{k}n)"] = 1.2 - v / 2 - resistance * pin
        vectors[f"i(v{k}p)"] = -pin
        vectors[f"i(v{k}n)"] = pin
        copies.append((f"v(d{k}p)", f"v(d{k}n)", f"i(v{k}p)", f"i(v{k}n)"))
    return model.core_table(FakeWaves(time, vectors), FREQUENCY, CYCLES, copies, resistance)


def ideal_cascode(core, resistance):
    """Source port passes its current into a tank of the given resistance and the pair's small signal."""
    tank = 1 / (1 / resistance + core.small)
    return np.array([[50.0, 0], [tank, tank]])


def solve(core, drive, resistance, third_resistance):
    straight = np.eye(2, dtype=complex)
    lines = {1: straight, 3: straight}
    admittance = {1: 1e-9, 3: 1e-9}
    z_core = {1: ideal_cascode(core, resistance),
              3: np.array([[50.0, 0], [third_resistance, third_resistance]])}
    return model.solve_amplitude(drive, 0, lines, admittance, z_core, core, FREQUENCY)


def test_hard_limited_pair_adds_four_over_pi_of_its_tail():
    tail, drive, resistance = 0.25e-3, 0.5e-3, 1e3
    core = tanh_core(np.linspace(0.002, 1.6, 60), tail, knee=1e-4)
    solution = solve(core, drive, resistance, third_resistance=200.0)

    expected = resistance * (drive + 4 / math.pi * tail)
    assert abs(solution.first) == pytest.approx(expected, rel=3e-3)

    # a square current of the tail carries -1/3 of its fundamental at 3f,
    # which the pair draws from the tank
    third = -200.0 * 4 / (3 * math.pi) * tail
    assert solution.third / (solution.first / abs(solution.first)) ** 3 == pytest.approx(third, rel=0.1)


def test_linear_pair_follows_small_signal_gain():
    tail, knee, drive, resistance = 0.1e-3, 10.0, 0.4e-3, 1e3
    core = tanh_core(np.linspace(0.002, 1.6, 20), tail, knee)
    solution = solve(core, drive, resistance, third_resistance=200.0)
    assert abs(solution.first) == pytest.approx(resistance * drive / (1 - resistance * tail / knee), rel=2e-3)


def test_core_table_reads_negative_conductance():
    tail, knee = 0.3e-3, 0.05
    core = tanh_core([0.001, 0.5, 1.0], tail, knee)
    assert core.small.real == pytest.approx(-tail / knee, rel=1e-3)
    assert abs(core.small.imag) < 1e-3 * tail / knee
    assert core.compression(1.0).real == pytest.approx(tail / knee - 4 / math.pi * tail / 1.0, rel=2e-2)


def test_amplitude_beyond_table_is_refused():
    core = tanh_core(np.linspace(0.002, 0.5, 10), 0.25e-3, knee=1e-4)
    with pytest.raises(model.ModelError, match="exceeds"):
        solve(core, 0.5e-3, 1e3, third_resistance=200.0)


def test_drive_table_keeps_third_against_fundamental():
    time = np.arange(0, 2 * CYCLES / FREQUENCY, 1 / (FREQUENCY * 400))
    omega = 2 * math.pi * FREQUENCY
    vectors, copies = {}, []
    for k, level in enumerate((0.2, 0.6), 1):
        theta = omega * time + 1.1
        vectors[f"v(r{k}p)"] = level / 2 * np.cos(theta)
        vectors[f"v(r{k}n)"] = -level / 2 * np.cos(theta)
        current = 1e-3 * level * (np.cos(theta) - 0.1 * np.cos(3 * theta))
        vectors[f"i(vm{k}p)"] = current
        vectors[f"i(vm{k}n)"] = -current
        copies.append((f"v(r{k}p)", f"v(r{k}n)", f"i(vm{k}p)", f"i(vm{k}n)"))
    drive = model.drive_table(FakeWaves(time, vectors), FREQUENCY, CYCLES, copies)
    first, third = drive.at(0.4)
    assert first == pytest.approx(0.4e-3, rel=1e-3)
    assert third == pytest.approx(-0.04e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Line two-port
# ------------------------------------------------------------------------------

def stub_table(z0, length):
    """AC run of a lossless line: an open stub shows -j z0 cot(bl), a shorted one j z0 tan(bl)."""
    table = {}
    for harmonic in model.HARMONICS:
        angle = harmonic * length
        table[("open_near", harmonic)] = -1j * z0 / math.tan(angle)
        table[("open_far", harmonic)] = -1j * z0 / math.sin(angle)
        table[("short_near", harmonic)] = 1j * z0 * math.tan(angle)
        table[("short_far", harmonic)] = 1 / math.cos(angle)
    return table


def test_line_two_port_matches_lossless_abcd():
    z0, length = 46.0, math.radians(30)
    table = stub_table(z0, length)
    for harmonic in model.HARMONICS:
        measured = model.line_abcd(table, harmonic)
        assert measured == pytest.approx(model.lossless_abcd(z0, harmonic * length), abs=1e-9)


def test_matched_line_delays_the_current():
    z0, length = 46.0, math.radians(30)
    abcd = model.line_abcd(stub_table(z0, length), 1)
    current, impedance = model.source_at_far_end(abcd, 0, 1e-3)
    load = current * impedance / (impedance + z0)
    assert abs(load) == pytest.approx(1e-3, rel=1e-9)
    assert np.angle(load) == pytest.approx(-length, abs=1e-9)


# ------------------------------------------------------------------------------
# Block-run files
# ------------------------------------------------------------------------------

def test_table_reads_scalars_and_phasors(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("* rest\nline_v 0.62\nyd 1 2e-4 1e-3\nyd 3 3e-4 3e-3\n")
    table = model.read_table(path, ["line_v"], ["yd"])
    assert table["line_v"] == 0.62
    assert table[("yd", 3)] == complex(3e-4, 3e-3)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_table(tmp_path / "transfer.txt", ["line_v"])
    with pytest.raises(model.ModelError, match="missing"):
        model.read_waves(tmp_path / "core.raw")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_spectrum(tmp_path / "divider_noise.txt")


@pytest.mark.parametrize("text, reason", [
    ("line_v 0.62\nyd 1 2e-4\n", "expected"),
    ("line_v 0.62\nyd 1 2e-4 1e-3\nyd 3 nan 0\n", "not finite"),
    ("line_v 0.62\nyd 1 2e-4 1e-3\nyd 1 2e-4 1e-3\n", "twice"),
    ("line_v 0.62\nyd 1 2e-4 1e-3\n", "lacks"),
    ("line_v zero\n", "word"),
])
def test_garbled_block_run_fails(tmp_path, text, reason):
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=reason):
        model.read_table(path, ["line_v"], ["yd"])


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "core.raw"
    header = ["Title: core", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
              "No. Points: 4", "Variables:", "\t0\ttime\ttime", "\t1\tv(d1p)\tvoltage", "Binary:"]
    path.write_bytes("\n".join(header).encode() + b"\n" + np.zeros(5).tobytes())
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_waves(path)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "slice_noise.txt"
    path.write_text(" 1e4 3e-7 1e4 1e-2\n 2e4 oops 2e4 1e-2\n")
    with pytest.raises(model.ModelError):
        model.read_spectrum(path, columns=4)


def test_rppd_share_adds_named_sources_only():
    parts = {
        "onoise_total": 5e-6,
        "onoise_total_n.xr1.nr1": 9e-6,
        "onoise_total_n.xr1.nr1_body thermal noise": 3e-6,
        "onoise_total_n.xr1.nr1_end 1 resistance thermal noise": 0.0,
        "onoise_total_r2_thermal": 4e-6,
    }
    assert model.rppd_share(parts) == pytest.approx(0.36)


def test_bench_fit_fails_on_an_empty_run_folder(tmp_path):
    from quad import model_bench

    with pytest.raises(model.ModelError, match="transfer.txt is missing"):
        model_bench.fit(tmp_path)
