"""Capacitance resolution of one conversion, estimated from U1's input noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so
this is an estimate. U1's input-referred noise comes from .noise at its switching
point. A crossing of that point by the ramp on x moves in time by the noise over the
ramp's slope. x relaxes towards the rail that U3 drives with time constant tau, and a
half period is tau ln 3 (the ring's equation), so the ramp crosses v_switch at
v_switch/tau going down and (vdd - v_switch)/tau going up. Each half period is a fresh
crossing, so a ring's phase walks: over N periods its time error grows as sqrt(N).
"""

import math

from corcdc import MeasurementError
from corcdc.ringmodel import LN3, _finite

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    return _finite(name, value, positive=True)


def x_noise(capacitance, temp_c):
    """rms of R1's thermal noise on x, kT/C of the capacitance that x sees (an upper bound)."""
    capacitance = _positive("capacitance on x", capacitance)
    return math.sqrt(BOLTZMANN * (_finite("temperature", temp_c) + 273.15) / capacitance)


def period_jitter(sigma_v, v_switch, vdd):
    """rms period error over the period of one ring, from the rms noise at U1's input.

    sigma_T / T = sigma_v sqrt(1/v_switch^2 + 1/(vdd - v_switch)^2) / (2 ln 3), which does not
    depend on tau: a slower ramp is crossed more slowly, in a longer period.
    """
    sigma_v, v_switch, vdd = _positive("sigma_v", sigma_v), _positive("v_switch", v_switch), _positive("vdd", vdd)
    if v_switch >= vdd:
        raise MeasurementError(f"switching point {v_switch!r} V is not below vdd {vdd!r} V")
    return sigma_v * math.hypot(1 / v_switch, 1 / (vdd - v_switch)) / (2 * LN3)


def count_noise(sensor_jitter, reference_jitter, code, cycles):
    """rms count error of one conversion from both rings' period jitter.

    The gate lasts `cycles` sensor periods, so its length errs by sqrt(cycles) periods'
    jitter, which is code/sqrt(cycles) times the relative jitter in counts. The reference
    ring walks over its `code` periods by sqrt(code) of its own.
    """
    code, cycles = _positive("code", code), _positive("cycles", cycles)
    return math.hypot(sensor_jitter * code / math.sqrt(cycles), reference_jitter * math.sqrt(code))


def quantisation():
    """rms of a count's quantisation, one count wide and uniform."""
    return 1 / math.sqrt(12)


def resolution(noise_counts, counts_per_farad):
    """rms capacitance error of one conversion: noise and quantisation in quadrature, in F."""
    counts_per_farad = _positive("counts per farad", counts_per_farad)
    return math.hypot(noise_counts, quantisation()) / counts_per_farad
