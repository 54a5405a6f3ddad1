import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SOURCES = [ROOT / "rtl" / "cdc_counter_cosim.sv", ROOT / "rtl" / "cdc_counter.sv"]

# Ideal ring periods in the deck: reference 450 ns, sensor 910 ns (4 pF).
EXPECTED_CODE = 128 * 910 / 450


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the cosimulation cannot run")
    return path


def result(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"{name} missing from the ngspice log:\n{log}"
    return float(found[0])


def test_cosim_conversion(tmp_path):
    image = tmp_path / "build" / "rtl" / "cdc_counter_cosim.vvp"
    image.parent.mkdir(parents=True)
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "cdc_counter_cosim", "-o", str(image)]
        + [str(source) for source in SOURCES],
        cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("ngspice"), "-b", str(DECK)],
                         cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    assert result(log, "cosim_done") == 1
    assert result(log, "cosim_overflow") == 0
    code = result(log, "cosim_code")
    assert abs(code - EXPECTED_CODE) <= 1, f"code {code:.0f}, expected {EXPECTED_CODE:.2f} within 1"
    assert 100e-6 < result(log, "cosim_t_done") < 170e-6
