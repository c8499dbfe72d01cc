# ==============================================================================
# test_run_check.py    Device voltage and settling over the sign-off runs
# ==============================================================================

import pytest

from quad import run_check

BENCHES = {"channel": ("typical", "band", "ring", "mismatch", "ripple"), "crossings": ("band",),
           "core": ("delivery",)}


def make_runs(root, stress=(1.2,), settle=(0.1,)):
    for config, benches in BENCHES.items():
        for bench in benches:
            for number in range(max(len(stress), len(settle))):
                folder = root / config / "spec" / bench / f"tt_{number}"
                folder.mkdir(parents=True)
                lines = [f"settle_pct = {settle[number % len(settle)]}"]
                if bench in ("typical", "band", "ring"):
                    lines.append(f"stress_v = {stress[number % len(stress)]}")
                (folder / "post.log").write_text("\n".join(lines) + "\n")
    return root


def pending(root, text):
    path = root / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("values", [(1.2, 1.6), (1.6, 1.2)])
def test_over_rating_fails_in_either_order(tmp_path, values, capsys):
    runs = make_runs(tmp_path / "runs", stress=values)
    assert run_check.main(runs, pending(tmp_path, "model  not built\n"), True) == 1
    assert "stress_v over 8 runs, worst 1.6" in capsys.readouterr().out


@pytest.mark.parametrize("values", [(0.2, -1.5), (-1.5, 0.2), (1.5, 0.2)])
def test_unsettled_run_fails_either_sign_and_order(tmp_path, values, capsys):
    runs = make_runs(tmp_path / "runs", settle=values)
    assert run_check.main(runs, pending(tmp_path, ""), True) == 1
    assert "settle_pct not within 1% in 7 runs" in capsys.readouterr().out


def test_within_bounds_passes(tmp_path):
    runs = make_runs(tmp_path / "runs", stress=(1.2, 1.49), settle=(-0.99, 1.0))
    assert run_check.main(runs, pending(tmp_path, ""), True) == 0


@pytest.mark.parametrize("figure", ["stress_v", "settle_pct"])
def test_listed_miss_passes_only_its_own_figure(tmp_path, figure, capsys):
    runs = make_runs(tmp_path / "runs", stress=(1.75,), settle=(3.0,))
    assert run_check.main(runs, pending(tmp_path, f"{figure}  over its bound\n"), True) == 1
    assert "listed miss" in capsys.readouterr().out
    both = pending(tmp_path, "stress_v  1.75 V\nsettle_pct  3%\n")
    assert run_check.main(runs, both, True) == 0


def test_crossing_runs_are_held_too(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    (runs / "crossings" / "spec" / "band" / "tt_0" / "post.log").write_text("settle_pct = 1.2\nstress_v = 1.51\n")
    assert run_check.main(runs, pending(tmp_path, ""), True) == 1
    out = capsys.readouterr().out
    assert "crossings/band/tt_0" in out
    assert "stress_v over 4 runs, worst 1.51" in out


def test_core_runs_are_needed_only_with_a_core(tmp_path):
    runs = make_runs(tmp_path / "runs")
    for log in (runs / "core").rglob("post.log"):
        log.unlink()
    assert run_check.main(runs, pending(tmp_path, ""), False) == 0
    assert run_check.main(runs, pending(tmp_path, ""), True) == 1


@pytest.mark.parametrize("damage", ["no runs", "no post", "garbled", "no figure", "twice",
                                    "no pending"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    runs = make_runs(tmp_path / "runs")
    log = runs / "channel" / "spec" / "band" / "tt_0" / "post.log"
    target = pending(tmp_path, "")
    if damage == "no runs":
        runs = tmp_path / "empty"
    elif damage == "no post":
        log.unlink()
    elif damage == "garbled":
        log.write_text("settle_pct = 0.1\nstress_v = 1.2.3\n")
    elif damage == "no figure":
        log.write_text("stress_v = 1.2\n")
    elif damage == "twice":
        log.write_text("settle_pct = 0.1\nsettle_pct = 0.2\nstress_v = 1.2\n")
    else:
        target.unlink()
    assert run_check.main(runs, target, True) == 1
