import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FLAT = """* cdc_core, extracted
.subckt cdc_core vdd vss en trim0 trim1 trim2 trim3 trim4 sns_drv sns_x clk_sns clk_ref
X0 ref_x ref_drv cap_cmim l=2.685u w=2.685u
X1 ref_x plate_a cap_cmim l=2.685u w=2.685u
X2 xref_g1 ref_x vss rppd l=15.5u w=0.5u b=0
X3 xsns_g1 sns_x vss rppd l=15.5u w=0.5u b=0
Cw0 ref_x ref_drv 60f
Cw1 ref_x vss 70f
Cw2 plate_a vss 3f
Cw3 xref_g1 vss 9f
Cw4 xsns_g1 vss 11f
Cw5 sns_x vss 0.5f
.ends cdc_core
"""


def run_bench(tmp_path, netlist, header="missing_header.spice"):
    (tmp_path / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_HEADER=str(tmp_path / header), SIGNOFF_VDD="1.0", SIGNOFF_CORNER="typ",
                       PYTHONPATH=str(ROOT))
    (tmp_path / "run").mkdir()
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_a_schematic_netlist_fails_before_any_simulation(tmp_path):
    schematic = (ROOT / "circuits" / "cdc_core.spice").read_text()
    finished = run_bench(tmp_path, schematic)
    assert finished.returncode != 0
    assert "ratio_error_pct" not in finished.stdout
    assert "cap_cmim" in finished.stderr


def test_an_odd_cell_size_fails(tmp_path):
    finished = run_bench(tmp_path, FLAT.replace("X1 ref_x plate_a cap_cmim l=2.685u w=2.685u",
                                                "X1 ref_x plate_a cap_cmim l=2.685u w=3u"))
    assert finished.returncode != 0
    assert "drawn" in finished.stderr
    assert "ratio_error_pct" not in finished.stdout


def test_a_failed_cell_simulation_fails(tmp_path):
    # the netlist reads, so the cell deck runs, and its header is missing
    finished = run_bench(tmp_path, FLAT)
    assert finished.returncode != 0
    assert "cell deck failed" in finished.stderr
    assert "ratio_error_pct" not in finished.stdout
    assert "cpu_seconds" in finished.stdout
