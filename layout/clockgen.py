# ------------------------------------------------------------------------------
# clockgen.py  drawn two-phase clock generator leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/clockgen.py -rd out=GDS [-rd png=PNG]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (new_layout, rect, via, label, mos, gate_contact,  # noqa: E402
                        ptap, ntap, via12, via23, write)


# ================================================================ row geometry
Y_AVSS      = (0.0, 1.0)    # Metal1 rail over the substrate tie strip
Y_NTOP      = 5.0           # every NMOS ends here, gate contacts above
Y_PBOT      = 7.0           # every PMOS starts here, 2 um clears NW.d1 and the jogs
Y_AVDD      = (17.0, 18.0)  # Metal1 rail over the well tie strip
Y_EDGE      = 19.0          # pin stubs end on the top edge
Y_JOG       = 6.0           # input jogs between the rows
Y_TRACK     = 7.8           # lowest Metal3 track, over the PMOS row
TRACK_PITCH = 0.7
TRACK_W     = 0.3
STUB_W      = 0.3
CELL_GAP    = 0.8           # active to active between gates
TRACK_SPACE = 0.6           # end to end of two tracks on one level

# inverter sizes of circuits/clockgen.spice, NMOS and PMOS width and length
SMALL       = (1.0, 2.0, 0.45, 0.4)
DRIVE       = (3.0, 9.0, 0.45, 0.4)
SLOW        = (0.3, 0.6, 2.2, 2.2)


# ---------------------------------------------------------------- small helpers
def active(g):
    return g["cols"][0][0] - 0.07, g["cols"][-1][1] + 0.07


def drain_vias(cell, g, col):
    # Via1 along the whole column, so that the Metal2 riser and not the
    # narrow Metal1 column carries the driver current.
    a, b = g["cols"][col]
    c = (a + b) / 2
    h = g["wf"]
    y1 = g["y0"] + 0.05 if h > 0.4 else g["y0"] + h / 2 - 0.095
    y2 = g["y0"] + h - 0.05 if h > 0.4 else g["y0"] + h / 2 + 0.095
    via(cell, c - 0.095, y1, c + 0.095, y2, "Metal1", "Metal2")
    if h <= 0.4:
        # a single cut on a short column is under the Metal1 area rule (M1.d)
        rect(cell, "Metal1", c - 0.145, g["y0"] + h / 2 - 0.2, c + 0.145, g["y0"] + h / 2 + 0.2)
    return c, y1 - 0.05, y2 + 0.05


def to_avss(cell, g, col):
    a, b = g["cols"][col]
    rect(cell, "Metal1", a, Y_AVSS[1] - 0.1, b, g["y0"] + 0.1)


def to_avdd(cell, g, col):
    a, b = g["cols"][col]
    rect(cell, "Metal1", a, g["y0"] + g["wf"] - 0.1, b, Y_AVDD[0] + 0.1)


def split_gate_contact(cell, g, i, top):
    a, b = g["gates"][i]
    y1 = g["y0"] + g["wf"] + 0.18 if top else g["y0"] - 0.52
    rect(cell, "GatPoly", a, y1, b, y1 + 0.34)
    c, yc = (a + b) / 2, y1 + 0.17
    rect(cell, "Cont", c - 0.08, yc - 0.08, c + 0.08, yc + 0.08)
    rect(cell, "Metal1", c - 0.13, y1, c + 0.13, y1 + 0.34)
    return c


def input_jog(cell, x_gate, x_via):
    # Between the rows no source or drain column reaches, so the jog is free.
    rect(cell, "Metal1", min(x_gate, x_via) - 0.145, Y_JOG - 0.15, max(x_gate, x_via) + 0.13, Y_JOG + 0.15)
    via12(cell, x_via, Y_JOG)


# ---------------------------------------------------------------- gate cells
# Each cell returns (cell, (x1, x2), pins): the active extent and, for every
# terminal, the x and lowest y of its Metal2 riser, which the top cell
# extends up to the terminal's track or to the top edge.
def inverter_cell(ly, name, size):
    wn, wp, ln, lp = size
    cell = ly.create_cell(name)
    n = mos(cell, "nmosHV", wn, ln, 1, 0.0, Y_NTOP - wn)
    # PMOS shifted by half the length difference, so both gates share one
    # centre line and one Metal1 riser
    p = mos(cell, "pmosHV", wp, lp, 1, (ln - lp) / 2, Y_PBOT)

    # gate riser and input
    nbar = gate_contact(cell, n, top=True)
    pbar = gate_contact(cell, p, top=False)
    x_gate = (nbar[0] + nbar[2]) / 2
    rect(cell, "Metal1", min(nbar[0], pbar[0]), nbar[1], max(nbar[2], pbar[2]), pbar[3])
    x_in = (n["cols"][0][0] + n["cols"][0][1]) / 2
    input_jog(cell, x_gate, x_in)
    rect(cell, "Metal2", x_in - STUB_W / 2, Y_JOG - 0.145, x_in + STUB_W / 2, Y_JOG + 0.145)

    # output riser over both drain columns
    xn, yn1, _ = drain_vias(cell, n, 1)
    xp, _, yp2 = drain_vias(cell, p, 1)
    rect(cell, "Metal2", min(xn, xp) - 0.145, yn1, max(xn, xp) + 0.145, yp2)

    to_avss(cell, n, 0)
    to_avdd(cell, p, 0)
    x1 = min(active(n)[0], active(p)[0])
    x2 = max(active(n)[1], active(p)[1])
    return cell, (x1, x2), {"a": (x_in, Y_JOG - 0.145), "y": (xn, yn1)}


