# ==============================================================================
# test_sensitivity.py    Edge criterion and deck of the perturbation runs
# ==============================================================================

import numpy as np
import pytest

from quad import sensitivity
from quad.measure import MeasureError

CYCLES = 20


def edges(offset, drift=0.0, first=-2, last=CYCLES + 2):
    return np.array([k + offset + drift * k for k in range(first, last)])


# ------------------------------------------------------------------------------
# One edge a cycle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [(0.25, 90.0), (0.125, 45.0), (0.75, 270.0)])
def test_phase_of_evenly_spaced_edges(offset, expected):
    assert sensitivity.cycle_phase(edges(offset), 0.0, 1.0, CYCLES) == pytest.approx(expected)


def test_start_and_period_are_used():
    times = 4e-9 + (np.arange(-1, 22) + 0.25) * 0.5e-9
    assert sensitivity.cycle_phase(times, 4e-9, 0.5e-9, CYCLES) == pytest.approx(90.0)
    with pytest.raises(MeasureError):
        sensitivity.cycle_phase(times, 4e-9, 1e-9, 10)


def test_later_edges_read_later_in_both_orders():
    early, late = (sensitivity.cycle_phase(edges(offset), 0.0, 1.0, CYCLES) for offset in (0.1, 0.2))
    assert early < late
    late, early = (sensitivity.cycle_phase(edges(offset), 0.0, 1.0, CYCLES) for offset in (0.2, 0.1))
    assert early < late


def test_drifting_edge_across_the_window_start_counts_once():
    # The first edge falls before the window and the last one after it, as a
    # one-sigma step left ph3 at ss_hot; a fixed window counts 19.
    times = edges(-0.0016, drift=0.00024)
    fixed = times[(times >= 0) & (times < CYCLES)]
    assert len(fixed) == 19
    phase = sensitivity.cycle_phase(times, 0.0, 1.0, CYCLES)
    assert phase == pytest.approx((-0.0016 + 0.00024 * CYCLES / 2) * 360, abs=1e-3)


def test_choice_of_cycles_does_not_move_a_drifting_phase():
    # Either side of half a cycle the edges are numbered one cycle apart; a
    # plain mean would then differ by one cycle's drift, 0.72 degrees here.
    below = sensitivity.cycle_phase(edges(0.499, drift=0.002), 0.0, 1.0, CYCLES)
    above = sensitivity.cycle_phase(edges(0.501, drift=0.002), 0.0, 1.0, CYCLES)
    assert above - below == pytest.approx(0.72, abs=0.01)


def test_missing_pulse_fails():
    times = np.delete(edges(0.25), 9)
    with pytest.raises(MeasureError, match="19 edges in 20 cycles"):
        sensitivity.cycle_phase(times, 0.0, 1.0, CYCLES)


def test_extra_edge_fails():
    times = np.sort(np.append(edges(0.25), 7.6))
    with pytest.raises(MeasureError):
        sensitivity.cycle_phase(times, 0.0, 1.0, CYCLES)


def test_edges_at_the_clock_rate_fail():
    times = np.arange(-4, 2 * CYCLES + 4) * 0.5 + 0.1
    with pytest.raises(MeasureError):
        sensitivity.cycle_phase(times, 0.0, 1.0, CYCLES)


def test_no_edges_fail():
    with pytest.raises(MeasureError, match="no edges"):
        sensitivity.cycle_phase([], 0.0, 1.0, CYCLES)


# ------------------------------------------------------------------------------
# Phases from a raw file
# ------------------------------------------------------------------------------

NODES = sensitivity.OUTPUTS + sensitivity.PHASES


