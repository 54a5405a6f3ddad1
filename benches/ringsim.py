import math
import os
import resource
import subprocess
from pathlib import Path

from corcdc import MeasurementError
from corcdc import stress
from corcdc.edges import edge_times, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# RING TIME SCALE
# Every step ceiling and record length below follows from R1 and the capacitance it drives.
R1 = 800e3  # ring's R1, nominal
C_REFERENCE = 2e-12  # reference ring at mid-code
STEPS_PER_TAU = 100  # step ceiling is R1 C/100 of the faster ring
CHGTOL = 1e-16  # charge tolerance under the U1 stages' few fC, so their truncation error steers the step
ATTEMPTS = 3  # runs of one point: the first, and two more after a stall
RETRY_SCALE = 0.8  # each new run after a stall has its ceiling scaled by this
RAMP = 1e-6  # supply ramp
SETTLE_PERIODS = 1  # after the ramp
MEASURE_PERIODS = 2
WALK_SETTLE = 1  # after a trim change
WALK_PERIODS = 2
LIMIT_PERIODS = 200  # transient stop, never reached while the walk pauses it
MAX_CHUNKS = 40
SENTINEL = "@@corcdc_done@@"
EN_AT = 2e-6  # en rises for a settled reading, the trim pins already set
EN_EDGE = 1e-9
SETTLED_REFERENCE = 16  # reference periods after en before a settled reading
AVERAGED_SENSOR = 8  # sensor periods of a settled reading
CORE_NODES = "vdd 0 en trim0 trim1 trim2 trim3 trim4 sdrv sx clk_sns clk_ref".split()  # xdut in deck()


def nominal_period(capacitance):
    return 2 * math.log(3) * R1 * capacitance


def ceiling(csens):
    return R1 * min(csens, C_REFERENCE) / STEPS_PER_TAU


class Stalled(MeasurementError):
    """ngspice stopped with 'timestep too small': the run is unmeasured."""


# every stall met by with_reruns(), as the folder of the run that stalled; benches print the count
STALLS = []


def deck(csens, code, vdd=None, temp=None, enable=None):
    """cdc_core with its sensor and loads, and no analysis. vdd and temp override the corner's own.

    By default en follows the supply ramp through 1 kOhm and the clock loads have their own
    supply. With enable = (t0, t1), en rises from t0 to t1 as the parameters ten0 and ten1,
    and the clock loads sit on vdd.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    overrides = [f".options chgtol={CHGTOL:g}"]
    if temp is not None:
        overrides.append(f".temp {temp}")
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    trims = "\n".join(
        f"vtb{bit} tb{bit} 0 dc {{vdd*{(code >> bit) & 1}}}\nrt{bit} tb{bit} trim{bit} 1k" for bit in range(5)
    )
    if enable is None:
        host = "ren  vs en 1k\nvld  vld 0 {vdd}"
        loads = "vld"
    else:
        host = (f".param ten0={enable[0]:g} ten1={enable[1]:g}\n"
                "ven  en_s 0 pwl(0 0 {ten0} 0 {ten1} {vdd})\nren  en_s en 1k")
        loads = "vdd"
    return f"""* cdc_core, both rings
.include {header}
{chr(10).join(overrides)}
.param csens={csens:g}
.include {netlist}
.include {os.path.expandvars(STDCELLS)}
.include {ROOT}/benches/fixture.spice

