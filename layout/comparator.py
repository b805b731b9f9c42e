# ------------------------------------------------------------------------------
# comparator.py  drawn comparator and SR latch leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/comparator.py -rd out=GDS [-rd png=PNG]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import new_layout, rect, via, label, mos, via12, via23, ptap, ntap, write  # noqa: E402


# ================================================================ floorplan
# Every device of one half stands at a distance u from the symmetry axis
# x = 0. The left half is side p, the right half its mirror image, side n.
HALF_WIDTH  = 10.6
TRACK_W     = 0.3
LANE_W      = 0.3
TRACK_END   = 0.3       # track beyond its outer via, and the shortest half track
RAIL        = 1.0       # rail and tap height

Y_RAIL0     = 0.0       # avss under the tail
Y_RAIL1     = 11.8      # avss between the input pair and the latch
Y_NMOS      = 15.1      # active bottom of the latch NMOS
Y_PMOS      = 30.7      # active bottom of the latch PMOS
Y_AVDD      = 38.5      # avdd rail on the well tap
Y_WELL      = 26.2
Y_TOP       = 40.2

# Each half net has one Metal3 lane at a distance u from the axis, and one
# Metal2 track in each band of the half where it has a terminal. The lanes
# of the latch nodes stand apart, and an avss lane parts them from the SR
# outputs, so that d and db couple into the latch little and equally. A
# first drawing with these lanes side by side coupled 1.5 fF from d into
# outn against 0.2 fF from db into outp, and missed the 1 mV decision at
# the slow corner.
LANES = {"fall": 2.4, "out": 3.4, "setb": 4.4, "out_o": 5.4, "q": 7.4, "q_o": 8.4}
SHIELD_LANE = 6.4

NMOS_SD     = {"q": 13.4, "setb": 14.0, "out": 14.6}
NMOS_GATE   = {"out": 18.2, "fall": 18.8, "out_o": 19.4, "setb": 20.0, "q_o": 20.6}
PMOS_GATE   = {"p2b": 26.6, "out": 27.2, "fall": 27.8, "out_o": 28.4, "setb": 29.0, "q_o": 29.6}
PMOS_SD     = {"fall": 34.3, "setb": 34.9, "out": 35.5, "q": 36.1}

# Crossing tracks that join the two sides: the latch nodes and the fall
# nodes, each between two avss shields, and the SR outputs above the PMOS.
CROSSING    = {"outp": 21.8, "outn": 23.0, "fall_p": 24.2, "fall_n": 25.4, "d": 36.9, "db": 37.7}
SHIELDS     = (21.2, 22.4, 23.6, 24.8, 26.0)

# Half devices: kit cell, total width, length, fingers, inner edge u, the
# columns and the gates from the axis outward.
HALF_NMOS = [
    # xrs, xln and xbn in 0.5 um fingers, so that they share one row
    ("nmosHV", 2.0, 0.45, 4, 2.00, "out avss out avss setb", "fall out_o out_o out"),
    # xsn1 and xsn2, the NAND stack
    ("nmosHV", 4.0, 0.45, 2, 6.42, "avss stack q", "setb q_o"),
]
HALF_PMOS = [
    # xpc, then xst, xlp and xbp in one 1 um finger each, then xsp1 and xsp2
    ("pmosHV", 0.5, 0.40, 1, 2.00, "fall avdd", "p2b"),
    ("pmosHV", 3.0, 0.40, 3, 3.88, "out mid avdd setb", "fall out_o out"),
    ("pmosHV", 6.0, 0.40, 2, 7.32, "avdd q avdd", "setb q_o"),
]

SIDES = {
    -1: {"fall": "fall_p", "out": "outp", "out_o": "outn", "setb": "set_b", "stack": "set_m",
         "q": "d", "q_o": "db", "mid": "mid_p"},
    +1: {"fall": "fall_n", "out": "outn", "out_o": "outp", "setb": "clear_b", "stack": "clear_m",
         "q": "db", "q_o": "d", "mid": "mid_n"},
}

# Input pair as a cross-quad of 0.5 um fingers: the upper row is the lower
# row mirrored with the sides swapped, so both devices share one centroid.
# Every drain column goes to a lane on its own side of the axis, and the
# upper row's lanes cross over in the shielded crossing band. Fall tracks
# that crossed beside the pair left 0.04 fF of unequal coupling between the
# fall nodes and the inputs, enough to turn a 1 mV decision at the slow
# corner, because the fall nodes carry only about 15 fF.
CENTRE = [
    # kit cell, total width, fingers, columns, gates, active bottom,
    # source and drain tracks, gate tracks; the tail in two fingers that
    # stand on the axis, each input device in four
    ("nmosHV", 1.0, 2, "avss tail avss", "p1 p1", 2.1, {"tail": 1.6}, {"p1": 3.6}),
    ("nmosHV", 2.0, 4, "tail fall_p tail fall_n tail", "inp inp inn inn", 5.3,
     {"tail": 4.2, "fall_p": 4.8, "fall_n": 4.8}, {"inp": 6.8, "inn": 6.8}),
    ("nmosHV", 2.0, 4, "tail fall_n tail fall_p tail", "inn inn inp inp", 9.1,
     {"tail": 8.0, "fall_n": 8.6, "fall_p": 8.6}, {"inn": 10.6, "inp": 11.2}),
]
UPPER_FALL  = 1.3       # upper-row fall lanes, each on its drain's side
CENTRE_LANES = [("tail", 0.0, (1.6, 4.2, 8.0)),
                ("fall_p", -LANES["fall"], (4.8,)), ("fall_n", LANES["fall"], (4.8,)),
                ("fall_p", UPPER_FALL, (8.6, CROSSING["fall_p"])),
                ("fall_n", -UPPER_FALL, (8.6, CROSSING["fall_n"])),
                ("inp", -3.2, (6.8, 11.2)), ("inn", 3.2, (6.8, 10.6))]
