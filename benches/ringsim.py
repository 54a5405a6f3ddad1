import os
import subprocess
from pathlib import Path

from corcdc import MeasurementError
from corcdc.edges import edge_times, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
R1_NOMINAL = 800e3
SETTLE_PERIODS = 3


def ring_period(capacitance):
    return 2.2 * R1_NOMINAL * capacitance


def deck(csens, code, periods, vdd=None, temp=None, euler=False):
    """One operating point of cdc_core. vdd and temp override the corner's own."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    settle = 2e-6 + SETTLE_PERIODS * ring_period(max(csens, 2e-12))
    stop = settle + (periods + 1) * ring_period(max(csens, 2e-12))
    overrides = []
    if temp is not None:
        overrides.append(f".temp {temp}")
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    if euler:
        overrides.append(".options maxord=1")
    trims = "\n".join(f"rt{bit} {'vs' if (code >> bit) & 1 else '0'} trim{bit} 1k" for bit in range(5))
    return f"""* cdc_core at csens={csens:g} trim code {code}
.include {header}
{chr(10).join(overrides)}
.include {netlist}
.include {os.path.expandvars(STDCELLS)}
.include {ROOT}/benches/fixture.spice

vsup vs 0 pwl(0 0 1u {{vdd}})
rsup vs vdd 10
ren  vs en 1k
{trims}
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens:g}
vld  vld 0 {{vdd}}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

.tran 1n {stop:g}
.control
save v(clk_sns) v(clk_ref) v(vdd)
run
wrdata rings.txt v(clk_sns) v(clk_ref) v(vdd)
.endc
.end
""", settle


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    # after a stall ngspice also reports an empty netlist, which is its follow-on
    if "Timestep too small" in output:
        return True
    if done.returncode != 0 or "rror" in output:
        raise MeasurementError(f"ngspice failed in {folder}, see run.log")
    return False


def frequencies(name, csens, code, periods=5, vdd=None, temp=None):
    """Run one point in its own folder and return (f_sensor, f_reference)."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    text, settle = deck(csens, code, periods, vdd, temp)

    # A gear run can stall at U1's regenerative switch. The point is then run
    # again with backward Euler, whose ratio reads 0.1 to 0.4 % high (design notes).
    if simulate(folder, text):
        (folder / "run.log").rename(folder / "gear.log")
        text, settle = deck(csens, code, periods, vdd, temp, euler=True)
        if simulate(folder, text):
            raise MeasurementError(f"ngspice stalled with gear and with backward Euler in {folder}")
        print(f"{name}: gear stalled, rerun with backward Euler")

    time, (sensor, reference, supply) = read_wrdata(folder / "rings.txt")
    level = 0.5 * supply[-1]
    sensor_edges = edge_times(time, sensor, level)
    reference_edges = edge_times(time, reference, level)
    return (frequency(sensor_edges[sensor_edges > settle]),
            frequency(reference_edges[reference_edges > settle]))
