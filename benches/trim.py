import os

from corcdc.trim import balanced_target, predicted_error_pct_fs, ratio_error_pct_fs, search
from ringsim import frequencies

# Offset of the sensor ring at typ, fitted from cdc_core periods at 2 and 8 pF (schematic)
C_OFFSET = 25.9e-15
C_TRIM = 4e-12
SENSORS = (1e-12, 4e-12, 10e-12)
UNTRIMMED_CODE = 16

vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])


def worst_error(ratio):
    return max(predicted_error_pct_fs(ratio, C_OFFSET, sensor) for sensor in (SENSORS[0], SENSORS[-1]))


# ONE-POINT TRIM AT 1.0 V, 27 C AND 4 PF
def ratio_at(code):
    sensor, reference = frequencies(f"trim_code{code}", C_TRIM, code, vdd=1.0, temp=27)
    return reference / sensor


trim = search(ratio_at, balanced_target(C_OFFSET), cost=worst_error)
print(f"trim_code = {trim.code}")
print(f"trim_trials = {len(trim.trials)}")


# RATIO ERROR AT THE ROW'S SUPPLY AND TEMPERATURE
def worst_ratio_error(code):
    errors = []
    for sensor_c in SENSORS:
        sensor, reference = frequencies(f"code{code}_{sensor_c * 1e12:g}pf", sensor_c, code)
        error = ratio_error_pct_fs(reference, sensor, sensor_c)
        print(f"code{code}_{sensor_c * 1e12:g}pf_ratio = {reference / sensor:.6f}")
        errors.append(error)
    return max(errors)


print(f"ratio_error_pct_fs = {worst_ratio_error(trim.code):.4f}")

# the power-on code is reported where the trim point itself is measured
if abs(vdd - 1.0) < 1e-6 and abs(temp - 27) < 1e-6:
    print(f"untrimmed_error_pct_fs = {worst_ratio_error(UNTRIMMED_CODE):.4f}")
