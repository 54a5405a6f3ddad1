import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corcdc import MeasurementError
from corcdc.netlist import inner_node, node_capacitance, ring_wiring, spice_value
from corcdc.resolution import count_noise, period_jitter, quantisation, resolution, x_noise
from corcdc.ringmodel import (LN3, ReferenceWiring, c_ring, fit_sensor_ring, line_intercept,
                              reference_capacitance, reference_sides, worst_error_pct)
import ringsim
from ringsim import cpu_seconds, frequencies

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ["SIGNOFF_DIR"])
CORNER = os.environ.get("SIGNOFF_CORNER", "unknown")
CODE = 16
FITTED = (2e-12, 8e-12)
COMPARED = (1e-12, 4e-12, 10e-12)
RESOLVED = 4e-12  # the resolution estimate's sensor
CYCLES = 128  # sensor periods a conversion

# The reference at mid-code runs within 3 % of the 2 pF sensor ring at fast_hot, and
# there it lengthened the sensor ring's period by 0.2 %, which the fit carried to 0.5 %
# at 1 pF. At code 31 the rings run 11 % or more apart at 2 pF at every corner
# (design notes, Sensor ring fit beside the reference).
FIT_CODE = 31

# The rings pull each other's periods by up to 0.2 % from one period to the next at
# fast_hot, and the fit extrapolates an error at 2 pF 2.3 times into 1 pF, so each
# compared point is read over six periods, where the linearity bench reads two.
PERIODS = 6

# The fit points are read over twelve periods of the sensor ring. At 2 pF the rings'
# pull beats with a cycle of about ten sensor periods at fast_hot, and at 8 pF single
# periods at fast_hot come 0.1 % short, every few periods and at different places for
# different step ceilings. Three and six periods read the 8 pF point from 76.758 to
# 76.855 kHz, which moved the 1 pF point from 0.885 to 1.044 %; two windows of twelve
# periods in one record read 76.786 and 76.776 kHz (design notes, Model bench reading
# length).
FIT_PERIODS = 12

# At 10 pF the sensor ring runs 5 times slower than the reference, so six of its
# periods cost 36 to 43 reference periods. Three sensor periods, with the reference
# read over its last six in the same record, read the 10 pF ratio within 0.035 % of
# six periods at every corner in the traces of the clean-clone run of 86d5faf, and the
# sensor ring within 0.05 % of twelve periods at fast_hot at four step ceilings (design
# notes, Model bench reading length).
SLOW_SENSOR = 10e-12
SLOW_SENSOR_PERIODS = (3, 6)

# The points run two at a time, each in an ngspice process and folder of its own, the
# longest first, so that a corner's points cost about half their sum in wall time.
WORKERS = 2


def point_periods(sensor, code):
    if code == FIT_CODE:
        return FIT_PERIODS
    return SLOW_SENSOR_PERIODS if sensor >= SLOW_SENSOR else PERIODS


def longest_first(points):
    """Points by their cost, the periods of both rings in the record from the supply ramp, longest first."""
    def cost(point):
        sensor, code = point
        record = ringsim.first_record(sensor, ringsim.ring_periods(point_periods(sensor, code)))
        return record * (1 / ringsim.nominal_period(sensor) + 1 / ringsim.nominal_period(ringsim.C_REFERENCE))
    return sorted(points, key=cost, reverse=True)


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    print(f"stalled_runs = {len(ringsim.STALLS)}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)


def label(capacitance):
    return f"{capacitance * 1e12:g}pf"


def figure(name, text, source):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} appears {len(found)} times in {source}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} in {source} is not a number") from None


def drawn_param(path, name):
    """A .param of a circuit file, as drawn."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key == name:
                    return value
    raise MeasurementError(f"no .param {name} in {path}")


def fixture_capacitor(name):
    for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return spice_value(words[3])
    raise MeasurementError(f"no capacitor {name} in benches/fixture.spice")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


# ONE CELL BY CHARGE
# The cell's top plate is held at vdd/2 and its bottom plate steps up and back down,
# so any offset of the charge meter cancels. The meter is the one of the trim_array deck.
CELL_DECK = """* one cap_cmim cell of the reference array, by charge
.include {header}
.param side={side}
.param slot=100n tedge=1n
vdrv drv_in 0 pulse(0 {{vdd}} {{0.1*slot}} {{tedge}} {{tedge}} {{0.5*slot-tedge}} {{slot}})
rdrv drv_in drv 10
vx x 0 dc {{vdd/2}}
xcell x drv cap_cmim w={{side}} l={{side}}

