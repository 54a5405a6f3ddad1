import os
import sys
from pathlib import Path

from corcdc import MeasurementError
from corcdc.calibration import fitted_offset
from corcdc.trim import CODES, C_TRIM, MID_CODE, balanced_target, predicted_error_pct_fs, ratio_error_pct_fs, search
import ringsim
from ringsim import (EN_AT, EN_EDGE, CodeWalk, Session, SettledReading, StressProbe, cpu_seconds, deck,
                     frequencies, with_reruns)

# Offset of the sensor ring at typ, fitted from cdc_core periods at 2 and 8 pF (schematic)
C_OFFSET = 25.9e-15
SENSORS = (1e-12, 4e-12, 10e-12)
UNTRIMMED_CODE = MID_CODE
TRIM_VDD = 1.0
TRIM_TEMP = 27

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
at_trim_point = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
# With the parameter settled = 1 each trim code is read as the datasheet's procedure reads
# it, set with en low and read after the rings have settled, instead of walked while they run.
settled = float(os.environ.get("SIGNOFF_SETTLED", "0")) == 1


def worst_predicted(ratio):
    return max(predicted_error_pct_fs(ratio, C_OFFSET, sensor) for sensor in (SENSORS[0], SENSORS[-1]))


try:
    # every MOS of the netlist under test, read over each record for the oxide stress row
    probe = StressProbe()

    # ONE-POINT TRIM AT 1.0 V, 27 C AND 4 PF
    # one transient from mid-code, the trim pins stepped from trial to trial
    measured = {}

    def trim_search(where, scale):
        measured.clear()
        enable = (EN_AT, EN_AT + EN_EDGE) if settled else None
        session = Session(where, deck(C_TRIM, MID_CODE, TRIM_VDD, TRIM_TEMP, enable=enable), scale=scale, probe=probe)
        try:
            if settled:
                walk = SettledReading(session, C_TRIM, TRIM_VDD)
            else:
                walk = CodeWalk(session, C_TRIM, TRIM_VDD, MID_CODE)

            def ratio_at(code):
                sensor, reference = walk.measure(code)
                measured[code] = (sensor, reference)
                return reference / sensor

            # the search reads mid-code first, so the untrimmed reading comes with it
            found = search(ratio_at, balanced_target(C_OFFSET), C_OFFSET, cost=worst_predicted)
            # the trim pins change with en high in this record
            session.read_stress()
            return found
        finally:
            session.close()

    trim = with_reruns(trim_search, folder, "trim")
    print(f"settled_reading = {int(settled)}")
    print(f"trim_code = {trim.code}")
    print(f"trim_trials = {len(trim.trials)}")
    for number, (code, ratio) in enumerate(trim.trials, start=1):
        print(f"trial{number}_code = {code}")
        print(f"trial{number}_ratio = {ratio:.6f}")
    print(f"predicted_error_pct_fs = {worst_predicted(trim.ratio):.4f}")

    # CODES LEFT ON EACH SIDE OF THE TRIM
    print(f"codes_below = {trim.code - CODES[0]}")
    print(f"codes_above = {CODES[-1] - trim.code}")
    print(f"codes_left = {min(trim.code - CODES[0], CODES[-1] - trim.code)}")

    # RATIO ERROR AT THE ROW'S SUPPLY AND TEMPERATURE
    codes = [trim.code] + ([UNTRIMMED_CODE] if at_trim_point and trim.code != UNTRIMMED_CODE else [])
    points = [(sensor, [trim.code]) for sensor in SENSORS if not (at_trim_point and sensor == C_TRIM)]
    results = frequencies(folder / "points", points, vdd, temp, probe=probe)
    if at_trim_point:
        for code in codes:
            results[(C_TRIM, code)] = measured[code]

        # The untrimmed ratios at 1 and 10 pF take the reference at mid-code from the
        # search's first reading, beside the 4 pF sensor ring, and each sensor ring from
        # its own point. Over the ten samples they read within 0.061 % of ratios walked
        # to mid-code in the points' own transients, and the row within 0.02 % FS.
        for sensor in SENSORS:
            if sensor != C_TRIM and UNTRIMMED_CODE in codes:
                results[(sensor, UNTRIMMED_CODE)] = (results[(sensor, trim.code)][0], measured[UNTRIMMED_CODE][1])
except MeasurementError as error:
    print(f"trim: {error}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)

for code in codes:
    errors = []
    for sensor_c in SENSORS:
        f_sensor, f_reference = results[(sensor_c, code)]
        label = f"code{code}_{sensor_c * 1e12:g}pf"
        errors.append(ratio_error_pct_fs(f_reference, f_sensor, sensor_c))
        print(f"{label}_ratio = {f_reference / f_sensor:.6f}")
        print(f"{label}_error_pct_fs = {errors[-1]:.4f}")
        if code == trim.code:
            print(f"{label}_predicted_pct_fs = {predicted_error_pct_fs(trim.ratio, C_OFFSET, sensor_c):.4f}")
    if code == trim.code:
        print(f"ratio_error_pct_fs = {max(errors):.4f}")
    if at_trim_point and code == UNTRIMMED_CODE:
        print(f"untrimmed_error_pct_fs = {max(errors):.4f}")

# OXIDE STRESS
# worst over the trim search at 1.0 V and 27 C and the points at this supply and temperature
try:
    probe.report()
except MeasurementError as error:
    print(f"trim: {error}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)

# SENSOR RING OFFSET
# T = k (C + c0) through the sensor periods at 1, 4 and 10 pF
periods = [(sensor_c, 1 / results[(sensor_c, trim.code)][0]) for sensor_c in SENSORS]
print(f"offset_ff = {fitted_offset(periods) * 1e15:.2f}")
print(f"stalled_runs = {len(ringsim.STALLS)}")
print(f"cpu_seconds = {cpu_seconds():.1f}")
