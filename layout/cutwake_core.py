# ---------------------------------------------------------------------------
# cutwake_core.py    Drawn core of the regulator, klayout.db
# ---------------------------------------------------------------------------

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
TRACK       = 0.40
TRACK_PITCH = 0.80
SPINE       = 0.60
SPINE_PITCH = 1.20
CAP_WIDTH   = 35.0
CAP_HEIGHT  = 17.5
CAP_PITCH   = 37.0
CAP_ROW     = 19.5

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
    """An array of square cuts centred in a box."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def stack(x, y, upper):
    """Vias from met1 up to met3 or met4."""
    via1(x, y)
    via2(x, y)
    if upper == MET4:
        via3(x, y)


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


def mos(x0, y0, width, length, fingers, drain, gate, source):
    """Draws one island, returns its strips and right edge."""
    height = width / fingers
    total = fingers * length + (fingers + 1) * SOURCE
    box(DIFF, x0, y0, x0 + total, y0 + height)

    # S/D columns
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
        cuts(MCON, CONTACT, 0.36, centre - 0.085, li_bottom + 0.06, centre + 0.085, li_top - 0.06)
        strips.append(Strip(centre, net, li_bottom, li_top, False))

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

spines = {}          # net: [(y, kind, start of the wire)]


class Row:
    def __init__(self, y, kind, units, tracks, rail, local=(), upper=False, x=0.0):
        tap = y - TAP_GAP - TAP_HEIGHT
        strips, right, high = [], x, y
        for width, length, fingers, drain, gate, source in units:
            found, right, bar = mos(right, y, width, length, fingers, drain, gate, source)
            strips.append(found)
            high = max(high, bar)
            right += ISLAND_GAP
        right -= ISLAND_GAP
        highest = max(y + width / fingers for width, _, fingers, *_ in units)

        # implants, wells and tap rail
        implant, opposite = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
        box(implant, x - 0.125, y - 0.125, right + 0.125, highest + 0.125)
        box(TAP, x - 0.3, tap, right + 0.3, tap + TAP_HEIGHT)
        box(opposite, x - 0.425, tap - 0.125, right + 0.425, tap + TAP_HEIGHT + 0.125)
        box(LI, x - 0.3, tap + 0.12, right + 0.3, tap + 0.29)
        cuts(LICON, CONTACT, 0.5, x - 0.2, tap + 0.12, right + 0.2, tap + 0.29)
        cuts(MCON, CONTACT, 0.5, x - 0.2, tap + 0.12, right + 0.2, tap + 0.29)
        box(MET1, x - 0.3, tap + 0.05, right + 0.3, tap + 0.36)
        if kind == "n":
            box(HVNTM, x - 0.185, y - 0.185, right + 0.185, highest + 0.185)
        else:
            box(NWELL, x - 0.63, tap - 0.33, right + 0.63, highest + 0.33)
        self.rail_y = tap + TAP_HEIGHT / 2
        self.right, self.bottom = right + 0.3, tap - 0.5
        spines.setdefault(rail, []).append((self.rail_y, "rail", right + 0.3))

        # rail connections and dummies
        jumper = high + 0.3
        for island in strips:
            if all(strip.net == rail for strip in island):
                xs = [strip.x for strip in island]
                box(MET1, min(xs) - 0.115, jumper - 0.115, max(xs) + 0.115, jumper + 0.115)
                for strip in island:
                    box(MET1, strip.x - 0.115, strip.bottom if strip.gate else self.rail_y, strip.x + 0.115, jumper)
            else:
                for strip in island:
                    if strip.net == rail and not strip.gate:
                        box(MET1, strip.x - 0.115, self.rail_y, strip.x + 0.115, strip.top)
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
        self.tracks = {net: self.channel + 0.3 + k * TRACK_PITCH for k, net in enumerate(tracks)}
        self.top = self.channel + max(3.0, 0.6 + len(tracks) * TRACK_PITCH)
        missing = {s.net for s in self.strips} - set(self.tracks)
        assert not missing, f"no track for {missing}"
        self.route(local)

    def route(self, local):
        """Strips up to their tracks; tracks to the spines unless local."""
        ordered = sorted(self.strips, key=lambda s: s.x)
        for strip in ordered:
            y = self.tracks[strip.net]
            box(MET1, strip.x - 0.115, strip.bottom, strip.x + 0.115, y + 0.16)
            box(VIA1, strip.x - 0.075, y - 0.075, strip.x + 0.075, y + 0.075)
            box(MET1, strip.x - 0.13, y - 0.16, strip.x + 0.13, y + 0.16)
        for one, other in zip(ordered, ordered[1:]):
            if one.net == other.net and other.x - one.x < 0.8:
                y = self.tracks[one.net]
                box(MET1, one.x, y - 0.16, other.x, y + 0.16)
        for net, y in self.tracks.items():
            xs = [s.x for s in self.strips if s.net == net]
            if net in local:
                box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
            else:
                spines.setdefault(net, []).append((y, "track", min(xs) - 0.2))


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
    cuts(VIA3, 0.2, 1.5, x + 0.4, y + 0.4, x + CAP_WIDTH - 0.4, y + CAP_HEIGHT - 0.4)
    box(MET4, x + 0.2, y + 0.2, x + CAP_WIDTH - 0.2, y + CAP_HEIGHT - 0.2)


# ---------------------------------------------------------------------------
# Floorplan: device rows on the left, spines, resistors, MIM array
# ---------------------------------------------------------------------------

def unit(width, length, fingers, drain, gate, source):
    return (width, length, fingers, drain, gate, source)


def dummy(width, length, fingers, rail):
    return (width, length, fingers, rail, rail, rail)


rows = []


def row(kind, units, tracks, local=(), upper=False):
    """Stacks a row above the last one, leaving room for the well rules."""
    y = rows[-1].top + (2.5 if kind == "p" else 1.6) if rows else 1.0
    rows.append(Row(y, kind, units, tracks, "VSS" if kind == "n" else "VIN", local, upper))


# replica mirror line, w=4 l=1 units: gate replica (G), reference (R),
# follower tail (T)
replica = {
    "G": unit(4, 1, 1, "VPRE_G", "NREP", "VSS"),
    "R": unit(4, 1, 1, "NREP", "NREP", "VSS"),
    "T": unit(4, 1, 1, "FTAIL", "NREP", "VSS"),
}
ends = [dummy(4, 1, 1, "VSS")]
row("n", ends + [replica[key] for key in "GGTGTGRGTGTGG"] + ends, ["NREP", "VPRE_G", "FTAIL"])

# bias units, w=7 l=1: tail (T), sink (S), reference (R), feed (F)
bias = {
    "T": unit(7, 1, 1, "TAIL", "NBIAS", "VSS"),
    "S": unit(7, 1, 1, "VOUT", "NBIAS", "VSS"),
    "R": unit(7, 1, 1, "DRAIN", "IBIAS", "VSS"),
    "F": unit(7, 1, 1, "FEED", "NBIAS", "VSS"),
}
ends = [dummy(7, 1, 1, "VSS")]
row("n", ends + [bias[key] for key in "TSTSRFSTST"] + ends,
    ["TAIL", "VOUT", "DRAIN", "FEED", "NBIAS", "IBIAS"])

# NMOS clamps, switches and the split sink
row("n", [
    unit(1, 0.5, 1, "NBIAS", "PD_HV", "VSS"),
    unit(1, 0.5, 1, "NREP", "PD_HV", "VSS"),
    unit(0.42, 4, 1, "NREP", "SPLIT_HV_N", "VSS"),
    unit(2, 0.5, 1, "ENABLE", "SPLIT_HV", "FEED"),
    unit(2, 0.5, 1, "PGATE", "PD_HV_N", "ENABLE"),
    unit(0.84, 0.5, 1, "SKGATE", "SPLIT_HV", "NREP"),
    unit(0.42, 0.5, 1, "SKGATE", "SPLIT_HV_N", "SKGATE"),
    unit(0.42, 20, 1, "SKGATE", "NBIAS", "VSS"),
    unit(1, 0.5, 1, "SKGATE", "PD_HV", "VSS"),
    unit(100, 0.5, 10, "VOUT", "SKGATE", "VSS"),
    unit(40, 0.5, 4, "A", "SPLIT_HV", "F"),
    unit(40, 0.5, 4, "A", "SPLIT_HV_N", "Y"),
], ["NBIAS", "PD_HV", "NREP", "SPLIT_HV_N", "ENABLE", "FEED", "PGATE", "PD_HV_N",
    "SKGATE", "SPLIT_HV", "VOUT", "F", "A", "Y"], local=["ENABLE", "SKGATE"])

# input pair, common centroid, w=25 l=2 as two fingers
pair = {"A": unit(25, 2, 2, "DIODE", "FB", "TAIL"), "B": unit(25, 2, 2, "GATE", "VREF", "TAIL")}
ends = [dummy(25, 2, 2, "VSS")]
row("n", ends + [pair[key] for key in "ABBAABBA"] + ends, ["TAIL", "FB", "VREF", "DIODE", "GATE"])

# follower pair, w=40 l=1 as two fingers, and its 1:10 NMOS mirror
follower = {"A": unit(40, 1, 2, "PA", "A", "FTAIL"), "B": unit(40, 1, 2, "PY", "Y", "FTAIL")}
sink = {"D": unit(4, 2, 1, "NM", "NM", "VSS"), "F": unit(4, 2, 1, "F", "NM", "VSS")}
ends, stubs = [dummy(40, 1, 2, "VSS")], [dummy(4, 2, 1, "VSS")]
row("n", ends + [follower[key] for key in "ABBA"] + ends
    + stubs + [sink[key] for key in "FFFFFDFFFFF"] + stubs
    + [unit(1, 0.5, 1, "NM", "SPLIT_HV_N", "VSS")],
    ["FTAIL", "A", "Y", "PA", "PY", "NM", "F", "SPLIT_HV_N"], upper=True)

# PMOS mirror load, interdigitated, w=30 l=3 as two fingers
mirror = {"A": unit(30, 3, 2, "DIODE", "DIODE", "VIN"), "B": unit(30, 3, 2, "GATE", "DIODE", "VIN")}
ends = [dummy(30, 3, 2, "VIN")]
row("p", ends + [mirror[key] for key in "ABABBABA"] + ends, ["DIODE", "GATE"], upper=True)

# PMOS replica mirror, clamps and switches
output = unit(3.3, 2, 1, "NREP", "PGATE", "VIN")
ends = [dummy(4, 2, 1, "VIN")]
row("p", ends + [output, unit(4, 2, 1, "PGATE", "PGATE", "VIN"), output] + ends + [
    unit(1, 0.5, 1, "PGATE", "SPLIT_HV", "VIN"),
    unit(1, 0.5, 1, "PGATE", "PD_HV_N", "VIN"),
    unit(4, 0.5, 1, "A", "PD_HV_N", "VIN"),
    unit(20, 0.5, 2, "GATE", "PREBIAS_HV_N", "VPRE_G"),
    unit(120, 0.5, 8, "A", "SPLIT_HV_N", "F"),
    unit(120, 0.5, 8, "A", "SPLIT_HV", "Y"),
], ["NREP", "PGATE", "SPLIT_HV", "PD_HV_N", "PREBIAS_HV_N", "GATE", "VPRE_G",
    "SPLIT_HV_N", "F", "A", "Y"], upper=True)

# follower PMOS loads, w=24 l=1.2 as two fingers: PA diode (D), PA copy (C),
# PY diode (Y), source to F (F)
loads = {
    "D": unit(24, 1.2, 2, "PA", "PA", "VIN"),
    "C": unit(24, 1.2, 2, "NM", "PA", "VIN"),
    "Y": unit(24, 1.2, 2, "PY", "PY", "VIN"),
    "F": unit(24, 1.2, 2, "F", "PY", "VIN"),
}
ends = [dummy(24, 1.2, 2, "VIN")]
row("p", ends + [loads[key] for key in "FFFFFDYCFFFFF"] + ends + [
    unit(1, 0.5, 1, "PA", "SPLIT_HV", "VIN"),
    unit(1, 0.5, 1, "PY", "SPLIT_HV", "VIN"),
], ["PA", "PY", "NM", "F", "SPLIT_HV"])

# pass-gate replica, 25 um fingers as in the pass device
row("p", [unit(125, 0.5, 5, "VPRE_G", "VPRE_G", "VIN")], ["VPRE_G"], upper=True)

# thick-oxide marker over every device row
device_right = max(one.right for one in rows)
device_top = max(one.top for one in rows)
device_bottom = min(one.bottom for one in rows)
box(HVI, -1.5, device_bottom - 0.5, device_right + 2.5, device_top)

# ---------------------------------------------------------------------------
# Resistors: bias shift chain, pin isolation and RZ
# ---------------------------------------------------------------------------

ports = ["VREF", "FB", "GATE", "VOUT", "PD_HV", "PD_HV_N", "SPLIT_HV", "SPLIT_HV_N",
         "PREBIAS_HV", "PREBIAS_HV_N", "IBIAS", "VIN", "VSS"]

# VOUT's spine is the last, so that its met3 bridge to the plate crosses no
# other spine.
order = sorted((set(spines) | set(ports) | {"DRAIN"}) - {"VOUT"}) + ["VOUT"]
spine_x = {net: device_right + 3.0 + k * SPINE_PITCH for k, net in enumerate(order)}
resistor_x = spine_x["VOUT"] + 4.0
cap_bottom = device_bottom + 1.0

ibias, drain = serpentine(resistor_x, cap_bottom + 12.0, 1, 120, 3)
isolation = resistor(resistor_x + 10.5, cap_bottom + 110.0, 1, 15)
compensation = resistor(resistor_x + 10.5, cap_bottom + 80.0, 2, 14.5)

heads = [(ibias, "IBIAS"), (drain, "DRAIN"), (isolation[1], "IBIAS"), (isolation[0], "NBIAS"),
         (compensation[1], "GATE"), (compensation[0], "Y")]
for (x, y), net in heads:
    stack(x, y, MET4)
    box(MET4, spine_x[net] - 0.3, y - 0.3, x + 0.3, y + 0.3)
    spines.setdefault(net, []).append((y, "met4", None))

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
        mim(x, y)
        if line == 0 or plan[line - 1][column] == letter:
            reach = cap_top + 3.0 if line == 0 else y + CAP_ROW + 0.2
            box(MET4, x + 10.0, y + CAP_HEIGHT - 0.2, x + CAP_WIDTH - 10.0, reach)
box(MET3, cap_left - 1.0, cap_bottom, cap_right, cap_top + 1.0)

# top plates to their spines
box(MET4, spine_x["A"] - 0.3, cap_top + 1.0, cap_right - 11.0, cap_top + 5.0)
spines["A"].append((cap_top + 3.0, "met4", None))
strap = cap_top - ["S" in letters for letters in plan].index(True) * CAP_ROW - CAP_ROW + 1.0
box(MET4, spine_x["Y"] - 0.3, strap - 2.5, cap_left + 10.0, strap + 2.5)
spines["Y"].append((strap, "met4", None))

# bottom plate to VOUT
bridge = cap_bottom + 70.0
box(MET3, spine_x["VOUT"] - 0.3, bridge - 1.0, cap_left, bridge + 1.0)
spines["VOUT"].append((bridge, "met3", None))

# ---------------------------------------------------------------------------
# Spines, with every core port labelled on met3
# ---------------------------------------------------------------------------

assert set(spines) <= set(spine_x), set(spines) - set(spine_x)
for net, x in spine_x.items():
    found = spines.get(net, [])
    ys = [y for y, *_ in found] or [device_top - 5.0]
    low, high = min(ys) - 0.5, max(ys) + 0.5
    if net in ports:
        high = max(high, device_top - 1.0)
    box(MET3, x - SPINE / 2, low, x + SPINE / 2, high)
    for y, kind, start in found:
        if kind == "track":
            box(MET2, start, y - TRACK / 2, x + 0.3, y + TRACK / 2)
            via2(x, y)
        elif kind == "rail":
            box(MET1, start, y - 0.155, x + 0.3, y + 0.155)
            stack(x, y, MET3)
        elif kind == "met4":
            via3(x, y)
    if net in ports:
        label(MET3, x, high - 0.3, net)

layout.write(sys.argv[1])