def nor2_cell(ly):
    cell = ly.create_cell("clockgen_nor2")
    # both NMOS as two 0.6 um fingers on columns avss y avss, both PMOS as two
    # 1 um fingers in series on avdd m y, so the stack node is one column
    n = mos(cell, "nmosHV", 1.2, 0.45, 2, 0.0, Y_NTOP - 0.6)
    p = mos(cell, "pmosHV", 2.0, 2.5, 2, -1.0, Y_PBOT)      # gate a over gate a of the NMOS

    na = split_gate_contact(cell, n, 0, True)
    nb = split_gate_contact(cell, n, 1, True)
    pa = split_gate_contact(cell, p, 0, False)
    pb = split_gate_contact(cell, p, 1, False)
    y_n = Y_NTOP + 0.18
    y_p = Y_PBOT - 0.18

    # input a: one riser, a Via1 left of it
    rect(cell, "Metal1", min(na, pa) - 0.13, y_n, max(na, pa) + 0.13, y_p)
    x_a = -0.3                  # left of the riser, clear of the output riser
    input_jog(cell, na, x_a)
    rect(cell, "Metal2", x_a - STUB_W / 2, Y_JOG - 0.145, x_a + STUB_W / 2, Y_JOG + 0.145)

    # input b: jog right to the PMOS gate, Via1 on its contact
    rect(cell, "Metal1", nb - 0.13, y_n, nb + 0.13, Y_JOG + 0.15)
    rect(cell, "Metal1", nb - 0.13, Y_JOG - 0.15, pb + 0.13, Y_JOG + 0.15)
    rect(cell, "Metal1", pb - 0.13, Y_JOG - 0.15, pb + 0.13, y_p)
    y_b = y_p - 0.17
    via12(cell, pb, y_b)
    rect(cell, "Metal2", pb - STUB_W / 2, y_b - 0.145, pb + STUB_W / 2, y_b + 0.145)

    # output: NMOS middle column to the PMOS right column, under input b
    xn, yn1, _ = drain_vias(cell, n, 1)
    xp, _, yp2 = drain_vias(cell, p, 2)
    y_bend = (Y_NTOP + 0.45, Y_NTOP + 0.75)
    rect(cell, "Metal2", xn - 0.145, yn1, xn + 0.145, y_bend[1])
    rect(cell, "Metal2", xn - 0.145, y_bend[0], xp + 0.145, y_bend[1])
    rect(cell, "Metal2", xp - 0.145, y_bend[0], xp + 0.145, yp2)

    to_avss(cell, n, 0)
    to_avss(cell, n, 2)
    to_avdd(cell, p, 0)
    x1 = min(active(n)[0], active(p)[0])
    x2 = max(active(n)[1], active(p)[1])
    return cell, (x1, x2), {"a": (x_a, Y_JOG - 0.145), "b": (pb, y_b - 0.145), "y": (xp, Y_PBOT)}


# ================================================================ netlist
# One phase path, from the NOR outward. {k} is this phase, {o} the other
# phase, {clock} the clock line that starts this phase.
PATH = [
    ("nor2",  ("{clock}", "p{o}d"), "n{k}"),
    ("small", ("n{k}",),            "a{k}"),
    ("drive", ("a{k}",),            "p{k}"),
    ("small", ("a{k}",),            "c{k}"),
    ("drive", ("c{k}",),            "p{k}b"),
    ("slow",  ("a{k}",),            "s{k}1"),
    ("small", ("s{k}1",),           "s{k}2"),
    ("drive", ("s{k}2",),           "p{k}d"),
    ("small", ("s{k}2",),           "s{k}3"),
    ("drive", ("s{k}3",),           "p{k}db"),
]
PORTS = ("avdd avss clk p1 p1b p1d p1db p2 p2b p2d p2db").split()


def gate_cells(ly):
    return {
        "small": inverter_cell(ly, "clockgen_inv_small", SMALL),
        "drive": inverter_cell(ly, "clockgen_inv_drive", DRIVE),
        "slow":  inverter_cell(ly, "clockgen_inv_slow", SLOW),
        "nor2":  nor2_cell(ly),
    }


