# ==============================================================================
# test_review_nominal.py    Cells held at nominal in a mismatch review run
# ==============================================================================

import pytest

from quad import review

NETLIST = """.subckt pair A B VDD VSS
XM1  A  B  VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2    ; input
XM2  B  A  VDD VDD sg13_lv_pmos w=8u l=0.2u
XR1  VDD A  VSS rppd w=2u l=4u b=0
C1   A  VSS 2f
XL0  A  VDD VSS serializer_load
.ends pair
"""


def test_only_kit_devices_are_held():
    text, changed = review.without_mismatch(NETLIST)
    assert changed == 3
    lines = text.splitlines()
    assert lines[1] == "XM1  A  B  VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 mm_ok=0   ; input"
    assert lines[2].endswith("w=8u l=0.2u mm_ok=0")
    assert lines[3].endswith("b=0 mm_ok=0")
    assert lines[4] == "C1   A  VSS 2f"
    assert lines[5] == "XL0  A  VDD VSS serializer_load"


@pytest.mark.parametrize("text", [
    NETLIST.replace("ng=2", "ng=2 mm_ok=1"),
    NETLIST.replace("l=0.2u\n", "l=0.2u\n+ as=0\n", 1),
    ".subckt empty A\nC1 A 0 1f\n.ends\n",
])
def test_held_netlist_refuses_what_it_cannot_change(text):
    with pytest.raises(SystemExit):
        review.without_mismatch(text)


def test_cell_folder_writes_only_the_held_cell(tmp_path):
    review.cell_folder(tmp_path / "cells", False, ("pulse_buffer",))
    held = tmp_path / "cells" / "pulse_buffer.spice"
    assert not held.is_symlink()
    text = held.read_text()
    devices = [line for line in text.splitlines()
               if line[:1] == "X" and any(kind in line.split(";")[0].split()
                                           for kind in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"))]
    assert len(devices) > 30
    assert all("mm_ok=0" in line for line in devices)
    assert text.count("mm_ok=0") == len(devices)
    assert (tmp_path / "cells" / "divider.spice").is_symlink()


def test_cell_folder_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        review.cell_folder(tmp_path / "cells", False, ("pulse_bufer",))
