import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# LAYERS (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# RULES USED BY THE ROUTING
CUT = 0.19           # Via1 to Via4
TOPCUT = 0.42        # TopVia1
TOPCUT_M5 = 0.10     # Metal5 round a TopVia1 (TV1.c)
TOPCUT_TM1 = 0.42    # TopMetal1 round a TopVia1 (TV1.d)
TM1_SPACE = 1.64     # TopMetal1 to TopMetal1 (TM1.b)
M5_WIDE_SPACE = 0.24 # Metal5 beside a line wider than 0.39 over more than 1.0 (M5.e)
WIRE = {1: 0.21, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20, 6: 1.64}
TRACK_PITCH = 0.50   # M2 tracks, 0.30 apart
STRIP_OFFSET = 0.07  # source and drain M1 inside a finger pitch
STRIP_WIDTH = 0.16


GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, bottom, top):
    """Cut stack from metal `bottom` to metal `top` centred on (x, y), with square landing pads."""
    x, y = snap(x), snap(y)
    for level in range(bottom, top):
        half = CUT / 2 if level < 5 else TOPCUT / 2
        rect(cell, VIA[level], x - half, y - half, x + half, y + half)
    for level in range(bottom, top + 1):
        half = 0.19 if level < 6 else 0.82  # 0.38 square meets the M2 to M5 area rule
        if level == 1:
            half = 0.15
        if level == 5 and top == 6:
            half = TOPCUT / 2 + TOPCUT_M5  # the TopVia1 lies 0.10 inside its Metal5 pad
        rect(cell, METAL[level], x - half, y - half, x + half, y + half)


def label(cell, level, name, x0, y0, x1, y1):
    rect(cell, METAL[level], x0, y0, x1, y1)
    rect(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[level][0], texttype=TEXT[level][1]))


# SIZES FROM THE SCHEMATIC
# The script places and wires; every device's nets and sizes are read from the netlists,
# so a resized device needs no edit here, and LVS checks what was read.
def read_netlist(name):
    devices, params = {}, {}
    for raw in (ROOT / "circuits" / name).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                params[key] = value
        elif words[0][0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (nets, values)
    return devices, params


def microns(value, params):
    value = value.strip("{}")
    value = params.get(value, value)
    return float(value.rstrip("u"))


def mos_row(netlist, names):
    """(name, drain, gate, source, w, l, ng) for each named MOS, as the netlist has it."""
    devices, params = netlist
    rows = []
    for name in names:
        nets, values = devices[name]
        rows.append((name, nets[0], nets[1], nets[2], microns(values["w"], params),
                     microns(values["l"], params), int(values.get("ng", 1))))
    return rows


# DEVICES
class Devices:
    """PCell variants from the kit, made by KLayout one at a time and read back as cells."""

    def __init__(self):
        self.wanted = {}
        self.cells = {}

    def name(self, kind, **parameters):
        text = "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
        name = f"{kind}_{text}".replace(".", "p").replace("-", "m")
        self.wanted[name] = (kind, {key: str(value) for key, value in parameters.items()})
        return name

    def build(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        spec = BUILD / "devices.json"
        out = BUILD / "devices.gds"
        spec.write_text(json.dumps(self.wanted, indent=1))
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                        "-rd", f"spec={spec}", "-rd", f"out={out}"], check=True, env=env)
        library = gdstk.read_gds(str(out))
        self.cells = {cell.name: cell for cell in library.cells}
        missing = set(self.wanted) - set(self.cells)
        if missing:
            raise SystemExit(f"KLayout made no cell for {sorted(missing)}")


