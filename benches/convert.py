import os
import re
from pathlib import Path

from corcdc import MeasurementError
from corcdc.edges import edge_times, frequency, read_wrdata
from corcdc.readout import parse_conversion

CYCLES = 128

folder = Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text(errors="replace")
code = parse_conversion(log)

# COST
# time points and Newton iterations do not move with the machine's load, as CPU seconds do
for name, label in (("time_points", "Transient timepoints"), ("newton_iterations", "Transient iterations")):
    found = re.findall(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasurementError(f"no '{label}' line in the ngspice log")
    print(f"{name} = {found[-1]}")
time, (sensor, reference) = read_wrdata(folder / "convert.txt")
vdd = float(os.environ["SIGNOFF_VDD"])

# RATIO OVER THE GATE
# both rings are timed over the same stretch, the last 128 sensor periods before done
sensor_edges = edge_times(time, sensor, 0.5 * vdd)
if sensor_edges.size < CYCLES + 1:
    raise MeasurementError(f"only {sensor_edges.size} sensor edges before done")
window = sensor_edges[-(CYCLES + 1):]
reference_edges = edge_times(time, reference, 0.5 * vdd)
reference_edges = reference_edges[(reference_edges >= window[0]) & (reference_edges <= window[-1])]
ratio = frequency(reference_edges) / frequency(window)

print(f"ratio = {ratio:.6f}")
print(f"code_error_counts = {code - CYCLES * ratio:.4f}")
print(f"code_error_pct = {(code / (CYCLES * ratio) - 1) * 100:.4f}")
