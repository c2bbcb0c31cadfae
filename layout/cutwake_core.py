# ---------------------------------------------------------------------------
# cutwake_core.py    Drawn core of the regulator, klayout.db
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
RPM   = (86, 20)
HVI   = (75, 20)
HVNTM = (125, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
NAME  = {MCON: "mcon", VIA1: "via1", VIA2: "via2", VIA3: "via3",
         MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}

# ---------------------------------------------------------------------------
# Rules and pitches (um)
# ---------------------------------------------------------------------------

CONTACT     = 0.17    # licon and mcon
SOURCE      = 0.29    # diffusion between gates, and at the ends
ISLAND_GAP  = 0.60
ENDCAP      = 0.20
BAR_GAP     = 0.20    # diffusion to the gate contact bar
BAR         = 0.37
TAP_GAP     = 0.60
TAP_HEIGHT  = 0.41
RAIL        = 0.31
TRACK       = 0.40
TRACK_GAP   = 0.40
QUIET_GAP   = 1.20    # either side of a bias line's track
SPINE       = 0.60
SPINE_PITCH = 1.20
STRIP       = 0.23    # met1 over a source or drain strip
CAP_WIDTH   = 35.0
CAP_HEIGHT  = 17.5
CAP_PITCH   = 37.0
CAP_ROW     = 19.5

# cut size, spacing, and the enclosure that a stack of cuts needs beyond it
CUT = {
    VIA1: (0.15, 0.17, 0.085),
    VIA2: (0.20, 0.20, 0.085),
    VIA3: (0.20, 0.20, 0.09),
}

# ---------------------------------------------------------------------------
# Average-current limits at Tj = 90 C, sky130_fd_sc_hd technology LEF
# ---------------------------------------------------------------------------

PER_CUT = {MCON: 0.36, VIA1: 0.29, VIA2: 0.48, VIA3: 0.48}    # mA
PER_UM  = {MET1: 2.8,  MET2: 2.8,  MET3: 6.8,  MET4: 6.8}     # mA/um

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cutwake_core")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """An array of square cuts centred in a box; returns their count."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)
    return columns * rows


def block_height(layer, rows):
    """Half height of the metal that covers a block of cuts."""
    size, space, enclosure = CUT[layer]
    return (rows * (size + space) - space) / 2 + enclosure


def block(layer, x, y, rows, columns=1):
    """Cuts at the rule pitch centred on (x, y); returns the half height
    of the metal over them."""
    size, space, _ = CUT[layer]
    pitch = size + space
    width, height = columns * pitch - space, rows * pitch - space
    for i in range(columns):
        for j in range(rows):
            left, bottom = x - width / 2 + i * pitch, y - height / 2 + j * pitch
            box(layer, left, bottom, left + size, bottom + size)
    return block_height(layer, rows)


def stack(x, y, upper):
    """Single vias from met1 up to met3 or met4."""
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for layer in (VIA1, VIA2) + ((VIA3,) if upper == MET4 else ()):
        block(layer, x, y, 1)
    if upper == MET4:
        box(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# ---------------------------------------------------------------------------
# Current density: every path states its current and is checked here
# ---------------------------------------------------------------------------

sized = {}           # (path, layer): worst current and its cuts or width


def need(current, layer):
    """Cuts for a current, at least one."""
    return max(1, math.ceil(current / PER_CUT[layer] - 1e-9))


def span(current, layer, least):
    """Metal width for a current, rounded up to 0.1 um."""
    return max(least, math.ceil(current / PER_UM[layer] * 10 - 1e-9) / 10)


def carry(path, current, layer, drawn):
    """Asserts that the cuts or width drawn on a path hold its current."""
    if layer in PER_CUT:
        assert drawn * PER_CUT[layer] >= current - 1e-9, \
            f"{path}: {drawn} {NAME[layer]} for {current} mA"
        text = f"{drawn} {NAME[layer]}"
    else:
        assert drawn * PER_UM[layer] >= current - 1e-9, \
            f"{path}: {drawn} um of {NAME[layer]} for {current} mA"
        text = f"{drawn:.2f} um {NAME[layer]}"
    worst = sized.get((path, layer))
    if current > PER_CUT[VIA1] and (worst is None or current > worst[0]):
        sized[path, layer] = (current, text)


# ---------------------------------------------------------------------------
# MOS island: fingers on one diffusion, gates joined by a contacted bar
# ---------------------------------------------------------------------------

@dataclass
class Strip:
    x: float
    net: str
    bottom: float
    top: float
    gate: bool
    current: float = 0.0
    mcons: int = 0


def mos(x0, y0, width, length, fingers, drain, gate, source, current):
    """Draws one island, returns its strips and right edge."""
    height = width / fingers
    total = fingers * length + (fingers + 1) * SOURCE
    box(DIFF, x0, y0, x0 + total, y0 + height)

    # S/D columns, each carrying the current of the fingers beside it
    strips = []
    count = int((height - 0.12 - CONTACT) / 0.34 + 1e-6) + 1
    for column in range(fingers + 1):
        centre = x0 + SOURCE / 2 + column * (length + SOURCE)
        net = source if column % 2 == 0 else drain
        first = y0 + (height - (count - 1) * 0.34 - CONTACT) / 2
        for k in range(count):
            y = first + k * 0.34
            box(LICON, centre - 0.085, y, centre + 0.085, y + CONTACT)
        li_bottom, li_top = first - 0.08, first + (count - 1) * 0.34 + CONTACT + 0.08
        box(LI, centre - 0.085, li_bottom, centre + 0.085, li_top)
        mcons = cuts(MCON, CONTACT, 0.36, centre - 0.085, li_bottom + 0.06, centre + 0.085, li_top - 0.06)
        beside = 1 if column in (0, fingers) else 2
        strips.append(Strip(centre, net, li_bottom, li_top, False, current * beside / fingers, mcons))

    # gates and contact bar
    bar = y0 + height + BAR_GAP
    for finger in range(fingers):
        left = x0 + SOURCE + finger * (length + SOURCE)
        box(POLY, left, y0 - ENDCAP, left + length, bar)
        centre = left + length / 2
        box(LICON, centre - 0.085, bar + 0.1, centre + 0.085, bar + 0.27)
        box(MCON, centre - 0.085, bar + 0.1, centre + 0.085, bar + 0.27)
        box(LI, centre - 0.085, bar + 0.01, centre + 0.085, bar + 0.36)
        strips.append(Strip(centre, gate, bar + 0.04, bar + 0.33, True))
    box(POLY, x0 + SOURCE, bar, x0 + total - SOURCE, bar + BAR)
    box(NPC, x0 + SOURCE - 0.1, bar, x0 + total - SOURCE + 0.1, bar + BAR)
    return strips, x0 + total, bar + BAR


# ---------------------------------------------------------------------------
# Device row: islands on one tap rail, with a routing channel above
# ---------------------------------------------------------------------------

@dataclass
class Landing:
    y: float
    kind: str        # track, rail, met4 or met3
    start: float     # left end of the wire, for tracks and rails
    height: float
    current: float
    path: str


spines = {}          # net: [Landing]


class Row:
    def __init__(self, name, y, kind, units, tracks, rail, local=(), quiet=(), upper=False, x=0.0):
        self.name = name
        tap = y - TAP_GAP - TAP_HEIGHT
        strips, right, high = [], x, y
        for width, length, fingers, drain, gate, source, current in units:
            found, right, bar = mos(right, y, width, length, fingers, drain, gate, source, current)
            strips.append(found)
            high = max(high, bar)
            right += ISLAND_GAP
        right -= ISLAND_GAP
        highest = max(y + width / fingers for width, _, fingers, *_ in units)

        # A net carries the sum of its devices' currents, which is never less
        # than what any one segment of its track or rail carries.
        self.current = {}
        for _, _, _, drain, _, source, current in units:
            for net in {drain, source}:
                self.current[net] = self.current.get(net, 0.0) + current

        # implants, wells and tap rail
        implant, opposite = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
        box(implant, x - 0.125, y - 0.125, right + 0.125, highest + 0.125)
        box(TAP, x - 0.3, tap, right + 0.3, tap + TAP_HEIGHT)
        box(opposite, x - 0.425, tap - 0.125, right + 0.425, tap + TAP_HEIGHT + 0.125)
        box(LI, x - 0.3, tap + 0.12, right + 0.3, tap + 0.29)
        cuts(LICON, CONTACT, 0.5, x - 0.2, tap + 0.12, right + 0.2, tap + 0.29)
        cuts(MCON, CONTACT, 0.5, x - 0.2, tap + 0.12, right + 0.2, tap + 0.29)
        self.rail_y = tap + TAP_HEIGHT / 2
        supply = self.current.get(rail, 0.0)
        rail_height = span(supply, MET1, RAIL)
        carry(f"{name}, {rail} rail", supply, MET1, rail_height)
        box(MET1, x - 0.3, self.rail_y - rail_height / 2, right + 0.3, self.rail_y + rail_height / 2)
        if kind == "n":
            box(HVNTM, x - 0.185, y - 0.185, right + 0.185, highest + 0.185)
        else:
            box(NWELL, x - 0.63, tap - 0.33, right + 0.63, highest + 0.33)
        self.right, self.bottom = right + 0.3, tap - 0.5
        spines.setdefault(rail, []).append(
            Landing(self.rail_y, "rail", right + 0.3, rail_height, supply, f"{name}, {rail} rail"))

        # rail connections and dummies
        jumper = high + 0.3
        for island in strips:
            if all(strip.net == rail for strip in island):
                xs = [strip.x for strip in island]
                box(MET1, min(xs) - 0.115, jumper - 0.115, max(xs) + 0.115, jumper + 0.115)
                for strip in island:
                    box(MET1, strip.x - STRIP / 2, strip.bottom if strip.gate else self.rail_y,
                        strip.x + STRIP / 2, jumper)
            else:
                for strip in island:
                    if strip.net == rail and not strip.gate:
                        box(MET1, strip.x - STRIP / 2, self.rail_y, strip.x + STRIP / 2, strip.top)
                        self.check_strip(strip)
        self.strips = [s for island in strips for s in island if not (s.net == rail)]
        self.channel = high + 0.8

        # Tall fingers get a second tap above the gate bars to stay within the
        # latch-up distance. It is joined in li under the strips and in met1 at
        # the right end only, to keep met1 free for the strips.
        if upper:
            second = high + 0.5
            box(TAP, x - 0.3, second, right + 1.6, second + TAP_HEIGHT)
            box(opposite, x - 0.425, second - 0.125, right + 1.725, second + TAP_HEIGHT + 0.125)
            box(LI, x - 0.3, second + 0.12, right + 1.6, second + 0.29)
            cuts(LICON, CONTACT, 0.5, x - 0.2, second + 0.12, right + 1.5, second + 0.29)
            cuts(MCON, CONTACT, 0.5, right + 0.8, second + 0.12, right + 1.5, second + 0.29)
            box(MET1, right + 0.7, self.rail_y - 0.155, right + 1.6, second + 0.36)
            if kind == "p":
                box(NWELL, x - 0.63, tap - 0.33, right + 1.93, second + TAP_HEIGHT + 0.33)
            self.channel = second + TAP_HEIGHT + 0.8

        # tracks, each as tall as its current and its cuts need
        missing = {s.net for s in self.strips} - set(tracks)
        assert not missing, f"no track for {missing}"
        self.tracks, self.heights = {}, {}
        bottom = self.channel + 0.1
        for index, net in enumerate(tracks):
            if index and {net, tracks[index - 1]} & set(quiet):    # bias lines
                bottom += QUIET_GAP - TRACK_GAP
            current = self.current.get(net, 0.0)
            height = span(current, MET2, TRACK)
            for strip in self.strips:
                if strip.net == net:
                    height = max(height, 2 * block_height(VIA1, need(strip.current, VIA1)))
            if net not in local:
                height = max(height, 2 * block_height(VIA2, need(current, VIA2)))
            height = math.ceil(height * 10 - 1e-9) / 10
            carry(f"{name}, {net} track", current, MET2, height)
            self.tracks[net], self.heights[net] = bottom + height / 2, height
            bottom += height + TRACK_GAP
        self.top = self.channel + max(3.0, bottom - self.channel + 0.5)
        self.route(local)

    def check_strip(self, strip):
        carry(f"{self.name}, {strip.net} strips", strip.current, MCON, strip.mcons)
        carry(f"{self.name}, {strip.net} strips", strip.current, MET1, STRIP)

    def route(self, local):
        """Strips up to their tracks; tracks to the spines unless local."""
        ordered = sorted(self.strips, key=lambda s: s.x)
        pads = {}
        for strip in ordered:
            y = self.tracks[strip.net]
            count = need(strip.current, VIA1)
            pad = block(VIA1, strip.x, y, count)
            carry(f"{self.name}, {strip.net} strips", strip.current, VIA1, count)
            if not strip.gate:
                self.check_strip(strip)
            box(MET1, strip.x - STRIP / 2, strip.bottom, strip.x + STRIP / 2, y + pad)
            box(MET1, strip.x - 0.13, y - pad, strip.x + 0.13, y + pad)
            pads[id(strip)] = pad
        for one, other in zip(ordered, ordered[1:]):
            if one.net == other.net and other.x - one.x < 0.8:
                y, pad = self.tracks[one.net], min(pads[id(one)], pads[id(other)])
                box(MET1, one.x, y - pad, other.x, y + pad)
        for net, y in self.tracks.items():
            xs = [s.x for s in self.strips if s.net == net]
            height = self.heights[net]
            if net in local:
                box(MET2, min(xs) - 0.2, y - height / 2, max(xs) + 0.2, y + height / 2)
            else:
                spines.setdefault(net, []).append(
                    Landing(y, "track", min(xs) - 0.2, height, self.current.get(net, 0.0),
                            f"{self.name}, {net} track"))


# ---------------------------------------------------------------------------
# res_high_po unit, vertical, heads at both ends
# ---------------------------------------------------------------------------

def resistor(x, y, width, length):
    """Body centred on x from y up; returns the centres of its heads."""
    left, right = x - width / 2, x + width / 2
    head = 2.08
    box(POLY, left, y - head, right, y + length + head)
    box(POLYRES, left, y, right, y + length)
    box(RPM, left - 0.29, y - head - 0.2, right + 0.29, y + length + head + 0.2)
    box(PSDM, left - 0.29, y - head - 0.2, right + 0.29, y + length + head + 0.2)
    box(NPC, left - 0.095, y - head - 0.095, right + 0.095, y + length + head + 0.095)
    slots = 1 if width < 1.5 else 2
    for lower, upper in ((y - 2.0, y), (y + length, y + length + 2.0)):
        for k in range(slots):
            centre = x + (k - (slots - 1) / 2) * 0.71
            box(LICON, centre - 0.095, lower, centre + 0.095, upper)
        box(LI, left, lower - 0.08, right, upper + 0.08)
        cuts(MCON, CONTACT, 0.36, left + 0.06, lower, right - 0.06, upper)
        box(MET1, left + 0.05, lower - 0.05, right - 0.05, upper + 0.05)
    return (x, y - 1.0), (x, y + length + 1.0)


def serpentine(x, y, width, length, count):
    """Equal units side by side in series; returns the free heads, top first."""
    units = [resistor(x + k * (width + 2.5), y, width, length) for k in range(count)]
    for k, (one, other) in enumerate(zip(units, units[1:])):
        (x0, y0), (x1, _) = one[k % 2 == 1], other[k % 2 == 1]
        box(MET1, x0, y0 - 0.5, x1, y0 + 0.5)
    return units[0][1], units[-1][count % 2 == 0]


# ---------------------------------------------------------------------------
# cap_mim_m3_1 unit: capm on the shared met3 plate, met4 top
# ---------------------------------------------------------------------------

def mim(x, y):
    box(CAPM, x, y, x + CAP_WIDTH, y + CAP_HEIGHT)
    box(MET4, x + 0.2, y + 0.2, x + CAP_WIDTH - 0.2, y + CAP_HEIGHT - 0.2)
    return cuts(VIA3, 0.2, 1.5, x + 0.4, y + 0.4, x + CAP_WIDTH - 0.4, y + CAP_HEIGHT - 0.4)


# ---------------------------------------------------------------------------
# Floorplan: device rows on the left, spines, resistors, MIM array
# ---------------------------------------------------------------------------

def unit(width, length, fingers, drain, gate, source, current=0.0):
    """One island; current is its worst drain current in mA."""
    return (width, length, fingers, drain, gate, source, current)


def dummy(width, length, fingers, rail):
    return (width, length, fingers, rail, rail, rail, 0.0)


def centroid(pattern, key):
    places = [k for k, letter in enumerate(pattern) if letter == key]
    return sum(places) / len(places)


rows = []


def row(name, kind, units, tracks, local=(), quiet=(), upper=False):
    """Stacks a row above the last one, leaving room for the well rules."""
    y = rows[-1].top + (2.5 if kind == "p" else 1.6) if rows else 1.0
    rows.append(Row(name, y, kind, units, tracks, "VSS" if kind == "n" else "VIN", local, quiet, upper))


# replica mirror line, w=4 l=1 units at 10 uA: gate replica (G) and its boost
# sinks (P), reference (R), follower tail (T) and its boost (B)
replica = {
    "G": unit(4, 1, 1, "VPRE_G", "NREP",           "VSS", 0.01),
    "P": unit(4, 1, 1, "GB1",    "MILLER_BGATE",   "VSS", 0.01),
    "R": unit(4, 1, 1, "NREP",   "NREP",           "VSS", 0.01),
    "T": unit(4, 1, 1, "FTAIL",  "NREP",           "VSS", 0.01),
    "B": unit(4, 1, 1, "BT1",    "FOLLOWER_BGATE", "VSS", 0.01),
}
pattern = "GGTPBGTBPGRGPBTGBPTGG"
assert pattern == pattern[::-1]
ends = [dummy(4, 1, 1, "VSS")]
row("replica row", "n", ends + [replica[key] for key in pattern] + ends + [
    unit(1, 0.5, 1, "FOLLOWER_BGATE", "BOOST_ON",     "NREP"),
    unit(1, 0.5, 1, "MILLER_BGATE",   "BOOST_ON",     "NREP"),
    unit(8, 0.5, 2, "BT2",            "PREBIAS_HV_N", "BT1", 0.04),
    unit(8, 0.5, 2, "FTAIL",          "BOOST_ON",     "BT2", 0.04),
    unit(8, 0.5, 2, "GB2",            "PREBIAS_HV",   "GB1", 0.04),
    unit(8, 0.5, 2, "VPRE_G",         "BOOST_ON",     "GB2", 0.04),
    unit(0.42, 0.5, 1, "FOLLOWER_BGATE",     "FOLLOWER_BOOST_OFF", "VSS"),
    unit(0.42, 0.5, 1, "MILLER_BGATE",       "MILLER_BOOST_OFF",   "VSS"),
    unit(0.42, 0.5, 1, "BT1",                "FOLLOWER_BOOST_OFF", "VSS"),
    unit(0.42, 0.5, 1, "GB1",                "MILLER_BOOST_OFF",   "VSS"),
    unit(0.42, 0.5, 1, "GB2",                "MILLER_BOOST_OFF",   "VSS"),
    unit(0.42, 0.5, 1, "FOLLOWER_BOOST_OFF", "BOOST_ON",           "VSS"),
    unit(1,    0.5, 1, "MILLER_BOOST_OFF",   "BOOST_ON",           "VSS"),
], ["NREP", "BT2", "GB2", "VPRE_G", "FTAIL", "BT1", "GB1", "PREBIAS_HV_N", "PREBIAS_HV",
    "BOOST_ON", "FOLLOWER_BGATE", "MILLER_BGATE", "FOLLOWER_BOOST_OFF", "MILLER_BOOST_OFF"],
    local=["BT1", "GB1", "BT2", "GB2", "FOLLOWER_BGATE", "MILLER_BGATE"], quiet=["NREP"])

# bias units, w=7 l=1 at 5 uA: tail (T) and its boost (B), sink (S),
# reference in series pairs (R above, Q below), feed (F), line start sense
# (K), window feed (W, half a unit) and a dummy (D)
bias = {
    "T": unit(7,    1, 1, "TAIL",  "NBIAS",     "VSS", 0.005),
    "B": unit(7,    1, 1, "BTAIL", "OTA_BGATE", "VSS", 0.005),
    "S": unit(7,    1, 1, "VOUT",  "NBIAS",     "VSS", 0.005),
    "R": unit(7.75, 1, 1, "DRAIN", "IBIAS",     "RMID", 0.0025),
    "Q": unit(7.75, 1, 1, "RMID",  "IBIAS",     "VSS", 0.0025),
    "F": unit(7,    1, 1, "FEED",  "NBIAS",     "VSS", 0.005),
    "K": unit(7,    1, 1, "KICK",  "NBIAS",     "VSS", 0.005),
    "W": unit(3.5,  1, 1, "WBIAS", "NBIAS",     "VSS", 0.0025),
    "D": dummy(7, 1, 1, "VSS"),
}
pattern = "BTBSBWBSBTBKRQKFKQRKBTBSBDBSBTB"
assert centroid(pattern, "T") == centroid(pattern, "B") == (len(pattern) - 1) / 2
ends = [dummy(7, 1, 1, "VSS")]
row("bias row", "n", ends + [bias[key] for key in pattern] + ends + [
    unit(1,  0.5, 1, "OTA_BGATE", "BOOST_ON", "NBIAS"),
    unit(20, 0.5, 4, "TAIL",      "BOOST_ON", "BTAIL", 0.06),
    unit(0.42, 0.5, 1, "OTA_BGATE",     "OTA_BOOST_OFF", "VSS"),
    unit(0.42, 0.5, 1, "BTAIL",         "OTA_BOOST_OFF", "VSS"),
    unit(0.42, 0.5, 1, "OTA_BOOST_OFF", "BOOST_ON",      "VSS"),
    unit(2,    1,   1, "VIN",           "KICK",          "NBIAS", 0.1),     # line start follower
    unit(0.42, 0.5, 1, "KICK",          "PREBIAS_HV_N",  "VSS"),
], ["NBIAS", "DRAIN", "RMID", "BTAIL", "OTA_BGATE", "TAIL", "VOUT", "FEED", "IBIAS", "WBIAS",
    "BOOST_ON", "OTA_BOOST_OFF", "KICK", "PREBIAS_HV_N", "VIN"],
    local=["BTAIL", "OTA_BGATE", "RMID"], quiet=["NBIAS"])

# NMOS clamps, switches and the split sink
# S3 carries CP's share of a lane step after restore, 0.2 mA taken as its
# average though the step is brief. The line clamps sit at the right end,
# nearest the spines, to shorten the NBIAS and NREP tracks.
row("sink row", "n", [
    unit(2, 0.5, 1, "ENABLE", "SPLIT_HV", "FEED", 0.005),
    unit(2, 0.5, 1, "PGATE", "PD_HV_N", "ENABLE", 0.005),
    unit(0.84, 0.5, 1, "SKGATE", "SPLIT_HV", "NREP"),
    unit(0.42, 0.5, 1, "SKGATE", "SPLIT_HV_N", "SKGATE"),
    unit(0.42, 20, 1, "SKGATE", "NBIAS", "VSS"),
    unit(1, 0.5, 1, "SKGATE", "PD_HV", "VSS"),
    unit(100, 0.5, 10, "VOUT", "SKGATE", "VSS", 1.23),    # split sink, 0.84 to 1.23 mA
    unit(40, 0.5, 4, "A", "SPLIT_HV", "F", 0.9),          # S2, the follower's 0.9 mA
    unit(40, 0.5, 4, "A", "SPLIT_HV_N", "Y", 0.2),        # S3
    unit(1, 0.5, 1, "NBIAS", "PD_HV", "VSS"),
    unit(1, 0.5, 1, "NREP", "PD_HV", "VSS"),
    unit(0.42, 4, 1, "NREP", "SPLIT_HV_N", "VSS"),
    unit(20, 0.5, 2, "RZB", "BOOST_ON", "Y", 0.08),       # RZ shunt, at most the boosted tail
], ["NBIAS", "ENABLE", "NREP", "PD_HV", "SPLIT_HV_N", "FEED", "PGATE", "PD_HV_N",
    "SKGATE", "SPLIT_HV", "VOUT", "F", "A", "Y", "RZB", "BOOST_ON"], local=["ENABLE", "SKGATE"])

# input pair, common centroid, w=25 l=2 as two fingers, 80 uA boosted tail
pair = {"A": unit(25, 2, 2, "DIODE", "FB", "TAIL", 0.02), "B": unit(25, 2, 2, "GATE", "VREF", "TAIL", 0.02)}
ends = [dummy(25, 2, 2, "VSS")]
row("pair row", "n", ends + [pair[key] for key in "ABBAABBA"] + ends,
    ["TAIL", "FB", "VREF", "DIODE", "GATE"])

# follower pair, w=40 l=1 as two fingers, and its 1:10 NMOS mirror, which
# sinks up to 0.9 mA from F in boost mode
follower = {"A": unit(40, 1, 2, "PA", "A", "FTAIL", 0.04), "B": unit(40, 1, 2, "PY", "Y", "FTAIL", 0.04)}
sink = {"D": unit(4, 2, 1, "NM", "NM", "VSS", 0.09), "F": unit(4, 2, 1, "F", "NM", "VSS", 0.09)}
ends, stubs = [dummy(40, 1, 2, "VSS")], [dummy(4, 2, 1, "VSS")]
row("follower row", "n", ends + [follower[key] for key in "ABBA"] + ends
    + stubs + [sink[key] for key in "FFFFFDFFFFF"] + stubs
    + [unit(1, 0.5, 1, "NM", "SPLIT_HV_N", "VSS")],
    ["FTAIL", "A", "Y", "PA", "PY", "NM", "F", "SPLIT_HV_N"], upper=True)

# PMOS mirror load, interdigitated, w=30 l=3 as two fingers
mirror = {"A": unit(30, 3, 2, "DIODE", "DIODE", "VIN", 0.02), "B": unit(30, 3, 2, "GATE", "DIODE", "VIN", 0.02)}
ends = [dummy(30, 3, 2, "VIN")]
row("mirror row", "p", ends + [mirror[key] for key in "ABABBABA"] + ends, ["DIODE", "GATE"], upper=True)

# PMOS replica mirror, clamps and switches
output = unit(3.3, 2, 1, "NREP", "PGATE", "VIN", 0.01)
ends = [dummy(4, 2, 1, "VIN")]
row("switch row", "p", ends + [output, unit(4, 2, 1, "PGATE", "PGATE", "VIN", 0.005), output] + ends + [
    unit(1, 0.5, 1, "PGATE", "SPLIT_HV", "VIN"),
    unit(1, 0.5, 1, "PGATE", "PD_HV_N", "VIN"),
    unit(4, 0.5, 1, "A", "PD_HV_N", "VIN"),
    unit(20, 0.5, 2, "GATE", "PREBIAS_HV_N", "VPRE_G", 0.12),
    unit(120, 0.5, 8, "A", "SPLIT_HV_N", "F", 0.9),       # S2, the follower's 0.9 mA
    unit(120, 0.5, 8, "A", "SPLIT_HV", "Y", 0.2),         # S3
    unit(40, 0.5, 4, "RZB", "MILLER_BOOST_OFF", "Y", 0.08),  # RZ shunt, at most the boosted tail
    unit(1, 0.5, 1, "OTA_BOOST_OFF",      "BOOST_ON", "VIN"),
    unit(1, 0.5, 1, "FOLLOWER_BOOST_OFF", "BOOST_ON", "VIN"),
    unit(2, 0.5, 1, "MILLER_BOOST_OFF",   "BOOST_ON", "VIN"),
    unit(0.42, 4, 1, "KICK", "PREBIAS_HV_N", "VIN"),       # line start pull-up
], ["NREP", "PGATE", "SPLIT_HV", "PD_HV_N", "PREBIAS_HV_N", "KICK", "GATE", "VPRE_G",
    "SPLIT_HV_N", "F", "A", "Y", "RZB", "MILLER_BOOST_OFF", "OTA_BOOST_OFF", "FOLLOWER_BOOST_OFF",
    "BOOST_ON"], quiet=["NREP"], upper=True)

# follower PMOS loads, w=24 l=1.2 as two fingers: PA diode (D), PA copy (C),
# PY diode (Y), source to F (F), 0.9 mA in all in boost mode
loads = {
    "D": unit(24, 1.2, 2, "PA", "PA", "VIN", 0.08),
    "C": unit(24, 1.2, 2, "NM", "PA", "VIN", 0.08),
    "Y": unit(24, 1.2, 2, "PY", "PY", "VIN", 0.08),
    "F": unit(24, 1.2, 2, "F", "PY", "VIN", 0.09),
}
ends = [dummy(24, 1.2, 2, "VIN")]
row("load row", "p", ends + [loads[key] for key in "FFFFFDYCFFFFF"] + ends + [
    unit(1, 0.5, 1, "PA", "SPLIT_HV", "VIN"),
    unit(1, 0.5, 1, "PY", "SPLIT_HV", "VIN"),
], ["PA", "PY", "NM", "F", "SPLIT_HV"])

# pass-gate replica, 25 um fingers as in the pass device, 120 uA of sinks
row("replica G row", "p", [unit(125, 0.5, 5, "VPRE_G", "VPRE_G", "VIN", 0.12)], ["VPRE_G"], upper=True)

# thick-oxide marker over every device row
device_right = max(one.right for one in rows)
device_top = max(one.top for one in rows)
device_bottom = min(one.bottom for one in rows)
box(HVI, -1.5, device_bottom - 0.5, device_right + 2.5, device_top)

# ---------------------------------------------------------------------------
# Resistors: bias shift chain, pin isolation and RZ
# ---------------------------------------------------------------------------

ports = ["VREF", "FB", "GATE", "VOUT", "PD_HV", "PD_HV_N", "SPLIT_HV", "SPLIT_HV_N",
         "PREBIAS_HV", "PREBIAS_HV_N", "BOOST_ON", "WBIAS", "IBIAS", "VIN", "VSS"]

# VOUT's spine is the last, so that its met3 bridge to the plate crosses no
# other spine. BOOST_ON and the three local BOOST_OFF lines switch at
# release while the loop is still split, so they and the window feed sit
# beside VIN, away from the tail line, the amplifier and Y. RZB floats on
# RZ's twin while the shunt is off and is kept between VSS and Y, because a
# spine beside SPLIT_HV kicked it 125 mV at restore and stepped VOUT by
# 24 mV. The two bias lines come first, either side of DRAIN, whose spine
# barely overlaps theirs, to keep the lines' start fast.
release = ["BOOST_ON", "MILLER_BOOST_OFF", "OTA_BOOST_OFF", "FOLLOWER_BOOST_OFF"]
order = sorted((set(spines) | set(ports)) - {"VOUT", "WBIAS", "NREP", "NBIAS", "DRAIN", "RZB", "Y"} - set(release))
supply = order.index("VIN")
order[supply:supply + 1] = ["WBIAS", "VIN"] + release
order = ["NREP", "DRAIN", "NBIAS"] + order + ["RZB", "Y", "VOUT"]
spine_x = {net: device_right + 3.0 + k * SPINE_PITCH for k, net in enumerate(order)}
resistor_x = spine_x["VOUT"] + 4.0
cap_bottom = device_bottom + 1.0

ibias, drain = serpentine(resistor_x, cap_bottom + 12.0, 1, 120, 3)

# The isolation resistor's NBIAS head is level with the bias row's NBIAS
# track, so that the tail line's spine ends at the sink row.
level = min(landing.y for landing in spines["NBIAS"])
isolation = resistor(resistor_x + 10.5, level + 1.0, 1, 15)
compensation = resistor(resistor_x + 10.5, cap_bottom + 80.0, 2, 14.5)
shunt = resistor(resistor_x + 10.5, cap_bottom + 100.0, 2, 14.5)

# Every head carries at most the amplifier's boosted tail, 80 uA.
heads = [(ibias, "IBIAS", 0.005), (drain, "DRAIN", 0.005), (isolation[1], "IBIAS", 0.0),
         (isolation[0], "NBIAS", 0.0), (compensation[1], "GATE", 0.08), (compensation[0], "Y", 0.08),
         (shunt[1], "GATE", 0.08), (shunt[0], "RZB", 0.08)]
for (x, y), net, current in heads:
    stack(x, y, MET4)
    for layer in (VIA1, VIA2, VIA3):
        carry(f"{net} resistor head", current, layer, 1)
    box(MET4, spine_x[net] - 0.3, y - 0.3, x + 0.3, y + 0.3)
    spines.setdefault(net, []).append(Landing(y, "met4", None, 0.6, current, f"{net} resistor head"))

# ---------------------------------------------------------------------------
# MIM array: a letter a unit, CS to Y (S) and CP to plate A (P)
# ---------------------------------------------------------------------------

plan = [
    "PPP",
    "PPP",
    "PPP",
    "PPP",
    "PPP",
    "SPP",
    "SPP",
    "SPP",
    "SP.",
    "SP.",
]
cap_left = resistor_x + 16.0
cap_top = cap_bottom + len(plan) * CAP_ROW
cap_right = cap_left + len(plan[0]) * CAP_PITCH - 1.0
for line, letters in enumerate(plan):
    for column, letter in enumerate(letters):
        if letter == ".":
            continue
        x = cap_left + column * CAP_PITCH
        y = cap_top - (line + 1) * CAP_ROW + 1.0
        carry("MIM top plate", 0.9, VIA3, mim(x, y))
        if line == 0 or plan[line - 1][column] == letter:
            reach = cap_top + 3.0 if line == 0 else y + CAP_ROW + 0.2
            box(MET4, x + 10.0, y + CAP_HEIGHT - 0.2, x + CAP_WIDTH - 10.0, reach)
            carry("MIM jumpers", 0.9, MET4, CAP_WIDTH - 20.0)
box(MET3, cap_left - 1.0, cap_bottom, cap_right, cap_top + 1.0)

# top plates to their spines; CP carries the follower's 0.9 mA during the
# split, CS at most the boosted tail
box(MET4, spine_x["A"] - 0.3, cap_top + 1.0, cap_right - 11.0, cap_top + 5.0)
carry("plate A strap", 0.9, MET4, 4.0)
spines["A"].append(Landing(cap_top + 3.0, "met4", None, 4.0, 0.9, "plate A strap"))
strap = cap_top - ["S" in letters for letters in plan].index(True) * CAP_ROW - CAP_ROW + 1.0
box(MET4, spine_x["Y"] - 0.3, strap - 2.5, cap_left + 10.0, strap + 2.5)
carry("CS strap", 0.08, MET4, 5.0)
spines["Y"].append(Landing(strap, "met4", None, 5.0, 0.08, "CS strap"))

# bottom plate to VOUT, CP's current and CS's
bridge = cap_bottom + 70.0
box(MET3, spine_x["VOUT"] - 0.3, bridge - 1.0, cap_left, bridge + 1.0)
carry("bottom plate bridge", 0.98, MET3, 2.0)
spines["VOUT"].append(Landing(bridge, "met3", None, 2.0, 0.98, "bottom plate bridge"))

# ---------------------------------------------------------------------------
# Spines, with every core port labelled on met3
# ---------------------------------------------------------------------------

assert set(spines) <= set(spine_x), set(spines) - set(spine_x)
for net, x in spine_x.items():
    found = spines.get(net, [])
    reach = []
    for landing in found:
        y, current = landing.y, landing.current
        half = 0.3
        if landing.kind == "track":
            count = need(current, VIA2)
            half = block(VIA2, x, y, count)
            assert half <= landing.height / 2 + 1e-9, landing.path
            carry(landing.path, current, VIA2, count)
            box(MET2, landing.start, y - landing.height / 2, x + 0.3, y + landing.height / 2)
        elif landing.kind == "rail":
            lower, upper = need(current, VIA1), need(current, VIA2)
            half = max(block(VIA1, x, y, math.ceil(lower / 2), 2), block_height(VIA2, upper))
            block(VIA2, x, y, upper)
            carry(landing.path, current, VIA1, 2 * math.ceil(lower / 2))
            carry(landing.path, current, VIA2, upper)
            box(MET1, landing.start, y - landing.height / 2, x + 0.3, y + landing.height / 2)
            box(MET1, x - 0.3, y - half, x + 0.3, y + half)
            box(MET2, x - 0.3, y - half, x + 0.3, y + half)
        elif landing.kind == "met4":
            count = need(current, VIA3)
            half = block(VIA3, x, y, count)
            carry(landing.path, current, VIA3, count)
            box(MET4, x - 0.3, y - half, x + 0.3, y + half)
        half = max(half, 0.3)
        reach += [y - half, y + half]
    low, high = (min(reach) - 0.2, max(reach) + 0.2) if reach else (device_top - 5.5, device_top - 4.5)
    if net in ports:
        high = max(high, device_top - 1.0)
    box(MET3, x - SPINE / 2, low, x + SPINE / 2, high)
    carry(f"{net} spine", sum(landing.current for landing in found), MET3, SPINE)
    if net in ports:
        label(MET3, x, high - 0.3, net)

print(f"{'path':<36} {'mA':>5}   drawn")
for (path, _), (current, text) in sorted(sized.items(), key=lambda item: item[0][0]):
    print(f"{path:<36} {current:5.2f}   {text}")

layout.write(sys.argv[1])
