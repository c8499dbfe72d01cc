# ==============================================================================
# test_quadrature.py    Mismatch combination, sampling and worst-of picks
# ==============================================================================

import json
import pathlib

import numpy as np
import pytest

from quad import quadrature

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KIT = {"sg13_lv_nmos": {"avt": 3.9e-9, "dl": 2e-9, "dw": 4e-9},
       "sg13_lv_pmos": {"avt": 2.2e-9, "dl": 2e-9, "dw": 4e-9}}


def two_devices():
    return quadrature.load(CASES / "sensitivity_two_devices.json")


def rise(record):
    return quadrature.columns(record, [f"{output}_rise" for output in quadrature.OUTPUTS])


# ------------------------------------------------------------------------------
# Kit sigmas and combination
# ------------------------------------------------------------------------------

def test_threshold_sigma_scales_with_area():
    size = {"w": 4e-6, "l": 1e-6, "m": 1}
    assert quadrature.sigmas("sg13_lv_nmos", size, KIT)["vt"] == pytest.approx(1.95e-3)
    assert quadrature.sigmas("sg13_lv_pmos", size, KIT)["vt"] == pytest.approx(1.1e-3)


def test_two_devices_by_hand():
    # NMOS 1x1 um: sigma 3.9 mV, one step of 3.9 mV moves p1 by 2 deg.
    # PMOS 4x1 um: sigma 1.1 mV, a step of 2.2 mV moves p2 by 3 deg, so 1.5 deg.
    record = two_devices()
    _, A = quadrature.matrix(record, KIT)
    absolute, centred = quadrature.output_sigma(A, rise(record))
    assert absolute == pytest.approx([0, 2.0, 1.5, 0])
    assert centred == pytest.approx([0.625, np.sqrt(2.390625), np.sqrt(1.515625), 0.625])
    assert quadrature.difference_sigma(A, rise(record)) == pytest.approx([2.0, 1.5, 0])


def test_rotated_copy_moves_the_next_output():
    record = two_devices()
    record["devices"][0]["placements"] = [["xb1.xa", 1]]
    _, A = quadrature.matrix(record, KIT)
    absolute, _ = quadrature.output_sigma(A, rise(record))
    assert absolute == pytest.approx([0, 0, np.hypot(2.0, 1.5), 0])


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def test_samples_follow_the_analytic_sigma():
    record = two_devices()
    _, A = quadrature.matrix(record, KIT)
    columns = rise(record)
    shifts = quadrature.draw(A, 2000, seed=7)
    _, centred = quadrature.output_sigma(A, columns)
    spread = quadrature.places(90 * np.arange(4) + shifts[:, columns]).std(axis=0)
    assert spread == pytest.approx(centred, rel=0.06)
    assert np.array_equal(shifts, quadrature.draw(A, 2000, seed=7))


def test_corner_yield_of_the_hand_case():
    result = quadrature.corner_yield(two_devices(), KIT, samples=2000, seed=3)
    assert result["baseline_error"] == pytest.approx(0)
    # 80 deg at VDD/2 peaking at 95% of VDD: 80 * 0.3 / 0.45
    assert result["width_minimum"] == pytest.approx([80 * 0.3 / 0.45] * 4)
    assert result["division_yield"] == 1.0
    assert result["peak_yield"] == 1.0
    assert 0 < result["qerr_yield"] <= 1


# ------------------------------------------------------------------------------
# Sensitivity file
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(quadrature.QuadratureError, match="missing"):
        quadrature.load(tmp_path / "sensitivity_ss_cold.json")


def test_garbled_file_fails():
    with pytest.raises(quadrature.QuadratureError, match="not a sensitivity file"):
        quadrature.load(CASES / "sensitivity_garbled.json")


def test_shift_that_is_not_a_number_fails():
    with pytest.raises(quadrature.QuadratureError, match="not a finite number"):
        quadrature.load(CASES / "sensitivity_bad_shift.json")


def test_missing_run_fails(tmp_path):
    record = json.loads((CASES / "sensitivity_two_devices.json").read_text())
    del record["runs"][1]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record))
    with pytest.raises(quadrature.QuadratureError, match="no l run"):
        quadrature.matrix(quadrature.load(path), KIT)


# ------------------------------------------------------------------------------
# Worst-of picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phases, expected", [
    ([0, 90, 180, 270 + 8], 6.0),
    ([8, 90, 180, 270], 6.0),
    ([0, 90 - 8, 180, 270], 6.0),
    ([-8, 90, 180, 270], 6.0),
])
def test_quadrature_error_takes_the_largest_departure(phases, expected):
    assert quadrature.quadrature_error(phases)[0] == pytest.approx(expected)


def test_error_after_first_output():
    assert quadrature.error_after_first([0, 90, 180, 270 + 8])[0] == pytest.approx(8.0)
    assert quadrature.error_after_first([8, 90, 180, 270])[0] == pytest.approx(8.0)


def test_quadrature_error_wraps_around_the_cycle():
    assert quadrature.quadrature_error([350, 80, 170, 260])[0] == pytest.approx(0)


@pytest.mark.parametrize("order", [("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")])
def test_worst_corner_in_both_orders(order):
    values = {"ss_cold": {"qerr_yield": 0.2}, "ss_hot": {"qerr_yield": 0.6}}
    results = {name: values[name] for name in order}
    assert quadrature.worst(results, "qerr_yield") == "ss_cold"


