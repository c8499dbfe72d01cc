# ==============================================================================
# model.py    Harmonic transfer and additive jitter of the channel
# ==============================================================================
"""Divider-input amplitude by describing functions, jitter from .noise.

Phasors are differential. A voltage is v = VP - VN, and a current is the half
difference of the currents pushed into the P and N pins, so that Z = V / I is
the differential impedance that a floating AC current source measures. A
waveform y(t) is sum_k Re(Y_k exp(j k w t)).
"""

import math
import pathlib

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from quad.measure import MeasureError, read_raw

HARMONICS     = (1, 3)
TABLE_POINTS  = 720
SOLVER_POINTS = 400
LINE_RUN      = ("open_near", "open_far", "short_near", "short_far")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Block-run files
# ------------------------------------------------------------------------------

def read_table(path, scalars=(), phasors=()):
    """Lines 'name value' and 'name harmonic real imaginary' of one block run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: {line.strip()!r} holds a word where a number belongs") from None
        if len(numbers) == 1:
            key, value = fields[0], numbers[0]
        elif len(numbers) == 3 and numbers[0] in HARMONICS:
            key, value = (fields[0], int(numbers[0])), complex(numbers[1], numbers[2])
        else:
            raise ModelError(f"{path}:{number}: expected 'name value' or 'name harmonic re im', "
                             f"got {line.strip()!r}")
        if not np.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} is not finite")
        if key in values:
            raise ModelError(f"{path}:{number}: {key} is given twice")
        values[key] = value

    wanted = list(scalars) + [(name, harmonic) for name in phasors for harmonic in HARMONICS]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(map(str, missing))}")
    return values


def read_waves(path):
    try:
        return read_raw(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def read_spectrum(path, columns=2):
    """Frequency and noise density columns written by ngspice's wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ModelError(f"{path} holds a value that is not a number") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ModelError(f"{path}: expected {columns} columns and two rows or more, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1::2] < 0):
        raise ModelError(f"{path}: a density is negative or not finite")
    return table[:, 0], table[:, 1::2]


