import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from corcdc import MeasurementError
from corcdc.flowreport import corner_power, metric, read_metrics

CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/cdc_counter/base"

root = Path(__file__).resolve().parent.parent
folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow")).resolve()
work = folder / "orfs"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)


# FRESH RUN
# ORFS skips every stage whose result exists, so an old work folder is removed first.
shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)
log = folder / "flow.log"
with log.open("w") as output:
    finished = subprocess.run([str(root / "flow" / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
if finished.returncode:
    fail(f"the flow ended with exit code {finished.returncode} (log {log})")

# FIGURES
try:
    final = read_metrics(work / "logs" / STAGES / "6_report.json")
    route = read_metrics(work / "logs" / STAGES / "5_2_route.json")
    report = work / "reports" / STAGES / "6_finish.rpt"
    if not report.is_file():
        raise MeasurementError(f"{report} is missing")
    power = corner_power(report.read_text(), CORNERS)
    figures = {
        # OpenSTA's worst slack over both corners loaded in the final session
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(final, "finish__design__die__area"),
        "power_uw": power["fast"] * 1e6,
        "power_slow_uw": power["slow"] * 1e6,
    }
except MeasurementError as error:
    fail(str(error))

for name in ("setup_slack_ns", "hold_slack_ns"):
    print(f"{name} = {figures[name]:.4f}")
print(f"route_violations = {figures['route_violations']:.0f}")
for name in ("area_um2", "die_area_um2"):
    print(f"{name} = {figures[name]:.1f}")
# power at the fast Liberty corner (1.32 V, -40 C) and at the slow one (1.08 V, 125 C)
for name in ("power_uw", "power_slow_uw"):
    print(f"{name} = {figures[name]:.2f}")
print(f"cpu_seconds = {cpu_seconds():.1f}")
