"""Runs one of the plain decks in benches/ as a command bench, so that a stalled run can run again.

    deckrun.py DECK [POST]

ngspice finds its start-up file (one thread, the kit's device models) through
signoff's SPICE_USERINIT_DIR, as in ringsim. The deck runs on the netlist under test
($SIGNOFF_HEADER and $SIGNOFF_NETLIST, the same files that ringsim's decks use) in
$SIGNOFF_DIR/run. A deck includes either cdc_core or the blocks below it
(.include ../circuits/BLOCK.spice), and the netlist under test takes the place of
those lines. $ROOT in the deck is the project's root, as signoff sets it for decks.
When ngspice stops with 'timestep too small', the deck runs again from its start in
$SIGNOFF_DIR/run_rerunN with its ceiling_scale parameter at RETRY_SCALE**N, method and
tolerances unchanged (ringsim.with_reruns). Only the run that reached its end
is read: its measurements are printed as name = value, a failed measurement is not
printed, and POST (a script) is run on that run's folder.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from corcdc import MeasurementError
from corcdc.netlist import inner_node
from corcdc.runlog import measurements
import ringsim
from ringsim import ROOT, STDCELLS, Stalled, cpu_seconds, with_reruns

_CORE = ".include ../circuits/cdc_core.spice"
_BLOCK = re.compile(r"^\.include \.\./circuits/(\w+)\.spice$")
_FIXTURE = ".include fixture.spice"
_PROBE = re.compile(r"\bxdut\.(\w+)\.(\w+)\b")


def _schematic_blocks():
    """The files that circuits/cdc_core.spice includes: the blocks below the core."""
    names = []
    for line in (ROOT / "circuits" / "cdc_core.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            names.append(words[1])
    if not names:
        raise MeasurementError("circuits/cdc_core.spice includes no blocks")
    return names


def render(deck_text, header, netlist, scale):
    """The deck with the netlist under test in place of the schematic, and the row's parameters last."""
    lines = deck_text.splitlines()
    blocks = [line for line in lines if _BLOCK.match(line) and line != _CORE]
    if _FIXTURE not in lines:
        raise MeasurementError(f"the deck has no '{_FIXTURE}' line")
    if (_CORE in lines) == bool(blocks):
        raise MeasurementError(f"the deck must include either cdc_core ('{_CORE}') or the blocks below it")
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()

    def probe(match):
        # xdut.INSTANCE.NODE named as the netlist under test has it (flat when extracted)
        return "xdut." + inner_node(netlist_text, "cdc_core", match.group(1), match.group(2))

    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line == _CORE:
            # the schematic's blocks (a bench may use one, as trim_period's driven copy of the
            # array does), then the netlist under test, whose cdc_core is the one simulated
            body.extend(f".include {ROOT / 'circuits' / name}" for name in _schematic_blocks())
            body.append(f".include {netlist}")
            body.append(f".include {os.path.expandvars(STDCELLS)}")
        elif line in blocks:
            # the blocks come from the netlist under test, included once in place of the first
            if line == blocks[0]:
                body.append(f".include {netlist}")
                body.append(f".include {os.path.expandvars(STDCELLS)}")
        elif line == _FIXTURE:
            body.append(f".include {ROOT}/benches/fixture.spice")
        else:
            body.append(_PROBE.sub(probe, line).replace("$ROOT", str(ROOT)))
    # the row's own parameters (vdd, csens) override the deck's defaults, as signoff does for decks
    overrides = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    overrides.append(f".param ceiling_scale={scale:g}")
    return "\n".join([lines[0], f".include {header}"] + body + overrides + [".end", ""])


def run_deck(deck_text):
    """A run function for ringsim.with_reruns: the deck rendered at the given scale, in where."""
    def run(where, scale):
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(render(deck_text, os.environ["SIGNOFF_HEADER"],
                                             os.environ["SIGNOFF_NETLIST"], scale))
        with open(where / "run.log", "w") as log:
            # line-buffered, so that a deck's progress lines reach the log while it runs
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=where,
                                  stdout=log, stderr=subprocess.STDOUT)
        text = (where / "run.log").read_text(errors="replace")
        if "Timestep too small" in text:
            raise Stalled(f"ngspice stalled (timestep too small) in {where}")
        if done.returncode != 0 or re.search(r"simulation\(s\) aborted|^\s*Error", text, re.M):
            raise MeasurementError(f"ngspice failed in {where}, see run.log")
        return where, text
    return run


def main():
    deck, post = Path(sys.argv[1]), (sys.argv[2] if len(sys.argv) > 2 else None)
    where, text = with_reruns(run_deck(deck.read_text()), Path(os.environ["SIGNOFF_DIR"]), "run")

    for name, value in measurements(text).items():
        print(f"{name} = {value}")
    sys.stdout.flush()
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(where))
        subprocess.run([sys.executable, post], env=environment, check=True)
    print(f"stalled_runs = {len(ringsim.STALLS)}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"deckrun: {error}", file=sys.stderr)
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        sys.exit(1)
