# ------------------------------------------------------------------------------
# bias.py  drawn constant-gm bias leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/bias.py -rd out=GDS [-rd png=PNG]
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import label, mos, new_layout, ptap, ntap, rect, via, via12, write  # noqa: E402
from integrator1 import fan_out, lane, mos_row, row_width, tap23  # noqa: E402

# ---------------------------------------------------------------- floorplan
X0          = 3.0       # left end of every device row
SPINE       = (0.6, 1.6)
RAIL_AVSS   = (8.0, 9.4)
RAIL_AVDD   = (21.5, 22.9)
Y_RES       = [1.0, 3.4, 5.8]   # dummy, XRr, dummy
Y_MIRROR_N  = 13.0
Y_K         = 17.6      # Mn2 row, its dummies and the kick device
Y_MIRROR_P  = 23.7
Y_TOP       = Y_MIRROR_P + 5.5
L_MIRROR    = 4.0
LANE_PITCH  = 1.5
LANES       = ["nr", "st", "nb", "pb", "ib1n", "ib2n", "ib1p", "ib2p"]
OUTPUTS     = ["ib1n", "ib2n", "ib1p", "ib2p"]
TAP_PITCH   = 20.0      # largest pitch of the substrate ties on the avss rail

# Each mirror device is four 1 um (NMOS) or 3 um (PMOS) fingers, two drain
# columns, placed o1 n1 st o2 | o2 st n1 o1 about the row centre, so every
# copy shares the centroid of its diode.
MIRROR_N = ["avss", "avss", "ib1n", "avss", "nb", "avss", "st", "avss", "ib2n",
            "avss", "ib2n", "avss", "st", "avss", "nb", "avss", "ib1n", "avss", "avss"]
MIRROR_P = ["avdd", "avdd", "ib1p", "avdd", "pb", "avdd", "nb", "avdd", "ib2p",
            "avdd", "ib2p", "avdd", "nb", "avdd", "pb", "avdd", "ib1p", "avdd", "avdd"]
# Mn2 as sixteen 1 um fingers, the same unit as the diode Mn1 it is ratioed to
MN2 = ["nr" if i % 2 == 0 else "pb" for i in range(17)]
BANDS_P = {"ib1p": 0, "pb": 1, "nb": 2, "ib2p": 3}   # drain straps inside the 3 um fingers


def stack14(cell, x, y):
    via(cell, x - 0.095, y - 0.095, x + 0.095, y + 0.095, "Metal1", "Metal4")


def column_x(g, i):
    a, b = g["cols"][i]
    return (a + b) / 2


def resistors(cell, lanes):
    """XRr between two shorted dummies, laid along x. Every left end is avss
    on the spine; the dummies' right ends come back over their bodies in
    Metal2."""
    tx = X0 + 73.3
    for k, y in enumerate(Y_RES):
        pc = cell.layout().create_cell("rppd", "SG13_dev", {"w": "1u", "l": "70.8u", "b": "0"})
        cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(tx, y))))
        left, right = tx - 71.08, tx + 0.28
        rect(cell, "Metal1", SPINE[0], y + 0.02, left + 0.15, y + 0.98)
        via12(cell, right, y + 0.5)
        if k == 1:
            rect(cell, "Metal2", right - 0.2, y + 0.3, lanes["nr"], y + 0.7)
            tap23(cell, lanes["nr"], y + 0.5)
        else:
            via12(cell, left, y + 0.5)
            rect(cell, "Metal2", left - 0.15, y + 0.3, right + 0.15, y + 0.7)
    return Y_RES[1] + 0.5


