import math

import pytest

from corcdc import MeasurementError
from corcdc.resolution import count_noise, period_jitter, quantisation, resolution, x_noise


def test_x_noise_is_kt_over_c():
    assert x_noise(1e-12, 27) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12))
    assert x_noise(4e-12, 27) == pytest.approx(x_noise(1e-12, 27) / 2)


def test_period_jitter_at_mid_supply():
    # both crossings at vdd/2 are equally steep: sigma_T/T = sigma_v 2 sqrt(2)/(vdd 2 ln3)
    assert period_jitter(1e-3, 0.5, 1.0) == pytest.approx(1e-3 * 2 * math.sqrt(2) / (2 * math.log(3)))


def test_period_jitter_grows_towards_a_rail():
    assert period_jitter(1e-3, 0.2, 1.0) > period_jitter(1e-3, 0.5, 1.0)


@pytest.mark.parametrize("v_switch", [0, 1.0, 1.2, float("nan")])
def test_period_jitter_needs_a_switching_point_between_the_rails(v_switch):
    with pytest.raises(MeasurementError):
        period_jitter(1e-3, v_switch, 1.0)


def test_count_noise_from_the_gate_and_the_reference():
    # the gate's walk over 128 periods is code/sqrt(128) periods of jitter in counts
    assert count_noise(1e-3, 0, 256, 128) == pytest.approx(1e-3 * 256 / math.sqrt(128))
    assert count_noise(0, 1e-3, 256, 128) == pytest.approx(1e-3 * 16)


def test_resolution_is_quantisation_without_noise():
    assert resolution(0, 1e14) == pytest.approx(10e-15 / math.sqrt(12))
    assert resolution(quantisation(), 1e14) == pytest.approx(math.sqrt(2) * 10e-15 / math.sqrt(12))


def test_resolution_needs_a_slope():
    with pytest.raises(MeasurementError):
        resolution(0.1, 0)
