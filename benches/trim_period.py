import os

import numpy as np

from corcdc import MeasurementError
from corcdc.crosscheck import period_fit, read_codes, trim_law, window_period, worst_residual
from corcdc.edges import edge_times, read_wrdata

folder = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])

rows = read_codes(os.path.join(folder, "trim_period_codes.txt"))
time, (clock, sensor_clock) = read_wrdata(os.path.join(folder, "trim_period_clock.txt"))
codes = [row[0] for row in rows]
if codes != [0, 1, 15, 16, 30, 31]:
    raise MeasurementError(f"codes {codes} where 0, 1, 15, 16, 30 and 31 were expected")

# SENSOR RING HELD STILL
sensor_edges = edge_times(time, sensor_clock, 0.5 * vdd, rising=True)
moved = sum(int(np.count_nonzero((sensor_edges >= row[2]) & (sensor_edges <= row[3]))) for row in rows)
print(f"sensor_edges_measured = {moved}")
if moved:
    raise MeasurementError(f"the sensor ring made {moved} rising edges inside the measured windows")

# PERIODS IN THE MEASURED PART OF EACH WINDOW
capacitance = [row[4] for row in rows]
period = [window_period(time, clock, 0.5 * vdd, row[2], row[3]) for row in rows]
for code, c_ring, value in zip(codes, capacitance, period):
    print(f"period_ns_code{code} = {value * 1e9:.5f}")
    print(f"c_ring_pf_code{code} = {c_ring * 1e12:.6f}")

# STEP AND RANGE AS THE RING SEES THEM, AND BY CHARGE
for name, values in (("", period), ("charge_", capacitance)):
    law = trim_law(values)
    print(f"{name}step_pct = {law['step_pct']:.4f}")
    print(f"{name}range_pct = {law['range_pct']:.4f}")
    for label in ("first", "carry", "last"):
        print(f"{name}{label}_step_pct = {law[label + '_step_pct']:.4f}")

# FIT AND RESIDUALS
# the step at mid-code is the carry from 15 to 16
step = capacitance[3] - capacitance[2]
slope, offset, residual = period_fit(capacitance, period, step)
print(f"c0_ref_ff = {offset * 1e15:.3f}")
print(f"slope_ns_per_pf = {slope * 1e-3:.5f}")
for code, value in zip(codes, residual):
    print(f"residual_steps_code{code} = {value:+.4f}")
print(f"crosscheck_steps = {worst_residual(residual):.4f}")
