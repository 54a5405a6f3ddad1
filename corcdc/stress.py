import re
from dataclasses import dataclass
from itertools import combinations

from corcdc import MeasurementError
from corcdc.netlist import _lines

# sg13_lv MOS: at most 1.6 V between any two terminals (VGS, VGD, VGB, VDS, VDB, VSB)
LIMIT = 1.6
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")
# kit devices that hold no MOS, so a sub-circuit of any other unknown name is an error
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
GROUND = "0"
PRINT_LINE = 8
_PRINTED = re.compile(r"^\s*stress_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Mos:
    name: str  # instance path below the top cell, as xsns.xu1an
    model: str
    nets: tuple  # drain, gate, source, body: a port of the top cell, or an inner net's path


def _subckts(text):
    """{name: (ports, [(instance, terminals)])} of every .subckt in the text, lower case."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"garbled line {line!r}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xm":
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise MeasurementError(f"instance line {line!r} names no device")
            found[current][1].append((words[0], terminals))
    return found


def mos_devices(text, top):
    """Every MOS below .subckt `top`, flattened, with its four nets named from the top cell.

    A port of the top cell keeps its name. An inner net is named by its instance path, as
    ngspice names it below the instance of the top cell (xsns.n1a in a schematic, xref_n3
    in a flat extracted netlist). A sub-circuit that is neither defined, a MOS nor a known
    passive is an error, so that no MOS goes unread.
    """
    subckts = _subckts(text)
    top = top.lower()
    if top not in subckts:
        raise MeasurementError(f"no .subckt {top} in the netlist")
    top_ports = subckts[top][0]
    devices = []

    def walk(name, path, nets):
        for instance, terminals in subckts[name][1]:
            model = terminals[-1]
            here = f"{path}{instance}"
            if model in MOS_MODELS:
                if len(terminals) != 5:
                    raise MeasurementError(f"MOS {here} has {len(terminals) - 1} terminals, not 4")
                devices.append(Mos(here, model, tuple(nets(net) for net in terminals[:4])))
            elif model in subckts:
                ports, _ = subckts[model]
                if len(ports) != len(terminals) - 1:
                    raise MeasurementError(f"{here} has {len(terminals) - 1} nodes for the {len(ports)} ports of {model}")
                outer = dict(zip(ports, (nets(net) for net in terminals[:-1])))
                walk(model, f"{here}.", lambda net, outer=outer, here=here:
                     GROUND if net == GROUND else outer.get(net, f"{here}.{net}"))
            elif model not in PASSIVES:
                raise MeasurementError(f"{here} is a {model}, which is neither defined nor a known kit device")

    walk(top, "", lambda net: net)
    if not devices:
        raise MeasurementError(f"no MOS below {top}")
    return devices, top_ports


def deck_nodes(devices, top_ports, connections, instance):
    """Each device's nets as the deck's nodes: a port by what the deck ties to it, an inner
    net below the deck's instance of the top cell."""
    if len(connections) != len(top_ports):
        raise MeasurementError(f"{len(connections)} deck nodes for {len(top_ports)} ports")
    outer = dict(zip(top_ports, (node.lower() for node in connections)))

    def node(net):
        if net == GROUND:
            return GROUND
        return outer.get(net, f"{instance}.{net}")

    return [Mos(device.name, device.model, tuple(node(net) for net in device.nets)) for device in devices]


def node_pairs(devices):
    """Distinct pairs of nodes that some device holds between two of its terminals."""
    pairs = set()
    for device in devices:
        for a, b in combinations(device.nets, 2):
            if a != b:
                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def saved_nodes(devices):
    return sorted({node for device in devices for node in device.nets if node != GROUND})


def _voltage(node):
    return None if node == GROUND else f"v({node})"


def commands(pairs):
    """ngspice control lines that print, for each pair, the largest |V(a) - V(b)| of the record."""
    lines = []
    for number, (a, b) in enumerate(pairs):
        terms = [term for term in (_voltage(a), _voltage(b)) if term]
        difference = terms[0] if len(terms) == 1 else f"{terms[0]}-{terms[1]}"
        lines.append(f"let stress_{number} = vecmax(abs({difference}))")
    # a few names a line, since ngspice cuts long command lines
    for first in range(0, len(pairs), PRINT_LINE):
        lines.append("print " + " ".join(f"stress_{number}" for number in range(first, min(first + PRINT_LINE, len(pairs)))))
    return lines


def read_printed(text, pairs):
    """{pair: volts} from what the commands printed; every pair must be there, once."""
    found = {}
    for number, value in _PRINTED.findall(text):
        number = int(number)
        if number >= len(pairs) or number in found:
            raise MeasurementError(f"stress_{number} printed out of place")
        found[number] = float(value)
    missing = [number for number in range(len(pairs)) if number not in found]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(pairs)} terminal pairs not printed, first stress_{missing[0]}")
    return {pair: found[number] for number, pair in enumerate(pairs)}


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    terminals: str  # as "gd"
    nodes: tuple


def worst(devices, readings):
    """The largest voltage between two terminals of one device over every reading.

    readings is a list of {pair: volts}, one a record; a pair that some device holds but a
    reading lacks is an error.
    """
    if not readings:
        raise MeasurementError("no stress readings")
    best = None
    for reading in readings:
        for device in devices:
            for (first, a), (second, b) in combinations(zip(TERMINALS, device.nets), 2):
                if a == b:
                    continue
                pair = tuple(sorted((a, b)))
                if pair not in reading:
                    raise MeasurementError(f"no reading between {a} and {b} of {device.name}")
                if best is None or reading[pair] > best.volts:
                    best = Worst(reading[pair], device.name, first + second, (a, b))
    return best
