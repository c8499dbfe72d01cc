# ==============================================================================
# test_rising_path.py    Stage delays and rail levels of the rising path
# ==============================================================================

import math

import numpy as np
import pytest

from quad import rising_path
from quad.floor import FloorError

# crossing times after the latch crossing, ps
BASE = {"y": 70.0, "y1": 165.0, "y2": 240.0, "ph": 305.0, "z": 380.0, "p": 450.0}


def log_text(times=None, highs=None, lows=None, vdd=1.08, divides=1, measured=1):
    times = times or {}
    highs = highs or {}
    lows = lows or {}
    lines = [f"vdd = {vdd}", "vin_vpp = 1.449", f"divides = {divides}"]
    for node in rising_path.LATCH_NODES:
        lines.append(f"high_v_{node} = {highs.get(node, 1.02)}")
        lines.append(f"low_v_{node} = {lows.get(node, 0.60)}")
    for k in range(4):
        for node in rising_path.SLICE_NODES:
            lines.append(f"high_v_{node}_{k} = {highs.get(f'{node}_{k}', 1.05)}")
            lines.append(f"low_v_{node}_{k} = {lows.get(f'{node}_{k}', 0.02)}")
    for k in range(4):
        lines.append(f"mid_v_y_{k} = 0.53")
        for node in rising_path.PHASE_NODES:
            lines.append(f"at_ps_{node}_{k} = {times.get(f'{node}_{k}', BASE[node])}")
        for node in rising_path.GATE_NODES:
            lines.append(f"at_ps_{node}_{(k - 1) % 4} = {times.get(f'{node}_{(k - 1) % 4}', BASE[node])}")
    lines.append(f"measured = {measured}")
    return "\n".join(lines) + "\n"


def make_runs(root, logs, corner="ss_cold"):
    for seed, text in enumerate(logs, 1):
        folder = root / f"{corner}_seed_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return root


def gather(root, count):
    return rising_path.collect(root, "ss_cold", range(1, count + 1))


# ------------------------------------------------------------------------------
# Stage delays
# ------------------------------------------------------------------------------

def test_stages_of_p0_follow_the_phase_of_slice_1(tmp_path):
    times = {"y_1": 80.0, "y1_1": 190.0, "ph_1": 330.0, "z_0": 420.0, "p_0": 500.0}
    runs = gather(make_runs(tmp_path, [log_text(times), log_text()]), 2)
    delays = rising_path.stage_delays(runs)
    assert delays.shape == (2, 4, 6)
    assert delays[0, 0] == pytest.approx([80, 110, 50, 90, 90, 80])
    assert delays[0, 1] == pytest.approx([70, 95, 75, 65, 75, 70])
    assert delays[0, 0].sum() == pytest.approx(500)


def test_sigma_of_one_stage_and_of_the_difference(tmp_path):
    # slice 1's first stage (Y-Y1 of P0) moves by -3, +3, -1, +1 ps over four seeds
    shifts = (-3.0, 3.0, -1.0, 1.0)
    logs = [log_text({"y1_1": BASE["y1"] + shift, "y2_1": BASE["y2"], "ph_1": BASE["ph"]}) for shift in shifts]
    runs = gather(make_runs(tmp_path, logs), 4)
    delays = rising_path.stage_delays(runs)
    sigma = rising_path.stage_sigma(delays)
    expected = math.sqrt(20 / 3)
    assert sigma[0, 1] == pytest.approx(expected)
    assert sigma[0, 2] == pytest.approx(expected)
    assert sigma[0, 0] == 0
    assert sigma[0, 6] == 0
    differences = rising_path.difference_sigma(delays)
    assert differences.shape == (3, 7)
    assert differences[:, 1] == pytest.approx([expected] * 3)
    assert differences[:, 6] == pytest.approx([0, 0, 0])


def test_difference_sigma_is_of_the_sum_not_of_the_parts(tmp_path):
    # P2's converter and output stage move together: the whole path moves by twice the step
    steps = (-2.0, 2.0, -2.0, 2.0)
    logs = []
    for step in steps:
        times = {f"{node}_3": BASE[node] + step for node in rising_path.PHASE_NODES}
        times.update({"z_2": BASE["z"] + step, "p_2": BASE["p"] + 2 * step})
        logs.append(log_text(times))
    runs = gather(make_runs(tmp_path, logs), 4)
    differences = rising_path.difference_sigma(rising_path.stage_delays(runs))
    sigma = math.sqrt(16 / 3)
    assert differences[1, 0] == pytest.approx(sigma)
    assert differences[1, 5] == pytest.approx(sigma)
    assert differences[1, 6] == pytest.approx(2 * sigma)
    assert differences[0, 6] == 0
    assert differences[2, 6] == 0


