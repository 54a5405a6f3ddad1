import re
from dataclasses import dataclass, field

from corcdc import MeasurementError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def spice_value(token):
    match = _VALUE.match(token.strip())
    if not match:
        raise MeasurementError(f"{token!r} is not a SPICE value")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    logical = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise MeasurementError("netlist starts with a continuation line")
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    return logical


def node_capacitance(text, subckt, node):
    """Sum of the capacitors on `node` inside .subckt `subckt` of a flat netlist, in F.

    A capacitor between the node and itself adds nothing. A node that no capacitor touches
    is an error rather than zero, since the extractor names every net it keeps.
    """
    inside = False
    seen = False
    total = 0.0
    touched = False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"garbled line {line!r}")
            inside = words[1] == subckt
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor line {line!r} has no value")
        a, b = words[1], words[2]
        if node not in (a, b) or a == b:
            continue
        total += spice_value(words[3])
        touched = True
    if not seen:
        raise MeasurementError(f"no .subckt {subckt} in the netlist")
    if not touched:
        raise MeasurementError(f"no capacitor on node {node} in {subckt}")
    return total


def inner_node(text, subckt, instance, node):
    """Name of `node` inside sub-circuit instance `instance` of `subckt`, as the netlist has it.

    An extracted netlist is flat and names the net `instance_node`; a schematic keeps the
    instance, so the net is `instance.node`. Neither is an error, since a probe of a net
    that does not exist would read nothing.
    """
    flat = f"{instance}_{node}"
    inside = False
    seen = False
    has_instance = False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        if flat in terminals:
            return flat
        if keyword == instance.lower():
            has_instance = True
    if not seen:
        raise MeasurementError(f"no .subckt {subckt} in the netlist")
    if has_instance:
        return f"{instance}.{node}"
    raise MeasurementError(f"neither net {flat} nor instance {instance} in {subckt}")


def instances(text, subckt=None):
    """Sub-circuit instances (X lines) as {name: (subcircuit, nodes, parameters)}.

    With subckt None the deck's top level is read, outside every .subckt and the .control
    block; otherwise the body of .subckt `subckt`. Names are compared in lower case, as
    ngspice does.
    """
    found = {}
    depth = 0
    inside = False
    seen = subckt is None
    control = False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            control = False
            continue
        if control:
            continue
        if keyword == ".subckt":
            depth += 1
            if subckt is not None and len(words) > 1 and words[1].lower() == subckt.lower():
                inside = seen = True
            continue
        if keyword == ".ends":
            depth -= 1
            inside = False
            continue
        wanted = inside if subckt is not None else depth == 0
        if not keyword.startswith("x") or not wanted:
            continue
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not terminals:
            raise MeasurementError(f"instance line {line!r} names no sub-circuit")
        if keyword in found:
            raise MeasurementError(f"instance {keyword} appears twice")
        found[keyword] = (terminals[-1], terminals[:-1], parameters)
    if not seen:
        raise MeasurementError(f"no .subckt {subckt} in the netlist")
    return found


def ports(text, subckt):
    """Port names of .subckt `subckt`, in order and in lower case."""
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasurementError(f"no .subckt {subckt} in the netlist")


@dataclass
class RingWiring:
    """Extracted wiring of a ring's timing capacitor, in F.

    x and drv are the capacitor's two nets. A unit plate is a net that a cap_cmim joins
    to x, other than drv. Every net that is neither x, drv nor a plate is static for the
    ring's swing, so its coupling counts as ground. Plate figures are means over the plates.
    """

    across: float  # x to drv
    to_ground: float  # x to every static net
    plate_x: float  # one plate to x
    plate_drv: float  # one plate to drv
    plate_ground: float  # one plate to static nets and other plates
    plates: int
    cell_sides: set = field(default_factory=set)  # (w, l) of every cap_cmim on x


def ring_wiring(text, subckt, x, drv):
    """Wiring capacitance around the timing capacitor between x and drv in a flat netlist."""
    mims = []
    wires = []
    inside = False
    seen = False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"garbled line {line!r}")
            inside = words[1] == subckt
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line {line!r} has no value")
            wires.append((words[1], words[2], spice_value(words[3])))
        elif keyword.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if terminals and terminals[-1] == "cap_cmim":
                if len(terminals) != 3:
                    raise MeasurementError(f"cap_cmim line {line!r} has {len(terminals) - 1} terminals")
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if "w" not in parameters or "l" not in parameters:
                    raise MeasurementError(f"cap_cmim line {line!r} has no size")
                size = (spice_value(parameters["w"]), spice_value(parameters["l"]))
                mims.append((terminals[0], terminals[1], size))
    if not seen:
        raise MeasurementError(f"no .subckt {subckt} in the netlist")

    on_x = [(a if b == x else b, size) for a, b, size in mims if x in (a, b) and a != b]
    if not any(other == drv for other, _ in on_x):
        raise MeasurementError(f"no cap_cmim between {x} and {drv} in {subckt}")
    plates = {other for other, _ in on_x if other != drv}
    if not plates:
        raise MeasurementError(f"no unit plate on {x} in {subckt}")
    if not wires:
        raise MeasurementError(f"no wiring capacitor in {subckt}: the netlist is not extracted")

    def coupling(node, others):
        return sum(value for a, b, value in wires
                   if a != b and ((a == node and b in others) or (b == node and a in others)))

    def total(node):
        return sum(value for a, b, value in wires if a != b and node in (a, b))

    across = coupling(x, {drv})
    plate_x = coupling(x, plates)
    to_ground = total(x) - across - plate_x
    plate_drv = sum(coupling(plate, {drv}) for plate in plates)
    plate_all = sum(total(plate) for plate in plates)
    count = len(plates)
    return RingWiring(
        across=across,
        to_ground=to_ground,
        plate_x=plate_x / count,
        plate_drv=plate_drv / count,
        plate_ground=(plate_all - plate_x - plate_drv) / count,
        plates=count,
        cell_sides={size for _, size in on_x},
    )