class Mos:
    """One transistor in a row: strips carry nets, even strips are sources."""

    def __init__(self, devices, name, kind, drain, gate, source, w, l, ng=1):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.w, self.l, self.ng = w, l, ng
        self.cell = devices.name(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.finger = w / ng
        # under 0.3 um a finger gets 0.3 um contact pads (a dogbone) at a wider pitch
        self.pitch = l + (0.38 if self.finger >= 0.3 else 0.44)
        self.width = ng * self.pitch + 0.3

    def strips(self):
        for index in range(self.ng + 1):
            x = STRIP_OFFSET + index * self.pitch + STRIP_WIDTH / 2
            yield x, (self.source if index % 2 == 0 else self.drain)


class Row:
    """Devices of one polarity along x, sources on a rail, the rest into a channel of M2 tracks.

    NMOS rows sit below their channel and reach it with M1 stubs. PMOS rows sit above it and
    reach it with M3 stubs, so the two rows' stubs never meet.
    """

    def __init__(self, cell, devices, polarity, y, rail_net, gap=1.2):
        self.cell, self.devices, self.polarity = cell, devices, polarity
        self.y, self.rail_net, self.gap = y, rail_net, gap
        self.placed = []   # (Mos, x)
        self.x = 0.0
        self.terminals = []  # (net, x, y_end) where y_end is the stub's start near the row

    def add(self, mos, space=None):
        self.placed.append((mos, self.x))
        self.x += mos.width + (self.gap if space is None else space)

    def draw(self, x0, tallest):
        cell = self.cell
        down = self.polarity == "n"
        for mos, offset in self.placed:
            x = x0 + offset
            y = self.y
            cell.add(gdstk.Reference(self.devices.cells[mos.cell], (snap(x), snap(y))))
            finger = mos.finger
            # gate bar on the channel side and its contact pad past the right edge
            if down:
                bar = (y + finger + 0.15, y + finger + 0.45)
            else:
                bar = (y - 0.45, y - 0.15)
            first = x + 0.34
            pad_x = x + mos.width + 0.25
            rect(cell, POLY, first, bar[0], pad_x + 0.36, bar[1])
            pad_y = (bar[0] + bar[1]) / 2
            rect(cell, POLY, pad_x, pad_y - 0.18, pad_x + 0.36, pad_y + 0.18)
            cx = pad_x + 0.18
            rect(cell, CONT, cx - 0.08, pad_y - 0.08, cx + 0.08, pad_y + 0.08)
            rect(cell, METAL[1], cx - 0.15, pad_y - 0.15, cx + 0.15, pad_y + 0.15)
            self.terminals.append((mos.gate, cx, pad_y))
            for strip_x, net in mos.strips():
                sx = x + strip_x
                if net == self.rail_net:
                    if down:
                        rect(cell, METAL[1], sx - 0.08, self.rail_y(tallest)[1] - 0.01, sx + 0.08, y + 0.1)
                    else:
                        rect(cell, METAL[1], sx - 0.08, y + finger - 0.1, sx + 0.08, self.rail_y(tallest)[0] + 0.01)
                else:
                    end = y + finger if down else y
                    self.terminals.append((net, sx, end))

    def rail_y(self, tallest):
        if self.polarity == "n":
            return (self.y - 1.2, self.y - 0.8)
        return (self.y + tallest + 0.8, self.y + tallest + 1.2)


class Channel:
    """One M2 track a net between an NMOS row below and a PMOS row above."""

    def __init__(self, cell, nets, y0):
        self.cell = cell
        self.track = {net: y0 + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}
        self.span = {}
        self.top = y0 + len(nets) * TRACK_PITCH

    def reach(self, net, x, y_from, from_below):
        if net not in self.track:
            raise SystemExit(f"net {net} has no track")
        y = self.track[net]
        if from_below:
            half = WIRE[1] / 2
            rect(self.cell, METAL[1], x - half, y_from - 0.05, x + half, y + 0.15)
            rect(self.cell, VIA[1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        else:
            # M1 strip to an M2 and M3 landing just under the row, then an M3 stub down
            land = y_from - 0.8
            rect(self.cell, METAL[1], x - 0.08, land - 0.15, x + 0.08, y_from + 0.1)
            rect(self.cell, METAL[1], x - 0.105, land - 0.15, x + 0.105, land + 0.15)
            rect(self.cell, VIA[1], x - CUT / 2, land - CUT / 2, x + CUT / 2, land + CUT / 2)
            rect(self.cell, METAL[2], x - 0.1, land - 0.36, x + 0.1, land + 0.36)
            rect(self.cell, VIA[2], x - CUT / 2, land - CUT / 2, x + CUT / 2, land + CUT / 2)
            rect(self.cell, METAL[3], x - 0.1, y - 0.15, x + 0.1, land + 0.36)
            rect(self.cell, VIA[2], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.track[net]
            rect(self.cell, METAL[2], low - 0.15, y - WIRE[2] / 2, high + 0.15, y + WIRE[2] / 2)


def well_tie(cell, x, y, polarity):
    """A substrate tap (p) or a well tap (n): Activ with a 2 x 2 contact array and M1."""
    rect(cell, ACTIV, x - 0.39, y - 0.39, x + 0.39, y + 0.39)
    if polarity == "p":
        rect(cell, PSD, x - 0.42, y - 0.42, x + 0.42, y + 0.42)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            rect(cell, CONT, x + dx - 0.08, y + dy - 0.08, x + dx + 0.08, y + dy + 0.08)
    rect(cell, METAL[1], x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def rail_to_track(cell, channel, net, x, rail, polarity):
    """Rail of a row down (PMOS) or up (NMOS) to its net's track."""
    if polarity == "p":
        y = channel.track[net]
        mid = (rail[0] + rail[1]) / 2
        rect(cell, VIA[1], x - CUT / 2, mid - CUT / 2, x + CUT / 2, mid + CUT / 2)
        rect(cell, METAL[2], x - 0.145, mid - 0.25, x + 0.145, mid + 0.25)
        rect(cell, VIA[2], x - CUT / 2, mid - CUT / 2, x + CUT / 2, mid + CUT / 2)
        rect(cell, METAL[3], x - 0.1, y - 0.15, x + 0.1, mid + 0.145)
        rect(cell, VIA[2], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        low, high = channel.span.get(net, (x, x))
        channel.span[net] = (min(low, x), max(high, x))
    else:
        channel.reach(net, x, rail[1], True)


# the PMOS rows' wells stand 1.9 apart, over the 1.8 that NW.b1 asks between nets
WELL_GAP = 2.6


class Block:
    """An NMOS row on a vss rail, a channel of tracks, and PMOS wells each on its own rail."""

    def __init__(self, devices, nmos, wells, tracks, gap=1.2):
        self.devices, self.tracks = devices, tracks
        self.nmos_list, self.wells = nmos, wells
        self.gap = gap

    def draw(self, cell, x0, y0):
        devices = self.devices
        nmos = Row(cell, devices, "n", y0, "vss", self.gap)
        for name, drain, gate, source, w, l, ng in self.nmos_list:
            nmos.add(Mos(devices, name, "nmos", drain, gate, source, w, l, ng))
        tallest_n = max(mos.finger for mos, _ in nmos.placed)
        channel = Channel(cell, self.tracks, y0 + tallest_n + 1.0)
        y_p = channel.top + 1.7
        rows = []
        for rail, members in self.wells:
            row = Row(cell, devices, "p", y_p, rail, self.gap)
            for name, drain, gate, source, w, l, ng in members:
                row.add(Mos(devices, name, "pmos", drain, gate, source, w, l, ng))
            rows.append(row)
        tallest_p = max(mos.finger for row in rows for mos, _ in row.placed)
        if not devices.cells:
            return None

        nmos.draw(x0, tallest_n)
        x = x0 + 0.6
        starts = []
        for row in rows:
            starts.append(x)
            row.draw(x, tallest_p)
            x += row.x + WELL_GAP
        for row in [nmos] + rows:
            for net, tx, ty in row.terminals:
                channel.reach(net, tx, ty, row.polarity == "n")

        # RAILS AND TAPS
        self.x0 = x0
        self.right = max(x0 + nmos.x, x - WELL_GAP)
        low, high = nmos.rail_y(tallest_n)
        self.vss_rail = (x0 - 0.5, low, self.right, high)
        rect(cell, METAL[1], *self.vss_rail)
        if "vss" in channel.track:
            rail_to_track(cell, channel, "vss", x0 - 0.3, (low, high), "n")
        for index in range(int((self.right - x0) // 6) + 1):
            well_tie(cell, x0 + 0.2 + index * 6, low - 0.25, "p")
        self.rails = {}
        for row, x_start in zip(rows, starts):
            x_end = x_start + row.x - self.gap
            low, high = row.rail_y(tallest_p)
            rect(cell, METAL[1], x_start - 1.2, low, x_end + 0.4, high)
            rect(cell, NWELL, x_start - 1.3, row.y - 0.31, x_end + 0.6, high + 0.85)
            rect(cell, PSD, x_start - 0.2, row.y - 0.3, x_end + 0.2, row.y + tallest_p + 0.3)
            for tie_x in (x_start - 0.05, x_end - 0.1):
                well_tie(cell, tie_x, high + 0.2, "n")
            self.rails[row.rail_net] = (x_start - 1.2, low, x_end + 0.4, high)
            if row.rail_net in channel.track:
                rail_to_track(cell, channel, row.rail_net, x_start - 0.9, (low, high), "p")
        channel.draw()
        self.channel = channel
        self.top = y_p + tallest_p + 2.1
        self.bottom = y0 - 1.9
        return channel


# RING TRANSISTORS
# placement order of each row; nets and sizes come from circuits/cdc_ring.spice
RING = read_netlist("cdc_ring.spice")
RING_NMOS = mos_row(RING, ["xen_n", "xb2nb", "xb2na", "xb1n", "xu1an", "xu1bn", "xu1cn", "xu2n", "xu3n", "xdec"])
RING_PMOS_VDD = mos_row(RING, ["xen_p", "xhead", "xb2pa", "xb2pb"])
RING_PMOS_VRING = mos_row(RING, ["xu1ap", "xu1bp", "xu1cp", "xu2p", "xu3p", "xb1p"])
RING_TRACKS = ["en", "en_b", "vring", "clk", "b2m", "b1", "n3", "drv", "n1", "n1b", "n1a", "g1"]
if any(row[2] == "vss" for row in RING_PMOS_VDD + RING_PMOS_VRING):
    RING_TRACKS.append("vss")


def ring_block(devices):
    return Block(devices, RING_NMOS, [("vdd", RING_PMOS_VDD), ("vring", RING_PMOS_VRING)], RING_TRACKS)


# RESISTOR ROW
R1_UNITS = sum(1 for name in RING[0] if name.startswith("xr1u"))
R1_LENGTH = microns(RING[0]["xr1u1"][1]["l"], RING[1])
R2_LENGTH = microns(RING[0]["xr2"][1]["l"], RING[1])
RES_WIDTH = microns(RING[0]["xr1u1"][1]["w"], RING[1])
RES_PITCH = 2.0      # dummy to the first and last unit
GROUP_PITCH = 1.4    # units of one ring side by side on one well
WELL_EDGE = 0.65     # well beyond a unit's centre line
# NW.b1 asks 1.8 of p-well between wells on different nets, and each ring's R2 sits
# in the middle of one such gap
SPLIT_PITCH = 2 * WELL_EDGE + 1.8
# Every R1 unit lies on an n-well tied to its ring's n3 (the sensor ring's through taps
# above the row, the reference ring's below), so R1's own capacitance hangs on the
# driven end rather than on x.
WELL_TAP = 1.6
TAP_LINE = 2.6


def row_order():
    """Items of the resistor row from left to right, each with its x offset.

    The units run A BB AA ... BB A, A the sensor ring and B the reference ring, so both
    rings have their centroid at the row's centre. Neighbours of one ring share a well.
    Each ring's R2 stands in the gap left of its x unit.
    """
    if R1_UNITS % 2:
        raise SystemExit("the row's A BB AA ... BB A pattern needs an even R1 unit count")
    letters = ["sns" if position % 4 in (0, 3) else "ref" for position in range(2 * R1_UNITS)]
    chains = {"sns": [p for p, ring in enumerate(letters) if ring == "sns"],
              "ref": [p for p, ring in enumerate(letters) if ring == "ref"][::-1]}
    unit_at = {p: (ring, index) for ring, chain in chains.items() for index, p in enumerate(chain)}
    x_unit = {"sns": chains["sns"][-1], "ref": chains["ref"][-1]}

    items, x = [("dummy", 0.0)], RES_PITCH
    for p in range(2 * R1_UNITS):
        if p > 0:
            x += GROUP_PITCH if letters[p] == letters[p - 1] else SPLIT_PITCH
        ring = letters[p]
        if p == x_unit[ring]:
            items.append(((ring, "r2"), x - SPLIT_PITCH / 2))
        items.append((unit_at[p], x))
    items.append(("dummy", x + RES_PITCH))
    return items, letters, chains


def resistor_row(cell, devices, x0, y0):
    """R1 and R2 of both rings in one row, with a dummy at each end.

    Each chain runs its units in order of position, the reference chain from the right, so
    each ring's x and R2 sit at the end under its own ring. Joints between a well's two
    units are Metal1 bars at the contacts, joints over the other ring's well Metal2 bars
    above them: the sensor's long joints on top and the reference's below, so the two
    chains cross without touching. Returns the contact centres of the chain ends (n3, x
    and g1 of each ring), the dummies' and the well tap lines.
    """
    unit = devices.name("rppd", w=f"{RES_WIDTH}u", l=f"{R1_LENGTH}u")
    short = devices.name("rppd", w=f"{RES_WIDTH}u", l=f"{R2_LENGTH}u")
    if not devices.cells:
        return {}
    items, letters, chains = row_order()

    bottom = y0 - 0.28
    top = {True: y0 + R1_LENGTH + 0.28, False: y0 + R2_LENGTH + 0.28}
    contacts = {}
    lines = {}
    for position, (item, offset) in enumerate(items):
        x = x0 + offset
        long = item == "dummy" or item[1] != "r2"
        cell.add(gdstk.Reference(devices.cells[unit if long else short], (snap(x), snap(y0))))
        centre = x + RES_WIDTH / 2
        if item == "dummy":
            # both ends on vss, so LVS drops it as a shorted dummy
            rect(cell, METAL[1], centre - 0.23, bottom - 2.4, centre + 0.23, top[long])
            contacts[("dummy", position)] = (centre, bottom - 2.2, top[long])
            continue
        contacts[item] = (centre, bottom, top[long])
        if item[1] == "r2":
            continue
        ring = item[0]
        tap_y = top[True] + WELL_TAP if ring == "sns" else bottom - WELL_TAP
        well_tie(cell, centre, tap_y, "n")
        line_y = top[True] + TAP_LINE if ring == "sns" else bottom - TAP_LINE
        rect(cell, METAL[1], centre - 0.105, min(tap_y, line_y) - 0.15, centre + 0.105, max(tap_y, line_y) + 0.15)
        rect(cell, VIA[1], centre - CUT / 2, line_y - CUT / 2, centre + CUT / 2, line_y + CUT / 2)
        lines.setdefault(ring, [line_y, centre, centre])
        lines[ring][1] = min(lines[ring][1], centre)
        lines[ring][2] = max(lines[ring][2], centre)

    # WELLS
    # one well a group of neighbours of one ring, reaching out to its taps
    centres = {p: contacts[(ring, chains[ring].index(p))][0] for p, ring in enumerate(letters)}
    first = 0
    for p in range(1, 2 * R1_UNITS + 1):
        if p < 2 * R1_UNITS and letters[p] == letters[first]:
            continue
        if letters[first] == "sns":
            low, high = bottom - 0.35, top[True] + WELL_TAP + 0.65
        else:
            low, high = bottom - WELL_TAP - 0.65, top[True] + 0.35
        rect(cell, NWELL, centres[first] - WELL_EDGE, low, centres[p - 1] + WELL_EDGE, high)
        first = p

    # CHAINS
    def joint(a, b, at_top):
        xa, ya_bottom, ya_top = contacts[a]
        xb, yb_bottom, yb_top = contacts[b]
        ya = ya_top if at_top else ya_bottom
        yb = yb_top if at_top else yb_bottom
        if b[1] == "r2" or abs(xa - xb) < SPLIT_PITCH - 1e-6:
            rect(cell, METAL[1], min(xa, xb), ya - 0.105, max(xa, xb), ya + 0.105)
            return
        for xc, yc in ((xa, ya), (xb, yb)):
            via(cell, xc, yc, 1, 2)
        rect(cell, METAL[2], min(xa, xb), ya - 0.1, max(xa, xb), ya + 0.1)

    for ring, chain in chains.items():
        for index in range(R1_UNITS - 1):
            long = abs(chain[index] - chain[index + 1]) > 1
            at_top = index % 2 == 0
            if at_top != (long == (ring == "sns")):
                raise SystemExit(f"joint {index} of the {ring} chain would cross the other chain")
            joint((ring, index), (ring, index + 1), at_top)
        # x and R2 join at the bottom, beside each other
        joint((ring, "r2"), (ring, R1_UNITS - 1), at_top=False)

    for ring, (line_y, low, high) in lines.items():
        rect(cell, METAL[2], low - 0.2, line_y - 0.1, high + 0.2, line_y + 0.1)
    ends = {"dummies": [value[:2] for key, value in contacts.items() if key[0] == "dummy"],
            "wells": {ring: value for ring, value in lines.items()}}
    for ring in ("sns", "ref"):
        first = contacts[(ring, 0)]
        last = contacts[(ring, R1_UNITS - 1)]
        r2 = contacts[(ring, "r2")]
        ends[f"n3_{ring}"] = (first[0], first[1])
        ends[f"x_{ring}"] = (last[0], last[1])
        ends[f"g1_{ring}"] = (r2[0], r2[2])
    return ends


# MIM ARRAY
ARRAY = read_netlist("cdc_ref_trim.spice")
CORE = read_netlist("cdc_core.spice")
MIM_SIDE = microns(ARRAY[1]["side"], ARRAY[1])  # one cap_cmim cell
PLATE = 0.6          # Metal5 bottom plate beyond the MIM on every side
PITCH = 4.485        # cell to cell along a row
TOP_PLATE = (0.08, 2.6)  # the cell's own TopMetal1, from its lower left corner
# B to S: B's top plate, TopMetal1 space, the TopVia1 onto B's plate with its TopMetal1
# and Metal5 round it, then Metal5 space to S's plate, both plates wide: 6.02 um
SHUNT_STEP = round(TOP_PLATE[1] + TM1_SPACE + TOPCUT_TM1 + TOPCUT + TOPCUT_M5
                   + M5_WIDE_SPACE + PLATE, 3)
TILE = PITCH + SHUNT_STEP + PITCH
FIXED_CELLS = sum(1 for name in ARRAY[0] if name.startswith("xf"))
BITS = 5
ROW_TILES = [5, 3, 3, 3, 3, 3, 3, 3, 5]
ROW_PITCH = 11.0
# 17 fixed cells beside three tiles and 12 beside five put 143 in all
ROW_FIXED = [12, 17, 17, 17, 17, 17, 17, 17, 12]
ARRAY_NETS = (["drv", "vss", "vdd"] + [f"trim{bit}" for bit in range(BITS)]
              + [f"trim{bit}_b" for bit in range(BITS)])


def core_pins():
    """cdc_core's net on each trim input of the array, as its xtrim line wires them."""
    for raw in (ROOT / "circuits" / "cdc_ref_trim.spice").read_text().splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "cdc_ref_trim"]:
            ports = words[2:]
            break
    else:
        raise SystemExit("no .subckt cdc_ref_trim in circuits/cdc_ref_trim.spice")
    nets = CORE[0]["xtrim"][0][:-1]
    if len(nets) != len(ports):
        raise SystemExit("xtrim in circuits/cdc_core.spice does not match the array's ports")
    return {port: net for port, net in zip(ports, nets) if port.startswith("trim")}


TRIM_PINS = core_pins()


def spread(counts):
    """A sequence of group names in which each group is spread evenly (largest remainder)."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for step in range(1, total + 1):
        name = max(counts, key=lambda key: (counts[key] * step / total - placed[key], counts[key]))
        placed[name] += 1
        order.append(name)
    return order


def tile_bits():
    """Bit of every tile slot (row, index), symmetric about the centre tile, which holds bit 0."""
    rows = len(ROW_TILES)
    slots = [(r, j) for r, count in enumerate(ROW_TILES) for j in range(count)]
    centre_row = rows // 2
    centre = (centre_row, ROW_TILES[centre_row] // 2)
    position = lambda r, j: (r - centre_row, j - (ROW_TILES[r] - 1) / 2)
    pairs = []
    for r, j in sorted(slots, key=lambda rj: (sum(v * v for v in position(*rj)), rj)):
        partner = (rows - 1 - r, ROW_TILES[rows - 1 - r] - 1 - j)
        if (r, j) < partner:
            pairs.append(((r, j), partner))
    bits = {centre: 0}
    for (a, b), bit in zip(pairs, spread({bit: 2 ** (bit - 1) for bit in range(1, BITS)})):
        bits[a] = bits[b] = bit
    if len(bits) != sum(ROW_TILES) or sorted(bits.values()).count(BITS - 1) != 2 ** (BITS - 1):
        raise SystemExit("the tile slots do not hold the trim units")
    return bits


def row_items(r):
    """Row r: fixed cells, then the tiles each with a fixed cell between, then fixed cells.

    Every tile has a fixed cell on both sides, so all floating plates see the same
    neighbours. Mirrored rows mirror the split of the outer fixed cells.
    """
    tiles = ROW_TILES[r]
    outer = ROW_FIXED[r] - (tiles - 1)
    left = outer // 2
    if r >= len(ROW_TILES) // 2:
        left = outer - outer // 2
    middle = ["tile"]
    for _ in range(tiles - 1):
        middle += ["fixed", "tile"]
    return ["fixed"] * left + middle + ["fixed"] * (outer - left)


class TileArray:
    """The reference capacitor: fixed cells and trim units on rows, one switch pair a unit.

    A unit is cells A and B from x to its own bottom plate, and cell S from that plate to
    vss. Its switch pair sits under A and B and drives the plate from drv. Every unit has
    the same wiring, so the floating plate's parasitics follow the bit weight. Each row has
    a channel of M2 tracks below its switches, which lies under the row below's plates.
    """

    def __init__(self, devices):
        self.devices = devices
        self.cell = devices.name("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
        (_, _, _, _, w, l, ng), = mos_row(ARRAY, ["xtn0_0"])
        self.nmos = Mos(devices, "tn", "nmos", "b", "trim", "drv", w, l, ng)
        (_, _, _, _, w, l, ng), = mos_row(ARRAY, ["xtp0_0"])
        self.pmos = Mos(devices, "tp", "pmos", "b", "trim_b", "drv", w, l, ng)
        if sum(ROW_FIXED) != FIXED_CELLS:
            raise SystemExit(f"rows hold {sum(ROW_FIXED)} fixed cells, not {FIXED_CELLS}")
        self.bits = tile_bits()

    def draw(self, cell, x0, y0):
        """x0 is the left edge of the track spines, y0 the bottom of the first row's channel."""
        spine = {net: snap(x0 + (index + 0.5) * 0.5) for index, net in enumerate(ARRAY_NETS)}
        first = x0 + len(ARRAY_NETS) * 0.5 + 2.0
        self.spine = spine
        bars = []
        reach = {}
        unit_count = {bit: 0 for bit in range(BITS)}
        right = first
        for r, tiles in enumerate(ROW_TILES):
            y_m = snap(y0 + 4.3 + 6.5 + 2.8 + r * ROW_PITCH)
            channel = Channel(cell, ARRAY_NETS, y_m - 4.3 - 6.5)
            x = first
            items = row_items(r)
            tile_index = 0
            x_cells = []
            for item in items:
                x = snap(x)
                if item == "fixed":
                    self.place(cell, x, y_m)
                    self.drop(cell, channel, x, y_m, "drv")
                    x_cells.append(x)
                    x += PITCH
                    continue
                bit = self.bits[(r, tile_index)]
                tile_index += 1
                unit = unit_count[bit]
                unit_count[bit] += 1
                self.tile(cell, channel, x, y_m, bit, unit)
                x_cells += [x, x + PITCH]
                x += TILE
            right = max(right, x - PITCH + MIM_SIDE)

            # x bar above the row, joined to every x cell's top plate
            bar_y = y_m + TOP_PLATE[1] + 1.64
            bar = (x_cells[0] + 0.4, bar_y, x_cells[-1] + MIM_SIDE - 0.4, bar_y + 1.64)
            rect(cell, METAL[6], *bar)
            for cx in x_cells:
                rect(cell, METAL[6], cx + 0.4, y_m + 2.0, cx + MIM_SIDE - 0.4, bar_y + 0.1)
            bars.append(bar)

            # tracks run from the spines to the row's far end
            for net in ARRAY_NETS:
                y = channel.track[net]
                rect(cell, METAL[2], spine[net] - 0.15, y - 0.1, x + 0.2, y + 0.1)
                rect(cell, VIA[2], spine[net] - CUT / 2, y - CUT / 2, spine[net] + CUT / 2, y + CUT / 2)
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))
        # tracks above the top row too, so its plates see the same tracks below them as the others
        channel = Channel(cell, ARRAY_NETS, snap(y0 + 2.8 + len(ROW_TILES) * ROW_PITCH))
        for net in ARRAY_NETS:
            y = channel.track[net]
            rect(cell, METAL[2], spine[net] - 0.15, y - 0.1, right + 0.2, y + 0.1)
            rect(cell, VIA[2], spine[net] - CUT / 2, y - CUT / 2, spine[net] + CUT / 2, y + CUT / 2)
            low, high = reach[net]
            reach[net] = (low, max(high, y))
        for net, (low, high) in reach.items():
            rect(cell, METAL[3], spine[net] - 0.1, low - 0.15, spine[net] + 0.1, high + 0.15)

        # x columns over the first cell of every row join the bars
        left = first + 0.4
        row0 = snap(y0 + 4.3 + 6.5 + 2.8)
        rect(cell, METAL[6], left, row0 + 0.4, left + MIM_SIDE - 0.8, bars[-1][3])
        self.first, self.right = first, right
        self.bars = bars
        self.spine_span = reach
        self.row0 = snap(y0 + 4.3 + 6.5 + 2.8)
        self.top = self.row0 + (len(ROW_TILES) - 1) * ROW_PITCH + MIM_SIDE + PLATE
        if unit_count != {bit: 2 ** bit for bit in range(BITS)}:
            raise SystemExit(f"units placed {unit_count}")
        return spine

    def place(self, cell, x, y_m):
        cell.add(gdstk.Reference(self.devices.cells[self.cell], (snap(x), snap(y_m))))

    def drop(self, cell, channel, x, y_m, net):
        """A cell's bottom plate down to its track: Via4 and Via3 under the plate, M3 down."""
        leg_x = snap(x + MIM_SIDE / 2)
        top_y = y_m - 0.3
        rect(cell, VIA[4], leg_x - CUT / 2, top_y - CUT / 2, leg_x + CUT / 2, top_y + CUT / 2)
        rect(cell, METAL[4], leg_x - 0.19, top_y - 0.19, leg_x + 0.19, top_y + 0.19)
        rect(cell, VIA[3], leg_x - CUT / 2, top_y - CUT / 2, leg_x + CUT / 2, top_y + CUT / 2)
        y = channel.track[net]
        rect(cell, METAL[3], leg_x - 0.1, y - 0.15, leg_x + 0.1, top_y + 0.19)
        rect(cell, VIA[2], leg_x - CUT / 2, y - CUT / 2, leg_x + CUT / 2, y + CUT / 2)

    def tile(self, cell, channel, x, y_m, bit, unit):
        a, b, s = x, x + PITCH, x + PITCH + SHUNT_STEP
        for cx in (a, b, s):
            self.place(cell, cx, y_m)
        # A and B share one plate, which reaches towards S for the TopVia1 of S's top plate
        # TopMetal1 keeps TM1_SPACE from B's top plate, and TOPCUT_TM1 round the TopVia1
        reach = b + TOP_PLATE[1] + TM1_SPACE
        cut = reach + TOPCUT_TM1
        rect(cell, METAL[5], a - PLATE, y_m - PLATE, cut + TOPCUT + TOPCUT_M5, y_m + MIM_SIDE + PLATE)
        mid = snap(y_m + MIM_SIDE / 2)
        rect(cell, VIA[5], cut, mid - TOPCUT / 2, cut + TOPCUT, mid + TOPCUT / 2)
        rect(cell, METAL[6], reach, mid - 0.82, s + TOP_PLATE[1], mid + 0.82)
        self.drop(cell, channel, s, y_m, "vss")

        # switch pair, NMOS under A and PMOS under B, gates on their bit's tracks
        for mos, ox, gate in ((self.nmos, a, f"trim{bit}"), (self.pmos, b, f"trim{bit}_b")):
            dx, dy = snap(ox + 0.5), snap(y_m - 2.1 - mos.finger)
            cell.add(gdstk.Reference(self.devices.cells[mos.cell], (dx, dy)))
            bar = (dy - 0.45, dy - 0.15)
            pad_x = dx + mos.width + 0.25
            rect(cell, POLY, dx + 0.34, bar[0], pad_x + 0.36, bar[1])
            pad_y = (bar[0] + bar[1]) / 2
            rect(cell, POLY, pad_x, pad_y - 0.18, pad_x + 0.36, pad_y + 0.18)
            cx = pad_x + 0.18
            rect(cell, CONT, cx - 0.08, pad_y - 0.08, cx + 0.08, pad_y + 0.08)
            rect(cell, METAL[1], cx - 0.15, pad_y - 0.15, cx + 0.15, pad_y + 0.15)
            self.down(cell, channel, gate, cx, pad_y)
            # sources down to drv, the drain (the plate) up to the shared plate
            for strip_x, net in mos.strips():
                sx = dx + strip_x
                if net == "drv":
                    self.down(cell, channel, "drv", sx, dy)
                    continue
                rect(cell, METAL[1], sx - 0.08, dy + mos.finger - 0.1, sx + 0.08, y_m - 0.3)
                via(cell, sx, y_m - 0.3, 1, 5)
            tie_x = dx + mos.width + 1.2
            if mos is self.nmos:
                well_tie(cell, tie_x, dy + mos.finger / 2, "p")
                self.down(cell, channel, "vss", tie_x, dy + mos.finger / 2 - 0.3)
            else:
                tie_y = dy + mos.finger / 2
                rect(cell, NWELL, dx - 0.31, min(dy - 0.31, tie_y - 0.63), tie_x + 0.63,
                     max(dy + mos.finger + 0.31, tie_y + 0.63))
                well_tie(cell, tie_x, dy + mos.finger / 2, "n")
                self.down(cell, channel, "vdd", tie_x, dy + mos.finger / 2 - 0.3)

    def down(self, cell, channel, net, x, y_from):
        """M1 from a terminal down to its track in the row's channel."""
        y = channel.track[net]
        half = WIRE[1] / 2
        rect(cell, METAL[1], x - half, y - 0.15, x + half, y_from + 0.05)
        rect(cell, VIA[1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def dummy_ring(cell, devices, array, opening_x):
    """cap_cmim cells on vss round the array, plates and top plates joined into rings.

    The top row leaves a gap over opening_x, where x leaves the array. Returns the ring's
    lower left corner, for the vss connection.
    """
    name = array.cell
    rows = len(ROW_TILES)
    y_bottom = array.row0 - ROW_PITCH
    y_top = array.row0 + rows * ROW_PITCH
    x_left = array.first - PITCH
    columns = math.ceil((array.right - array.first - MIM_SIDE) / PITCH) + 2
    x_right = x_left + columns * PITCH
    spots = []
    for c in range(columns + 1):
        spots += [(x_left + c * PITCH, y_bottom), (x_left + c * PITCH, y_top)]
    for r in range(rows):
        spots += [(x_left, array.row0 + r * ROW_PITCH), (x_right, array.row0 + r * ROW_PITCH)]
    spots = [(snap(x), snap(y)) for x, y in spots
             if not (abs(y - y_top) < 1e-6 and abs(x + MIM_SIDE / 2 - opening_x) < PITCH)]
    for x, y in spots:
        cell.add(gdstk.Reference(devices.cells[name], (x, y)))
    placed = set(spots)
    for x, y in spots:
        for ox, oy in ((snap(x + PITCH), y), (x, snap(y + ROW_PITCH))):
            if (ox, oy) not in placed:
                continue
            rect(cell, METAL[5], x - PLATE, y - PLATE, ox + MIM_SIDE + PLATE, oy + MIM_SIDE + PLATE)
            rect(cell, METAL[6], x + 0.4, y + 0.4, ox + MIM_SIDE - 0.4, oy + MIM_SIDE - 0.4)
            if oy == y:
                vx, vy = snap((x + MIM_SIDE + ox) / 2), snap(y + MIM_SIDE / 2)
                rect(cell, VIA[5], vx - TOPCUT / 2, vy - TOPCUT / 2, vx + TOPCUT / 2, vy + TOPCUT / 2)
    return x_left - PLATE, y_bottom - PLATE


# BIT INVERTERS
# (name, drain, gate, source, w, l, ng), as in circuits/cdc_ref_trim.spice
SWITCH_NMOS = mos_row(ARRAY, [f"xin{bit}" for bit in range(BITS)])
SWITCH_PMOS = mos_row(ARRAY, [f"xip{bit}" for bit in range(BITS)])
SWITCH_TRACKS = ["vdd"] + [f"trim{bit}" for bit in range(BITS)] + [f"trim{bit}_b" for bit in range(BITS)]


def switch_block(devices):
    return Block(devices, SWITCH_NMOS, [("vdd", SWITCH_PMOS)], SWITCH_TRACKS)


# SUPPLY DECOUPLING
DECAP_NETS = CORE[0]["xdecv"][0][:2]   # top plate, bottom plate
DECAP_SIZE = {key: microns(CORE[0]["xdecv"][1][key], CORE[1]) for key in ("w", "l")}


def decoupling(cell, devices, x, top, rail, plate_y):
    """The vdd MIM with its lower left corner at x and its top edge at top.

    Its top plate reaches the vdd rail's right end on TopMetal1, its bottom plate joins
    the array's dummy ring, which is on vss, on Metal5 at plate_y.
    """
    if DECAP_NETS != ["vdd", "vss"]:
        raise SystemExit(f"xdecv is drawn from vdd to vss, not {DECAP_NETS}")
    name = devices.name("cmim", w=f"{DECAP_SIZE['w']}u", l=f"{DECAP_SIZE['l']}u")
    if not devices.cells:
        return
    mim = [p for p in devices.cells[name].get_polygons() if (p.layer, p.datatype) == (36, 0)]
    (_, _), (width, height) = gdstk.boolean(mim, [], "or")[0].bounding_box()
    y = snap(top - height)
    cell.add(gdstk.Reference(devices.cells[name], (snap(x), y)))
    rect(cell, METAL[5], x - PLATE, top, x + width + PLATE, plate_y)

    x0, low, x1, high = rail
    mid = (low + high) / 2
    stack = x1 + 1.2
    rect(cell, METAL[1], x1 - 0.4, low, stack + 0.3, high)
    via(cell, stack, mid, 1, 6)
    if not y + 1.0 < mid < top - 1.0:
        raise SystemExit("the vdd rail does not meet the decoupling MIM's side")
    rect(cell, METAL[6], stack - 0.82, mid - 0.82, x + 1.0, mid + 0.82)


# WIRES BETWEEN BLOCKS
def path(cell, level, points):
    """An orthogonal wire through `points` on one metal, square-ended past each corner."""
    half = WIRE[level] / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, METAL[level], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def track_end(cell, channel, net, x):
    """Extends a block's M2 track to x and stacks vias up to M4 there."""
    y = channel.track[net]
    low, high = channel.span[net]
    rect(cell, METAL[2], min(low, x) - 0.2, y - 0.1, max(high, x) + 0.2, y + 0.1)
    via(cell, x, y, 2, 4)
    return x, y


def core(cell, devices):
    """Places every block of cdc_core and wires them. Returns the port shapes to label."""
    array = TileArray(devices)
    switches = switch_block(devices)
    sensor, reference = ring_block(devices), ring_block(devices)
    if not devices.cells:
        switches.draw(cell, 0, 0)
        decoupling(cell, devices, 0, 0, None, 0)
        sensor.draw(cell, 0, 0)
        resistor_row(cell, devices, 0, 0)
        return []
    ports = []

    # ARRAY AND BIT INVERTERS
    # supply spines and trim pins at the left edge, then the array's track spines, the
    # bit inverters tucked under the array
    vss_x, vdd_x = 2.0, 3.0
    array_x = 6.0
    array.draw(cell, array_x, 0.0)
    # the inverters' top well edge 2.5 under the array's lowest plates
    probe = switch_block(devices)
    probe.draw(gdstk.Cell("probe"), 0.0, 0.0)
    switches.draw(cell, array_x + 10.0, snap(-0.5 - probe.top))
    opening_x = snap(array.first + 2 * PITCH + MIM_SIDE / 2)
    ring_corner = dummy_ring(cell, devices, array, opening_x)

    # DECOUPLING BESIDE THE BIT INVERTERS
    # 1.0 under the dummy ring's cells keeps the two rings' TopMetal1 1.64 apart
    decoupling(cell, devices, switches.right + 3.0, array.row0 - ROW_PITCH - 1.6,
               switches.rails["vdd"], ring_corner[1] + 0.3)
    array_top = array.row0 + len(ROW_TILES) * ROW_PITCH + MIM_SIDE + PLATE

    # inverter tracks to the array's spines, trim pins at the left edge
    for net in SWITCH_TRACKS:
        y = switches.channel.track[net]
        low, high = switches.channel.span[net]
        x_spine = array.spine[net]
        pin = net.startswith("trim") and not net.endswith("_b")
        left = 0.0 if pin else x_spine - 0.15
        rect(cell, METAL[2], left, y - 0.1, high + 0.2, y + 0.1)
        rect(cell, VIA[2], x_spine - CUT / 2, y - CUT / 2, x_spine + CUT / 2, y + CUT / 2)
        spine_low, spine_high = array.spine_span[net]
        rect(cell, METAL[3], x_spine - 0.1, min(y, spine_low) - 0.15, x_spine + 0.1, max(y, spine_high) + 0.15)
        if pin:
            ports.append((2, TRIM_PINS[net], (0.0, y - 0.1, 0.6, y + 0.1)))

    # RESISTOR ROW ABOVE THE ARRAY
    # the reference chain's x unit sits over the array's opening
    res_y = array_top + 7.5
    x_unit = dict(row_order()[0])[("ref", R1_UNITS - 1)]
    res_x = opening_x - x_unit - RES_WIDTH / 2
    ends = resistor_row(cell, devices, res_x, res_y)

    # RINGS ABOVE THE ROW
    ring_y = res_y + R1_LENGTH + 6.0
    reference.draw(cell, ends["g1_ref"][0] + 1.5, ring_y)
    width = reference.right - reference.x0
    sensor.draw(cell, ends["g1_sns"][0] - 1.5 - width, ring_y)
    if sensor.x0 < reference.right + 3.0:
        raise SystemExit("the resistor row is too short for both rings side by side")

    # x of the reference ring: TopMetal1 from the contact down to the top row's x bar
    x_ref, y_contact = ends["x_ref"]
    stack_y = y_contact - TAP_LINE - 1.2
    via(cell, x_ref, y_contact, 1, 3)
    rect(cell, METAL[3], x_ref - 0.1, stack_y, x_ref + 0.1, y_contact)
    via(cell, x_ref, stack_y, 3, 6)
    rect(cell, METAL[6], x_ref - 0.82, array.bars[-1][1], x_ref + 0.82, stack_y + 0.82)

    # g1 of each ring from the R2 top to the ring's g1 track, outside the ring's edge
    for ring, key in ((reference, "g1_ref"), (sensor, "g1_sns")):
        x, y = ends[key]
        via(cell, x, y, 1, 4)
        tx, ty = track_end(cell, ring.channel, "g1", x)
        path(cell, 4, [(x, y), (tx, ty)])

    # n3 of each ring: from the far end of the row, under it on Metal5, up in the gap between rings
    lanes = {"n3_sns": array_top + 1.0, "n3_ref": array_top + 1.6, "drv": array_top + 2.2}
    gap_x = {"n3_ref": reference.right + 1.0, "drv": reference.right + 2.0, "n3_sns": sensor.x0 - 1.0}
    # the shorter lane runs on past its chain end, so both n3 nets carry equal Metal5
    reach = {key: abs(ends[key][0] - gap_x[key]) for key in ("n3_sns", "n3_ref")}
    for key, ring in (("n3_sns", sensor), ("n3_ref", reference)):
        x, y = ends[key]
        via(cell, x, y, 1, 5)
        via(cell, x, lanes[key], 4, 5)
        path(cell, 4, [(x, y), (x, lanes[key])])
        up = gap_x[key]
        via(cell, up, lanes[key], 4, 5)
        outward = math.copysign(max(reach.values()) - reach[key], x - up)
        path(cell, 5, [(x + outward, lanes[key]), (up, lanes[key])])
        tx, ty = track_end(cell, ring.channel, "n3", up)
        path(cell, 4, [(up, lanes[key]), (tx, ty)])
        line_y, low, high = ends["wells"][key[3:]]
        if not low <= up <= high:
            raise SystemExit(f"the {key} well line does not reach x = {up}")
        via(cell, up, line_y, 2, 4)

    # drv of the reference ring: the array's drv spine up past the array, then over to the ring
    x_spine = array.spine["drv"]
    spine_low, spine_high = array.spine_span["drv"]
    rect(cell, METAL[3], x_spine - 0.1, spine_high, x_spine + 0.1, lanes["drv"])
    via(cell, x_spine, lanes["drv"], 3, 5)
    up = gap_x["drv"]
    via(cell, up, lanes["drv"], 4, 5)
    path(cell, 5, [(x_spine, lanes["drv"]), (up, lanes["drv"])])
    tx, ty = track_end(cell, reference.channel, "drv", up)
    path(cell, 4, [(up, lanes["drv"]), (tx, ty)])

    # PORTS OF THE RINGS
    top_y = max(reference.top, sensor.top) + 2.0
    x, y = track_end(cell, reference.channel, "en", reference.x0 - 3.5)
    path(cell, 4, [(x, y), (x, top_y)])
    via(cell, x, top_y, 4, 5)
    x2, y2 = track_end(cell, sensor.channel, "en", sensor.right + 3.5)
    path(cell, 4, [(x2, y2), (x2, top_y)])
    via(cell, x2, top_y, 4, 5)
    path(cell, 5, [(x, top_y), (x2, top_y)])
    ports.append((5, "en", (x - 0.1, top_y - 0.1, x + 0.3, top_y + 0.1)))
    for ring, name, x in ((reference, "clk_ref", reference.x0 - 4.5), (sensor, "clk_sns", sensor.right + 4.5)):
        tx, ty = track_end(cell, ring.channel, "clk", x)
        path(cell, 4, [(tx, ty), (tx, top_y + 1.0)])
        ports.append((4, name, (tx - 0.1, top_y + 0.5, tx + 0.1, top_y + 1.1)))
    tx, ty = track_end(cell, sensor.channel, "drv", sensor.right + 2.5)
    path(cell, 4, [(tx, ty), (tx, top_y + 1.0)])
    ports.append((4, "sns_drv", (tx - 0.1, top_y + 0.5, tx + 0.1, top_y + 1.1)))
    x, y = ends["x_sns"]
    mid = x - SPLIT_PITCH / 4
    ports.append((1, "sns_x", (mid - 0.1, y - 0.1, mid + 0.1, y + 0.1)))

    # SUPPLIES
    # one vss and one vdd spine on Metal4 at the left edge, Metal5 branches to every rail
    bottom_y = ring_corner[1] - 2.0
    rails = []
    for block in (switches, reference, sensor):
        x0, low, x1, high = block.vss_rail
        rails.append(("vss", x0 + 0.3, (low + high) / 2))
        x0, low, x1, high = block.rails["vdd"]
        rails.append(("vdd", x0 + 0.3, (low + high) / 2))
    for net, x, y in rails:
        spine = vss_x if net == "vss" else vdd_x
        via(cell, x, y, 1, 5)
        via(cell, spine, y, 4, 5)
        path(cell, 5, [(spine, y), (x, y)])
    top_rail = max(y for _, _, y in rails)
    path(cell, 4, [(vss_x, min([bottom_y] + [y for net, _, y in rails if net == "vss"])), (vss_x, top_rail)])
    path(cell, 4, [(vdd_x, min(y for net, _, y in rails if net == "vdd")), (vdd_x, top_rail)])
    ports.append((4, "vss", (vss_x - 0.1, top_rail - 0.6, vss_x + 0.1, top_rail)))
    ports.append((4, "vdd", (vdd_x - 0.1, top_rail - 0.6, vdd_x + 0.1, top_rail)))

    # the array's vss spine and dummy ring, and the row's dummies
    # on Metal5, since the vdd spine crosses here on Metal4
    x, y = ring_corner
    x_spine = array.spine["vss"]
    spine_low, _ = array.spine_span["vss"]
    rect(cell, METAL[3], x_spine - 0.1, bottom_y, x_spine + 0.1, spine_low)
    via(cell, x_spine, bottom_y, 3, 5)
    via(cell, vss_x, bottom_y, 4, 5)
    path(cell, 5, [(vss_x, bottom_y), (x + 0.4, bottom_y), (x + 0.4, y + 0.4)])
    (x_left, y_left), (x_right, _) = sorted(ends["dummies"])
    over = res_y + R1_LENGTH + TAP_LINE + 1.0
    for x in (x_left, x_right):
        rect(cell, METAL[1], x - 0.23, res_y + R1_LENGTH, x + 0.23, over + 0.2)
    rect(cell, METAL[1], x_left - 0.23, over - 0.2, x_right + 0.23, over + 0.2)
    dummy_y = array_top + 3.4
    rect(cell, METAL[1], x_left - 0.23, dummy_y, x_left + 0.23, y_left)
    via(cell, x_left, dummy_y, 1, 5)
    via(cell, vss_x, dummy_y, 4, 5)
    path(cell, 5, [(vss_x, dummy_y), (x_left, dummy_y)])
    return ports

def build(target):
    devices = Devices()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core(gdstk.Cell("scratch"), devices)
    devices.build()
    for cell in devices.cells.values():
        library.add(cell)
    top = gdstk.Cell(target)
    for level, name, box in core(top, devices):
        label(top, level, name, *box)
    library.add(top)
    out = ROOT / "build" / "gds" / f"{target}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return out


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "cdc_core"))
