# ==============================================================================
# model_bench.py    Block runs, model fit and channel comparison
# ==============================================================================
"""Run the model's block decks and the channel once, and print the model figures."""

import os
import pathlib
import re
import resource
import shutil
import string
import subprocess
import sys
import threading
import time

import numpy as np

from quad import model
from quad.measure import MeasureError, settle_pct

ROOT            = pathlib.Path(__file__).resolve().parent.parent
DECKS           = ROOT / "model"
FIN             = 4.8e9
CYCLES          = 6
CHANNEL_CYCLES  = 16
OFFSET_LOW      = 10e3
OFFSET_HIGH     = 10e6
DRIVE_COPIES    = 5
NOMINAL_COPY    = 3
CORE_COPIES     = 5
CORE_SOURCE_OHM = 10
TRIP_SLACK      = 0.05
NOISE_RUNS      = ("delivery_noise", "divider_noise", "slice_noise")
FAILURE         = re.compile(r"^(error|.*simulation interrupted|.*timestep too small)",
                             re.I | re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice runs in the run folder
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.seconds = {}
        shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                    folder / ".spiceinit")

    def write(self, name, **values):
        text = (DECKS / f"{name}.sp").read_text()
        fields = dict(SIGNOFF_HEADER=self.header, SIGNOFF_NETLIST=self.netlist, ROOT=str(ROOT),
                      PDK_ROOT=os.environ["PDK_ROOT"])
        fields.update({key: f"{value:.6g}" for key, value in values.items()})
        text = string.Template(text).safe_substitute(fields)
        left = re.findall(r"\$\{\w+\}", text)
        if left:
            raise BenchError(f"{name}.sp: no value for {', '.join(left)}")
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        return deck

    def run(self, name, **values):
        deck = self.write(name, **values)
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        self.seconds[name] = time.monotonic() - start
        text = log.read_text(errors="replace")
        failure = FAILURE.search(text)
        if done.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
            raise BenchError(f"{name}.sp failed ({reason}); see {log}")


class Worker(threading.Thread):
    """One chain of runs; two chains keep two ngspice processes at most."""

    def __init__(self, steps):
        super().__init__()
        self.steps = steps
        self.error = None

    def run(self):
        # any failure stops the chain and is raised again by the main thread
        try:
            for step in self.steps:
                step()
        except Exception as error:
            self.error = error


# ------------------------------------------------------------------------------
# Block runs and their tables
# ------------------------------------------------------------------------------

def channel_figures(folder):
    waves = model.read_waves(folder / "channel.raw")
    stop = waves.time[-1]
    start = stop - CHANNEL_CYCLES / FIN
    tank = waves.vector("v(xdut.tankp)") - waves.vector("v(xdut.tankn)")
    latch = waves.vector("v(xdut.ip)") - waves.vector("v(xdut.in)")
    common = (waves.vector("v(xdut.ip)") + waves.vector("v(xdut.in)")) / 2
    inside = (waves.time >= start) & (waves.time <= stop)
    harmonics = model.phasors(waves.time, tank, FIN, CHANNEL_CYCLES)
    figures = {
        "vpp": float(tank[inside].max() - tank[inside].min()),
        "hd3_dbc": 20 * np.log10(abs(harmonics[3]) / abs(harmonics[1])),
        "settle_pct": settle_pct(waves.time, tank, start, stop),
        "latch_slope": model.crossing_slope(waves.time, latch, start, stop),
        "latch_common": float(np.mean(common[inside])),
    }
    return figures


def fit(folder):
    transfer = model.read_table(folder / "transfer.txt", ["line_v", "rest_a"],
                                ["yd", "zaa", "zta", "zss", "zts", "zst", "ztt"])
    line = model.read_table(folder / "line.txt", [], model.LINE_RUN)
    drive = model.drive_table(model.read_waves(folder / "drive.raw"), FIN, CYCLES,
                              [(f"v(r{k}p)", f"v(r{k}n)", f"i(vm{k}p)", f"i(vm{k}n)")
                               for k in range(1, DRIVE_COPIES + 1)])
    core = model.core_table(model.read_waves(folder / "core.raw"), FIN, CYCLES,
                            [(f"v(d{k}p)", f"v(d{k}n)", f"i(v{k}p)", f"i(v{k}n)")
                             for k in range(1, CORE_COPIES + 1)], CORE_SOURCE_OHM)
    return transfer, line, drive, core


