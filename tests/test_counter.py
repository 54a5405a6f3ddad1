import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "cdc_counter_tb.sv"
RTL = ROOT / "rtl" / "cdc_counter.sv"

CLOSING = re.compile(r"^logic: (\d+) passed, (\d+) failed", re.MULTILINE)
RESET = re.compile(r"^reset: (\d+) unknown output bits", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the counter bench cannot run")
    return path


def test_counter_bench(tmp_path):
    image = tmp_path / "cdc_counter_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(RTL)],
        cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    closing = CLOSING.findall(run.stdout)
    assert len(closing) == 1, "no single closing line from the bench:\n" + log
    passed, failed = (int(value) for value in closing[0])
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed > 0

    reset = RESET.findall(run.stdout)
    assert len(reset) == 1, "no reset line from the bench:\n" + log
    assert int(reset[0]) == 0
