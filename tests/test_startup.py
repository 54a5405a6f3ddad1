import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.edges import startup_cycles


def ring(first_edge, periods):
    return first_edge + np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_at_once():
    edges = ring(0.1e-6, [1e-6] * 30)
    assert startup_cycles(edges, 0.0) == 2


def test_slow_first_periods_count():
    periods = [1.5e-6, 1.3e-6, 1.1e-6, 1.05e-6] + [1e-6] * 30
    edges = ring(0.2e-6, periods)
    # 0.2 + 1.5 + 1.3 + 1.1 + 1.05 us of drift, then the first settled period ends at 6.15 us
    assert startup_cycles(edges, 0.0) == 7


def test_late_start_counts_its_time():
    early = startup_cycles(ring(0.5e-6, [1e-6] * 30), 0.0)
    late = startup_cycles(ring(12.5e-6, [1e-6] * 30), 0.0)
    assert late - early == 12


def test_start_after_edges_ignores_them():
    edges = ring(0.0, [1e-6] * 40)
    assert startup_cycles(edges, 10.5e-6) == 2


def test_no_oscillation_raises():
    with pytest.raises(MeasurementError):
        startup_cycles(np.array([]), 0.0)


def test_still_drifting_raises():
    periods = 1e-6 * (1 + 0.03 * np.arange(20))
    with pytest.raises(MeasurementError):
        startup_cycles(ring(0.0, periods), 0.0)