INTERNAL = {"mid_p", "mid_n", "set_m", "clear_m"}


# ================================================================ wiring book
class Wiring:
    """Collects the via points of every Metal2 track and Metal3 lane, and
    draws each track and lane once, straight, over all of its points."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.lanes = {}

    def point(self, net, x, y):
        self.tracks.setdefault((net, y), []).append(x)

    def hit(self, net, x, y):
        self.point(net, x, y)
        self.lanes.setdefault((net, x), []).append(y)

    def draw(self):
        h = TRACK_W / 2
        for (net, y), xs in self.tracks.items():
            x1, x2 = min(xs) - TRACK_END, max(xs) + TRACK_END
            rect(self.cell, "Metal2", x1, y - h, x2, y + h)
        h = LANE_W / 2
        for (net, x), ys in self.lanes.items():
            rect(self.cell, "Metal3", x - h, min(ys) - TRACK_END, x + h, max(ys) + TRACK_END)
            for y in ys:
                via23(self.cell, x, y)


# ================================================================ devices
def device(cell, book, kind, width, length, fingers, x, y, cols, gates, sd, gate_tracks, rail,
           reach=None):
    """One kit MOS with its origin at (x, y). cols and gates name the nets
    from left to right. NMOS take their gates up and their channel columns
    down, PMOS the reverse. A column on a supply runs straight to the rail
    edge at height rail, every other column to its net's Metal2 track, and
    on to the height reach where that is given."""
    g = mos(cell, kind, width, length, fingers, x, y)
    wf = g["wf"]
    up = kind == "nmosHV"

    # gate bars, one for each run of equal gate nets
    if up:
        bar_lo = y + wf + 0.18
    else:
        bar_lo = y - 0.52
    bar_hi = bar_lo + 0.34
    bar_c = (bar_lo + bar_hi) / 2
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    for net, i0, i1 in runs:
        centres = [(a + b) / 2 for a, b in g["gates"][i0:i1 + 1]]
        rect(cell, "GatPoly", g["gates"][i0][0], bar_lo, g["gates"][i1][1], bar_hi)
        for c in centres:
            rect(cell, "Cont", c - 0.08, bar_c - 0.08, c + 0.08, bar_c + 0.08)
        m1, m2 = centres[0] - 0.13, centres[-1] + 0.13
        rect(cell, "Metal1", m1, bar_lo, m2, bar_hi)
        xm = round((m1 + m2) / 2, 3)
        yt = gate_tracks[net]
        rect(cell, "Metal1", xm - 0.13, min(bar_c, yt), xm + 0.13, max(bar_c, yt))
        via12(cell, xm, yt)
        book.point(net, xm, yt)

    # channel columns
    edge = y + 0.1 if up else y + wf - 0.1
    for (a, b), net in zip(g["cols"], cols):
        if net in INTERNAL:
            continue
        xm = round((a + b) / 2, 3)
        if net in ("avss", "avdd"):
            rect(cell, "Metal1", a, min(edge, rail), b, max(edge, rail))
            continue
        yt = sd[net]
        end = yt if reach is None else (min(yt, reach) if up else max(yt, reach))
        rect(cell, "Metal1", a, min(edge, end), b, max(edge, end))
        via12(cell, xm, yt)
        book.point(net, xm, yt)
    return g


def active_width(length, fingers):
    return fingers * (length + 0.38) + 0.3


def half(cell, book, s):
    """One latch half on side s (-1 left, +1 right). The left half places
    each device at the mirrored origin with its nets reversed, so the two
    halves are exact mirror images."""
    names = SIDES[s]
    real = lambda role: names.get(role, role)

    for rows, y0, sd, gt, rail in ((HALF_NMOS, Y_NMOS, NMOS_SD, NMOS_GATE, Y_RAIL1 + RAIL),
                                   (HALF_PMOS, Y_PMOS, PMOS_SD, PMOS_GATE, Y_AVDD)):
        for kind, width, length, fingers, u_in, cols, gates in rows:
            cols = [real(c) for c in cols.split()]
            gates = [real(c) for c in gates.split()]
            w_act = active_width(length, fingers)
            if s < 0:
                x = -(u_in + w_act)
                cols, gates = cols[::-1], gates[::-1]
            else:
                x = u_in
            device(cell, book, kind, width, length, fingers, x, y0, cols, gates,
                   {real(k): v for k, v in sd.items()}, {real(k): v for k, v in gt.items()}, rail)

    # lanes through every band in which their net has a track
    for role, u in LANES.items():
        x = s * u
        for band in (NMOS_SD, NMOS_GATE, PMOS_GATE, PMOS_SD):
            if role in band:
                book.hit(real(role), x, band[role])
        if real(role) in CROSSING:
            book.hit(real(role), x, CROSSING[real(role)])


def centre(cell, book):
    for kind, width, fingers, cols, gates, y0, sd, gt in CENTRE:
        x = -active_width(0.45, fingers) / 2
        device(cell, book, kind, width, 0.45, fingers, x, y0, cols.split(), gates.split(),
               sd, gt, Y_RAIL0 + RAIL, min(sd.values()) - 0.145)
    for net, x, ys in CENTRE_LANES:
        for y in ys:
            book.hit(net, x, y)

    # The fall_p upper lane runs on to the height of the fall_n crossing,
    # and the inn lane to that of the upper inp track, so that each lane
    # beside a fall node is as long as its mirror image.
    y1, y2 = CROSSING["fall_p"], CROSSING["fall_n"]
    rect(cell, "Metal3", UPPER_FALL - LANE_W / 2, y1, UPPER_FALL + LANE_W / 2, y2 + TRACK_END)
    y1, y2 = CENTRE[2][7]["inn"], CENTRE[2][7]["inp"]
    rect(cell, "Metal3", 3.2 - LANE_W / 2, y1, 3.2 + LANE_W / 2, y2 + TRACK_END)


# ================================================================ leaf
def comparator(ly):
    top = ly.create_cell("comparator")
    book = Wiring(top)
    w = HALF_WIDTH

    centre(top, book)
    for s in (-1, 1):
        half(top, book, s)

    # p1 out to its label, as far on both sides
    book.point("p1", -4.0, CENTRE[0][7]["p1"])
    book.point("p1", 4.0, CENTRE[0][7]["p1"])
    book.draw()

    # avss shields between the crossings, their lanes up through the PMOS
    # gate tracks, where the out_o and q lanes still run side by side
    for x in (-SHIELD_LANE, SHIELD_LANE):
        rect(top, "Metal3", x - LANE_W / 2, Y_RAIL1 + 0.2, x + LANE_W / 2, PMOS_GATE["q_o"] + TRACK_END)
        via(top, x - 0.25, Y_RAIL1 + 0.25, x + 0.25, Y_RAIL1 + 0.75, "Metal1", "Metal3")
        for y in SHIELDS:
            via23(top, x, y)
    for y in SHIELDS:
        rect(top, "Metal2", -SHIELD_LANE - TRACK_END, y - TRACK_W / 2, SHIELD_LANE + TRACK_END, y + TRACK_W / 2)

    # avss rails on substrate ties, joined at both ends
    for y in (Y_RAIL0, Y_RAIL1):
        ptap(top, -w + 0.4, y, 2 * w - 0.8, RAIL)
        rect(top, "Metal1", -w, y, w, y + RAIL)
    for x in (-w, w - 0.8):
        rect(top, "Metal1", x, Y_RAIL0, x + 0.8, Y_RAIL1 + RAIL)

    # avdd rail on the well tap
    ntap(top, -w + 0.8, Y_AVDD, 2 * w - 1.6, RAIL)
    rect(top, "Metal1", -w, Y_AVDD, w, Y_AVDD + RAIL)
    rect(top, "NWell", -w, Y_WELL, w, Y_TOP)
    rect(top, "ThickGateOx", -w, Y_RAIL0 - 0.3, w, Y_TOP + 0.3)

    # p1b and p2 reach no device
    pads = {"p1b": -6.0, "p2": 6.0}
    for net, x in pads.items():
        rect(top, "Metal2", x - 0.3, 2.6, x + 0.3, 3.2)

    # port labels
    ports = [("avss", "Metal1", 0.0, Y_RAIL0 + RAIL / 2), ("avdd", "Metal1", 0.0, Y_AVDD + RAIL / 2),
             ("inp", "Metal3", -3.2, 9.0), ("inn", "Metal3", 3.2, 9.0),
             ("p1", "Metal2", -4.0, CENTRE[0][7]["p1"]), ("p2b", "Metal2", 0.0, PMOS_GATE["p2b"]),
             ("d", "Metal2", 0.0, CROSSING["d"]), ("db", "Metal2", 0.0, CROSSING["db"]),
             ("p1b", "Metal2", pads["p1b"], 2.9), ("p2", "Metal2", pads["p2"], 2.9)]
    for net, metal, x, y in ports:
        label(top, metal, x, y, net)

    top.transform(pya.DTrans(pya.DVector(w, 0)))
    return top


if __name__ == "__main__":
    layout = new_layout()
    comparator(layout)
    write(layout, out, globals().get("png"))
