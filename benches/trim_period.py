import os

from corcdc import MeasurementError
from corcdc.crosscheck import period_fit, read_codes, window_period, worst_residual
from corcdc.edges import read_wrdata

folder = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])

rows = read_codes(os.path.join(folder, "trim_period_codes.txt"))
time, (clock,) = read_wrdata(os.path.join(folder, "trim_period_clock.txt"))
codes = [row[0] for row in rows]
if codes != [0, 1, 15, 16, 30, 31]:
    raise MeasurementError(f"codes {codes} where 0, 1, 15, 16, 30 and 31 were expected")

# PERIODS IN THE MEASURED PART OF EACH WINDOW
capacitance = [row[4] for row in rows]
period = [window_period(time, clock, 0.5 * vdd, row[2], row[3]) for row in rows]
for code, c_ring, value in zip(codes, capacitance, period):
    print(f"period_ns_code{code} = {value * 1e9:.5f}")
    print(f"c_ring_pf_code{code} = {c_ring * 1e12:.6f}")

# FIT AND RESIDUALS
# the step at mid-code is the carry from 15 to 16
step = capacitance[3] - capacitance[2]
slope, offset, residual = period_fit(capacitance, period, step)
print(f"c0_ref_ff = {offset * 1e15:.3f}")
print(f"slope_ns_per_pf = {slope * 1e-3:.5f}")
for code, value in zip(codes, residual):
    print(f"residual_steps_code{code} = {value:+.4f}")
print(f"crosscheck_steps = {worst_residual(residual):.4f}")