def read_noise_parts(path):
    """Integrated output noise of each device, in V rms, from ngspice's noise2 plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    parts = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("onoise_total"):
            try:
                parts[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"{path}: {line.strip()!r} has no number") from None
    if "onoise_total" not in parts:
        raise ModelError(f"{path} has no onoise_total")
    return parts


def rppd_share(parts):
    """Share of the output noise power from the kit's rppd resistors (instance NR1 of r3_cmc).

    The OSDI resistor lists each noise source and an aggregate that does not
    equal their sum, so only the named sources are added.
    """
    power = sum(value ** 2 for name, value in parts.items()
                if ".nr1_body" in name or ".nr1_end" in name)
    return power / parts["onoise_total"] ** 2


# ------------------------------------------------------------------------------
# Fourier phasors over whole periods
# ------------------------------------------------------------------------------

def phasors(t, y, frequency, cycles, orders=HARMONICS, points_per_cycle=64):
    """Phasors Y_k of the last whole cycles of y, for each order k."""
    stop = t[-1]
    start = stop - cycles / frequency
    if start < t[0]:
        raise ModelError(f"{cycles} cycles at {frequency:.4g} Hz do not fit in the run")
    times, first = np.unique(t, return_index=True)
    span = slice(max(np.searchsorted(times, start) - 3, 0), len(times))
    spline = CubicSpline(times[span], y[first][span])
    samples = spline(start + np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle))
    spectrum = np.fft.rfft(samples) / len(samples)

    # the window starts at 'start', so rotate each phasor back to time zero
    return {k: 2 * spectrum[k * cycles] * np.exp(-2j * math.pi * k * frequency * start) for k in orders}


def rotated(first, third):
    """Third harmonic against the fundamental taken as real and positive."""
    unit = first / abs(first)
    return third * np.conj(unit) ** 3


# ------------------------------------------------------------------------------
# Describing functions
# ------------------------------------------------------------------------------

class Drive:
    """Steering current of the gm driver against the receiver output amplitude."""

    def __init__(self, amplitude, first, third):
        order = np.argsort(amplitude)
        self.amplitude = np.asarray(amplitude, dtype=float)[order]
        self.first = np.asarray(first, dtype=float)[order]
        self.third = np.asarray(third, dtype=complex)[order]
        if len(self.amplitude) < 2 or np.any(np.diff(self.amplitude) <= 0):
            raise ModelError("the drive table needs two or more distinct amplitudes")

    def at(self, amplitude):
        if not self.amplitude[0] <= amplitude <= self.amplitude[-1]:
            raise ModelError(f"drive amplitude {amplitude:.3g} V is outside the table")
        first = float(np.interp(amplitude, self.amplitude, self.first))
        third = complex(np.interp(amplitude, self.amplitude, self.third.real),
                        np.interp(amplitude, self.amplitude, self.third.imag))
        return first, third


class Core:
    """Tank core admittance Y(a) = I1 / V1 and third-harmonic current against tank amplitude a."""

    def __init__(self, amplitude, admittance, third):
        order = np.argsort(amplitude)
        self.amplitude = np.asarray(amplitude, dtype=float)[order]
        admittance = np.asarray(admittance, dtype=complex)[order]
        third = np.asarray(third, dtype=complex)[order]
        if len(self.amplitude) < 3 or np.any(np.diff(self.amplitude) <= 0):
            raise ModelError("the core table needs three or more distinct amplitudes")
        self.small = admittance[0]
        self._admittance = [PchipInterpolator(self.amplitude, admittance.real),
                            PchipInterpolator(self.amplitude, admittance.imag)]
        self._third = [PchipInterpolator(self.amplitude, third.real),
                       PchipInterpolator(self.amplitude, third.imag)]

    def span(self):
        return self.amplitude[0], self.amplitude[-1]

    def compression(self, amplitude):
        """Y(a) - Y(0): what the large swing adds to the small-signal tank."""
        amplitude = min(max(amplitude, self.amplitude[0]), self.amplitude[-1])
        real, imag = (float(part(amplitude)) for part in self._admittance)
        return complex(real, imag) - self.small

    def third(self, amplitude):
        real, imag = (float(part(amplitude)) for part in self._third)
        return complex(real, imag)


def drive_table(waves, frequency, cycles, copies):
    """Drive from the drive run: receiver output and drain-meter currents of each copy."""
    amplitude, first, third = [], [], []
    for rx_p, rx_n, meter_p, meter_n in copies:
        v = phasors(waves.time, waves.vector(rx_p) - waves.vector(rx_n), frequency, cycles)

        # a meter between drain and line carries the current the driver pushes into the line
        i = phasors(waves.time, (waves.vector(meter_p) - waves.vector(meter_n)) / 2, frequency, cycles)
        amplitude.append(abs(v[1]))
        first.append(abs(i[1]))
        third.append(rotated(i[1], i[3]))
    return Drive(amplitude, first, third)


def core_table(waves, frequency, cycles, copies, resistance):
    """Core from the core run: source nodes and source currents of each copy."""
    amplitude, admittance, third = [], [], []
    for node_p, node_n, source_p, source_n in copies:
        # a source's branch current flows into its positive node, so the pin takes its negative
        pin_p = -waves.vector(source_p)
        pin_n = -waves.vector(source_n)
        voltage = (waves.vector(node_p) - resistance * pin_p) - (waves.vector(node_n) - resistance * pin_n)
        v = phasors(waves.time, voltage, frequency, cycles)
        i = phasors(waves.time, (pin_p - pin_n) / 2, frequency, cycles)
        amplitude.append(abs(v[1]))
        admittance.append(i[1] / v[1])
        third.append(rotated(v[1], i[3]))
    return Core(amplitude, admittance, third)


# ------------------------------------------------------------------------------
# Line and port networks
# ------------------------------------------------------------------------------

def line_abcd(table, harmonic):
    """ABCD of the line from 1 A into its near end, far end open and then shorted.

    With I2 leaving the far end, V1 = A V2 + B I2 and I1 = C V2 + D I2. Open,
    I2 = 0 gives A = V1/V2 and C = 1/V2; shorted, V2 = 0 gives B = V1/I2 and
    D = 1/I2.
    """
    open_near, open_far, short_near, short_far = (table[(name, harmonic)] for name in LINE_RUN)
    return np.array([[open_near / open_far, short_near / short_far],
                     [1 / open_far, 1 / short_far]])


def lossless_abcd(z0, electrical_length):
    """ABCD of a lossless line of impedance z0 and length beta*l in radians."""
    c, s = math.cos(electrical_length), math.sin(electrical_length)
    return np.array([[c, 1j * z0 * s], [1j * s / z0, c]])


def source_at_far_end(abcd, driver_admittance, current):
    """Norton current and impedance of a driver with output admittance Yd seen through the line.

    With I2 leaving the far end, V1 = A V2 + B I2 and I1 = C V2 + D I2, and
    I1 = Id - Yd V1 at the driver.
    """
    (a, b), (c, d) = abcd
    short = current / (d + driver_admittance * b)
    impedance = (d + driver_admittance * b) / (c + driver_admittance * a)
    return short, impedance


def core_matrix(table, harmonic):
    """Z of the cascode and tank two-port, source port first, tank port second."""
    return np.array([[table[("zss", harmonic)], table[("zst", harmonic)]],
                     [table[("zts", harmonic)], table[("ztt", harmonic)]]])


def port_voltages(z_core, source_impedance, source_current, tank_admittance, tank_current):
    """Voltages at the source and tank ports with a Norton source on the first port."""
    admittance = np.linalg.inv(z_core) + np.diag([1 / source_impedance, tank_admittance])
    return np.linalg.solve(admittance, np.array([source_current, tank_current]))


# ------------------------------------------------------------------------------
# Amplitude solution
# ------------------------------------------------------------------------------

class Solution:
    def __init__(self, first, third, frequency, large_over_small):
        self.first = first
        self.third = third
        self.frequency = frequency
        self.large_over_small = large_over_small
        theta = 2 * math.pi * np.arange(TABLE_POINTS) / TABLE_POINTS
        self.theta = theta
        self.wave = np.real(first * np.exp(1j * theta) + third * np.exp(3j * theta))

    @property
    def vpp(self):
        return float(self.wave.max() - self.wave.min())

    @property
    def hd3_dbc(self):
        return 20 * math.log10(abs(self.third) / abs(self.first))

    def crossing_slope(self):
        """Mean |dv/dt| where the waveform crosses zero, in V/s."""
        omega = 2 * math.pi * self.frequency
        slope = np.real(1j * self.first * np.exp(1j * self.theta)
                        + 3j * self.third * np.exp(3j * self.theta)) * omega
        signs = np.sign(self.wave)
        crossings = np.flatnonzero(signs != np.roll(signs, -1))
        if len(crossings) == 0:
            raise ModelError("the model waveform never crosses zero")
        return float(np.mean(np.abs(slope[crossings])))


def solve_amplitude(drive_first, drive_third, line, driver_admittance, z_core, core, frequency):
    """Fundamental and third harmonic of the divider input.

    The tank amplitude a solves a = |V_T(a)|, with V_T the tank port voltage
    when the core's compression Y(a) - Y(0) shunts the tank. The third
    harmonic then follows from the driver's and the core's third-harmonic
    currents through the same network at 3f, with no compression there.
    """
    source_current, source_impedance = source_at_far_end(line[1], driver_admittance[1], drive_first)

    def tank(amplitude):
        return port_voltages(z_core[1], source_impedance, source_current,
                             core.compression(amplitude), 0)[1]

    def mismatch(amplitude):
        return abs(tank(amplitude)) - amplitude

    # A tank that the pair would make oscillate has further, unstable roots at
    # small amplitude, so the largest root is taken.
    low, high = core.span()
    grid = np.linspace(max(low, 1e-6), high, SOLVER_POINTS)
    errors = np.array([mismatch(amplitude) for amplitude in grid])
    if errors[-1] >= 0:
        raise ModelError(f"the tank amplitude exceeds the core table's {high:.3g} V")
    above = np.flatnonzero(errors > 0)
    if len(above) == 0:
        raise ModelError("the tank amplitude falls below the core table")
    amplitude = brentq(mismatch, grid[above[-1]], grid[above[-1] + 1], xtol=1e-7)
    first = tank(amplitude)

    # third harmonic, phases referred to the fundamental at the tank
    unit = first / abs(first)
    drive_current_3, drive_impedance_3 = source_at_far_end(line[3], driver_admittance[3], drive_third)
    third = port_voltages(z_core[3], drive_impedance_3, drive_current_3, 0,
                          -core.third(amplitude) * unit ** 3)[1]

    # The tank's large-signal gain over its small-signal gain scales the
    # noise that the delivery path leaves about the carrier.
    small = port_voltages(z_core[1], source_impedance, source_current, 0, 0)[1]
    large_over_small = abs(first / small)
    return Solution(first, third, frequency, large_over_small)


# ------------------------------------------------------------------------------
# Additive jitter, an estimate from .noise
# ------------------------------------------------------------------------------

def band_power(frequency, density, low, high):
    """Integral of density^2 between two frequencies, V^2, trapezoidal on the given points."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"the noise sweep has fewer than two points from {low:.3g} to {high:.3g} Hz")
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def jitter_fs(noise_power, slope):
    """RMS edge displacement of noise of a given power on an edge of a given slope."""
    if slope <= 0:
        raise ModelError("edge slope is not positive")
    return 1e15 * math.sqrt(noise_power) / slope


def crossing_slope(t, v, start, stop):
    """Mean slope of v at its rising zero crossings within a window, in V/s."""
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if len(rising) < 2:
        raise ModelError("fewer than two rising crossings in the window")
    return float(np.mean((v[rising + 1] - v[rising]) / (t[rising + 1] - t[rising])))
