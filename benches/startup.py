import math
import os
import sys
from pathlib import Path

import numpy as np

from corcdc import MeasurementError
from corcdc.edges import edge_times, startup_cycles
from corcdc.netlist import inner_node
import ringsim
from ringsim import C_REFERENCE, RAMP, Session, StressProbe, cpu_seconds, deck, nominal_period, with_reruns

CODE = 16
LATE_EN = 2e-6  # en rises this long after the ramp starts, in the second case
EN_EDGE = 1e-9
FIRST_LOOK = 6  # periods of the slower ring after the start, before the first look
EDGES_NEEDED = 8  # after the start, for startup_cycles' five settled periods
LOOK_MARGIN = 0.15  # of a ring's period, past the edge that a look waits for
NEVER_SETTLED = 21.5  # periods of its own that a ring that never settles must be seen for
PEAK_FROM = 2e-6
MAX_LOOKS = 40

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
csens = float(os.environ["SIGNOFF_CSENS"])
rings = (("sensor", 0, csens), ("reference", 1, C_REFERENCE))
slower = nominal_period(max(csens, C_REFERENCE))
# the U1 gate of the sensor ring, named as the netlist under test names it (schematic or extracted)
G1 = "xdut." + inner_node(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "cdc_core", "xsns", "g1")
SAVES = ("v(clk_sns)", "v(clk_ref)", "v(vdd)", "v(en)", "v(sx)", f"v({G1})")


def count(time, clocks, start):
    """Start-up cycles of both rings, or None while one of them may still settle."""
    results = {}
    for name, column, capacitance in rings:
        edges = edge_times(time, clocks[column], 0.5 * vdd)
        try:
            results[name] = startup_cycles(edges, start)
        except MeasurementError as error:
            # A ring that has not settled after more than 20 of its own periods is
            # counted by the record's length, a lower bound.
            period = nominal_period(capacitance)
            if time[-1] - start < NEVER_SETTLED * period:
                return None
            results[name] = math.ceil((time[-1] - start) / period) + 1
            print(f"{name}: not settled inside the record ({error}), so at least {results[name]} cycles")
    return results


def next_look(time, values, start, limit):
    """Time by which every ring that has no count yet shows the edges that its count needs."""
    looks = []
    for _, column, _ in rings:
        edges = edge_times(time, values[column], 0.5 * vdd)
        edges = edges[edges >= start]
        # a ring that has not started, or has stopped, is run straight to the end of the record
        if edges.size < 2 or time[-1] - edges[-1] > 2 * (edges[-1] - edges[-2]):
            return limit
        try:
            startup_cycles(edges, start)
            continue
        except MeasurementError:
            pass
        # a ring with its edges but still drifting waits for one more
        missing = max(EDGES_NEEDED - edges.size, 1)
        looks.append(edges[-1] + (missing + LOOK_MARGIN) * (edges[-1] - edges[-2]))
    return min(max(looks, default=time[-1]), limit)


def run_case(session, case, start_column, pause):
    """Run one case on until both rings have settled, and return their cycles."""
    session.transient(pause, csens, limit=pause + (NEVER_SETTLED + 2) * slower)
    for _ in range(MAX_LOOKS):
        time, values = session.traces(case)
        start = edge_times(time, values[start_column], 0.9 * vdd)
        if start.size == 0:
            raise MeasurementError(f"{case}: the start signal never reaches 90 % of {vdd} V")
        results = count(time, values, start[0])
        if results is not None:
            return results, time, values

        limit = start[0] + NEVER_SETTLED * slower + 0.01 * slower
        pause = max(next_look(time, values, start[0], limit), time[-1] + 0.01 * slower)
        session.resume(pause)
    raise MeasurementError(f"{case}: no verdict after {MAX_LOOKS} looks")


def both_cases(where, scale):
    """Supply-ramp case and late-en case in one ngspice process."""
    session = Session(where, deck(csens, CODE, enable=(0.0, RAMP)), saves=SAVES, scale=scale, probe=probe)
    try:
        ramp, time, values = run_case(session, "startup_ramp", 2, RAMP + FIRST_LOOK * slower)
        session.read_stress()

        # PEAKS ON THE TIMING NODE AND THE U1 GATE
        late = time >= PEAK_FROM
        peaks = {"x_peak_v": np.max(values[4][late]), "x_min_v": np.min(values[4][late]),
                 "g1_peak_v": np.max(values[5][late]), "g1_min_v": np.min(values[5][late])}

        # LATE EN
        session.command("delete all")
        session.command(f"alterparam ten0={LATE_EN:g}")
        session.command(f"alterparam ten1={LATE_EN + EN_EDGE:g}")
        session.command("reset")
        late_en, _, _ = run_case(session, "startup_en", 3, LATE_EN + FIRST_LOOK * slower)
        session.read_stress()
    finally:
        session.close()
    return ramp, late_en, peaks


# A stalled run is run again from the start with a smaller step ceiling (ringsim.with_reruns)
try:
    # every MOS of the netlist under test, over the first cycles after the ramp and after en
    probe = StressProbe()
    ramp, late_en, peaks = with_reruns(both_cases, folder, "startup")
    probe.report()
except MeasurementError as error:
    print(f"startup: {error}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    sys.exit(1)

for name, value in peaks.items():
    print(f"{name} = {value:.4f}")
for case, results in (("ramp", ramp), ("en", late_en)):
    for name, _, _ in rings:
        print(f"{name}_{case}_cycles = {results[name]}")
        print(f"cycles = {results[name]}")
print(f"stalled_runs = {len(ringsim.STALLS)}")
print(f"cpu_seconds = {cpu_seconds():.1f}")
