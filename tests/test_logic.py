import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from corcdc import MeasurementError
from corcdc.logicreport import figures
from corcdc.ringmodel import ReferenceWiring, reference_capacitance
from corcdc.trim import CODES, ring_cells

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "cdc_core_model.sv"

CLOSING = """\
4.0 pF at trim code 16                       code  239, ideal   238.708
FAIL at 42617.678 us: mean of 16 conversions 238.5625, expected 238.7084 within 0.1 count
checks = 1757
failures = 1
unknown_outputs = 0
averaged_codes_missed = 5
averaged_worst_counts = 0.5822
tests/logic/cdc_logic_tb.sv:401: $finish called at 580050984892165 (1fs)
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be compiled")
    return path


# CLOSING FIGURES

def test_closing_figures():
    assert figures(CLOSING) == {
        "checks": 1757,
        "failures": 1,
        "unknown_outputs": 0,
        "averaged_codes_missed": 5,
        "averaged_worst_counts": pytest.approx(0.5822),
    }


def test_a_clean_run_has_no_fail_line():
    text = CLOSING.replace("failures = 1", "failures = 0").replace("FAIL at", "at")
    assert figures(text)["failures"] == 0


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs",
                                  "averaged_codes_missed", "averaged_worst_counts"])
def test_missing_figure_fails(name):
    text = re.sub(rf"^{name} = .*\n", "", CLOSING, flags=re.MULTILINE)
    with pytest.raises(MeasurementError, match=name):
        figures(text)


def test_repeated_figure_fails():
    with pytest.raises(MeasurementError, match="twice"):
        figures(CLOSING + "unknown_outputs = 0\n")


@pytest.mark.parametrize("line, value", [
    ("failures = 1", "failures = one"),
    ("failures = 1", "failures = 1.0"),
    ("failures = 1", "failures = -1"),
    ("unknown_outputs = 0", "unknown_outputs = x"),
    ("checks = 1757", "checks = "),
    ("averaged_worst_counts = 0.5822", "averaged_worst_counts = nan"),
    ("averaged_worst_counts = 0.5822", "averaged_worst_counts = -0.2"),
])
def test_garbled_figure_fails(line, value):
    with pytest.raises(MeasurementError):
        figures(CLOSING.replace(line, value))


def test_fail_lines_must_match_failures():
    with pytest.raises(MeasurementError, match="FAIL lines"):
        figures(CLOSING.replace("failures = 1", "failures = 0"))
    with pytest.raises(MeasurementError, match="FAIL lines"):
        figures(CLOSING.replace("failures = 1", "failures = 2"))


def test_no_checks_fails():
    text = CLOSING.replace("checks = 1757", "checks = 0")
    with pytest.raises(MeasurementError):
        figures(text)


@pytest.mark.parametrize("text", ["", None, b"failures = 0"])
def test_empty_or_wrong_input_fails(text):
    with pytest.raises(MeasurementError):
        figures(text)


# DRAWN UNIT LAW IN THE MODEL

LAW_BENCH = """\
`timescale 1ns / 1ps
module law_tb;
  logic clk_sns, clk_ref;
  cdc_core_model #(.R_EFF(1.0e6), .C_OFFSET_SNS(0.0), .C_OFFSET_REF(0.0), .C_CELL(1.0e-14){wiring})
      core (.en(1'b0), .trim(5'd0), .csens(1.0e-12), .clk_sns(clk_sns), .clk_ref(clk_ref));
  initial begin
    for (int code = 0; code < 32; code++)
      $display("reference %0d %.9e", code, core.reference_capacitance(code));
    $finish;
  end
endmodule
"""

# unequal wiring terms, so that an exchanged pair reads wrong
WIRING = ReferenceWiring(across=70e-15, to_ground=100e-15, plate_x=2e-15, plate_drv=0.8e-15, plate_ground=3e-15)


def model_references(tmp_path, wiring):
    bench = tmp_path / "law_tb.sv"
    bench.write_text(LAW_BENCH.format(wiring=wiring))
    image = tmp_path / "law_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(MODEL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {int(code): float(value)
             for code, value in re.findall(r"^reference (\d+) (\S+)$", run.stdout, re.M)}
    assert sorted(found) == list(CODES)
    return found


def test_model_unit_law_follows_the_trim_search(tmp_path):
    found = model_references(tmp_path, "")
    for code in CODES:
        assert found[code] == pytest.approx(ring_cells(code) * 1.0e-14, rel=1e-9)


def test_model_wiring_follows_the_model_bench(tmp_path):
    wiring = (f", .C_DX_WIRING({WIRING.across}), .C_XG_WIRING({WIRING.to_ground}), "
              f".C_PLATE_X({WIRING.plate_x}), .C_PLATE_DRV({WIRING.plate_drv}), "
              f".C_PLATE_GROUND({WIRING.plate_ground})")
    found = model_references(tmp_path, wiring)
    for code in CODES:
        assert found[code] == pytest.approx(reference_capacitance(code, 1.0e-14, WIRING), rel=1e-9)
    assert found[16] > ring_cells(16) * 1.0e-14 + 0.3 * WIRING.across


# BENCH SCRIPT

def bench_copy(tmp_path):
    for source in ("benches/logic.py", "tests/logic/cdc_logic_tb.sv", "model/cdc_core_model.sv",
                   "model/params_typ.svh", "rtl/cdc_counter.sv"):
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    return tmp_path


def run_script(copy):
    environment = dict(os.environ, SIGNOFF_DIR=str(copy / "run"), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(copy / "benches" / "logic.py")],
                          cwd=copy, env=environment, capture_output=True, text=True)


def test_script_fails_when_the_bench_does_not_compile(tmp_path):
    copy = bench_copy(tmp_path)
    model = copy / "model" / "cdc_core_model.sv"
    model.write_text(model.read_text().replace("endmodule", ""))
    finished = run_script(copy)
    assert finished.returncode != 0
    assert "failures =" not in finished.stdout


def test_script_fails_without_closing_figures(tmp_path):
    copy = bench_copy(tmp_path)
    bench = copy / "tests" / "logic" / "cdc_logic_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    finished = run_script(copy)
    assert finished.returncode != 0
    assert "failures" in finished.stderr


# MODEL CLOCKS

CLOCK_BENCH = """\
`timescale 1ns / 1ps
module clock_tb;
  logic en;
  logic [4:0] trim = 5'd0;
  real csens = 1.0e-12;
  logic clk_sns, clk_ref;
  cdc_core_model #(.R_EFF(1.0e6), .C_OFFSET_SNS(0.0), .C_OFFSET_REF(0.0), .C_CELL(1.0e-14))
      core (.en(en), .trim(trim), .csens(csens), .clk_sns(clk_sns), .clk_ref(clk_ref));
  always @(clk_sns) $display("sns %b at %.3f", clk_sns, $realtime);
  always @(clk_ref) $display("ref %b at %.3f", clk_ref, $realtime);
  initial begin
    #10 en = 1'b0;
    #10 en = 1'b1;
    #1700 en = 1'b0;
    #10 trim = 5'bx0000;
    en = 1'b1;
    #10 $finish;
  end