* CHARGE METER
fcharge 0 charge vx 1
ccharge charge 0 1p
rcharge charge 0 1e11

.control
set num_threads=1
tran 0.1n 100n 0 1n
meas tran qa find v(charge) at=5n
meas tran qb find v(charge) at=30n
meas tran qc find v(charge) at=55n
meas tran qd find v(charge) at=80n
meas tran drv_low find v(drv) at=5n
meas tran drv_high find v(drv) at=30n
let c_cell_ff = 1e3*((qb - qa) - (qd - qc))/(2*(drv_high - drv_low))
echo "c_cell_ff = $&c_cell_ff"
.endc
.end
"""


def run_deck(name, text):
    """Run one small deck in a folder of its own; returns ngspice's output."""
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run([tool("ngspice"), "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if ("rror" in line or "failed" in line) and not line.lstrip().startswith(("Warning", "Note"))]
    if run.returncode or errors:
        raise MeasurementError(f"{name} deck failed (exit {run.returncode}) in {folder}: {errors[:1]}")
    return run.stdout, folder / f"{name}.log"


def measure_cell(side):
    text, source = run_deck("cell", CELL_DECK.format(header=os.environ["SIGNOFF_HEADER"], side=side))
    c_cell = figure("c_cell_ff", text, source) * 1e-15
    if not 0 < c_cell < 1e-12:
        raise MeasurementError(f"one cell reads {c_cell!r} F in {source}")
    return c_cell


# U1'S NOISE AT ITS SWITCHING POINT
# .noise needs an operating point, so x is held by a source at U1's switching point,
# where the two equal ratioed stages meet (n1a equal to g1). The deck runs the ring's
# schematic: in the extracted core the reference ring shares en and sits at its own
# balance point, where the operating point took minutes of gmin and source stepping.
# KLU breaks .noise in this ngspice, so the deck takes the default sparse solver. The
# noise is read at n1b, after both ratioed stages, and referred to x by their gain at
# 1 kHz; 1 kHz is about one over a conversion at 4 pF.
NOISE_DECK = """* U1 of the sensor ring at its switching point
.include {header}
.include {ring}
.option sparse
vsup vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
vx x 0 dc {{vdd/2}} ac 1
csens drv x {csens:g}
xring vdd 0 en drv x clk cdc_ring
* the counter's clock input, an estimate
cclk clk 0 10f

.control
set num_threads=1
dc vx {low:.6g} {high:.6g} {step:.6g}
let balance = v(xring.n1a) - v(xring.g1)
meas dc v_switch when balance=0
alter vx dc = $&v_switch
ac dec 10 1k 10G
meas ac u1_gain find vm(xring.n1b) at=1k
noise v(xring.n1b) vx dec 20 1k 100G
print onoise_total
.endc
.end
"""


def measure_u1_noise(vdd):
    """U1's switching point, its gain to n1b and its rms input noise from 1 kHz to 100 GHz."""
    deck = NOISE_DECK.format(header=os.environ["SIGNOFF_HEADER"], ring=ROOT / "circuits" / "cdc_ring.spice",
                             csens=RESOLVED, low=0.2 * vdd, high=0.8 * vdd, step=vdd / 500)
    text, source = run_deck("noise", deck)
    v_switch = figure("v_switch", text, source)
    gain = figure("u1_gain", text, source)
    output = figure("onoise_total", text, source)
    if not 0.2 * vdd < v_switch < 0.8 * vdd or gain < 5:
        raise MeasurementError(f"U1 switches at {v_switch!r} V with a gain of {gain!r} in {source}")
    return v_switch, gain, output / gain


# MODEL IN ICARUS
PARAMS = """// Generated by benches/model.py at corner {corner} from block simulations of that corner
// (extracted cdc_core, one cap_cmim cell by charge). Regenerate with the model bench.
localparam real R_EFF          = {r_eff:.6e};  // Ohm, sensor ring at {fit_low} and {fit_high} pF, code {fit_code}
localparam real C_OFFSET_SNS   = {c_offset_sns:.6e};  // F, same fit, sensor lead included
localparam real C_OFFSET_REF   = {c_offset_ref:.6e};  // F, C_OFFSET_SNS without the lead's share on x
localparam real C_CELL         = {c_cell:.6e};  // F, one cell by charge
localparam real C_DX_WIRING    = {across:.6e};  // F, extracted
localparam real C_XG_WIRING    = {to_ground:.6e};  // F, extracted, the U1 gate's wiring included
localparam real C_PLATE_X      = {plate_x:.6e};  // F, extracted, mean of the unit plates
localparam real C_PLATE_DRV    = {plate_drv:.6e};  // F, extracted, mean of the unit plates
localparam real C_PLATE_GROUND = {plate_ground:.6e};  // F, extracted, mean of the unit plates
"""


def run_model(params):
    folder = FOLDER / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(PARAMS.format(corner=CORNER, **params))
    image = folder / "model_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-I", str(folder), "-o", str(image),
         str(ROOT / "benches" / "model_tb.sv"), str(ROOT / "model" / "cdc_core_model.sv")],
        capture_output=True, text=True)
    if build.returncode or not image.is_file():
        raise MeasurementError(f"iverilog ended with exit code {build.returncode}:\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise MeasurementError(f"vvp ended with exit code {run.returncode} (log {folder / 'model.log'})")
    source = folder / "model.log"
    ratios = {sensor: figure(f"model_ratio_{label(sensor)}", run.stdout, source) for sensor in COMPARED}
    return ratios, figure("model_c_ref_pf", run.stdout, source) * 1e-12


try:
    # REFERENCE WIRING FROM THE EXTRACTED CORE
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    side = drawn_param("circuits/cdc_ref_trim.spice", "side")
    found = ring_wiring(netlist, "cdc_core", "ref_x", "ref_drv")
    drawn = spice_value(side)
    if any(abs(width / drawn - 1) > 1e-6 or abs(length / drawn - 1) > 1e-6 for width, length in found.cell_sides):
        raise MeasurementError(f"cells on ref_x are {sorted(found.cell_sides)}, not the drawn {side} square")
    g1_reference = node_capacitance(netlist, "cdc_core", inner_node(netlist, "cdc_core", "xref", "g1"))
    g1_sensor = node_capacitance(netlist, "cdc_core", inner_node(netlist, "cdc_core", "xsns", "g1"))
    sensor_x = node_capacitance(netlist, "cdc_core", "sns_x")
    wiring = ReferenceWiring(across=found.across, to_ground=found.to_ground + g1_reference,
                             plate_x=found.plate_x, plate_drv=found.plate_drv,
                             plate_ground=found.plate_ground)

    c_cell = measure_cell(side)
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    v_switch, u1_gain, u1_noise = measure_u1_noise(vdd)

    # TRANSISTORS
    points = sorted([(sensor, FIT_CODE) for sensor in FITTED] + [(sensor, CODE) for sensor in COMPARED])

    def measure(point):
        sensor, code = point
        periods = point_periods(sensor, code)
        return frequencies(FOLDER / f"points_{label(sensor)}", [(sensor, [code])], periods=periods)

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for point_results in pool.map(measure, longest_first(points)):
            results.update(point_results)

    # SENSOR RING FIT
    # The lead's capacitance on x bends the sensor ring's period a little, and the fit
    # takes its share into the offset. The reference ring carries no lead, so its offset
    # is the sensor ring's without that share.
    periods = [(sensor, 1 / results[(sensor, FIT_CODE)][0]) for sensor in FITTED]
    r_eff, c_offset_sns = fit_sensor_ring(*periods)
    lead = fixture_capacitor("clx") + sensor_x + g1_sensor
    lead_share = line_intercept(lambda sensor: c_ring(sensor, lead), *FITTED)
    c_offset_ref = c_offset_sns - lead_share

    params = dict(r_eff=r_eff, c_offset_sns=c_offset_sns, c_offset_ref=c_offset_ref, c_cell=c_cell,
                  across=wiring.across, to_ground=wiring.to_ground, plate_x=wiring.plate_x,
                  plate_drv=wiring.plate_drv, plate_ground=wiring.plate_ground,
                  fit_low=f"{FITTED[0] * 1e12:g}", fit_high=f"{FITTED[1] * 1e12:g}", fit_code=FIT_CODE)
    model_ratios, model_c_ref = run_model(params)
    python_c_ref = reference_capacitance(CODE, c_cell, wiring)
    if abs(model_c_ref / python_c_ref - 1) > 1e-5:
        raise MeasurementError(f"the model's reference reads {model_c_ref:.6g} F against {python_c_ref:.6g} F")

    transistor_ratios = {sensor: results[(sensor, CODE)][1] / results[(sensor, CODE)][0] for sensor in COMPARED}
    _, worst = worst_error_pct(
        (label(sensor), model_ratios[sensor], transistor_ratios[sensor]) for sensor in COMPARED)

    # RESOLUTION AT 4 PF, AN ESTIMATE
    # U1's input noise and R1's kT/C on x, in quadrature, turned into each ring's period
    # jitter through the ramp's slope at the switching point, summed over the conversion's
    # 128 sensor periods and its reference periods, with one count's quantisation.
    x_sensor = RESOLVED + lead
    x_reference = sum(reference_sides(CODE, c_cell, wiring))
    jitter_sensor = period_jitter(math.hypot(u1_noise, x_noise(x_sensor, temp)), v_switch, vdd)
    jitter_reference = period_jitter(math.hypot(u1_noise, x_noise(x_reference, temp)), v_switch, vdd)
    f_sensor, f_reference = results[(RESOLVED, CODE)]
    code_resolved = CYCLES * f_reference / f_sensor
    # code = 128 f_ref T_sns with T_sns = 2 ln3 r_eff (C + c_offset), the fitted line
    counts_per_farad = CYCLES * f_reference * 2 * LN3 * r_eff
    noise_counts = count_noise(jitter_sensor, jitter_reference, code_resolved, CYCLES)
    resolved = resolution(noise_counts, counts_per_farad)
except MeasurementError as error:
    fail(error)

# FIGURES
print(f"c_cell_ff = {c_cell * 1e15:.4f}")
print(f"ref_dx_wiring_ff = {wiring.across * 1e15:.2f}")
print(f"ref_xg_wiring_ff = {wiring.to_ground * 1e15:.2f}")
print(f"ref_g1_wiring_ff = {g1_reference * 1e15:.2f}")
print(f"plate_x_ff = {wiring.plate_x * 1e15:.3f}")
print(f"plate_drv_ff = {wiring.plate_drv * 1e15:.3f}")
print(f"plate_ground_ff = {wiring.plate_ground * 1e15:.3f}")
print(f"unit_plates = {found.plates}")
print(f"sensor_lead_x_ff = {lead * 1e15:.2f}")
print(f"r_eff_kohm = {r_eff * 1e-3:.3f}")
print(f"c_offset_sns_ff = {c_offset_sns * 1e15:.2f}")
print(f"c_offset_ref_ff = {c_offset_ref * 1e15:.2f}")
print(f"c_ref_unwired_pf = {reference_capacitance(CODE, c_cell) * 1e12:.5f}")
print(f"c_ref_pf = {model_c_ref * 1e12:.5f}")
for sensor, code in points:
    f_sensor, f_reference = results[(sensor, code)]
    print(f"f_sns_khz_{label(sensor)}_code{code} = {f_sensor * 1e-3:.4f}")
    print(f"f_ref_khz_{label(sensor)}_code{code} = {f_reference * 1e-3:.4f}")
for sensor in COMPARED:
    print(f"ratio_{label(sensor)} = {transistor_ratios[sensor]:.6f}")
    print(f"model_ratio_{label(sensor)} = {model_ratios[sensor]:.6f}")
    print(f"error_pct_{label(sensor)} = {(model_ratios[sensor] / transistor_ratios[sensor] - 1) * 100:+.4f}")
print(f"ratio_error_pct = {worst:.4f}")
print(f"u1_switch_v = {v_switch:.4f}")
print(f"u1_gain = {u1_gain:.2f}")
print(f"u1_noise_uv = {u1_noise * 1e6:.2f}")
print(f"x_noise_sns_uv = {x_noise(x_sensor, temp) * 1e6:.2f}")
print(f"x_noise_ref_uv = {x_noise(x_reference, temp) * 1e6:.2f}")
print(f"period_jitter_sns_ppm = {jitter_sensor * 1e6:.2f}")
print(f"period_jitter_ref_ppm = {jitter_reference * 1e6:.2f}")
print(f"code_4pf = {code_resolved:.3f}")
print(f"lsb_ff = {1e15 / counts_per_farad:.3f}")
print(f"noise_counts = {noise_counts:.4f}")
print(f"noise_ff = {noise_counts / counts_per_farad * 1e15:.4f}")
print(f"quantisation_ff = {quantisation() / counts_per_farad * 1e15:.4f}")
print(f"resolution_ff = {resolved * 1e15:.4f}")
print(f"stalled_runs = {len(ringsim.STALLS)}")
print(f"cpu_seconds = {cpu_seconds():.1f}")