def nmos_rows(cell, lanes, taps):
    # mirror row, drains fanned out below, sources down to the avss rail
    ext = {net: (None, lanes[net]) for net in LANES}
    g = mos_row(cell, "nmosHV", L_MIRROR, 1.0, MIRROR_N, ["avss"] + ["nb"] * 16 + ["avss"],
                X0, Y_MIRROR_N, levels={"nb": 1}, track_ext=ext)
    taps["nb"].append((g["tracks"]["nb"][1] + g["tracks"]["nb"][3]) / 2)
    levels = {"ib1n": 0, "nb": 1, "st": 2, "ib2n": 3}
    for net, y in fan_out(cell, g, levels, Y_MIRROR_N - 0.6, ext=ext).items():
        taps[net].append(y)
    for i, net in enumerate(MIRROR_N):
        if net == "avss":
            a, b = g["cols"][i]
            rect(cell, "Metal1", a, RAIL_AVSS[1] - 0.1, b, Y_MIRROR_N + 0.1)

    # Mn2 between two dummies of its own unit, all on avss
    x_mn2 = X0 + 5.2
    k = mos_row(cell, "nmosHV", L_MIRROR, 1.0, MN2, ["nb"] * 16, x_mn2, Y_K,
                levels={"nb": 1}, track_ext=ext)
    taps["nb"].append((k["tracks"]["nb"][1] + k["tracks"]["nb"][3]) / 2)
    for net, y in fan_out(cell, k, {"pb": 0, "nr": 1}, Y_K - 0.6, ext=ext).items():
        taps[net].append(y)
    left = mos_row(cell, "nmosHV", L_MIRROR, 1.0, ["avss", "avss"], ["avss"], X0 - 0.3, Y_K)
    x_right = x_mn2 + row_width(16, L_MIRROR) + 0.52
    right = mos_row(cell, "nmosHV", L_MIRROR, 1.0, ["avss", "avss"], ["avss"], x_right, Y_K)
    rect(cell, "Metal1", SPINE[0], Y_K + 0.35, left["cols"][0][1], Y_K + 0.65)

    # kick device beside the right dummy, its source column shared in Metal1
    x_kick = x_right + row_width(1, L_MIRROR) + 0.72
    kick = mos_row(cell, "nmosHV", 1.0, 0.3, ["avss", "pb"], ["st"], x_kick, Y_K,
                   levels={"st": 1}, track_ext=ext)
    taps["st"].append((kick["tracks"]["st"][1] + kick["tracks"]["st"][3]) / 2)
    rect(cell, "Metal1", right["cols"][1][0], Y_K + 0.05, kick["cols"][0][1], Y_K + 0.25)
    a, b = kick["cols"][0]
    rect(cell, "Metal1", a, RAIL_AVSS[1] - 0.1, b, Y_K + 0.1)
    a, b = kick["cols"][1]
    rect(cell, "Metal1", a, Y_K - 0.6, b, Y_K + 0.1)
    via12(cell, (a + b) / 2, Y_K - 0.6)
    return kick["bbox"].right