def test_a_later_p0_lowers_every_difference_sign_alike(tmp_path):
    logs = [log_text({"p_0": BASE["p"] + shift}) for shift in (0.0, 4.0, 8.0)]
    delays = rising_path.stage_delays(gather(make_runs(tmp_path, logs), 3))
    paths = delays.sum(axis=2)
    assert paths[:, 1] - paths[:, 0] == pytest.approx([0, -4, -8])
    assert rising_path.difference_sigma(delays)[:, 6] == pytest.approx([4, 4, 4])


# ------------------------------------------------------------------------------
# Rail levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_rail_levels_pick_the_worst_in_either_order(tmp_path, order):
    low_high = log_text(highs={"y1_2": 0.81}, lows={"y1_3": 0.05})
    high_low = log_text(highs={"y1_0": 0.95}, lows={"y1_1": 0.162})
    logs = [low_high, high_low] if order == 0 else [high_low, low_high]
    runs = gather(make_runs(tmp_path, logs), 2)
    (high, high_seed, high_slice), (low, low_seed, low_slice) = rising_path.rail_levels(runs, "y1")
    assert high == pytest.approx(0.81 / 1.08)
    assert (high_seed, high_slice) == (1 + order, 2)
    assert low == pytest.approx(0.162 / 1.08)
    assert (low_seed, low_slice) == (2 - order, 1)


def test_rail_table_says_which_nodes_rail(tmp_path):
    logs = [log_text(lows={"y1_0": 0.13}), log_text()]
    table = rising_path.rail_table(gather(make_runs(tmp_path, logs), 2)).splitlines()
    rows = {line.split()[0]: line for line in table[1:]}
    assert rows["y1"].endswith("no")
    assert rows["y2"].endswith("yes")
    assert rows["ip"].endswith("no")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    log_text().replace("at_ps_z_2 = ", "at_ps_zz_2 = "),
    log_text().replace("at_ps_y1_3 = 165.0", "at_ps_y1_3 = 165.0ps"),
    log_text().replace("at_ps_p_1 = 450.0", "at_ps_p_1 = nan"),
    log_text().replace("low_v_ab_0 = 0.02", "low_v_ab_0 = inf"),
    log_text(measured=0),
    log_text(divides=0),
    log_text(vdd=0),
    log_text().replace("measured = 1\n", ""),
    "",
])
def test_a_missing_or_garbled_run_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(FloorError):
        rising_path.read_run(path)


def test_a_missing_seed_fails(tmp_path):
    make_runs(tmp_path, [log_text(), log_text()])
    with pytest.raises(FloorError):
        gather(tmp_path, 3)


def test_cli_names_every_bad_seed(tmp_path, capsys):
    make_runs(tmp_path, [log_text(), log_text(measured=0), log_text(), log_text(divides=0)])
    assert rising_path.main(["--root", str(tmp_path), "--seeds", "5"]) == 1
    printed = capsys.readouterr()
    assert "ss_cold_seed_2/run.log: a measure failed" in printed.err
    assert "ss_cold_seed_4/run.log: an output or latch pair misses" in printed.err
    assert "ss_cold_seed_5/run.log is missing" in printed.err
    assert "2 seeds, seeds 2, 4, 5 left out as failed" in printed.out


def test_cli_with_fewer_than_two_good_seeds_prints_no_table(tmp_path, capsys):
    make_runs(tmp_path, [log_text(), log_text(divides=0)])
    assert rising_path.main(["--root", str(tmp_path), "--seeds", "2"]) == 1
    assert "total" not in capsys.readouterr().out


def test_cli_prints_both_tables(tmp_path, capsys):
    make_runs(tmp_path, [log_text({"p_0": BASE["p"] + shift}) for shift in (0.0, 4.0, 8.0)])
    assert rising_path.main(["--root", str(tmp_path), "--seeds", "3"]) == 0
    printed = capsys.readouterr().out
    assert "total" in printed and "lowest high" in printed
    assert "P1 4.00 ps" in printed