endmodule
"""


def clock_events(tmp_path):
    bench = tmp_path / "clock_tb.sv"
    bench.write_text(CLOCK_BENCH)
    image = tmp_path / "clock_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(MODEL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return [(ring, level, float(time)) for ring, level, time
            in re.findall(r"^(sns|ref) (\w) at (\S+)$", run.stdout, re.M)]


def test_model_clocks_start_with_en_and_stop_low(tmp_path):
    events = clock_events(tmp_path)
    # 1 MOhm with 1 pF, or with the cells of code 0 at 10 fF
    sensor_half = 1.0e6 * 1.0e-12 * 1.0986122886681098 * 1e9
    reference_half = 1.0e6 * ring_cells(0) * 1.0e-14 * 1.0986122886681098 * 1e9
    sensor = [(level, time) for ring, level, time in events if ring == "sns"]
    reference = [(level, time) for ring, level, time in events if ring == "ref"]

    # low once en is driven low, first rising edge one half period after en rises at 20 ns
    assert sensor[:2] == [("0", 10.0), ("1", pytest.approx(20.0 + sensor_half, abs=0.002))]
    assert reference[:2] == [("0", 10.0), ("1", pytest.approx(20.0 + reference_half, abs=0.002))]

    # both high as en falls at 1720 ns and held low, then an unknown trim gives an unknown reference clock
    assert sensor[2:] == [("0", 1720.0)]
    assert reference[2:] == [("0", 1720.0), ("x", 1730.0)]