# ================================================================ leaf
def place(top, cell, x, mirrored, pins, nets, terminals):
    # pins: net -> [(x, y, is output)]
    cell_obj, (x1, x2), local = cell
    x0 = x - x1
    if mirrored:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(-x0, 0))
    else:
        trans = pya.DTrans(pya.DVector(x0, 0))
    top.insert(pya.DCellInstArray(cell_obj.cell_index(), trans))
    for terminal, net in zip(terminals, nets):
        px, py = local[terminal]
        pins.setdefault(net, []).append((-(x0 + px) if mirrored else x0 + px, py, terminal == "y"))
    return x + (x2 - x1) + CELL_GAP


def pack(spans):
    ends, level = [], {}
    for net, (a, b) in spans:
        for i, end in enumerate(ends):
            if a - end > TRACK_SPACE:
                ends[i] = b
                level[net] = i
                break
        else:
            level[net] = len(ends)
            ends.append(b)
    return level, len(ends)


# phase 2 nets packed on the lowest levels, phase 1 on the same levels
SIDE_NETS = ["n2", "a2", "c2", "s21", "s22", "s23"]


def clockgen(ly):
    top = ly.create_cell("clockgen")
    cells = gate_cells(ly)
    pins = {}

    # clock input pair astride the axis, the only two gates whose nets are
    # not mirrored
    half = CELL_GAP / 2
    place(top, cells["small"], half, True, pins, ("clk", "clkb"), "ay")
    x = place(top, cells["small"], half, False, pins, ("clkb", "clkt"), "ay")

    # phase 2 to the right, phase 1 its mirror image to the left
    for kind, inputs, output in PATH:
        terms = "aby" if kind == "nor2" else "ay"
        for k, o, clock, mirrored in ((2, 1, "clkt", False), (1, 2, "clkb", True)):
            nets = [n.format(k=k, o=o, clock=clock) for n in inputs + (output,)]
            step = place(top, cells[kind], x, mirrored, pins, nets, terms)
        x = step
    x_right = x - CELL_GAP

    # ---------------------------------------------------------------- tracks
    spans = {net: (min(p[0] for p in ps) - 0.15, max(p[0] for p in ps) + 0.15)
             for net, ps in pins.items() if len(ps) > 1}
    level, used = pack(sorted(((n, spans[n]) for n in SIDE_NETS), key=lambda item: item[1][0]))
    for net in SIDE_NETS:
        level[net[0] + "1" + net[2:]] = level[net]
    # The two clock lines meet end to end at the second input inverter and
    # share a level. The delayed phases cross the axis, so each has its own.
    level["clkb"] = level["clkt"] = used
    level["p1d"] = used + 1
    level["p2d"] = used + 2
    missing = set(spans) - set(level)
    if missing:
        raise ValueError("nets without a track: %s" % sorted(missing))

    for net, (a, b) in spans.items():
        y = Y_TRACK + level[net] * TRACK_PITCH
        rect(top, "Metal3", a, y - TRACK_W / 2, b, y + TRACK_W / 2)
        for xp, yp, _ in pins[net]:
            rect(top, "Metal2", xp - STUB_W / 2, yp, xp + STUB_W / 2, y + 0.145)
            via23(top, xp, y)

    # ---------------------------------------------------------------- pins
    # Each port leaves from its driver (clk from its gate) on a Metal2 stub
    # to the top edge.
    for net in PORTS:
        if net not in pins:
            continue
        xp, yp, _ = next((p for p in pins[net] if p[2]), pins[net][0])
        rect(top, "Metal2", xp - STUB_W / 2, yp, xp + STUB_W / 2, Y_EDGE)
        label(top, "Metal2", xp, Y_EDGE - 0.3, net)

    # ---------------------------------------------------------------- rails, ties, wells
    x1, x2 = -x_right - 1.0, x_right + 1.0
    ptap(top, x1, Y_AVSS[0], x2 - x1, 1.0)
    ntap(top, x1, Y_AVDD[0], x2 - x1, 1.0)      # 1 um high for the buried layer's width (NBL.a)
    rect(top, "Metal1", x1, Y_AVSS[0], x2, Y_AVSS[1])
    rect(top, "Metal1", x1, Y_AVDD[0], x2, Y_AVDD[1])
    label(top, "Metal1", x1 + 0.5, sum(Y_AVSS) / 2, "avss")
    label(top, "Metal1", x1 + 0.5, sum(Y_AVDD) / 2, "avdd")
    rect(top, "NWell", x1 - 0.62, Y_PBOT - 0.62, x2 + 0.62, Y_AVDD[1] + 0.62)
    # One pSD and one ThickGateOx over the whole rows, so that no gap between
    # neighbouring devices falls under the implant and oxide spaces.
    rect(top, "pSD", -x_right - 0.18, Y_PBOT - 0.4, x_right + 0.18, Y_PBOT + DRIVE[1] + 0.4)
    rect(top, "ThickGateOx", -x_right - 0.62, Y_NTOP - DRIVE[0] - 0.52,
         x_right + 0.62, Y_PBOT + DRIVE[1] + 0.62)
    return top


# ---------------------------------------------------------------- main
if __name__ == "__main__":
    layout = new_layout()
    clockgen(layout)
    write(layout, out, globals().get("png"))
