import numpy as np

from corcdc.calibration import TwoPoint, inl_pct_fs
from ringsim import frequencies

SENSORS = (1e-12, 2.5e-12, 4e-12, 7e-12, 10e-12)
CODE = 16

readings = {}
periods = {}
for sensor_c in SENSORS:
    label = f"{sensor_c * 1e12:g}pf".replace(".", "p")
    sensor, reference = frequencies(f"sensor_{label}", sensor_c, CODE)
    readings[sensor_c] = reference / sensor
    periods[sensor_c] = 1 / sensor
    print(f"ratio_{label} = {readings[sensor_c]:.6f}")

# TWO-POINT CALIBRATION AT 1 AND 10 PF
calibration = TwoPoint((SENSORS[0], readings[SENSORS[0]]), (SENSORS[-1], readings[SENSORS[-1]]))
inl = inl_pct_fs(calibration, [(sensor_c, readings[sensor_c]) for sensor_c in SENSORS[1:-1]])
print(f"inl_pct_fs = {inl.pct_fs:.4f}")

# SENSOR RING OFFSET
# period = k (C + c0), fitted over all five sensors
slope, intercept = np.polyfit(np.array(SENSORS), np.array([periods[c] for c in SENSORS]), 1)
print(f"offset_ff = {intercept / slope * 1e15:.2f}")
