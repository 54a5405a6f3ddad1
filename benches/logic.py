import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from corcdc import MeasurementError
from corcdc.logicreport import figures

root = Path(__file__).resolve().parent.parent
folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic")).resolve()
image = folder / "cdc_logic_tb.vvp"
log = folder / "logic.log"
SOURCES = ["tests/logic/cdc_logic_tb.sv", "model/cdc_core_model.sv", "rtl/cdc_counter.sv"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH")
    return path


folder.mkdir(parents=True, exist_ok=True)
image.unlink(missing_ok=True)

# COMPILE
build = subprocess.run(
    [tool("iverilog"), "-g2012", "-I", str(root / "model"), "-o", str(image)]
    + [str(root / source) for source in SOURCES],
    cwd=folder, capture_output=True, text=True)
if build.returncode or not image.is_file():
    fail(f"iverilog ended with exit code {build.returncode}:\n{build.stdout}{build.stderr}")

# SIMULATE
run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
log.write_text(run.stdout + run.stderr)
if run.returncode:
    fail(f"vvp ended with exit code {run.returncode} (log {log})")

# FIGURES
try:
    values = figures(run.stdout)
except MeasurementError as error:
    fail(f"{error} (log {log})")

for line in run.stdout.splitlines():
    if line.startswith("FAIL"):
        print(line, file=sys.stderr)
for name in ("checks", "failures", "unknown_outputs", "averaged_codes_missed"):
    print(f"{name} = {values[name]}")
print(f"averaged_worst_counts = {values['averaged_worst_counts']:.4f}")
print(f"cpu_seconds = {cpu_seconds():.2f}")