def simulate(folder, runner):
    """Block runs on one chain, the channel and then the slice on the other."""
    found = {}

    def blocks_after_transfer():
        rest = model.read_table(folder / "transfer.txt", ["line_v", "rest_a"])
        runner.run("drive", vline=rest["line_v"])
        runner.run("core", rest=rest["rest_a"])

    def slice_at_latch_level():
        found["channel"] = channel_figures(folder)
        runner.run("slice_noise", common=found["channel"]["latch_common"])

    chains = [
        Worker([lambda: runner.run("channel"), slice_at_latch_level]),
        Worker([lambda: runner.run("line_ac"), lambda: runner.run("transfer_ac"), blocks_after_transfer,
                lambda: runner.run("delivery_noise"), lambda: runner.run("divider_noise")]),
    ]
    for chain in chains:
        chain.start()
    for chain in chains:
        chain.join()
    for chain in chains:
        if chain.error:
            raise chain.error

    for name in NOISE_RUNS:
        if "Using KLU" in (folder / f"{name}.log").read_text(errors="replace"):
            raise BenchError(f"{name}.sp ran with KLU, which gives wrong .noise results")
    return found["channel"]


def predict(folder):
    transfer, line, drive, core = fit(folder)
    drive_amplitude = drive.amplitude[NOMINAL_COPY]
    drive_first, drive_third = drive.at(drive_amplitude)
    lines = {h: model.line_abcd(line, h) for h in model.HARMONICS}
    admittance = {h: transfer[("yd", h)] for h in model.HARMONICS}
    z_core = {h: model.core_matrix(transfer, h) for h in model.HARMONICS}
    solution = model.solve_amplitude(drive_first, drive_third, lines, admittance, z_core, core, FIN)

    # composed network against the delivery copy of the same AC run
    composed = {}
    for h in model.HARMONICS:
        current, impedance = model.source_at_far_end(lines[h], admittance[h], 1.0)
        composed[h] = model.port_voltages(z_core[h], impedance, current, 0, 0)[1] / transfer[("zta", h)]

    notes = [
        f"model_vpp: model from the block runs (drive, core, line_ac, transfer_ac), "
        f"fundamental {abs(solution.first):.4f} V peak, third {abs(solution.third) * 1e3:.2f} mV peak",
        f"drive: receiver output {drive_amplitude:.4f} V peak, steering current {drive_first * 1e3:.4f} mA "
        f"fundamental, third {abs(drive_third) * 1e6:.1f} uA",
        "drive table: " + ", ".join(f"{a:.3f} V -> {i * 1e3:.3f} mA"
                                    for a, i in zip(drive.amplitude, drive.first)),
        f"core small-signal admittance {core.small * 1e6:.1f} uS, compression Y(a)-Y(0) in uS: "
        + ", ".join(f"{a:.2f} V -> {core.compression(a) * 1e6:.1f}" for a in core.amplitude),
        f"line A at f {lines[1][0, 0]:.4f}, at 3f {lines[3][0, 0]:.4f}; cascode source port "
        f"{z_core[1][0, 0]:.1f} ohm at f",
        "composed network over the delivery copy's tank transfer: "
        + ", ".join(f"{h}f {abs(value):.4f}" for h, value in composed.items()),
        f"large-signal over small-signal tank gain {solution.large_over_small:.3f}",
    ]
    return solution, notes