vsup vs 0 pwl(0 0 {RAMP:g} {{vdd}})
rsup vs vdd 10
{host}
{trims}
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={{csens}}
xlds clk_sns {loads} 0 clock_load
xldr clk_ref {loads} 0 clock_load
.end
"""


class Session:
    """One interactive ngspice process, driven line by line through its pipe mode."""

    def __init__(self, folder, text, saves=("v(clk_sns)", "v(clk_ref)", "v(vdd)"), scale=1.0, probe=None):
        self.folder = Path(folder)
        self.scale = scale  # of the step ceiling
        self.saves = " ".join(saves)
        self.probe = probe  # a StressProbe, whose nodes are saved too
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(text)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.command("set num_threads=1")

    def command(self, line):
        self.process.stdin.write(f"{line}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise MeasurementError(f"ngspice ended during '{line}', see {self.folder}/run.log")
            self.log.write(text)
            # the prompt repeats each command, so only the echoed text itself ends the reply
            if text.rstrip().endswith(SENTINEL) and "echo" not in text:
                break
            output.append(text)
        self.log.flush()
        output = "".join(output)

        # A stalled run is unmeasured, never a number.
        if "Timestep too small" in output:
            raise Stalled(f"ngspice stalled (timestep too small) in {self.folder}")
        # "Warning: Dynamic gmin stepping failed" before a completed true gmin stepping is an
        # operating point found, so warnings and notes do not count as failures
        failures = [text for text in output.splitlines()
                    if ("rror" in text or "failed" in text) and not text.lstrip().startswith(("Warning", "Note"))]
        if failures:
            raise MeasurementError(f"ngspice failed on '{line}' in {self.folder}: {failures[0].strip()}")
        return output

    def transient(self, pause, csens, limit):
        step = ceiling(csens) * self.scale
        # 'delete all' between runs drops the saves too, so each run names its own
        self.command(f"save {self.saves}")
        extra = self.probe.saves if self.probe else []
        for first in range(0, len(extra), stress.PRINT_LINE):
            self.command("save " + " ".join(extra[first:first + stress.PRINT_LINE]))
        self.command(f"stop when time > {pause:.6g}")
        self.command(f"tran {step:.6g} {limit:.6g} 0 {step:.6g}")

    def resume(self, pause):
        self.command("delete all")
        self.command(f"stop when time > {pause:.6g}")
        self.command("resume")

    def set_code(self, code, vdd):
        for bit in range(5):
            self.command(f"alter vtb{bit} dc={vdd * ((code >> bit) & 1):g}")

    def traces(self, name):
        self.command(f"wrdata {name}.txt {self.saves}")
        return read_wrdata(self.folder / f"{name}.txt")

    def rings(self, name):
        time, values = self.traces(name)
        sensor, reference, supply = values[:3]
        return time, sensor, reference, supply

    def read_stress(self):
        """Worst terminal voltages of every MOS over the record so far, kept by the probe."""
        self.probe.read(self.command("\n".join(stress.commands(self.probe.pairs))))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self.process.wait()
        self.log.close()


class StressProbe:
    """Every MOS of the netlist under test, with its terminals as the deck's nodes."""

    def __init__(self, netlist=None):
        text = Path(netlist or os.environ["SIGNOFF_NETLIST"]).read_text()
        devices, ports = stress.mos_devices(text, "cdc_core")
        self.devices = stress.deck_nodes(devices, ports, CORE_NODES, "xdut")
        self.pairs = stress.node_pairs(self.devices)
        self.saves = [f"v({node})" for node in stress.saved_nodes(self.devices)]
        self.readings = []

    def read(self, output):
        self.readings.append(stress.read_printed(output, self.pairs))

    def report(self, prefix="oxide_stress"):
        found = stress.worst(self.devices, self.readings)
        print(f"{prefix}_v = {found.volts:.4f}")
        print(f"{prefix}: worst at {found.device}, v{found.terminals} between {found.nodes[0]} and {found.nodes[1]}")
        print(f"{prefix}_records = {len(self.readings)}")


def settled_edges(time, clock, level, start, periods, settle):
    edges = edge_times(time, clock, level)
    edges = edges[edges > start]
    return edges if edges.size >= settle + periods + 1 else None


def vdd_level(vdd):
    return float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd


class CodeWalk:
    """Trim codes stepped in one running transient.

    The first code runs from the supply ramp until both rings have settled. Every later
    code is set while the rings run, and only the reference ring is measured again once
    it has settled, so a trial costs a few reference periods.
    """

    def __init__(self, session, csens, vdd, first_code, label="trial", periods=MEASURE_PERIODS):
        self.session = session
        self.periods = ring_periods(periods)  # measured at the first code, each ring's own
        self.label = label
        self.csens = csens
        self.vdd = vdd
        self.sensor = None
        self.time = 0.0
        self.code = first_code
        self.trials = 0

    def advance(self, start, periods, settle, chunk):
        """Run on in chunks until every clock shows its settled periods after start.

        periods maps each clock to read, sensor or reference, to its count; each clock is
        read over its last periods in the record.
        """
        for _ in range(MAX_CHUNKS):
            time, sensor, reference, supply = self.session.rings(f"{self.label}{self.trials}")
            level = 0.5 * supply[-1]
            found = {name: settled_edges(time, {"sensor": sensor, "reference": reference}[name],
                                         level, start, count, settle) for name, count in periods.items()}
            if all(edges is not None for edges in found.values()):
                return [frequency(edges[-(periods[name] + 1):]) for name, edges in found.items()]
            self.time += chunk
            self.session.resume(self.time)
        raise MeasurementError(
            f"rings not settled after {MAX_CHUNKS} extensions at {self.time:.3g} s in {self.session.folder}"
        )

    def measure(self, code):
        self.trials += 1
        if self.sensor is None:
            slower = nominal_period(max(self.csens, C_REFERENCE))
            self.time = RAMP + first_record(self.csens, self.periods)
            self.session.transient(self.time, self.csens, limit=self.time + LIMIT_PERIODS * slower)
            self.sensor, reference = self.advance(RAMP, self.periods, SETTLE_PERIODS, nominal_period(self.csens))
            self.reference_period = 1 / reference
            return self.sensor, reference

        start = self.time
        if code != self.code:
            self.session.set_code(code, self.vdd)
            self.code = code
        self.time += (WALK_SETTLE + WALK_PERIODS + 0.5) * self.reference_period
        self.session.resume(self.time)
        (reference,) = self.advance(start, {"reference": WALK_PERIODS}, WALK_SETTLE, self.reference_period)
        return self.sensor, reference


