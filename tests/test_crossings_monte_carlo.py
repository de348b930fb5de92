# ---------------------------------------------------------------------------
# test_crossings_monte_carlo.py   crossing Monte Carlo statistics and dice
# ---------------------------------------------------------------------------

import math

import pytest

from runs.crossings import crossings, monte_carlo
from runs.crossings.monte_carlo import MonteCarloError, Sample
from wimtherm.benches import common


# ---------------------------------------------------------------------------
# Counts past the limit
# ---------------------------------------------------------------------------

def test_value_just_past_each_limit_counts():
    assert monte_carlo.past([-0.5000001, 0.1, 0.5000001], -0.5, 0.5) == (1, 1)


def test_value_on_a_limit_is_within():
    assert monte_carlo.past([-0.5, 0.5, 0.0], -0.5, 0.5) == (0, 0)


def test_summary_counts_past_the_limit():
    summary = monte_carlo.summarise([-0.51, -0.49, -0.3, -0.2, 0.52])
    assert (summary.below, summary.above) == (1, 1)


# ---------------------------------------------------------------------------
# Worse side of three sigma
# ---------------------------------------------------------------------------

def test_worse_side_is_below_for_a_negative_mean():
    values = [-0.30, -0.20, -0.25, -0.22]
    summary = monte_carlo.summarise(values)
    assert summary.worst == summary.low < 0
    assert summary.worst == monte_carlo.summarise(values[::-1]).worst


def test_worse_side_is_above_for_a_positive_mean():
    values = [0.30, 0.20, 0.25, 0.22]
    summary = monte_carlo.summarise(values)
    assert summary.worst == summary.high > 0
    assert summary.worst == monte_carlo.summarise(values[::-1]).worst


def test_lowest_and_highest_in_both_orders():
    values = [-0.3, 0.2, -0.1]
    for ordered in (values, values[::-1]):
        summary = monte_carlo.summarise(ordered)
        assert (summary.lowest, summary.highest) == (-0.3, 0.2)


def test_three_sigma_by_hand():
    summary = monte_carlo.summarise([-0.3, -0.1])
    sigma = math.sqrt(0.02)
    assert summary.mean == pytest.approx(-0.2)
    assert summary.sigma == pytest.approx(sigma)
    assert summary.low == pytest.approx(-0.2 - 3 * sigma)
    assert summary.worst == pytest.approx(-0.2 - 3 * sigma)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[], [-0.2], [-0.2, math.nan], [-0.2, math.inf]])
def test_unusable_values_fail(values):
    with pytest.raises(common.BenchError):
        monte_carlo.summarise(values)


def test_failed_sample_leaves_no_statistic():
    samples = [Sample(1, {50: -0.3}), Sample(2, failure="SimulationError: timestep too small")]
    with pytest.raises(MonteCarloError, match="1 of 2 samples failed"):
        monte_carlo.sample_errors(samples, 50)


def test_sample_without_the_temperature_fails():
    with pytest.raises(MonteCarloError, match="no error at 20 C"):
        monte_carlo.sample_errors([Sample(1, {50: -0.3})], 20)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="is missing"):
        monte_carlo.extracted_netlist(tmp_path / "thermal_frontend.spice")


def test_netlist_without_the_front_end_fails(tmp_path):
    path = tmp_path / "thermal_frontend.spice"
    path.write_text("* truncated\n.subckt other A B\n.ends\n")
    with pytest.raises(MonteCarloError, match="no thermal_frontend"):
        monte_carlo.extracted_netlist(path)


def test_correlation_of_opposite_tilts():
    samples = [Sample(1, {20: 0.1, 50: -0.2}), Sample(2, {20: 0.2, 50: -0.4}), Sample(3, {20: 0.3, 50: -0.5})]
    assert monte_carlo.correlation(samples, 20, 50) == pytest.approx(-0.9820, abs=1e-4)
    assert monte_carlo.correlation(samples[::-1], 50, 20) == pytest.approx(-0.9820, abs=1e-4)


def test_correlation_of_a_constant_fails():
    samples = [Sample(1, {20: 0.1, 50: -0.2}), Sample(2, {20: 0.1, 50: -0.4})]
    with pytest.raises(MonteCarloError, match="no correlation"):
        monte_carlo.correlation(samples, 20, 50)


# ---------------------------------------------------------------------------
# Split check
# ---------------------------------------------------------------------------

def test_split_difference_takes_the_largest_in_both_orders():
    joined = [Sample(1, {20: 0.1, 50: -0.3}), Sample(2, {20: 0.2, 50: -0.4})]
    apart = {20: [Sample(1, {20: 0.1}), Sample(2, {20: 0.2})],
             50: [Sample(1, {50: -0.3 + 2e-3}), Sample(2, {50: -0.4 + 1e-3})]}
    assert monte_carlo.largest_split_difference(joined, apart) == pytest.approx(2e-3)
    reordered = {50: [Sample(1, {50: -0.3 + 1e-3}), Sample(2, {50: -0.4 + 2e-3})], 20: apart[20]}
    assert monte_carlo.largest_split_difference(joined, reordered) == pytest.approx(2e-3)


def test_split_check_of_another_seed_fails():
    with pytest.raises(MonteCarloError, match="no pair"):
        monte_carlo.largest_split_difference([Sample(1, {50: -0.3})], {50: [Sample(2, {50: -0.3})]})


def test_split_check_of_a_failed_run_fails():
    with pytest.raises(MonteCarloError, match="no pair"):
        monte_carlo.largest_split_difference([Sample(1, {50: -0.3})], {50: [Sample(1, failure="crash")]})


# ---------------------------------------------------------------------------
# Worst corner of the crossings table
# ---------------------------------------------------------------------------

def points(*names):
    return [crossings.Point(crossings.Corner(name, "tt", 1.2, 35), "locked") for name in names]


def test_worst_point_in_both_orders():
    bench = crossings.ACCURACY
    results = {("a", bench.name): crossings.Result(-0.2), ("b", bench.name): crossings.Result(0.1)}
    assert crossings.worst_point(bench, points("a", "b"), results).corner.name == "a"
    assert crossings.worst_point(bench, points("b", "a"), results).corner.name == "a"


def test_failed_run_is_the_worst_point():
    bench = crossings.ACCURACY
    results = {("a", bench.name): crossings.Result(-0.49), ("b", bench.name): crossings.Result(failure="crash")}
    assert crossings.worst_point(bench, points("a", "b"), results).corner.name == "b"


def test_worst_point_of_nothing_fails():
    with pytest.raises(ValueError):
        crossings.worst_point(crossings.ACCURACY, [], {})


# ---------------------------------------------------------------------------
# Dice
# ---------------------------------------------------------------------------

def test_seed_gives_the_same_die_alone_and_with_another_temperature(tmp_path):
    joined = monte_carlo.run_sample("schematic", monte_carlo.CROSSING, 1, (20, 50), None, tmp_path / "joined")
    alone = monte_carlo.run_sample("schematic", monte_carlo.CROSSING, 1, (50,), None, tmp_path / "alone")
    other = monte_carlo.run_sample("schematic", monte_carlo.CROSSING, 2, (50,), None, tmp_path / "other")
    assert not (joined.failure or alone.failure or other.failure)
    assert alone.errors[50] == pytest.approx(joined.errors[50], abs=1e-6)
    assert abs(other.errors[50] - alone.errors[50]) > 1e-3
