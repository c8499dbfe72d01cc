# ==============================================================================
# test_curves.py    Frequency sweep deck of the datasheet curves
# ==============================================================================

import pytest

from quad import curves

TEMPLATE = """title
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/fixture.spice
.param code=0 edge=0
.param fin={(5.2-0.15*(code+edge))*1e9}
.end
"""


def test_sweep_deck_sets_code_and_frequency():
    text = curves.sweep_deck(TEMPLATE, 3, 4.65)
    assert ".param code=3 edge=0" in text
    assert ".param fin=4.65e9\n" in text
    assert "$ROOT/benches/fixture.spice" in text


@pytest.mark.parametrize("template", [TEMPLATE.replace(".param fin=", ".param f="),
                                      TEMPLATE + ".param fin=5e9\n"])
def test_sweep_deck_needs_one_frequency_line(template):
    with pytest.raises(curves.SweepError):
        curves.sweep_deck(template, 0, 5.0)