class SettledReading:
    """Trim codes read as the datasheet's procedure reads them.

    Each code is set with en low, en rises EN_AT after the supply ramp starts, the rings
    run SETTLED_REFERENCE reference periods, and both are then read over AVERAGED_SENSOR
    sensor periods, the reference over the same stretch. Each code is a run of its own.
    """

    def __init__(self, session, csens, vdd, label="settled"):
        self.session = session
        self.csens = csens
        self.vdd = vdd
        self.label = label
        self.runs = 0

    def measure(self, code):
        if self.runs:
            self.session.command("delete all")
            self.session.command("reset")
        self.session.set_code(code, self.vdd)
        self.runs += 1
        pause = (EN_AT + SETTLED_REFERENCE * nominal_period(C_REFERENCE)
                 + (AVERAGED_SENSOR + 1.5) * nominal_period(self.csens))
        self.session.transient(pause, self.csens, limit=3 * pause)
        for chunk in range(MAX_CHUNKS):
            time, sensor, reference, supply = self.session.rings(f"{self.label}{self.runs}_{chunk}")
            level = 0.5 * supply[-1]
            references = edge_times(time, reference, level)
            references = references[references > EN_AT]
            if references.size > SETTLED_REFERENCE:
                sensors = edge_times(time, sensor, level)
                window = sensors[sensors >= references[SETTLED_REFERENCE]][:AVERAGED_SENSOR + 1]
                if window.size == AVERAGED_SENSOR + 1:
                    inside = references[(references >= window[0]) & (references <= window[-1])]
                    return frequency(window), frequency(inside)
            pause = time[-1] + nominal_period(self.csens)
            self.session.resume(pause)
        raise MeasurementError(f"rings not read after {MAX_CHUNKS} extensions in {self.session.folder}")


def ring_periods(periods):
    """Periods read at a point's first code: one count for both rings, or (sensor, reference)."""
    if isinstance(periods, tuple):
        if len(periods) != 2:
            raise MeasurementError(f"periods must be one count or a (sensor, reference) pair, got {periods!r}")
        sensor, reference = periods
    else:
        sensor = reference = periods
    if not all(type(count) is int and count >= 1 for count in (sensor, reference)):
        raise MeasurementError(f"periods must be whole numbers of at least one, got {periods!r}")
    return {"sensor": sensor, "reference": reference}


def first_record(csens, counts):
    """Time after the supply ramp that a point's first code asks for: one settling period,
    the counted periods and one more, of the ring whose record is the longer. counts is
    ring_periods' map."""
    return max((SETTLE_PERIODS + counts[name] + 1) * nominal_period(capacitance)
               for name, capacitance in (("sensor", csens), ("reference", C_REFERENCE)))


def with_reruns(run, folder, name):
    """run(where, scale) in folder/name; a run that stalls runs again from its start.

    Each new run has its own folder (name_rerunN) and the step ceiling scaled by
    RETRY_SCALE**N, with the integration method and tolerances unchanged, up to ATTEMPTS
    runs. Every stall is kept in STALLS, and the last one is raised.
    """
    folder = Path(folder)
    for attempt in range(ATTEMPTS):
        where = folder / (name if attempt == 0 else f"{name}_rerun{attempt}")
        try:
            return run(where, RETRY_SCALE ** attempt)
        except Stalled as error:
            STALLS.append(where)
            print(f"{error}; {ATTEMPTS - attempt - 1} more runs allowed")
            if attempt == ATTEMPTS - 1:
                raise
    raise AssertionError("unreachable")


def frequencies(folder, points, vdd=None, temp=None, periods=MEASURE_PERIODS, probe=None):
    """Ring frequencies at (csens, codes) points, all in one ngspice process.

    periods is the count read at each point's first code, one for both rings or a
    (sensor, reference) pair (ring_periods).

    Each point is one transient from the supply ramp. Where a point lists more than one
    code, the trim pins step to the next code while the rings run. The result maps
    (csens, code) to (f_sensor, f_reference). A stalled run goes through with_reruns, and
    the new run takes only the points that the stalled one had not finished. With a
    StressProbe, each finished point's record is read for its terminal voltages.
    """
    results = {}
    folder = Path(folder)

    def run(where, scale):
        left = [(csens, codes) for csens, codes in points if any((csens, code) not in results for code in codes)]
        _run_points(where, left, vdd, temp, scale, results, periods, probe)

    with_reruns(run, folder.parent, folder.name)
    return results


def _run_points(folder, points, vdd, temp, scale, results, periods=MEASURE_PERIODS, probe=None):
    session = None
    level = vdd_level(vdd)
    try:
        for csens, codes in points:
            if session is None:
                session = Session(folder, deck(csens, codes[0], vdd, temp), scale=scale, probe=probe)
            else:
                session.command("delete all")
                session.command(f"alterparam csens={csens:g}")
                session.command("reset")
                session.set_code(codes[0], level)
            walk = CodeWalk(session, csens, level, codes[0], label=f"{csens * 1e12:g}pf_trial", periods=periods)
            found = {}
            for code in codes:
                found[(csens, code)] = walk.measure(code)
            if probe is not None:
                session.read_stress()
            results.update(found)
    finally:
        if session is not None:
            session.close()


def cpu_seconds():
    """CPU time of this process and of every ngspice process that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
