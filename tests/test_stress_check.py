# ==============================================================================
# test_stress_check.py    Device-voltage check over the channel runs
# ==============================================================================

import pytest

from quad import stress_check


def make_runs(root, values):
    for bench in stress_check.BENCHES:
        for number, value in enumerate(values):
            folder = root / bench / f"tt_{number}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(
                f"stress_v = {value}\n# stress_v worst device n.x{number}.xm1 vds {value} V\n")
    return root


def pending(root, text):
    path = root / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("values", [(1.2, 1.6), (1.6, 1.2)])
def test_over_rating_fails_in_either_order(tmp_path, values, capsys):
    runs = make_runs(tmp_path / "runs", values)
    assert stress_check.main(runs, pending(tmp_path, "model  not built\n")) == 1
    assert "worst 1.600 V" in capsys.readouterr().out


def test_below_rating_passes(tmp_path):
    runs = make_runs(tmp_path / "runs", (1.2, 1.49))
    assert stress_check.main(runs, pending(tmp_path, "")) == 0


def test_listed_miss_passes(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs", (1.75, 1.2))
    assert stress_check.main(runs, pending(tmp_path, "stress_v  1.75 V at ff_cold\n")) == 0
    assert "listed miss" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no runs", "no post", "garbled", "no device", "no pending"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    runs = make_runs(tmp_path / "runs", (1.2,))
    log = runs / "band" / "tt_0" / "post.log"
    target = pending(tmp_path, "")
    if damage == "no runs":
        runs = tmp_path / "empty"
    elif damage == "no post":
        log.unlink()
    elif damage == "garbled":
        log.write_text("stress_v = 1.2.3\n# stress_v worst device n.x0.xm1 vds 1.2 V\n")
    elif damage == "no device":
        log.write_text("stress_v = 1.2\n")
    else:
        target.unlink()
    assert stress_check.main(runs, target) == 1
