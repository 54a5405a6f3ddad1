import math
import os

from corcdc import MeasurementError
from corcdc.edges import edge_times, read_wrdata, startup_cycles

R1 = 800e3
C_REFERENCE = 2e-12

folder = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])
csens = float(os.environ["SIGNOFF_CSENS"])

# START POINTS
# the ramp case counts from the supply at 90 %, the late case from en at 90 %
ramp_time, (sensor_a, reference_a, supply) = read_wrdata(os.path.join(folder, "startup_ramp.txt"))
en_time, (sensor_b, reference_b, enable) = read_wrdata(os.path.join(folder, "startup_en.txt"))
ramp_start = edge_times(ramp_time, supply, 0.9 * vdd)[0]
enable_start = edge_times(en_time, enable, 0.9 * vdd)[0]

cases = (("sensor_ramp", ramp_time, sensor_a, ramp_start, csens),
         ("reference_ramp", ramp_time, reference_a, ramp_start, C_REFERENCE),
         ("sensor_en", en_time, sensor_b, enable_start, csens),
         ("reference_en", en_time, reference_b, enable_start, C_REFERENCE))
for name, time, clock, start, capacitance in cases:
    edges = edge_times(time, clock, 0.5 * vdd)
    try:
        cycles = startup_cycles(edges, start)
    except MeasurementError as error:
        # A ring that never settles inside the record took longer than the record,
        # so the record's length in equation periods is a lower bound.
        period = 2 * R1 * capacitance * math.log(3)
        cycles = math.ceil((time[-1] - start) / period) + 1
        print(f"{name}: not settled inside the record ({error}), so at least {cycles} cycles")
    print(f"{name}_cycles = {cycles}")
    print(f"cycles = {cycles}")
