import os
import sys
from pathlib import Path

from corcdc import MeasurementError
from corcdc.calibration import TwoPoint, fitted_offset, inl_pct_fs
from corcdc.netlist import node_capacitance
import ringsim
from ringsim import cpu_seconds, frequencies

SENSORS = (1e-12, 2.5e-12, 4e-12, 7e-12, 10e-12)
CODE = 16

try:
    results = frequencies(Path(os.environ["SIGNOFF_DIR"]) / "points", [(sensor_c, [CODE]) for sensor_c in SENSORS])
except MeasurementError as error:
    print(f"linearity: {error}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)

readings = {}
for sensor_c in SENSORS:
    f_sensor, f_reference = results[(sensor_c, CODE)]
    readings[sensor_c] = f_reference / f_sensor
    label = f"{sensor_c * 1e12:g}pf".replace(".", "p")
    print(f"ratio_{label} = {readings[sensor_c]:.6f}")

# TWO-POINT CALIBRATION AT 1 AND 10 PF
calibration = TwoPoint((SENSORS[0], readings[SENSORS[0]]), (SENSORS[-1], readings[SENSORS[-1]]))
inl = inl_pct_fs(calibration, [(sensor_c, readings[sensor_c]) for sensor_c in SENSORS[1:-1]])
print(f"inl_pct_fs = {inl.pct_fs:.4f}")

# SENSOR RING OFFSET
# T = k (C + c0) through all five sensors
periods = [(sensor_c, 1 / results[(sensor_c, CODE)][0]) for sensor_c in SENSORS]
print(f"offset_ff = {fitted_offset(periods) * 1e15:.2f}")

# EXTRACTED WIRING ON X
# x and the U1 gate behind R2 both count in the offset; a schematic carries no wiring
netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
if "extracted" in netlist:
    print(f"x_wiring_ff = {node_capacitance(netlist, 'cdc_core', 'sns_x') * 1e15:.2f}")
    print(f"g1_wiring_ff = {node_capacitance(netlist, 'cdc_core', 'xsns_g1') * 1e15:.2f}")
print(f"stalled_runs = {len(ringsim.STALLS)}")
print(f"cpu_seconds = {cpu_seconds():.1f}")
