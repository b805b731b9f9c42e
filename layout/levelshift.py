# ------------------------------------------------------------------------------
# levelshift.py  drawn level shifter leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/levelshift.py -rd out=GDS [-rd png=PNG]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import label, mos, new_layout, ntap, ptap, rect, via, via12, via23, write  # noqa: E402

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# ---------------------------------------------------------------- floorplan
# Heights are shared by every slice, so the rails and wells of abutted
# slices run through as one piece. Every device is one finger at the
# schematic's size.
Y_DVSS      = (0.3, 1.3)
Y_DN        = 2.0       # dvdd NMOS row
Y_DGATE     = 3.75      # dvdd inverter gate contact
Y_DTRACK    = 4.7       # inb or mid leaves the dvdd inverter here
Y_DP        = 5.6       # dvdd PMOS row
Y_DVDD      = (8.4, 9.4)
NW_DVDD     = (4.98, 10.1)
Y_DIGITAL   = 10.85     # top of the digital substrate mark
Y_AVSS      = (11.7, 12.7)
Y_AN        = 13.4      # avdd NMOS row
Y_OUT       = 15.2      # output stacks up to Metal3
Y_NB        = 16.5      # latch node tracks
Y_N         = 17.3
Y_AP        = 18.4      # avdd PMOS row
Y_AVDD      = (20.2, 21.2)
NW_AVDD     = (17.78, 22.0)    # 0.8 um over the ntap for NW.e1 in thick oxide
Y_TOP       = 22.2

UP_PITCH    = 15.0
DOWN_PITCH  = 7.2
BUF_X       = 4.6       # kit buffer, 1.8 um clear of the thick oxide
BUF_Y       = 0.55      # its VSS band inside the dvss rail
LANE_W      = 0.4

UP_NETS     = [("trim_in4", "trim4", "trim4b"), ("trim_in3", "trim3", "trim3b"),
               ("trim_in2", "trim2", "trim2b"), ("trim_in1", "trim1", "trim1b"),
               ("trim_in0", "trim0", "trim0b"), ("chop_in", "chop", "chopb")]
DOWN_NETS   = [("d", "bitstream"), ("bclk", "bit_clk")]


# ---------------------------------------------------------------- small helpers
def column(g, i):
    a, b = g["cols"][i]
    return (a + b) / 2


def to_rail(cell, g, i, rail):
    """A source column run straight to its rail."""
    a, b = g["cols"][i]
    y0, y1 = g["y0"], g["y0"] + g["wf"]
    if rail[0] > y1:
        rect(cell, "Metal1", a, y1 - 0.1, b, rail[0] + 0.05)
    else:
        rect(cell, "Metal1", a, rail[1] - 0.05, b, y0 + 0.1)


