# ==============================================================================
# test_floor.py    Seed tables of the divider floor runs
# ==============================================================================

import math

import numpy as np
import pytest

from quad import floor


def log_text(lat=(0.5, -0.2, 0.1), out=(1.0, -2.0, 3.0), measured=1, divides=1):
    lines = ["divider_floor ss_cold: vin_vpp = 1.45"]
    lines += [f"divider_floor ss_cold: offset_deg_lat{k} = {value}" for k, value in enumerate(lat, 1)]
    lines += [f"divider_floor ss_cold: offset_deg_p{k} = {value}" for k, value in enumerate(out, 1)]
    lines.append(f"divider_floor ss_cold: latch_qerr_deg = {max(abs(v) for v in lat)}")
    lines.append(f"divider_floor ss_cold: divides = {divides}")
    lines.append(f"divider_floor ss_cold: qerr_deg = {max(abs(v) for v in out)}")
    lines.append(f"divider_floor ss_cold: measured = {measured}")
    return "\n".join(lines) + "\n"


def make_runs(root, outs, suffix=""):
    for seed, out in enumerate(outs, 1):
        folder = root / f"ss_cold_seed_{seed}{suffix}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log_text(out=out))
    return root


def test_read_run_keeps_signs(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(out=(1.5, -2.5, 0.25)))
    figures = floor.read_run(path)
    assert figures["offset_deg_p2"] == -2.5
    assert figures["qerr_deg"] == 2.5
    assert figures["offset_deg_lat1"] == 0.5


@pytest.mark.parametrize("text", [
    log_text().replace("offset_deg_p3", "offset_deg_q3"),
    log_text().replace("qerr_deg = 3.0", "qerr_deg = 3.0x"),
    log_text(measured=0),
    "",
])
def test_read_run_refuses_a_missing_or_garbled_figure(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(floor.FloorError):
        floor.read_run(path)


def test_read_run_accepts_a_run_that_does_not_divide(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("divider_floor ss_cold: divides = 0\ndivider_floor ss_cold: measured = 1\n")
    assert floor.read_run(path)["divides"] == 0


def test_missing_seed_fails(tmp_path):
    make_runs(tmp_path, [(1, 1, 1), (2, 2, 2)])
    with pytest.raises(floor.FloorError):
        floor.collect(tmp_path, "ss_cold", range(1, 4))


def test_spread_is_the_sample_sigma(tmp_path):
    outs = [(1, 0, 0), (-1, 0, 0), (3, 0, 0), (-3, 0, 0)]
    runs = floor.collect(make_runs(tmp_path, outs), "ss_cold", range(1, 5))
    sigma = floor.spread(runs, floor.OUTPUTS)
    assert sigma["p1"] == pytest.approx(math.sqrt(20 / 3))
    assert sigma["p2"] == 0


@pytest.mark.parametrize("outs, seed", [([(1, 0, 0), (0, -5, 0)], 2), ([(0, -5, 0), (1, 0, 0)], 1)])
def test_worst_picks_the_larger_in_either_order(tmp_path, outs, seed):
    runs = floor.collect(make_runs(tmp_path, outs), "ss_cold", range(1, 3))
    assert floor.worst(runs, "qerr_deg") == (5, seed)
    assert floor.within(runs, "qerr_deg") == 1


def test_worst_of_seeds_known_answer():
    # The median of the largest of 40 magnitudes of N(0, 1) is 2.384.
    assert floor.worst_of_seeds([[4.0]], trials=20000) == pytest.approx(2 * 2.384, rel=0.02)


def test_worst_of_seeds_refuses_a_bad_covariance():
    with pytest.raises(floor.FloorError):
        floor.worst_of_seeds(np.ones((2, 3)))
    with pytest.raises(floor.FloorError):
        floor.worst_of_seeds([[-1.0]])


def test_main_prints_each_seed(tmp_path, capsys):
    make_runs(tmp_path, [(1, 0, 0), (0, -5, 0), (2, 2, 2)])
    assert floor.main(["--root", str(tmp_path), "--seeds", "3"]) == 0
    text = capsys.readouterr().out
    assert "worst 5.00 deg (seed 2)" in text
    assert floor.main(["--root", str(tmp_path), "--seeds", "4"]) == 1


def test_main_refuses_an_unknown_variant(tmp_path):
    with pytest.raises(SystemExit):
        floor.main(["--root", str(tmp_path), "--variant", "slices"])


@pytest.mark.parametrize("sigmas, factors", [((3, 4), (21, 28)), ((4, 3), (28, 21))])
def test_least_power_known_answer_in_either_order(sigmas, factors):
    found, power = floor.least_power(sigmas, (1, 1), 1)
    assert found == pytest.approx(factors)
    assert power == pytest.approx(49)
    assert np.sqrt(np.sum(np.array(sigmas) ** 2 / found)) == pytest.approx(1)


def test_least_power_weighs_the_dearer_share():
    found, power = floor.least_power((1, 1), (4, 1), 1)
    assert found == pytest.approx((1.5, 3))
    assert power == pytest.approx(9)


@pytest.mark.parametrize("arguments", [((1, 2), (1,), 1), ((1, -2), (1, 1), 1), ((1, 2), (1, 1), 0)])
def test_least_power_refuses_bad_input(arguments):
    with pytest.raises(floor.FloorError):
        floor.least_power(*arguments)


def test_level_fit_known_slopes():
    generator = np.random.default_rng(3)
    levels = generator.normal(0, 0.005, size=(40, 3))
    excess = np.column_stack([300 * levels[:, 0], -500 * levels[:, 1] + 0.2, 40 * levels[:, 2]])
    slopes, explained = floor.level_fit(levels, excess)
    assert slopes[0] == pytest.approx([300, 0, 0], abs=1e-6)
    assert slopes[1] == pytest.approx([0, -500, 0], abs=1e-6)
    assert slopes[2] == pytest.approx([0, 0, 40], abs=1e-6)
    assert explained == pytest.approx([1, 1, 1])


def test_level_fit_refuses_too_few_seeds():
    with pytest.raises(floor.FloorError):
        floor.level_fit(np.zeros((4, 3)), np.zeros((4, 3)))
    with pytest.raises(floor.FloorError):
        floor.level_fit(np.zeros((10, 3)), np.zeros((9, 3)))


class FakeWaves:
    path = "fake.raw"

    def __init__(self):
        # uneven steps, crowded in the first half, as a simulator leaves them
        self.time = np.concatenate([np.arange(0, 12e-9, 1e-12), np.arange(12e-9, 20e-9, 10e-12)])
        swing = np.sin(2 * np.pi * 2.4e9 * self.time)
        self.nodes = {"ip": 0.8 + 0.2 * swing + 0.004, "in": 0.8 - 0.2 * swing,
                      "qp": 0.8 + 0.15 * swing, "qn": 0.8 - 0.15 * swing + 0.002}

    def node(self, name):
        return self.nodes[name]


def test_latch_levels_signs_and_swing():
    levels = floor.latch_levels(FakeWaves())
    assert levels[0] == pytest.approx(0.004, abs=2e-4)
    assert levels[1] == pytest.approx(-0.002, abs=2e-4)
    assert levels[2] == pytest.approx(0.2, abs=0.01)


def test_latch_levels_refuse_a_short_run():
    waves = FakeWaves()
    waves.time = waves.time / 4
    with pytest.raises(floor.FloorError):
        floor.latch_levels(waves)
