# ---------------------------------------------------------------------------
# ota.py                  layout of the drawn core ota
# ---------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
# Device sizes and every terminal net come from the subcircuit ota in
# cells/ota.sp. Each terminal is strapped on Metal1 to the Metal2 track of its
# net in the band beside its row; tracks of one net meet on a Metal3 trunk,
# and the few nets shared by both columns cross on Metal4.

import re

import klayout.db as db

netlist = globals().get("netlist", "cells/ota.sp")
gds = globals().get("gds", "build/gds/ota.gds")

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6)


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.w = microns(params["w"])
        self.l = microns(params["l"])
        self.ng = int(params.get("ng", "1"))

    @property
    def pmos(self):
        return "pmos" in self.model


def read_subckt(path, cell):
    devices = {}
    inside = False
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = Device(words[0], nodes[:-1], nodes[-1], params)
    return devices


devices = read_subckt(netlist, "ota")

# ---------------------------------------------------------------------------
# Layers and rule values (um)
# ---------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL2_TEXT = layout.layer(10, 25)
PSD = layout.layer(14, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
THICK_OX = layout.layer(44, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOP_VIA1 = layout.layer(125, 0)
TOP_METAL1 = layout.layer(126, 0)

GRID = 0.005
CUT = 0.19            # Via1 to Via3
CUT_PITCH = 0.48      # cut plus the 0.29 space of arrays over 3 x 3
CUT_ENCLOSURE = 0.05
TOP_CUT = 0.42        # TopVia1
TOP_CUT_PITCH = 0.84
TOP_ENCLOSURE = 0.42  # TopMetal1 over TopVia1
UNIT_GAP = 0.40       # between PCell instances in a row
TRACK_SPACE = 0.40    # Metal2 and Metal3, above the 0.24 wide-line space
STUB = 0.26           # Metal1 strap from a source or drain column
SOURCE_STUB = 0.36    # from a degenerated source

# Wire widths by net. Metal1 carries 1 mA/um and Metal2 to Metal4 2 mA/um,
# Contacts 0.3 mA and Via1 to Via3 0.4 mA a cut (SG13G2 Process
# Specification, section 2.15). Every junction is given at least one cut per
# 0.3 mA. The junctions of the trunks carry at most:
#   tp, tn       1.3 mA   Via2 at the PMOS sources, 0.6 mA on the Metal4 jumper
#   fp, fn       0.85 mA  Via2 at the NMOS sinks, 0.7 mA at the NMOS cascodes
#   outp, outn   0.7 mA   Via2 at either cascode row
#   da, db       0.6 mA   Via2 at the sensors and the drain loads
#   vss          0.8 mA   Via2 at each tails row, 2.4 mA at the rail
#   cs, vdd      0.3 mA   Via2 and the Metal4 jumper of cs
# The vdd trunks are wide because they feed the input tail and the CMFB
# drain loads (1.5 mA), whose drop would shift the output common mode.
# The degeneration nets dp1, dp2, dn1 and dn2 join no trunk. Each resistor
# sits beside its row and straps onto wide tracks of the row's own band.
RAIL = 6.0
TAIL_RETURN_WIDTH = 1.6
TRACK_WIDTH = {"vdd": 0.8, "vss": 0.8, "dp1": 2.0, "dp2": 2.0, "tp": 1.0, "tn": 1.0,
               "dn1": 2.0, "dn2": 2.0, "outp": 0.8, "outn": 0.8, "fp": 0.8, "fn": 0.8,
               "da": 0.6, "db": 0.6, ("S", "vdd"): 2.0}
TRUNK_WIDTH = {"vdd": 2.0, "tp": 1.3, "tn": 1.3, "outp": 0.8, "outn": 0.8, "fp": 0.8, "fn": 0.8,
               "da": 0.8, "db": 0.8, "cs": 0.6,
               ("S", "tp"): 2.0, ("S", "tn"): 2.0, ("S", "fp"): 0.4, ("S", "fn"): 0.4,
               ("S", "vss"): 1.4, ("S", "vdd"): 3.0}
JUNCTION_MA = {"tp": 1.3, "tn": 1.3, "fp": 0.85, "fn": 0.85, "outp": 0.7, "outn": 0.7,
               "da": 0.6, "db": 0.6, "cs": 0.3, "vdd": 0.3,
               ("S", "tp"): 0.6, ("S", "tn"): 0.6, ("S", "fp"): 0.15, ("S", "fn"): 0.15,
               ("S", "vss"): 0.8}
JUMPER_MA = {"tp": 0.6, "tn": 0.6, "fp": 0.15, "fn": 0.15, "cs": 0.3}
CUT_MA = 0.3


def by_column(table, net, side, default):
    """A net's entry for column S or M, else its entry for both columns."""
    column = "S" if side.startswith("S") else "M"
    return table.get((column, net), table.get(net, default))


def track_width(net, side="M"):
    return by_column(TRACK_WIDTH, net, side, 0.4)


def trunk_width(net, side):
    return by_column(TRUNK_WIDTH, net, side, 0.4)


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(layer, x, y, side=CUT):
    x, y = snap(x), snap(y)
    top.shapes(layer).insert(db.DBox(x, y, x + side, y + side))


def cuts(layer, x1, y1, x2, y2, side=CUT, pitch=CUT_PITCH):
    """Fill a box, already shrunk by the enclosure, with cuts on the pitch."""
    columns = max(1, int((x2 - x1 - side) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - side) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + side) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + side) / 2
    for i in range(columns):
        for j in range(rows):
            cut(layer, x0 + i * pitch, y0 + j * pitch, side)
    return columns * rows


VIA_BELOW = {METAL3: VIA2, METAL4: VIA3, METAL5: VIA4, TOP_METAL1: TOP_VIA1}


def stack_cuts(layers, x1, y1, x2, y2):
    """Cuts into each layer from the one below over a box of the metals;
    returns the smallest count of one layer."""
    counts = []
    for layer in layers:
        if layer == TOP_METAL1:
            counts.append(cuts(TOP_VIA1, x1 + TOP_ENCLOSURE, y1 + TOP_ENCLOSURE, x2 - TOP_ENCLOSURE,
                               y2 - TOP_ENCLOSURE, TOP_CUT, TOP_CUT_PITCH))
        else:
            counts.append(cuts(VIA_BELOW[layer], x1 + CUT_ENCLOSURE, y1 + CUT_ENCLOSURE,
                               x2 - CUT_ENCLOSURE, y2 - CUT_ENCLOSURE))
    return min(counts, default=0)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s %s" % (name, params))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def size(value):
    return "%gu" % round(value, 3)


# ---------------------------------------------------------------------------
# Bands of tracks
# ---------------------------------------------------------------------------
# A band is a stack of Metal2 tracks, one per net, in a fixed order. Its
# x extent grows with the terminals strapped to it and the trunk it meets.

class Track:
    def __init__(self, net, y, width, side):
        self.net = net
        self.y1 = y
        self.y2 = y + width
        self.side = side
        self.x1 = None
        self.x2 = None
        self.stack = []

    @property
    def y(self):
        return (self.y1 + self.y2) / 2

    def reach(self, x1, x2):
        self.x1 = x1 if self.x1 is None else min(self.x1, x1)
        self.x2 = x2 if self.x2 is None else max(self.x2, x2)


tracks = []


class Band:
    def __init__(self, nets, order, side, widths=None):
        known = [net for net in order if net in nets]
        self.nets = known + sorted(set(nets) - set(known))
        self.side = side
        self.widths = widths or {}
        self.height = sum(self.width(net) + TRACK_SPACE for net in self.nets) + TRACK_SPACE
        self.tracks = {}

    def width(self, net):
        return self.widths.get(net, track_width(net, self.side))

    def lay(self, y_low, first_at_top):
        """Stack the tracks upward from y_low; the first net lies nearest the row."""
        nets = list(reversed(self.nets)) if first_at_top else self.nets
        y = y_low + TRACK_SPACE
        for net in nets:
            width = self.width(net)
            track = Track(net, y, width, self.side)
            self.tracks[net] = track
            tracks.append(track)
            y += width + TRACK_SPACE


def strap(track, x, y_from, width):
    """Metal1 from a terminal at y_from to the track, with Via1 on the track."""
    if track.y > y_from:
        rect(METAL1, x - width / 2, y_from, x + width / 2, track.y2 + 0.05)
    else:
        rect(METAL1, x - width / 2, track.y1 - 0.05, x + width / 2, y_from)
    margin = min(CUT_ENCLOSURE, (width - CUT) / 2)
    cuts(VIA1, x - width / 2 + margin, track.y1 + CUT_ENCLOSURE,
         x + width / 2 - margin, track.y2 - CUT_ENCLOSURE)
    track.reach(x - width / 2 - 0.3, x + width / 2 + 0.3)


# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# A unit is one nmosHV or pmosHV PCell of one or two fingers of the device's
# finger width. Two-finger units put the drain in the middle. Rows hold units
# side by side; sources and drains strap upward to the band above, gates
# through a poly bar downward to the band below, and a tap strip closes the
# row at the bottom.

class Unit:
    def __init__(self, device, fingers, dummy_of=None):
        self.device = device
        self.fingers = fingers
        self.dummy = dummy_of is not None
        source = dummy_of or device
        self.l = source.l
        self.finger_width = source.w / source.ng
        self.pmos = source.pmos
        self.pitch = self.l + 0.38
        self.width = fingers * self.pitch + 0.3

    def nets(self):
        if self.dummy:
            tie = self.device.nets[3]
            return tie, tie, tie
        drain, gate, source = self.device.nets[:3]
        return drain, gate, source


def split(device):
    return [2] * (device.ng // 2) + [1] * (device.ng % 2)


def interleave(first, second, units):
    """ABBA order of units, balanced for any count."""
    return [first if ((i + 1) // 2) % 2 == 0 else second for i in range(2 * units)]


class Row:
    def __init__(self, name, units, side, sd_order=(), gate_order=(), upper_tap=False, sd_widths=None):
        self.name = name
        self.units = units
        self.side = side
        self.width = sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)
        self.finger_width = units[0].finger_width
        self.pmos = units[0].pmos
        real = [unit.device for unit in units if not unit.dummy]
        wells = {device.nets[3] for device in real}
        assert len(wells) == 1, "%s mixes bodies %s" % (name, wells)
        self.well = wells.pop()
        sd = set()
        gates = set()
        for unit in units:
            drain, gate, source = unit.nets()
            sd |= {drain, source}
            gates.add(gate)
        self.sd_band = Band(sd, sd_order, side, sd_widths)
        self.gate_band = Band(gates, gate_order, side)
        self.tap_band = Band([self.well], (), side)
        self.upper_tap = upper_tap

    @property
    def height(self):
        extra = 1.8 if self.upper_tap else 0.0
        return extra + self.sd_band.height + self.finger_width + 2.3 + self.gate_band.height + 0.8

    def draw(self, x0, y_top):
        """Draw the row with the top of its source and drain band at y_top."""
        if self.upper_tap:
            # fingers over 14 um also need a tap above to stay within 20 um (LU.a)
            y_top -= 0.8
            self.tap(x0, x0 + self.width, y_top - 1.0)
            y_top -= 1.0
        self.sd_band.lay(y_top - self.sd_band.height, first_at_top=False)
        y0 = y_top - self.sd_band.height - self.finger_width
        self.y0 = y0
        strap_low = y0 - 1.0
        self.gate_band.lay(strap_low - 0.3 - self.gate_band.height, first_at_top=True)
        tap_top = strap_low - 0.3 - self.gate_band.height
        tap_low = tap_top - 1.0
        self.bottom = tap_low - 0.8
        x = x0
        for unit in self.units:
            self.draw_unit(unit, x, y0, strap_low)
            x += unit.width + UNIT_GAP
        x1 = x - UNIT_GAP

        # row-wide implants: thick oxide over gates and poly bars, pSD for PMOS
        rect(THICK_OX, x0 - 0.27, strap_low - 0.35, x1 + 0.27, y0 + self.finger_width + 0.52)
        if self.pmos:
            rect(PSD, x0 - 0.18, strap_low - 0.2, x1 + 0.18, y0 + self.finger_width + 0.4)

        self.tap(x0, x1, tap_low)
        self.x0, self.x1 = x0, x1
        self.y_low_device = tap_low
        self.y_high_device = y_top + 1.0 if self.upper_tap else y0 + self.finger_width

    def tap(self, x0, x1, y):
        """Tap strip of the body under a Metal2 rail of its net."""
        place("ntap1" if self.pmos else "ptap1", {"w": size(x1 - x0), "l": "1u"}, x0, y)
        rail = Track(self.well, y, 1.0, self.side)
        rail.reach(x0, x1)
        tracks.append(rail)
        self.tap_rail = rail
        rect(METAL2, x0, y, x1, y + 1.0)
        cuts(VIA1, x0 + 0.3, y + 0.3, x1 - 0.3, y + 0.7)

    def draw_unit(self, unit, x, y0, strap_low):
        params = {"w": size(unit.finger_width * unit.fingers), "l": size(unit.l),
                  "ng": str(unit.fingers)}
        cell = place("pmosHV" if unit.pmos else "nmosHV", params, x, y0)
        active = db.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
        assert abs(active.width() - unit.width) < 0.002, (unit.device.name, active.width(), unit.width)
        drain, gate, source = unit.nets()

        # sources and drains up to their tracks
        for column in range(unit.fingers + 1):
            net = source if column % 2 == 0 else drain
            xc = x + 0.15 + column * unit.pitch
            width = SOURCE_STUB if net in ("dp1", "dp2", "dn1", "dn2") else STUB
            strap(self.sd_band.tracks[net], xc, y0 + self.finger_width - 0.2, width)

        # gates: fingers down to one poly bar, contacted, then Metal1 down
        first = x + 0.34
        last = x + 0.34 + (unit.fingers - 1) * unit.pitch + unit.l
        for finger in range(unit.fingers):
            xp = first + finger * unit.pitch
            rect(POLY, xp, strap_low, xp + unit.l, y0 - 0.1)
        rect(POLY, first, strap_low, last, strap_low + 0.36)
        rect(METAL1, first, strap_low, last, strap_low + 0.36)
        n = int((last - first - 0.2 + 0.18) / 0.34)
        start = (first + last) / 2 - (n * 0.34 - 0.18) / 2
        for i in range(n):
            xc = snap(start + i * 0.34)
            rect(CONT, xc, strap_low + 0.10, xc + 0.16, strap_low + 0.26)
        strap(self.gate_band.tracks[gate], (first + last) / 2, strap_low + 0.1, 0.3)


# ---------------------------------------------------------------------------
# Resistor groups
# ---------------------------------------------------------------------------
# Each rppd segment stands upright; its upper pad straps to a track above,
# its lower pad to a track below. A device may be cut into parallel
# segments of equal width for a common-centroid order.

class Segment:
    def __init__(self, device, parts, up_nets):
        self.device = device
        self.w = device.w / parts
        self.l = device.l
        first, second = device.nets[:2]
        if second in up_nets and first not in up_nets:
            first, second = second, first
        self.up, self.down = first, second


class ResistorGroup:
    def __init__(self, name, segments, side="F", gap=1.0, strap_pitch=4.0, strap_width=1.0,
                 up_order=(), down_order=()):
        self.name = name
        self.segments = segments
        self.gap = gap
        self.strap_pitch = strap_pitch
        self.strap_width = strap_width
        self.width = sum(s.w for s in segments) + gap * (len(segments) - 1)
        self.length = max(s.l for s in segments)
        self.up_band = Band({s.up for s in segments}, up_order, side)
        self.down_band = Band({s.down for s in segments}, down_order, side)
        self.height = self.up_band.height + 2.4 + self.length + self.down_band.height

    def draw(self, x0, y_low_body, up_tracks, down_tracks):
        x = x0
        for segment in self.segments:
            # a shorter segment hangs from the top, where the supply straps on
            y_body = y_low_body + self.length - segment.l
            place("rppd", {"w": size(segment.w), "l": size(segment.l), "b": "0"}, x, y_body)

            # widen both pads outward, then strap them at several points
            rect(METAL1, x + 0.02, y_body - 0.43, x + segment.w - 0.02, y_body - 1.2)
            y_pad = y_body + segment.l
            rect(METAL1, x + 0.02, y_pad + 0.43, x + segment.w - 0.02, y_pad + 1.2)
            count = max(1, int(segment.w / self.strap_pitch))
            for i in range(count):
                xc = x + segment.w * (i + 0.5) / count
                width = min(self.strap_width, segment.w / count - 0.4)
                strap(up_tracks[segment.up], xc, y_pad + 1.0, width)
                strap(down_tracks[segment.down], xc, y_body - 1.0, width)
            x += segment.w + self.gap
        self.x0, self.x1 = x0, x - self.gap

    def draw_in_column(self, x0, y_top):
        """Draw between the group's own bands, with the top of the upper band at y_top."""
        self.up_band.lay(y_top - self.up_band.height, first_at_top=False)
        y_low_body = y_top - self.up_band.height - 1.2 - self.length
        self.down_band.lay(y_low_body - 1.2 - self.down_band.height, first_at_top=True)
        self.draw(x0, y_low_body, self.up_band.tracks, self.down_band.tracks)
        self.bottom = y_top - self.height


# ---------------------------------------------------------------------------
# Unit orders
# ---------------------------------------------------------------------------

d = devices


def common_centroid(first, second):
    """Mirror-symmetric order of two devices' units, doubles ABBA from both
    ends inward and singles at the centre."""
    doubles, singles = first.ng // 2, first.ng % 2
    assert (second.ng // 2, second.ng % 2) == (doubles, singles)
    # an odd count of doubles gives one up as two singles, so that the order
    # stays a palindrome; an odd finger count leaves one single of each
    # device side by side at the centre
    if doubles % 2 and singles % 2 == 0:
        doubles, singles = doubles - 1, singles + 2
    left = [(device, 2) for device in interleave(first, second, doubles // 2)]
    left += [(device, 1) for device in interleave(first, second, singles // 2)]
    centre = [(first, 1), (second, 1)] if singles % 2 else []
    return [Unit(device, n) for device, n in left + centre + left[::-1]]


def with_dummies(units):
    """A shorted single-finger dummy at each end, all terminals on the body."""
    model = units[0].device
    return [Unit(model, 1, model)] + units + [Unit(model, 1, model)]


def halves(first, second):
    """Split a pair's units over two rows, ABBA above and BAAB below."""
    a = [Unit(first, n) for n in split(first)]
    b = [Unit(second, n) for n in split(second)]
    count = len(a) // 2
    upper = interleave("a", "b", count)
    lower = ["b" if o == "a" else "a" for o in upper]
    rows = []
    for order in (upper, lower):
        rows.append([a.pop() if o == "a" else b.pop() for o in order])
    return rows


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Column M holds the folded cascode: the PMOS degeneration under the vdd
# rail, then the PMOS sources, cascodes and the tail; the NMOS cascodes and
# sinks, then the NMOS degeneration over the vss rail. Column S holds the
# input pair, the CMFB sensors with their Rs and drain loads, and the CMFB
# tails.

# Band orders put each net of one side where its partner's neighbours are
# the mirror images; a shield of the supply sits between the two sides, and
# a pair of rows takes mirrored orders so that the band ends even out.
row_p1 = Row("sources", with_dummies(common_centroid(d["xmp1"], d["xmp2"])), "M",
             sd_order=("dp1", "tp", "vdd", "tn", "dp2"), gate_order=("vbp", "vdd"))
cascode_rows = halves(d["xmpc1"], d["xmpc2"])
row_p2a = Row("pcascodes_a", with_dummies(cascode_rows[0]), "M",
              sd_order=("tp", "outp", "vdd", "outn", "tn"), gate_order=("vbpc", "vdd"))
row_p2b = Row("pcascodes_b", with_dummies(cascode_rows[1]), "M",
              sd_order=("tn", "outn", "vdd", "outp", "tp"), gate_order=("vbpc", "vdd"))
row_tail = Row("tail", [Unit(d["xmt"], n) for n in split(d["xmt"])], "M",
               sd_order=("cs", "vdd"), upper_tap=True)
row_n1 = Row("ncascodes", with_dummies(common_centroid(d["xmnc1"], d["xmnc2"])), "M",
             sd_order=("fp", "outp", "vss", "outn", "fn"), gate_order=("vbnc", "vss"))
row_n2 = Row("sinks", with_dummies(common_centroid(d["xmn1"], d["xmn2"])), "M",
             sd_order=("fn", "dn2", "vss", "dn1", "fp"), gate_order=("vbn", "vss"))

# input pair, ABBA over BAAB, a shorted dummy at each end
input_rows = [with_dummies(units) for units in halves(d["xm1"], d["xm2"])]
row_i1 = Row("inputs_a", input_rows[0], "S", sd_order=("fn", "cs", "fp"), gate_order=("sump", "cs", "sumn"))
row_i2 = Row("inputs_b", input_rows[1], "S", sd_order=("fp", "cs", "fn"), gate_order=("sumn", "cs", "sump"))

# CMFB sensors in units of six fingers: in each half, the p and m devices
# of both pairs share one centroid; half B is the mirror image of half A
half_a = ["xa1p", "xa2p", "xa1m", "xa2m", "xa2m", "xa1m", "xa2p", "xa1p"]
half_b = [name.replace("xa", "xb") for name in half_a]
sensor_units = [Unit(d[n], 6) for n in half_a] + [Unit(d[n], 6) for n in reversed(half_b)]
for name in set(half_a + half_b):
    assert sum(u.fingers for u in sensor_units if u.device.name == name) == d[name].ng
row_sensor = Row("sensors", with_dummies(sensor_units), "S", sd_order=("da", "tp", "vss", "tn", "db"),
                 gate_order=("senp", "vcm", "senn", "vss"))

tail_a = ["xta1p", "xta1m", "xta2p", "xta2m", "xta2m", "xta2p", "xta1m", "xta1p"]
tail_b = [name.replace("xta", "xtb") for name in tail_a]
tail_rows = []
for index in range(3):
    units = [Unit(d[n], 2) for n in tail_a] + [Unit(d[n], 2) for n in reversed(tail_b)]
    tail_rows.append(Row("tails_%d" % index, with_dummies(units), "S", sd_order=("vss",),
                         sd_widths={"vss": TAIL_RETURN_WIDTH}))
for name in set(tail_a + tail_b):
    assert sum(u.fingers for row in tail_rows for u in row.units if u.device.name == name and not u.dummy) == d[name].ng

# CMFB Rs and drain loads, right under the sensors
rs_group = ResistorGroup("rs", [Segment(d[n], 1, ("vdd",)) for n in ("xrda", "xra2", "xra1", "xrb1", "xrb2", "xrdb")],
                         side="S", up_order=("vdd",), strap_pitch=2.0, strap_width=1.6)

column_m_upper = [row_p1, row_p2a, row_p2b, row_tail]
column_m_lower = [row_n1, row_n2]
column_s = [row_i1, row_i2, "well", row_sensor, rs_group] + tail_rows

# degeneration, each resistor cut in four; the order maps onto itself with
# the two resistors swapped when mirrored, so both reach the ends
DEGENERATION_ORDER = (0, 1, 1, 0, 1, 0, 0, 1)
strip_sources = ResistorGroup("sources_r", [Segment(d[("xrp1", "xrp2")[i]], 4, ("vdd",)) for i in DEGENERATION_ORDER],
                              strap_pitch=2.0)
strip_sinks = ResistorGroup("sinks_r", [Segment(d[("xrn1", "xrn2")[i]], 4, ("dn1", "dn2")) for i in DEGENERATION_ORDER],
                            strap_pitch=2.0)

# ---------------------------------------------------------------------------
# Lanes for trunks
# ---------------------------------------------------------------------------
# Trunks of column M run in lanes to its right, nearest first, in an order
# mirrored between the two sides; trunks of column S in lanes on its left
# (half A and shared nets) and on its right (half B and its own nets).

LANES_M = ["tp", "outp", "fp", "fn", "outn", "tn", "cs", "vdd", "vss"]
LANES_M_LEFT = ["vbpc"]
LANES_S_LEFT = ["sa1p", "sa1m", "sa2p", "sa2m", "da", "tp", "fp", "cs", "fn", "tn", "vdd", "vss"]
LANES_S_RIGHT = ["sb1p", "sb1m", "sb2p", "sb2m", "db", "vbt", "sump", "sumn"]


def lane_pitch(nets, side):
    return [trunk_width(net, side) + TRACK_SPACE for net in nets]


width_m = max(r.width for r in column_m_upper + column_m_lower)
width_s = max(r.width for r in column_s if not isinstance(r, str))
centre_m = width_m / 2
strip_half = max(strip_sources.width, strip_sinks.width) / 2
m_left = min(0.0, centre_m - strip_half)
m_right = max(width_m, centre_m + strip_half)
lanes_m_span = sum(lane_pitch(LANES_M, "M"))
lanes_s_left_span = sum(lane_pitch(LANES_S_LEFT, "S"))
x_m = 0.0
x_s = m_right + 1.0 + lanes_m_span + 1.0 + lanes_s_left_span + 1.0
centre_s = x_s + width_s / 2

lanes = {}


def lay_lanes(nets, start, direction, side):
    x = start
    for net in nets:
        w = trunk_width(net, side)
        centre = x + direction * (w / 2)
        lanes[(side, net)] = centre
        x += direction * (w + TRACK_SPACE)
    return x


lay_lanes(LANES_M, m_right + 1.0, +1, "M")
left_edge = min(lay_lanes(LANES_M_LEFT, -1.0, -1, "ML"), m_left)
lay_lanes(LANES_S_LEFT, x_s - 1.0, -1, "S")
right_edge = lay_lanes(LANES_S_RIGHT, x_s + width_s + 1.0, +1, "SR")

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

WELL_GAP = 3.0
rail_vdd = Track("vdd", 0.0, RAIL, "F")
rail_vdd.stack = [METAL3, METAL4, METAL5, TOP_METAL1]
tracks.append(rail_vdd)


def stack(column, x_origin, width, y):
    for row in column:
        if row == "well":
            y -= WELL_GAP
            continue
        x = snap(x_origin + (width - row.width) / 2)
        if isinstance(row, ResistorGroup):
            row.draw_in_column(x, y)
        else:
            row.draw(x, y)
        y = row.bottom
    return y


def join_bands(low, high, nets, x1, x2):
    """Join each net's track in band low to its track in band high with
    Metal3 and Metal4 straps at a pitch of 4 um, nets in ABBA order."""
    count = 4 * max(1, int((x2 - x1) / 16.0))
    for i, net in enumerate(interleave(nets[0], nets[1], count // 2)):
        xc = x1 + (x2 - x1) * (i + 0.5) / count
        a, b = low.tracks[net], high.tracks[net]
        left, right = xc - JOIN_WIDTH / 2, xc + JOIN_WIDTH / 2
        rect(METAL3, left, a.y1, right, b.y2)
        rect(METAL4, left, a.y1, right, b.y2)
        for t in (a, b):
            t.reach(left - 0.1, right + 0.1)
            for layer in (VIA2, VIA3):
                cuts(layer, left + CUT_ENCLOSURE, t.y1 + CUT_ENCLOSURE, right - CUT_ENCLOSURE, t.y2 - CUT_ENCLOSURE)


# The degeneration resistors strap onto bands of their own beside the rows,
# and Metal3 and Metal4 straps join those to the rows' bands, so that no
# Metal1 strap of a resistor runs beside one of a transistor.
JOIN_WIDTH = 1.6
span_low, span_high = centre_m - strip_half, centre_m + strip_half

# PMOS degeneration right over the PMOS sources
body_low_sources = rail_vdd.y1 - TRACK_SPACE - 1.2 - strip_sources.length
dp_band = Band(["dp1", "dp2"], ("dp1", "dp2"), "M")
dp_band.lay(body_low_sources - 1.2 - dp_band.height, first_at_top=False)
bottom_m = stack(column_m_upper, x_m, width_m, body_low_sources - 1.2 - dp_band.height)
strip_sources.draw(snap(centre_m - strip_sources.width / 2), body_low_sources, {"vdd": rail_vdd}, dp_band.tracks)
join_bands(row_p1.sd_band, dp_band, ("dp1", "dp2"), span_low, span_high)
bottom_s = stack(column_s, x_s, width_s, rail_vdd.y1 - 0.5)

# NMOS part bottom up from the vss rail: degeneration, its dn band, the rows
dn_band = Band(["dn1", "dn2"], ("dn2", "dn1"), "M")
lower_height = sum(r.height for r in column_m_lower) + dn_band.height + 2.4 + strip_sinks.length + TRACK_SPACE
rail_top = min(bottom_m - WELL_GAP - lower_height, bottom_s - 0.5)
rail_vss = Track("vss", rail_top - RAIL, RAIL, "F")
rail_vss.stack = [METAL3, METAL4, METAL5, TOP_METAL1]
tracks.append(rail_vss)
body_low_sinks = rail_top + TRACK_SPACE + 1.2
dn_band.lay(body_low_sinks + strip_sinks.length + 1.2, first_at_top=True)
strip_sinks.draw(snap(centre_m - strip_sinks.width / 2), body_low_sinks, dn_band.tracks, {"vss": rail_vss})
y = body_low_sinks + strip_sinks.length + 1.2 + dn_band.height
for row in reversed(column_m_lower):
    y += row.height
    row.draw(snap(x_m + (width_m - row.width) / 2), y)
join_bands(dn_band, row_n2.sd_band, ("dn1", "dn2"), span_low, span_high)

# ---------------------------------------------------------------------------
# Supply returns of the CMFB
# ---------------------------------------------------------------------------
# The bias makes vbt against the vss port, so the tails' 2.4 mA must not drop
# between their sources and that port. The port sits on the middle tails row,
# under a plate on Metal3 to TopMetal1 that covers the three rows and runs
# down onto the vss rail, which brings the sinks' return.
UPPER = [METAL3, METAL4, METAL5, TOP_METAL1]
SLIT_WIDTH = 30.0     # wider metal needs slits
STRIP_GAP = 2.0       # above the TopMetal1 space


def strips(x1, x2):
    """Cut a span into equal strips narrower than the slit width."""
    count = int((x2 - x1 + STRIP_GAP) / (SLIT_WIDTH - 2.0 + STRIP_GAP)) + 1
    width = (x2 - x1 - (count - 1) * STRIP_GAP) / count
    return [(x1 + i * (width + STRIP_GAP), x1 + i * (width + STRIP_GAP) + width) for i in range(count)]


plate_top = max(t.y2 for t in tail_rows[0].sd_band.tracks.values())
plate_x1 = min(r.x0 for r in tail_rows)
plate_x2 = max(r.x1 for r in tail_rows)
TAIL_ROW_MA = 0.8
DRAIN_LOADS_MA = 1.2
returns = {row.name: 0 for row in tail_rows}
for x1, x2 in strips(plate_x1, plate_x2):
    for layer in UPPER:
        rect(layer, x1, rail_vss.y1, x2, plate_top)
    for row in tail_rows:
        t = row.sd_band.tracks["vss"]
        returns[row.name] += stack_cuts(UPPER, max(x1, row.x0), t.y1, min(x2, row.x1), t.y2)
        stack_cuts(UPPER, max(x1, row.x0), row.tap_rail.y1, min(x2, row.x1), row.tap_rail.y2)
for name, n in returns.items():
    assert n >= -(-TAIL_ROW_MA // CUT_MA), "%s returns through %d cuts" % (name, n)

# The drain loads xrda and xrdb take their 1.2 mA from the vdd rail over
# Metal5 and TopMetal1 straight down column S.
feed = rs_group.up_band.tracks["vdd"]
feed.reach(rs_group.x0, rs_group.x1)
feed_cuts = 0
for x1, x2 in strips(rs_group.x0, rs_group.x1):
    for layer in (METAL5, TOP_METAL1):
        rect(layer, x1, feed.y1, x2, rail_vdd.y2)
    for layer in UPPER[:2]:
        rect(layer, x1, feed.y1, x2, feed.y2)
    feed_cuts += stack_cuts(UPPER, x1, feed.y1, x2, feed.y2)
assert feed_cuts >= -(-DRAIN_LOADS_MA // CUT_MA), "the drain loads' feed has %d cuts" % feed_cuts

# ---------------------------------------------------------------------------
# Wells
# ---------------------------------------------------------------------------

for rows in ([row_p1, row_p2a, row_p2b, row_tail], [row_i1, row_i2]):
    x1 = min(r.x0 for r in rows) - 1.0
    x2 = max(r.x1 for r in rows) + 1.0
    y1 = min(r.y_low_device for r in rows) - 0.6
    y2 = max(r.y_high_device for r in rows) + 1.0
    rect(NWELL, x1, y1, x2, y2)

# ---------------------------------------------------------------------------
# Trunks and crossings
# ---------------------------------------------------------------------------

chip_left = left_edge - 1.0
chip_right = right_edge + 3.0
PAD = (right_edge + 1.0, right_edge + 2.6)

# outp and outn leave on Metal4 over column S, through the gap above the
# sensors, to pins on the same edge as senp and senn
OUTPUT_WIDTH = 0.8
output_y = {"outp": snap(row_i2.bottom - 0.9), "outn": snap(row_i2.bottom - 2.1)}
output_pads = {}
rail_vdd.reach(chip_left, chip_right)
rail_vss.reach(chip_left, chip_right)
LOCAL_NETS = {"dp1", "dp2", "dn1", "dn2"}


# each column's trunks lie in the lanes of these sides, in this order
LANE_SIDES = {"M": ("M", "ML"), "S": ("S", "SR")}


def lane_for(net, side):
    for lane_side in LANE_SIDES[side]:
        if (lane_side, net) in lanes:
            return lanes[(lane_side, net)]
    raise KeyError("no lane for %s on side %s" % (net, side))


def trunk(net, side, x, members, extra_y=()):
    w = trunk_width(net, side)
    ys = [t.y1 for t in members] + [t.y2 for t in members] + list(extra_y)
    rect(METAL3, x - w / 2, min(ys), x + w / 2, max(ys))
    for t in members:
        t.reach(x - w / 2 - 0.1, x + w / 2 + 0.1)
        if t.stack:
            # a rail's own Metal3 and vias meet the trunk
            continue
        n = cuts(VIA2, x - w / 2 + CUT_ENCLOSURE, t.y1 + CUT_ENCLOSURE, x + w / 2 - CUT_ENCLOSURE, t.y2 - CUT_ENCLOSURE)
        needed = -(-by_column(JUNCTION_MA, net, side, 0.0) // CUT_MA)
        assert n >= needed, "%s has %d Via2 cuts on side %s, needs %d" % (net, n, side, needed)


by_net = {}
for t in tracks:
    by_net.setdefault(t.net, []).append(t)

jumper_y = dict(output_y)
for net, members in sorted(by_net.items()):
    if net in LOCAL_NETS:
        continue
    sides = {t.side for t in members}
    full = [t for t in members if t.side == "F"]
    column_sides = sorted(sides - {"F"})
    if not column_sides:
        if len(members) > 1:
            raise RuntimeError("net %s only in strips" % net)
        continue
    trunks = {}
    for side in column_sides:
        mine = [t for t in members if t.side == side]
        if len(mine) + len(full) + len(column_sides) - 1 <= 1:
            continue
        trunks[side] = (lane_for(net, side), mine + full)
    if len(column_sides) == 2 and not full:
        # both columns and no shared strip track: join the trunks on Metal4
        low = max(min(t.y1 for t in trunks[s][1]) for s in trunks)
        high = min(max(t.y2 for t in trunks[s][1]) for s in trunks)
        y_j = snap((low + high) / 2)
        while any(abs(y_j - other) < 3.0 for other in jumper_y.values()):
            y_j -= 3.0
        jumper_y[net] = y_j
        w = trunk_width(net, "S")
        xa, xb = trunks["M"][0], trunks["S"][0]
        rect(METAL4, min(xa, xb) - w / 2, y_j - w / 2, max(xa, xb) + w / 2, y_j + w / 2)
        for x, side in ((xa, "M"), (xb, "S")):
            half = min(w, trunk_width(net, side)) / 2
            n = cuts(VIA3, x - half + CUT_ENCLOSURE, y_j - w / 2 + CUT_ENCLOSURE,
                     x + half - CUT_ENCLOSURE, y_j + w / 2 - CUT_ENCLOSURE)
            needed = -(-JUMPER_MA.get(net, 0.0) // CUT_MA)
            assert n >= needed, "%s has %d Via3 cuts, needs %d" % (net, n, needed)
    for side, (x, mine) in trunks.items():
        half = trunk_width(net, "S") / 2
        extra = [jumper_y[net] - half, jumper_y[net] + half] if net in jumper_y else []
        trunk(net, side, x, mine, extra)

# The tracks of tp, outp and fp run on to the lane of their partner, which
# lies farther out, so that both sides cross the same lanes.
PARTNERS = {"tp": "tn", "outp": "outn", "fp": "fn"}
for t in tracks:
    if t.net in PARTNERS and (t.side, PARTNERS[t.net]) in lanes and t.x1 is not None:
        x = lanes[(t.side, PARTNERS[t.net])]
        w = trunk_width(PARTNERS[t.net], t.side)
        t.reach(x - w / 2 - 0.1, x + w / 2 + 0.1)

# both tracks of a pair in one band span the same width
for row in column_m_upper + column_m_lower + [r for r in column_s if isinstance(r, Row)]:
    band = row.sd_band.tracks
    for p_net, n_net in PARTNERS.items():
        if p_net in band and n_net in band:
            low = min(band[p_net].x1, band[n_net].x1)
            high = max(band[p_net].x2, band[n_net].x2)
            for net in (p_net, n_net):
                band[net].reach(low, high)

# ---------------------------------------------------------------------------
# Pins: single-track bias lines run out to the nearer edge
# ---------------------------------------------------------------------------

PORTS = ["vdd", "vss", "sump", "sumn", "outp", "outn", "senp", "senn", "vcm",
         "vbi", "vbp", "vbpc", "vbnc", "vbn", "vbt"]
for net in PORTS:
    members = by_net[net]
    if len(members) == 1 and net not in ("vdd", "vss"):
        t = members[0]
        if t.side == "M":
            t.reach(chip_left, t.x2)
        else:
            t.reach(t.x1, chip_right)

for net, y in output_y.items():
    x = lanes[("M", net)]
    w = OUTPUT_WIDTH
    rect(METAL4, x - w / 2, y - w / 2, PAD[1], y + w / 2)
    cuts(VIA3, x - w / 2 + CUT_ENCLOSURE, y - w / 2 + CUT_ENCLOSURE, x + w / 2 - CUT_ENCLOSURE, y + w / 2 - CUT_ENCLOSURE)
    pad = Track(net, y - w / 2, w, "P")
    pad.reach(*PAD)
    pad.stack = [METAL3, METAL4]
    tracks.append(pad)
    output_pads[net] = pad

for t in tracks:
    rect(METAL2, t.x1, t.y1, t.x2, t.y2)
    for layer in t.stack:
        rect(layer, t.x1, t.y1, t.x2, t.y2)
    stack_cuts(t.stack, t.x1, t.y1, t.x2, t.y2)

# vdd is pinned over the PMOS degeneration, vss in the middle of the CMFB
# tails, where the bias takes its ground
RAILS = {"vdd": rail_vdd, "vss": tail_rows[1].sd_band.tracks["vss"]}
for net in PORTS:
    t = RAILS.get(net, by_net[net][0])
    if net == "vdd":
        x = centre_m
    elif net == "vss":
        x = (plate_x1 + plate_x2) / 2
    elif net in output_y:
        t = output_pads[net]
        x = PAD[1] - 0.3
    elif t.side == "S":
        x = t.x2 - 0.3
    else:
        x = t.x1 + 0.3
    rect(METAL2_PIN, x - 0.1, t.y1, x + 0.1, t.y2)
    top.shapes(METAL2_TEXT).insert(db.DText(net, db.DTrans(x, t.y)))

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

# no two Metal2 tracks of different nets may touch
for i, a in enumerate(tracks):
    for b in tracks[i + 1:]:
        if a.net != b.net and a.x1 < b.x2 + 0.3 and b.x1 < a.x2 + 0.3 and a.y1 < b.y2 + 0.3 and b.y1 < a.y2 + 0.3:
            raise RuntimeError("tracks %s and %s collide near (%.2f, %.2f)" % (a.net, b.net, max(a.x1, b.x1), max(a.y1, b.y1)))

box = top.dbbox()
print("ota: %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
layout.write(gds)