def pmos_rows(cell, lanes, taps, lifts, x_end_n):
    # mirror row, drains strapped inside the fingers, sources down to avdd
    straps = [(net, 0.15 + 0.72 * k, 0.34 + 0.72 * k, None, lanes[net]) for net, k in BANDS_P.items()]
    g = mos_row(cell, "pmosHV", L_MIRROR, 3.0, MIRROR_P, ["avdd"] + ["pb"] * 16 + ["avdd"],
                X0, Y_MIRROR_P, levels={"pb": 1}, straps=straps,
                track_ext={"pb": (None, lanes["pb"])})
    taps["pb"].append((g["tracks"]["pb"][1] + g["tracks"]["pb"][3]) / 2)
    for net, band in g["bands"].items():
        taps[net].append((band[1] + band[3]) / 2)
    for i, net in enumerate(MIRROR_P):
        if net == "avdd":
            a, b = g["cols"][i]
            rect(cell, "Metal1", a, RAIL_AVDD[1] - 0.1, b, Y_MIRROR_P + 0.1)

    # stacked start-up pull-up, its gate and output lifted to Metal4 above
    # the mirror's drain straps, which pass over it to the lanes
    x_up = g["bbox"].right + 0.4
    up = mos_row(cell, "pmosHV", 10.0, 0.3, ["avdd", "st1", "st"], ["avss", "avss"], x_up, Y_MIRROR_P)
    a, b = up["cols"][0]
    rect(cell, "Metal1", a, RAIL_AVDD[1] - 0.1, b, Y_MIRROR_P + 0.1)
    a, b = up["cols"][1]
    rect(cell, "Metal1", a, Y_MIRROR_P - 0.4, b, Y_MIRROR_P + 0.3)    # st1 alone, to the Metal1 area rule
    y_lift = Y_MIRROR_P + 3.0
    x_gate = sum(up["gates"][0]) / 2
    rect(cell, "Metal1", x_gate - 0.13, Y_MIRROR_P + 0.5, x_gate + 0.13, y_lift + 0.15)
    stack14(cell, x_gate, y_lift)
    a, b = up["cols"][2]
    rect(cell, "Metal1", a, Y_MIRROR_P + 0.2, b, y_lift + 0.15)
    stack14(cell, (a + b) / 2, y_lift)
    rect(cell, "Metal4", SPINE[0] + 0.3, y_lift - 0.2, x_gate + 0.2, y_lift + 0.2)
    stack14(cell, sum(SPINE) / 2, y_lift)
    rect(cell, "Metal4", (a + b) / 2 - 0.2, y_lift - 0.2, lanes["st"] + 0.2, y_lift + 0.2)
    via(cell, lanes["st"] - 0.1, y_lift - 0.1, lanes["st"] + 0.1, y_lift + 0.1, "Metal3", "Metal4")
    lifts["st"].append(y_lift)

    # well, taps and rail
    x_well = up["bbox"].right + 0.8
    rect(cell, "NWell", X0 - 1.2, RAIL_AVDD[0] - 0.5, x_well, Y_MIRROR_P + 3.8)
    rect(cell, "Metal1", X0 - 1.0, RAIL_AVDD[0], x_well - 0.5, RAIL_AVDD[1])
    for x in range(int(X0) + 4, int(x_well) - 2, 20):
        ntap(cell, x, RAIL_AVDD[0] + 0.2)
    rect(cell, "ThickGateOx", X0 - 1.2, Y_MIRROR_N - 0.8, max(x_well, x_end_n + 0.8), Y_MIRROR_P + 3.8)
    return x_well


def bias_leaf(ly):
    cell = ly.create_cell("bias")

    # lanes right of both device blocks, placed once the rows are known
    x_lanes = X0 + 79.2 + 1.0 + row_width(2, 10.0) + 2.0
    lanes = {net: x_lanes + k * LANE_PITCH for k, net in enumerate(LANES)}
    taps = {net: [] for net in LANES}
    lifts = {"st": []}

    taps["nr"].append(resistors(cell, lanes))
    x_end_n = nmos_rows(cell, lanes, taps)
    x_well = pmos_rows(cell, lanes, taps, lifts, x_end_n)

    # avss rail and spine with the substrate taps along the rail, spread
    # evenly from the left end to the kick device at under 20 um pitch, so
    # every part of each NMOS lies within the kit's 20 um of a tie (LU.b)
    x_right = lanes[LANES[-1]] + 1.0
    rect(cell, "Metal1", SPINE[0], RAIL_AVSS[0], x_end_n + 0.2, RAIL_AVSS[1])
    rect(cell, "Metal1", SPINE[0], Y_RES[0], SPINE[1], Y_MIRROR_P + 3.2)
    first, last = X0 + 2.0, x_end_n - 3.0
    n_taps = math.ceil((last - first) / TAP_PITCH) + 1
    for k in range(n_taps):
        ptap(cell, round(first + k * (last - first) / (n_taps - 1), 1), RAIL_AVSS[0] + 0.2)

    # lanes, the outputs run up to the top edge
    for net in LANES:
        ys = taps[net] + lifts.get(net, [])
        for y in taps[net]:
            tap23(cell, lanes[net], y)
        top = Y_TOP if net in OUTPUTS else max(ys)
        lane(cell, lanes[net], min(ys), top)

    # ports
    for net in OUTPUTS:
        label(cell, "Metal3", lanes[net], Y_TOP, net)
    label(cell, "Metal1", SPINE[0] + 2.0, sum(RAIL_AVSS) / 2, "avss")
    label(cell, "Metal1", X0 + 1.0, sum(RAIL_AVDD) / 2, "avdd")
    assert x_right > x_well
    return cell


if __name__ == "__main__":
    layout = new_layout()
    bias_leaf(layout)
    write(layout, out, globals().get("png"))