def write_raw(path, delays, drop=None):
    """ASCII raw file of sines about VDD/2 that rise at the given delays (turns)."""
    period, vdd = sensitivity.PERIOD, 1.08
    t = np.arange(0, sensitivity.SETTLE + (CYCLES + 1.5) * period, period / 400)
    columns = {"time": t, "v(vdd)": np.full_like(t, vdd),
               "v(ckp)": vdd + 0.3 * np.sin(4 * np.pi * t / period),
               "v(ckn)": vdd - 0.3 * np.sin(4 * np.pi * t / period)}
    for node in NODES:
        wave = vdd / 2 + 0.5 * np.sin(2 * np.pi * ((t - sensitivity.SETTLE) / period - delays[node]))
        if node == drop:
            missing = np.abs((t - sensitivity.SETTLE) / period - 8 - delays[node]) < 0.5
            wave[missing] = 0.0
        columns[f"v({node})"] = wave
    names = list(columns)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(t)):
        lines.append(f" {point}\t" + "\n\t".join(f"{columns[name][point]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_phases_of_a_known_raw_file(tmp_path):
    delays = {node: 0.1 * index for index, node in enumerate(NODES)}
    delays["ph3"] = -0.001
    write_raw(tmp_path / "known.raw", delays)
    phases = sensitivity.edge_phases(tmp_path / "known.raw")
    assert phases["p1_rise"] == pytest.approx(36.0, abs=0.01)
    assert phases["p1_fall"] == pytest.approx(216.0, abs=0.01)
    assert phases["p3_rise"] == pytest.approx(108.0, abs=0.01)
    assert phases["ph3_rise"] == pytest.approx(359.64, abs=0.01)
    assert phases["p0_peak"] == pytest.approx((0.54 + 0.5) / 1.08, abs=1e-3)
    assert phases["clock_vpp"] == pytest.approx(1.2, abs=1e-3)


def test_raw_file_with_a_missing_pulse_fails(tmp_path):
    delays = {node: 0.1 * index for index, node in enumerate(NODES)}
    write_raw(tmp_path / "runt.raw", delays, drop="p2")
    with pytest.raises(MeasureError, match="p2 rise"):
        sensitivity.edge_phases(tmp_path / "runt.raw")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text("Title: test\nNo. Variables: 3\n")
    with pytest.raises(MeasureError):
        sensitivity.edge_phases(tmp_path / "garbled.raw")


# ------------------------------------------------------------------------------
# Deck of one run
# ------------------------------------------------------------------------------

DECK = "title\n.param vpp=1.2 fin=4.8e9\n.control\n* perturbation\ntran 2p 12.6n\n.endc\n"
RUN = sensitivity.run_entry("xdiv.xmd1", "sg13_lv_nmos", {"w": 16e-6, "l": 0.13e-6}, "vt", 0.0027)


def test_clock_amplitude_by_corner():
    assert ".param vpp=1.14 fin=4.8e9" in sensitivity.deck_text(DECK, "ss_hot", None)
    assert sensitivity.deck_text(DECK, "ss_cold", None) == DECK


def test_perturbation_is_written_in():
    text = sensitivity.deck_text(DECK, "ss_hot", RUN)
    assert "alter @n.xdiv.xmd1.nsg13_lv_nmos[delvto]=0.0027\n" in text
    assert "* perturbation" not in text


def test_deck_without_amplitude_fails():
    with pytest.raises(sensitivity.SensitivityError, match="vpp"):
        sensitivity.deck_text(DECK.replace("vpp=1.2 ", ""), "ss_hot", None)


def test_deck_without_perturbation_line_fails():
    with pytest.raises(sensitivity.SensitivityError, match="perturbation"):
        sensitivity.deck_text(DECK.replace("* perturbation\n", ""), "ss_cold", RUN)


# ------------------------------------------------------------------------------
# Steps taken both ways
# ------------------------------------------------------------------------------

def shifts(value):
    return {edge: value for edge in sensitivity.EDGES}


def test_central_shift_removes_the_even_part():
    # +1.31 and -0.84 degrees for plus and minus one step: slope 1.075, not 1.31
    shift = sensitivity.central(shifts(1.31), shifts(-0.84))
    assert shift["p0_rise"] == pytest.approx(1.075)


def test_central_shift_follows_the_sign_in_both_orders():
    assert sensitivity.central(shifts(2.0), shifts(-1.0))["p3_fall"] == pytest.approx(1.5)
    assert sensitivity.central(shifts(-1.0), shifts(2.0))["p3_fall"] == pytest.approx(-1.5)


def test_central_shift_of_a_lost_run_is_none():
    assert sensitivity.central(None, shifts(1.0)) is None
    assert sensitivity.central(shifts(1.0), None) is None


def test_central_shift_with_a_missing_edge_fails():
    short = shifts(1.0)
    del short["ph2_fall"]
    with pytest.raises(sensitivity.SensitivityError, match="ph2_fall"):
        sensitivity.central(shifts(1.0), short)
