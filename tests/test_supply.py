import numpy as np
import pytest

from bench import measure, supply


def test_supply_levels_stay_inside_the_range():
    assert supply.supply_levels(1.8) == (1.75, 1.85)
    assert supply.supply_levels(1.71) == (1.71, 1.81)
    assert supply.supply_levels(1.89) == (1.79, 1.89)
    with pytest.raises(measure.MeasureError):
        supply.supply_levels(1.6)


def test_window_frequency_counts_whole_periods_inside_the_window():
    before = np.arange(0, 20) * 1.25e-9             # 800 MHz
    after = before[-1] + np.arange(1, 21) * 2.5e-9  # 400 MHz
    edges = np.concatenate([before, after])
    assert supply.window_frequency(edges, 0, before[-1], 10) == pytest.approx(800e6)
    assert supply.window_frequency(edges, after[0], after[-1], 10) == pytest.approx(400e6)


def test_window_frequency_refuses_a_window_with_too_few_edges():
    edges = np.arange(0, 5) * 1e-9
    with pytest.raises(measure.MeasureError):
        supply.window_frequency(edges, 0, 10e-9, 8)
    with pytest.raises(measure.MeasureError):
        supply.window_frequency([], 0, 10e-9, 1)


def test_pushing_is_signed_and_relative_to_the_frequency_before():
    assert supply.pushing_pct(800e6, 784e6) == pytest.approx(-2.0)
    assert supply.pushing_pct(784e6, 800e6) == pytest.approx(100 * 16 / 784)
    with pytest.raises(measure.MeasureError):
        supply.pushing_pct(0.0, 800e6)


def test_count_is_floored_over_the_search_window():
    assert supply.count_of(800e6) == 64
    assert supply.count_of(799e6) == 63
    assert supply.count_of(700e6) == 56
