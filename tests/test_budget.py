"""CPU budget ratios of a sign-off run."""

import pytest

from sisbam import budget


def write_run(root, carrier, psrr):
    """A run folder with the given analysis seconds per corner."""
    for corner in budget.CORNERS:
        log = root / "spec" / "carrier" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"Note: something\nTotal analysis time (seconds) = {carrier[corner]}\n")
        for index, seconds in enumerate(psrr[corner], 1):
            log = root / "spec" / "psrr" / f"{corner}_sample_{index}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"Total analysis time (seconds) = {seconds}\n")
    return root


CARRIER = {"typical": 3600, "slow_cold": 3000, "fast_hot": 2400}
PSRR = {"typical": [100, 140], "slow_cold": [90], "fast_hot": [60, 60, 90]}


def test_ratios_have_known_values(tmp_path):
    rows = dict((name, value) for name, value, bound in
                budget.ratios(budget.run_times(write_run(tmp_path, CARRIER, PSRR)), 5400))
    assert rows["psrr_cost_typical"] == pytest.approx(120 / 3600)
    assert rows["psrr_cost_slow_cold"] == pytest.approx(90 / 3000)
    assert rows["psrr_cost_fast_hot"] == pytest.approx(70 / 2400)
    assert rows["ci_time"] == pytest.approx(5400 / 3600)


def test_wall_ratio_takes_the_longest_carrier_in_either_order(tmp_path):
    swapped = {"typical": 2400, "slow_cold": 3000, "fast_hot": 3600}
    for index, carrier in enumerate((CARRIER, swapped)):
        times = budget.run_times(write_run(tmp_path / str(index), carrier, PSRR))
        rows = dict((name, value) for name, value, bound in budget.ratios(times, 3600))
        assert rows["ci_time"] == pytest.approx(1.0)


def test_bounds_follow_the_plan():
    assert budget.PSRR_RATIO_MAX == pytest.approx(0.048)
    assert budget.WALL_RATIO_MAX == pytest.approx(1.44)


def test_missing_carrier_log_fails(tmp_path):
    write_run(tmp_path, CARRIER, PSRR)
    (tmp_path / "spec" / "carrier" / "slow_cold" / "run.log").unlink()
    with pytest.raises(budget.BudgetError, match="slow_cold"):
        budget.run_times(tmp_path)


def test_log_without_analysis_time_fails(tmp_path):
    write_run(tmp_path, CARRIER, PSRR)
    (tmp_path / "spec" / "psrr" / "typical_sample_2" / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(budget.BudgetError, match="no analysis time"):
        budget.run_times(tmp_path)


def test_corner_without_psrr_samples_fails(tmp_path):
    write_run(tmp_path, CARRIER, {"typical": [100], "slow_cold": [], "fast_hot": [60]})
    with pytest.raises(budget.BudgetError, match="no psrr sample at slow_cold"):
        budget.run_times(tmp_path)


def test_missed_ratio_fails_unless_pending(tmp_path, capsys):
    run = write_run(tmp_path / "run", CARRIER, PSRR)
    empty = tmp_path / "pending"
    empty.write_text("# nothing open\n")
    listed = tmp_path / "pending_listed"
    listed.write_text("ci_time  over the plan\n")
    assert budget.main([str(run), "--wall", "3600", "--pending", str(empty)]) == 0
    assert budget.main([str(run), "--wall", "7200", "--pending", str(empty)]) == 1
    assert "ci_time = 2.0000 (at most 1.4400) MISSED" in capsys.readouterr().out
    assert budget.main([str(run), "--wall", "7200", "--pending", str(listed)]) == 0
    assert "missed, pending" in capsys.readouterr().out


def test_unreadable_folder_fails(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("")
    assert budget.main([str(tmp_path / "none"), "--wall", "3600", "--pending", str(empty)]) == 1