def jitter(folder, solution, channel):
    """Additive jitter in fs, an estimate from .noise.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so each part's noise comes from .noise at one operating point.
    The delivery path is taken at rest about the carrier, scaled by the tank's
    large-signal over small-signal gain, over the model's crossing slope. The
    divider at rest and one slice at its trip point are taken from 10 kHz to
    10 MHz over the latch-output slope of the channel run. The parts add in
    power.
    """
    upper_f, upper = model.read_spectrum(folder / "delivery_upper.txt")
    lower_f, lower = model.read_spectrum(folder / "delivery_lower.txt")
    carrier = (model.band_power(upper_f - FIN, upper[:, 0], OFFSET_LOW, OFFSET_HIGH)
               + model.band_power(FIN - lower_f[::-1], lower[::-1, 0], OFFSET_LOW, OFFSET_HIGH))
    carrier *= solution.large_over_small ** 2

    parts = model.read_noise_parts(folder / "delivery_parts.txt")
    share = model.rppd_share(parts)
    if not share > 0:
        raise BenchError("the rppd resistors make no noise in the delivery path's .noise run")

    trip = model.read_table(folder / "slice_trip.txt", ["trip", "ph"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if abs(trip["ph"] - vdd / 2) > TRIP_SLACK * vdd:
        raise BenchError(f"the slice output rests at {trip['ph']:.3f} V at its trip point, "
                         f"not near {vdd / 2:.3f} V")

    divider_f, divider = model.read_spectrum(folder / "divider_noise.txt")
    slice_f, slice_density = model.read_spectrum(folder / "slice_noise.txt", columns=4)
    parts_fs = {
        "delivery": model.jitter_fs(carrier, solution.crossing_slope()),
        "divider": model.jitter_fs(model.band_power(divider_f, divider[:, 0], OFFSET_LOW, OFFSET_HIGH),
                                   channel["latch_slope"]),
        "slices": model.jitter_fs(model.band_power(slice_f, slice_density[:, 0], OFFSET_LOW, OFFSET_HIGH),
                                  channel["latch_slope"]),
    }
    total = float(np.sqrt(sum(value ** 2 for value in parts_fs.values())))
    notes = [
        "jitter_fs: an estimate from .noise at operating points, since ngspice has no periodic noise "
        f"analysis and its devices are silent in transient; delivery {parts_fs['delivery']:.2f} fs (tank noise 10 kHz to 10 MHz either side of "
        "the carrier, scaled to the large-signal tank gain, over the model's crossing slope), "
        f"divider {parts_fs['divider']:.2f} fs (latch output noise at rest), slices "
        f"{parts_fs['slices']:.2f} fs (input noise at the trip point, {trip['trip'] * 1e3:.2f} mV), "
        "the last two over the transistors' latch-output slope",
        f"rppd share of the delivery path's output noise {100 * share:.1f}% "
        f"({parts['onoise_total'] * 1e6:.2f} uV rms over the upper 10 MHz)",
    ]
    return total, notes


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    try:
        runner = Runner(folder, header, netlist)
        channel = simulate(folder, runner)
        solution, model_notes = predict(folder)
        jitter_total, jitter_notes = jitter(folder, solution, channel)
    except (BenchError, model.ModelError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * (solution.vpp - channel["vpp"]) / channel["vpp"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"amp_error_pct = {abs(error_pct):.4g}")
    print(f"jitter_fs = {jitter_total:.4g}")
    print(f"model_vpp = {solution.vpp:.4g}")
    print(f"channel_vpp = {channel['vpp']:.4g}")
    print(f"model_hd3_dbc = {solution.hd3_dbc:.4g}")
    print(f"channel_hd3_dbc = {channel['hd3_dbc']:.4g}")
    print(f"settle_pct = {channel['settle_pct']:.4g}")
    notes = [
        f"amp_error_pct: model against transistors, {error_pct:+.2f}% signed, divider-input Vpp at "
        f"{FIN / 1e9:.1f} GHz, code 2",
        f"channel_vpp, channel_hd3_dbc, settle_pct: transistors, channel.sp with the extracted gm_driver "
        f"and tank_core, last {CHANNEL_CYCLES} input cycles after 9 ns",
        *model_notes,
        *jitter_notes,
        "seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in runner.seconds.items()),
        f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s",
    ]
    for note in notes:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