def test_division_needs_every_output_wide_enough():
    widths = np.array([[80, 80, 80, 80], [80, 29, 80, 80], [31, 31, 31, 31]])
    assert list(quadrature.divides(widths, [30] * 4)) == [True, False, True]


# ------------------------------------------------------------------------------
# Perturbation runs
# ------------------------------------------------------------------------------

def test_flipped_start_state_is_removed():
    from quad import sensitivity
    base = {edge: 10.0 for edge in sensitivity.EDGES}
    flipped = {edge: 190.5 for edge in sensitivity.EDGES}
    assert sensitivity.state_shifts(flipped, base)["p0_rise"] == pytest.approx(0.5)
    straddling = dict(flipped, p1_rise=188.0, p2_rise=10.0 + 179.0, p3_rise=10.0 - 179.0)
    shifted = sensitivity.state_shifts(straddling, base)
    assert [shifted[f"p{k}_rise"] for k in range(4)] == pytest.approx([0.5, -2.0, -1.0, 1.0])


def test_latch_pair_rotates_onto_its_twin(tmp_path):
    from quad import sensitivity
    cell = tmp_path / "pair.spice"
    cell.write_text(".subckt pair A B T VSS\n"
                    "XM1 A B T VSS sg13_lv_nmos w=2u l=0.13u\n"
                    "XM2 B A T VSS sg13_lv_nmos w=2u l=0.13u\n"
                    "XM3 T VSS VSS VSS sg13_lv_nmos w=4u l=0.5u\n"
                    ".ends pair\n")
    ports, elements = sensitivity.subcircuit(cell, "pair")
    step = sensitivity.automorphism(ports, elements, {"a": "b", "b": "a", "t": "t", "vss": "vss"})
    assert step == {"xm1": "xm2", "xm2": "xm1", "xm3": "xm3"}
    assert sensitivity.automorphism(ports, elements, {"a": "t", "b": "a", "t": "b", "vss": "vss"}) is None


# ------------------------------------------------------------------------------
# Report of both corners
# ------------------------------------------------------------------------------

def corner_result(name, scale, clock):
    record = two_devices()
    record["corner"] = name
    record["baseline"]["clock_vpp"] = clock
    for run in record["runs"]:
        run["shift"] = {edge: scale * value for edge, value in run["shift"].items()}
    return quadrature.corner_yield(record, KIT, samples=2000, seed=3)


@pytest.mark.parametrize("order", [("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")])
def test_report_prints_both_corners_and_the_worst(order):
    from quad import yield_report
    made = {"ss_cold": corner_result("ss_cold", 1.0, 1.163), "ss_hot": corner_result("ss_hot", 3.0, 1.104)}
    assert made["ss_hot"]["qerr_yield"] < made["ss_cold"]["qerr_yield"]
    text = yield_report.report({name: made[name] for name in order}, 1.0)
    assert "ss_cold: 6 draws, clock 1.16 Vpp at the divider input" in text
    assert "ss_hot: 6 draws, clock 1.10 Vpp at the divider input" in text
    assert f"worst corner ss_hot: {100 * made['ss_hot']['qerr_yield']:.1f} %" in text


# ------------------------------------------------------------------------------
# Division threshold of two blocks
# ------------------------------------------------------------------------------

def with_collapse(*thresholds):
    record = two_devices()
    record["collapse"] = [{"threshold": value} for value in thresholds]
    return record


@pytest.mark.parametrize("thresholds", [(40.0, 79.0), (79.0, 40.0)])
def test_wider_collapse_threshold_sets_division_in_both_orders(thresholds):
    both = quadrature.corner_yield(with_collapse(*thresholds), KIT, samples=2000, seed=3)
    alone = quadrature.corner_yield(with_collapse(79.0), KIT, samples=2000, seed=3)
    assert both["threshold"] == 79.0
    assert both["division_yield"] == alone["division_yield"]
    assert 0 < both["division_yield"] < 1


def test_single_collapse_entry_is_still_read():
    record = two_devices()
    record["collapse"] = {"threshold": 79.0}
    assert quadrature.corner_yield(record, KIT, samples=200, seed=3)["threshold"] == 79.0


def test_collapse_without_threshold_fails():
    record = two_devices()
    record["collapse"] = [{"threshold": 60.0}, {"run": "xdiv.xmh1.l+5e-09"}]
    with pytest.raises(quadrature.QuadratureError, match="collapse threshold"):
        quadrature.corner_yield(record, KIT, samples=200, seed=3)


@pytest.mark.parametrize("entries", [
    [{"threshold": 54.0, "bound": ""}, {"threshold": 69.0, "bound": quadrature.KEPT}],
    [{"threshold": 69.0, "bound": quadrature.KEPT}, {"threshold": 54.0, "bound": ""}],
])
def test_block_kept_at_every_step_does_not_set_a_found_threshold(entries):
    assert quadrature.division_threshold(entries) == 54.0


def test_bound_is_used_when_no_block_lost_its_pulse():
    entries = [{"threshold": 69.0, "bound": quadrature.KEPT}, {"threshold": 58.0, "bound": quadrature.KEPT}]
    assert quadrature.division_threshold(entries) == 69.0
    assert quadrature.division_threshold([]) == 0.0
