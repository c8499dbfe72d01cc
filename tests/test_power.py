# ==============================================================================
# test_power.py    Supply split of the top cell and block powers
# ==============================================================================

import pytest

from quad import power

TOP = """* top
.subckt katydid_quad INP INN P0 VDD VSS
XRX  INP INN RXP RXN VDD VSS receiver
XLN  RXP RXN LBP LBN VSS line_tm2
XLT  LBP LBN VDD inductor_ct ldiff=6.7n
XPB0 RXP RXN P0 VDD VSS pulse_buffer   ; slice
XPB1 RXN RXP P1 VDD VSS pulse_buffer
CW   RXP VSS 5f
.ends
"""


def test_split_moves_each_vdd_pin_to_its_own_port():
    subckt, instances = power.split_top(TOP)
    lines = subckt.splitlines()
    assert instances == ["XRX", "XLT", "XPB0", "XPB1"]
    assert lines[0] == ".subckt katydid_quad_split INP INN P0 VDD VSS VDD_XRX VDD_XLT VDD_XPB0 VDD_XPB1"
    assert lines[1] == "XRX INP INN RXP RXN VDD_XRX VSS receiver"
    assert lines[2] == "XLN  RXP RXN LBP LBN VSS line_tm2"
    assert lines[3] == "XLT LBP LBN VDD_XLT inductor_ct ldiff=6.7n"
    assert lines[4] == "XPB0 RXP RXN P0 VDD_XPB0 VSS pulse_buffer   ; slice"
    assert lines[6] == "CW   RXP VSS 5f"
    assert lines[-1] == ".ends katydid_quad_split"


@pytest.mark.parametrize("text, message", [
    (TOP.replace("XLT  LBP", "XQQ  LBP"), "booked to no block"),
    (TOP.replace("XPB1 RXN RXP P1 VDD VSS pulse_buffer", "XPB1 RXN RXP P1\n+ VDD VSS pulse_buffer"), "continued"),
    (TOP.replace(".ends\n", ""), "exactly one"),
    (TOP.replace(" VDD VSS\n", " VCC VSS\n", 1), "no VDD port"),
])
def test_split_refuses_a_top_cell_it_cannot_split(text, message):
    with pytest.raises(power.PowerError, match=message):
        power.split_top(text)


def log(tmp_path, values):
    path = tmp_path / "run.log"
    path.write_text("\n".join(f"power_split tt: power_{name}_mw = {value}" for name, value in values.items()) + "\n")
    return path


def test_blocks_sum_their_instances_in_either_order(tmp_path):
    instances = ["XRX", "XPB0", "XPB1", "XLT"]
    values = {"XRX": 4.0, "XPB0": 1.5, "XPB1": 0.25, "XLT": 3.0, "reference_and_load": 0.5}
    blocks = power.by_block(power.read_powers(log(tmp_path, values), instances), instances)
    assert blocks == {"receiver": 4.0, "pulse_buffer": 1.75, "tank_core": 3.0,
                      "reference and serializer load": 0.5}
    swapped = dict(values, XPB0=0.25, XPB1=1.5)
    assert power.by_block(power.read_powers(log(tmp_path, swapped), instances), instances)["pulse_buffer"] == 1.75
    assert power.table(blocks).splitlines()[-1].split()[-1] == "9.250"


def test_missing_or_garbled_power_fails(tmp_path):
    instances = ["XRX", "XPB0"]
    with pytest.raises(power.PowerError, match="XPB0"):
        power.read_powers(log(tmp_path, {"XRX": 4.0, "reference_and_load": 0.5}), instances)
    with pytest.raises(power.PowerError, match="not a number"):
        power.read_powers(log(tmp_path, {"XRX": "4.0e", "XPB0": 1.0, "reference_and_load": 0.5}), instances)
    with pytest.raises(power.PowerError, match="not finite"):
        power.read_powers(log(tmp_path, {"XRX": "nan", "XPB0": 1.0, "reference_and_load": 0.5}), instances)


def test_missing_log_fails(tmp_path):
    with pytest.raises(power.PowerError, match="missing"):
        power.read_powers(tmp_path / "run.log", ["XRX"])