def contact(cell, x, y):
    """One poly contact with its poly pad and a Metal1 pad that meets the
    Metal1 minimum area."""
    rect(cell, "GatPoly", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def gate_out(cell, g, x, y):
    """Poly bar from the gate end out to a contact at (x, y), beyond the
    active area on the side that y lies."""
    a, b = g["gates"][0]
    rect(cell, "GatPoly", min(a, x - 0.15), y - 0.17, max(b, x + 0.15), y + 0.17)
    top = g["y0"] + g["wf"]
    if y > top:
        rect(cell, "GatPoly", a, top, b, y)
    else:
        rect(cell, "GatPoly", a, y, b, g["y0"])
    contact(cell, x, y)


def shared_gate(cell, n, p, x, y):
    """One poly strip over the gates of an NMOS below and a PMOS above, with
    its contact at (x, y) between them."""
    a = max(n["gates"][0][0], p["gates"][0][0])
    b = min(n["gates"][0][1], p["gates"][0][1])
    rect(cell, "GatPoly", a, n["y0"] + n["wf"], b, p["y0"])
    rect(cell, "GatPoly", min(a, x - 0.15), y - 0.17, max(b, x + 0.15), y + 0.17)
    contact(cell, x, y)


def drain_line(cell, n, i, p, j):
    a = min(n["cols"][i][0], p["cols"][j][0])
    b = max(n["cols"][i][1], p["cols"][j][1])
    rect(cell, "Metal1", a, n["y0"] + n["wf"] - 0.1, b, p["y0"] + 0.1)
    return (a + b) / 2


def stack13(cell, x, y):
    """Metal1 to Metal3 at one point. The Metal2 landing is 0.4 um square for
    its minimum area."""
    via(cell, x - 0.095, y - 0.095, x + 0.095, y + 0.095, "Metal1", "Metal3")
    rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin_via(cell, x, y):
    """Via1 onto a kit cell's pin, whose own Metal1 encloses the cut, so no
    Metal1 is added beside the cell's other nets."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def lane(cell, x, y1, y2):
    rect(cell, "Metal3", x - LANE_W / 2, min(y1, y2) - 0.2, x + LANE_W / 2, max(y1, y2) + 0.2)


def track(cell, y, x1, x2):
    rect(cell, "Metal2", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)


def rails(cell, x1, x2, dvss=True):
    for y, on in ((Y_DVSS, dvss), (Y_DVDD, True), (Y_AVSS, True), (Y_AVDD, True)):
        if on:
            rect(cell, "Metal1", x1, y[0], x2, y[1])


def wells(cell, x1, x2):
    rect(cell, "NWell", x1, NW_DVDD[0], x2, NW_DVDD[1])
    rect(cell, "NWell", x1, NW_AVDD[0], x2, NW_AVDD[1])


def dvdd_inverter(cell, wn, wp):
    """The dvdd inverter of either shifter: sources on the left column, drain
    line on the right, gate contact jogged over the sources."""
    n = mos(cell, "nmosHV", wn, 0.45, 1, 0.4, Y_DN)
    p = mos(cell, "pmosHV", wp, 0.4, 1, 0.4, Y_DP)
    to_rail(cell, n, 0, Y_DVSS)
    to_rail(cell, p, 0, Y_DVDD)
    x_gate = column(n, 0)
    shared_gate(cell, n, p, x_gate, Y_DGATE)
    x_drain = drain_line(cell, n, 1, p, 1)
    via12(cell, x_drain, Y_DTRACK)
    return x_gate, x_drain


# ================================================================ up-shifter slice
def up_slice(ly):
    cell = ly.create_cell("levelshift_up_slice")

    # dvdd inverter, in on the left lane, inb out on a Metal2 track
    x_in, x_inb_drain = dvdd_inverter(cell, 1, 2)

    # latch NMOS, each drain under the drain of its PMOS
    ln = mos(cell, "nmosHV", 2, 0.45, 1, 0.4, Y_AN)       # nb in avss
    lp = mos(cell, "pmosHV", 0.3, 3, 1, 1.23, Y_AP)       # nb n avdd
    lpb = mos(cell, "pmosHV", 0.3, 3, 1, 5.5, Y_AP)       # n nb avdd
    lnb = mos(cell, "nmosHV", 2, 0.45, 1, 8.88, Y_AN)     # n inb avss
    to_rail(cell, ln, 0, Y_AVSS)
    to_rail(cell, lnb, 1, Y_AVSS)
    to_rail(cell, lp, 1, Y_AVDD)
    to_rail(cell, lpb, 0, Y_AVDD)
    # the pSD gap between the two long PMOS would be under pSD.b, so it is filled
    rect(cell, "pSD", lp["x"] + 3.68, Y_AP - 0.4, lpb["x"], Y_AP + 0.7)
    x_nb = drain_line(cell, ln, 1, lp, 0)
    x_n = drain_line(cell, lnb, 0, lpb, 1)

    # latch gates: in and inb from their lanes, the PMOS cross-coupled
    y_ngate = Y_AN + 2.4     # Metal1 pad 0.22 um clear of the source column
    y_pgate = Y_AP - 0.4
    gate_out(cell, ln, x_in, y_ngate)
    x_inb = sum(lnb["gates"][0]) / 2
    gate_out(cell, lnb, x_inb, y_ngate)
    x_lp = sum(lp["gates"][0]) / 2
    x_lpb = sum(lpb["gates"][0]) / 2
    gate_out(cell, lp, x_lp, y_pgate)
    gate_out(cell, lpb, x_lpb, y_pgate)
    rect(cell, "Metal1", x_lp - 0.13, Y_N, x_lp + 0.13, y_pgate)
    rect(cell, "Metal1", x_lpb - 0.13, Y_NB, x_lpb + 0.13, y_pgate)

    # output inverters, the true output driven from nb
    outputs = {}
    for net, gate_y, x in (("out", Y_NB, 10.9), ("outb", Y_N, 13.0)):
        n = mos(cell, "nmosHV", 0.5, 0.45, 1, x, Y_AN)
        p = mos(cell, "pmosHV", 1, 0.4, 1, x, Y_AP)
        to_rail(cell, n, 1, Y_AVSS)
        to_rail(cell, p, 1, Y_AVDD)
        x_gate = column(n, 1)
        shared_gate(cell, n, p, x_gate, gate_y)
        via12(cell, x_gate, gate_y)
        x_drain = drain_line(cell, n, 0, p, 0)
        stack13(cell, x_drain, Y_OUT)
        lane(cell, x_drain, Y_OUT, Y_TOP - 0.2)
        outputs[net] = (x_gate, x_drain)

    # latch tracks
    for x in (x_nb, x_lpb, outputs["out"][0]):
        via12(cell, x, Y_NB)
    for x in (x_n, x_lp, outputs["outb"][0]):
        via12(cell, x, Y_N)
    track(cell, Y_NB, x_nb, outputs["out"][0])
    track(cell, Y_N, x_lp, outputs["outb"][0])

    # in lane from the bottom edge, inb lane from the dvdd inverter
    stack13(cell, x_in, Y_DGATE)
    stack13(cell, x_in, y_ngate)
    lane(cell, x_in, 0.2, y_ngate)
    track(cell, Y_DTRACK, x_inb_drain, x_inb)
    via23(cell, x_inb, Y_DTRACK)
    stack13(cell, x_inb, y_ngate)
    lane(cell, x_inb, Y_DTRACK, y_ngate)

    # rails, taps, wells and thick oxide
    rails(cell, 0, UP_PITCH)
    for y in (Y_DVSS, Y_AVSS):
        ptap(cell, 2.0, y[0], 11.0, 1.0)
    for y in (Y_DVDD, Y_AVDD):
        ntap(cell, 2.0, y[0], 11.0, 1.0)
    wells(cell, 0, UP_PITCH)
    rect(cell, "ThickGateOx", 0, 0, UP_PITCH, Y_TOP)

    ports = {"in": (x_in, 0.0), "out": (outputs["out"][1], Y_TOP),
             "outb": (outputs["outb"][1], Y_TOP)}
    return cell, ports


# ================================================================ down-shifter slice
def down_slice(ly, buf):
    cell = ly.create_cell("levelshift_down_slice")

    # avdd inverter, the input lane from the top edge onto its gate
    n = mos(cell, "nmosHV", 0.5, 0.45, 1, 0.4, Y_AN)
    p = mos(cell, "pmosHV", 1, 0.4, 1, 0.4, Y_AP)
    to_rail(cell, n, 1, Y_AVSS)
    to_rail(cell, p, 1, Y_AVDD)
    x_in = column(n, 1)
    shared_gate(cell, n, p, x_in, Y_NB)
    stack13(cell, x_in, Y_NB)
    lane(cell, x_in, Y_NB, Y_TOP - 0.2)
    x_inb = drain_line(cell, n, 0, p, 0)
    stack13(cell, x_inb, Y_OUT)

    # dvdd inverter, driven by inb on its own lane
    x_gate, x_mid = dvdd_inverter(cell, 0.5, 2)
    stack13(cell, x_gate, Y_DGATE)
    lane(cell, x_gate, Y_DGATE, Y_OUT)

    # kit buffer: mid on A, the output lane from X down to the bottom edge
    cell.insert(pya.DCellInstArray(buf.cell_index(), pya.DTrans(pya.DVector(BUF_X, BUF_Y))))
    x_a, y_a = BUF_X + 0.48, BUF_Y + 2.095
    x_x, y_x = BUF_X + 1.445, BUF_Y + 2.5
    pin_via(cell, x_a, y_a)
    track(cell, Y_DTRACK, x_mid, x_a)
    rect(cell, "Metal2", x_a - 0.15, y_a, x_a + 0.15, Y_DTRACK)
    pin_via(cell, x_x, y_x)
    via(cell, x_x - 0.095, y_x - 0.095, x_x + 0.095, y_x + 0.095, "Metal2", "Metal3")
    lane(cell, x_x, 0.2, y_x)

    # buffer supplies: its VSS band joins the dvss rail pieces either side,
    # its VDD band is strapped up to the dvdd rail and its well joined to
    # the dvdd well
    rect(cell, "Metal1", 0, Y_DVSS[0], BUF_X, Y_DVSS[1])
    rect(cell, "Metal1", BUF_X + 1.92, Y_DVSS[0], DOWN_PITCH, Y_DVSS[1])
    rect(cell, "Metal1", BUF_X, BUF_Y + 3.56, BUF_X + 1.92, Y_DVDD[0] + 0.1)
    rect(cell, "NWell", BUF_X - 0.24, BUF_Y + 1.75, BUF_X + 2.16, NW_DVDD[0] + 0.1)

    # rails, taps, wells and thick oxide, the buffer kept out of the oxide
    rails(cell, 0, DOWN_PITCH, dvss=False)
    ptap(cell, 0.9, Y_DVSS[0], 1.4, 1.0)
    ptap(cell, 2.5, Y_AVSS[0], 4.0, 1.0)
    ntap(cell, 3.3, Y_DVDD[0], 3.2, 1.0)
    ntap(cell, 2.5, Y_AVDD[0], 4.0, 1.0)
    wells(cell, 0, DOWN_PITCH)
    rect(cell, "ThickGateOx", 0, 0, 2.8, Y_AVSS[0] - 1.0)
    rect(cell, "ThickGateOx", 0, Y_AVSS[0] - 1.0, DOWN_PITCH, Y_TOP)

    ports = {"in": (x_in, Y_TOP), "out": (x_x, 0.0)}
    return cell, ports


# ================================================================ leaf
def kit_buffer(ly):
    """sg13g2_buf_1 read from the kit's standard-cell library as drawn."""
    lib = pya.Layout()
    lib.read(STDCELL_GDS)
    source = lib.cell("sg13g2_buf_1")
    buf = ly.create_cell("sg13g2_buf_1")
    buf.copy_tree(source)
    return buf


def levelshift(ly):
    top = ly.create_cell("levelshift")
    up, up_ports = up_slice(ly)
    down, down_ports = down_slice(ly, kit_buffer(ly))

    # six up-shifters, then the two down-shifters
    x = 0.0
    for nets in UP_NETS:
        top.insert(pya.DCellInstArray(up.cell_index(), pya.DTrans(pya.DVector(x, 0))))
        for port, net in zip(("in", "out", "outb"), nets):
            px, py = up_ports[port]
            label(top, "Metal3", x + px, py + (0.1 if py == 0 else -0.1), net)
        x += UP_PITCH
    for nets in DOWN_NETS:
        top.insert(pya.DCellInstArray(down.cell_index(), pya.DTrans(pya.DVector(x, 0))))
        for port, net in zip(("in", "out"), nets):
            px, py = down_ports[port]
            label(top, "Metal3", x + px, py + (0.1 if py == 0 else -0.1), net)
        x += DOWN_PITCH

    # supply labels on the rails at the left edge
    for net, y in (("dvss", Y_DVSS), ("dvdd", Y_DVDD), ("avss", Y_AVSS), ("avdd", Y_AVDD)):
        label(top, "Metal1", 0.5, sum(y) / 2, net)

    # The dvdd domain is marked as digital substrate, so that extraction
    # gives it a substrate node of its own on dvss. Without the mark the
    # shared p substrate shorts avss to dvss, which the schematic keeps apart.
    # Magic reads the mark from DigiBnd (16/0), the kit's KLayout LVS from
    # DigiSub (60/0), so both are drawn.
    for layer in ((16, 0), (60, 0)):
        top.shapes(ly.layer(*layer)).insert(pya.DBox(-0.22, 0, x, Y_DIGITAL))
    return top


if __name__ == "__main__":
    layout = new_layout()
    levelshift(layout)
    write(layout, out, globals().get("png"))
