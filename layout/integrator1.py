# ------------------------------------------------------------------------------
# integrator1.py  drawn first integrator leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/integrator1.py -rd out=GDS [-rd png=PNG]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (METALS, new_layout, rect, via, label, mos, gate_contact,  # noqa: E402
                        sd_strap, ptap, ntap, cmim, via12, via23, stack, write)


# ================================================================ ota1 and its CMFB
OTA_XC      = 58.13     # symmetry axis of pair, sinks, cascodes and sources
OTA_TOP     = 83.0      # top edge, where every pin stub ends
OTA_WIDTH   = 129.0

Y_SINK1     = 2.6       # lower sink row, gates up
Y_SINK2     = 15.1      # upper sink row, gates down
Y_NROW      = 28.1      # NMOS cascodes, bias and CMFB switches
Y_PROW      = 42.7      # PMOS sources and cascodes
Y_PAIR2     = 56.5      # lower pair row, gates up; bias and PMOS switches beside
Y_PAIR1     = 69.0      # upper pair row, gates down; tail halves beside

TRACK       = 0.9       # gate track pitch
SLOTS       = [(0.4, 3.0), (3.7, 6.3), (7.0, 9.6)]   # strap bands in a 10 um finger


def pitch(l):
    return l + 0.38


def row_width(ng, l):
    return ng * pitch(l) + 0.3


# ---------------------------------------------------------------- device rows
def mos_row(cell, kind, l, wf, cols, gates, x, y, side="top", levels=None,
            straps=None, track_ext=None):
    """One PCell whose columns and gates carry the nets given. Gates of one
    net next to each other share a poly bar. A bar at the row end whose net
    equals the end column is tied to that column in Metal1 (dummies, diodes).
    levels: gate net -> track level (0 on the bars, 1.. further out).
    straps: list of (net, slot y1, slot y2, x1 or None, x2 or None)."""
    levels = levels or {}
    straps = straps or []
    track_ext = track_ext or {}
    ng = len(gates)
    g = mos(cell, kind, ng * wf, l, ng, x, y)
    centre = [(a + b) / 2 for a, b in g["gates"]]

    # gate segments
    segments = []
    for i, net in enumerate(gates):
        if segments and segments[-1][0] == net:
            segments[-1][2] = i
        else:
            segments.append([net, i, i])

    # poly bars, contacts, Metal1 bars
    if side == "top":
        bar_lo, sign = y + wf + 0.18, 1
    else:
        bar_lo, sign = y - 0.52, -1
    bar_hi = bar_lo + 0.34
    bar_c = (bar_lo + bar_hi) / 2
    bars = []
    for net, i0, i1 in segments:
        rect(cell, "GatPoly", g["gates"][i0][0], bar_lo, g["gates"][i1][1], bar_hi)
        for i in range(i0, i1 + 1):
            rect(cell, "Cont", centre[i] - 0.08, bar_c - 0.08, centre[i] + 0.08, bar_c + 0.08)
        m1, m2 = centre[i0] - 0.13, centre[i1] + 0.13
        for end, col in ((i0 == 0, 0), (i1 == ng - 1, ng)):
            if end and cols[col] == net:
                c1, c2 = g["cols"][col]
                m1, m2 = min(m1, c1), max(m2, c2)
                if side == "top":
                    rect(cell, "Metal1", c1, y + wf - 0.1, c2, bar_lo + 0.05)
                else:
                    rect(cell, "Metal1", c1, bar_hi - 0.05, c2, y + 0.1)
        rect(cell, "Metal1", m1, bar_lo, m2, bar_hi)
        bars.append((net, m1, m2))

    # gate tracks
    tracks = {}
    for net, level in levels.items():
        mine = [b for b in bars if b[0] == net]
        ty = bar_c + sign * level * TRACK
        for _, m1, m2 in mine:
            if level == 0:
                via(cell, m1 + 0.03, bar_c - 0.095, m2 - 0.03, bar_c + 0.095, "Metal1", "Metal2")
            else:
                xm = (m1 + m2) / 2
                rect(cell, "Metal1", xm - 0.13, min(bar_c, ty), xm + 0.13, max(bar_c, ty))
                via(cell, xm - 0.095, ty - 0.095, xm + 0.095, ty + 0.095, "Metal1", "Metal2")
        x1 = min(b[1] for b in mine)
        x2 = max(b[2] for b in mine)
        xa, xb = track_ext.get(net, (None, None))
        x1 = x1 if xa is None else min(x1, xa)
        x2 = x2 if xb is None else max(x2, xb)
        rect(cell, "Metal2", x1, ty - 0.2, x2, ty + 0.2)
        tracks[net] = (x1, ty - 0.2, x2, ty + 0.2)

    # source and drain straps
    bands = {}
    for net, s1, s2, xa, xb in straps:
        idx = [i for i, c in enumerate(cols) if c == net]
        for i in idx:
            c = (g["cols"][i][0] + g["cols"][i][1]) / 2
            via(cell, c - 0.095, y + s1, c + 0.095, y + s2, "Metal1", "Metal2")
        x1 = g["cols"][idx[0]][0] - 0.1
        x2 = g["cols"][idx[-1]][1] + 0.1
        x1 = x1 if xa is None else min(x1, xa)
        x2 = x2 if xb is None else max(x2, xb)
        rect(cell, "Metal2", x1, y + s1 - 0.05, x2, y + s2 + 0.05)
        bands[net] = (x1, y + s1 - 0.05, x2, y + s2 + 0.05)

    g.update({"tracks": tracks, "bands": bands, "bar_c": bar_c, "cols_net": cols})
    return g


def fan_out(cell, g, levels, y_first, step=0.8, ext=None):
    """Small devices: each column runs down in Metal1 to the Metal2 track of
    its net. levels: net -> track index below the active area."""
    ext = ext or {}
    tracks = {}
    for net, k in levels.items():
        ty = y_first - k * step
        xs = []
        for i, c in enumerate(g["cols_net"]):
            if c != net:
                continue
            a, b = g["cols"][i]
            xm = (a + b) / 2
            rect(cell, "Metal1", a, ty, b, g["y0"] + 0.1)
            via(cell, xm - 0.095, ty - 0.095, xm + 0.095, ty + 0.095, "Metal1", "Metal2")
            xs.append(xm)
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        xa, xb = ext.get(net, (None, None))
        x1 = x1 if xa is None else min(x1, xa)
        x2 = x2 if xb is None else max(x2, xb)
        rect(cell, "Metal2", x1, ty - 0.2, x2, ty + 0.2)
        tracks[net] = ty
    return tracks


# ---------------------------------------------------------------- routing helpers
def lane(cell, x, y1, y2, w=0.6):
    rect(cell, "Metal3", x - w / 2, y1 - 0.3, x + w / 2, y2 + 0.3)


def tap23(cell, x, y, w=0.6):
    h = w / 2 - 0.05
    via(cell, x - h, y - 0.1, x + h, y + 0.1, "Metal2", "Metal3")


def band_via(cell, x1, x2, band):
    """Via2 from a wide strap: two rows of cuts, since arrays of more than
    three by three cuts need the wider V2.b1 space."""
    ym = (band[1] + band[3]) / 2
    via(cell, x1, ym - 0.45, x2, ym + 0.45, "Metal2", "Metal3")


def tap34(cell, x, y):
    via(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "Metal3", "Metal4")


def pin_stub(cell, pins, net, x, y_lane, w=0.6):
    """Metal3 lane top to a Metal2 stub that ends on the top edge."""
    h = w / 2
    via(cell, x - h + 0.05, y_lane - 0.2, x + h - 0.05, y_lane + 0.2, "Metal2", "Metal3")
    rect(cell, "Metal2", x - h, y_lane - 0.3, x + h, OTA_TOP)
    pins.append((net, x - h, y_lane - 0.3, x + h, OTA_TOP))


def sink_pattern():
    """Units of two fingers for one sink row: n, p the fixed sinks, N, P the
    CMFB sinks. The second half is the first mirrored with n/p and N/P
    swapped, so both rows together share one centroid."""
    swap = {"n": "p", "p": "n", "N": "P", "P": "N"}
    half = "npNnpPnpNn"
    return half + "".join(swap[u] for u in reversed(half))


def pair_pattern():
    swap = {"A": "B", "B": "A"}
    half = "ABBAABBA"
    return half + "".join(swap[u] for u in reversed(half))


def unit_row(units, rail, drain, gate, dummy_gate):
    """Columns and gates for a row of two-finger units sharing the rail,
    with a shorted dummy finger at each end."""
    cols = [rail, rail]
    gates = [dummy_gate]
    for u in units:
        cols += [drain[u], rail]
        gates += [gate[u], gate[u]]
    cols.append(rail)
    gates.append(dummy_gate)
    return cols, gates


# ---------------------------------------------------------------- part cell
def draw_ota(ly):
    cell = ly.create_cell("ota1_part_body")
    pins = []
    xc = OTA_XC

    # ---------------------------------------------------------------- sinks
    units = sink_pattern()
    swapped = "".join({"n": "p", "p": "n", "N": "P", "P": "N"}[u] for u in units)
    drain = {"n": "fn", "N": "fn", "p": "fp", "P": "fp"}
    gate = {"n": "ibp", "p": "ibp", "N": "cmgate", "P": "cmgate"}
    sink_w = row_width(42, 2)
    x_sink = xc - sink_w / 2
    sink_straps = [("avss", *SLOTS[0], 0.5, None), ("fn", *SLOTS[1], None, None),
                   ("fp", *SLOTS[2], None, None)]
    cols, gates = unit_row(units, "avss", drain, gate, "avss")
    s1 = mos_row(cell, "nmosHV", 2, 10, cols, gates, x_sink, Y_SINK1, "top",
                 {"ibp": 0, "cmgate": 1}, sink_straps, {"cmgate": (16.7, None)})
    cols, gates = unit_row(swapped, "avss", drain, gate, "avss")
    s2 = mos_row(cell, "nmosHV", 2, 10, cols, gates, x_sink, Y_SINK2, "bottom",
                 {"ibp": 0, "cmgate": 1}, sink_straps, {"cmgate": (16.7, None)})

    # substrate ties below and above the sinks
    for yt in (Y_SINK1 - 2.0, Y_SINK2 + 11.0):
        ptap(cell, x_sink, yt, sink_w, 1.0)
        rect(cell, "Metal1", 0.5, yt + 0.16, x_sink + 1, yt + 0.84)
        via(cell, 0.7, yt + 0.25, 3.3, yt + 0.75, "Metal1", "Metal3")

    # ---------------------------------------------------------------- NMOS row
    kw = row_width(12, 1.2)
    kn_cols = ["fn" if i % 2 == 0 else "outn" for i in range(13)]
    kp_cols = ["fp" if i % 2 == 0 else "outp" for i in range(13)]
    k_straps = lambda s, d: [(s, *SLOTS[0], None, None), (d, *SLOTS[2], None, None)]
    kn = mos_row(cell, "nmosHV", 1.2, 10, kn_cols, ["vcn"] * 12, xc - 0.9 - kw, Y_NROW,
                 "top", {"vcn": 0}, k_straps("fn", "outn"), {"vcn": (32.7, 60.5)})
    kp = mos_row(cell, "nmosHV", 1.2, 10, kp_cols, ["vcn"] * 12, xc + 0.9, Y_NROW,
                 "top", {"vcn": 0}, k_straps("fp", "outp"))

    # ibp and vcp bias, vcn diode
    nb = mos_row(cell, "nmosHV", 2, 10, ["ibp", "avss", "vcp"], ["ibp", "ibp"], 26.0, Y_NROW,
                 "top", {"ibp": 0}, [("vcp", *SLOTS[1], 21.2, None)], {"ibp": (18.2, None)})
    a, b = nb["cols"][1]
    rect(cell, "Metal1", a, Y_NROW - 1.5, b, Y_NROW + 0.1)
    nc = mos_row(cell, "nmosHV", 1.4, 0.5, ["vcn", "avss"], ["vcn"], 33.5, Y_NROW + 9.5,
                 "top", {"vcn": 0})
    a, b = nc["cols"][1]
    rect(cell, "Metal1", a, Y_NROW - 1.5, b, Y_NROW + 9.6)

    # CMFB NMOS switches
    y_sw = Y_NROW + 9.4
    sw1 = mos_row(cell, "nmosHV", 0.45, 0.6, ["outp", "stp", "vcm", "stn", "outn"],
                  ["p1", "p2", "p2", "p1"], 88.0, y_sw, "top", {"p1": 0, "p2": 1},
                  track_ext={"p1": (88.0, 98.7), "p2": (88.0, 98.7)})
    sw2 = mos_row(cell, "nmosHV", 0.45, 0.6, ["cmsense", "sbp", "ibp", "sbn", "cmsense"],
                  ["p1", "p2", "p2", "p1"], 95.0, y_sw, "top", {"p1": 0, "p2": 1})
    n_fan = fan_out(cell, sw1, {"outp": 0, "stp": 1, "vcm": 2, "stn": 3, "outn": 4}, y_sw - 0.6,
                    ext={"outp": (81.7, None), "stp": (86.2, None), "vcm": (84.7, None),
                         "stn": (87.7, None), "outn": (83.2, None)})
    c_fan = fan_out(cell, sw2, {"cmsense": 0, "sbp": 1, "ibp": 2, "sbn": 3}, y_sw - 0.6,
                    ext={"ibp": (None, 100.3), "sbp": (None, 97.3), "sbn": (None, 98.8)})

    # ---------------------------------------------------------------- PMOS row
    uw = row_width(24, 1)
    vw = row_width(12, 0.5)
    x_vn = xc - 0.5 - vw
    x_vp = xc + 0.5
    x_un = x_vn - 1.0 - uw
    x_up = x_vp + vw + 1.0
    un_cols = ["avdd"] + ["avdd" if k % 2 else "un" for k in range(1, 25)]
    up_cols = list(reversed(["avdd"] + ["avdd" if k % 2 else "up" for k in range(1, 25)]))
    p_levels = {"ibn": 1}
    un = mos_row(cell, "pmosHV", 1, 10, un_cols, ["avdd"] + ["ibn"] * 23, x_un, Y_PROW, "top",
                 p_levels, [("avdd", *SLOTS[0], 13.0, None), ("un", *SLOTS[1], None, x_vn + 1)],
                 {"ibn": (25.7, None)})
    up = mos_row(cell, "pmosHV", 1, 10, up_cols, ["ibn"] * 23 + ["avdd"], x_up, Y_PROW, "top",
                 p_levels, [("avdd", *SLOTS[0], None, 110.0), ("up", *SLOTS[1], x_vp + vw - 1, None)],
                 {"ibn": (None, 102.3)})
    vn_cols = ["un" if i % 2 == 0 else "outn" for i in range(13)]
    vp_cols = ["up" if i % 2 == 0 else "outp" for i in range(13)]
    vn = mos_row(cell, "pmosHV", 0.5, 10, vn_cols, ["vcp"] * 12, x_vn, Y_PROW, "top",
                 {"vcp": 0}, [("un", *SLOTS[1], None, None), ("outn", *SLOTS[2], 37.2, None)],
                 {"vcp": (21.2, 59.5)})
    vp = mos_row(cell, "pmosHV", 0.5, 10, vp_cols, ["vcp"] * 12, x_vp, Y_PROW, "top",
                 {"vcp": 0}, [("up", *SLOTS[1], None, None), ("outp", *SLOTS[2], None, 79.1)])
    # the avdd band of the sources runs through under the cascodes
    rect(cell, "Metal2", x_un, Y_PROW + SLOTS[0][0] - 0.05, x_up + uw, Y_PROW + SLOTS[0][1] + 0.05)
    # ibn track joins over the cascodes
    rect(cell, "Metal2", un["tracks"]["ibn"][0], un["tracks"]["ibn"][1], up["tracks"]["ibn"][2],
         un["tracks"]["ibn"][3])

    # ---------------------------------------------------------------- input pair
    pw = row_width(34, 0.6)
    x_pair = xc - pw / 2
    drain = {"A": "fn", "B": "fp"}
    gate = {"A": "sumn", "B": "sump"}
    pair_straps = lambda xa, xb: [("tail", *SLOTS[0], xa, xb), ("fn", *SLOTS[1], None, None),
                                  ("fp", *SLOTS[2], None, None)]
    units = pair_pattern()
    cols, gates = unit_row(units, "tail", drain, gate, "tail")
    tw = row_width(18, 1)
    x_tl = xc - 22.25 - tw
    x_tr = xc + 22.25
    r1 = mos_row(cell, "pmosHV", 0.6, 10, cols, gates, x_pair, Y_PAIR1, "bottom",
                 {"sumn": 0, "sump": 1}, pair_straps(x_tl, x_tr + tw))
    swapped = "".join({"A": "B", "B": "A"}[u] for u in units)
    cols, gates = unit_row(swapped, "tail", drain, gate, "tail")
    r2 = mos_row(cell, "pmosHV", 0.6, 10, cols, gates, x_pair, Y_PAIR2, "top",
                 {"sumn": 0, "sump": 1}, pair_straps(x_pair - 2.2, x_pair + pw + 2.2))

    # pair well and its ties to tail
    x_wl, x_wr = x_pair - 2.0, x_pair + pw + 1.0
    for xt in (x_wl, x_wr):
        ntap(cell, xt, Y_PAIR2 + 0.5, 1.0, Y_PAIR1 + 10 - Y_PAIR2 - 1.0)
        for yb in (Y_PAIR2, Y_PAIR1):
            via(cell, xt + 0.3, yb + SLOTS[0][0], xt + 0.7, yb + SLOTS[0][1], "Metal1", "Metal2")
    rect(cell, "NWell", x_wl - 0.62, Y_PAIR2 - 0.8, x_wr + 1.62, Y_PAIR1 + 10.62)

    # ---------------------------------------------------------------- tail halves
    tl_cols = ["avdd"] + ["avdd" if k % 2 else "tail" for k in range(1, 19)]
    tr_cols = list(reversed(tl_cols))
    t_straps = lambda xa, xb: [("tail", *SLOTS[0], None, None), ("avdd", *SLOTS[1], xa, xb)]
    tl = mos_row(cell, "pmosHV", 1, 10, tl_cols, ["avdd"] + ["ibn"] * 17, x_tl, Y_PAIR1, "bottom",
                 {"ibn": 0}, t_straps(13.0, None))
    tr = mos_row(cell, "pmosHV", 1, 10, tr_cols, ["ibn"] * 17 + ["avdd"], x_tr, Y_PAIR1, "bottom",
                 {"ibn": 0}, t_straps(None, 110.0), {"ibn": (None, 102.3)})

    # ---------------------------------------------------------------- PMOS bias
    pb = mos_row(cell, "pmosHV", 1, 10, ["ibn", "avdd", "vcn"], ["ibn", "ibn"], 27.0, Y_PAIR2,
                 "top", {"ibn": 0}, [("avdd", *SLOTS[0], 13.0, None), ("vcn", *SLOTS[1], None, 33.3)],
                 {"ibn": (25.7, None)})
    pq = mos_row(cell, "pmosHV", 1, 1.4, ["vcp", "avdd"], ["vcp"], 23.0, Y_PAIR2 + 8.6, "top",
                 {"vcp": 0}, track_ext={"vcp": (21.2, None)})
    fan_out(cell, pq, {"avdd": 0}, Y_PAIR2 + 8.0, ext={"avdd": (13.0, None)})

    # ---------------------------------------------------------------- PMOS switches
    y_psw = Y_PAIR2 + 8.8
    psw = mos_row(cell, "pmosHV", 0.4, 1.2, ["outp", "stp", "vcm", "stn", "outn"],
                  ["p1b", "p2b", "p2b", "p1b"], 88.0, y_psw, "top", {"p1b": 0, "p2b": 1},
                  track_ext={"p1b": (None, 91.3), "p2b": (88.0, 91.3)})
    p_fan = fan_out(cell, psw, {"outp": 0, "stp": 1, "vcm": 2, "stn": 3, "outn": 4}, y_psw - 0.6,
                    ext={"outp": (81.7, None), "stp": (86.2, None), "vcm": (84.7, None),
                         "stn": (87.7, None), "outn": (83.2, None)})

    # ---------------------------------------------------------------- wells and ties
    nw = [(x_un - 2.6, Y_PROW - 2.7, x_up + uw + 4.0, Y_PROW + 10.8),
          (x_tl - 0.62, Y_PROW - 2.7, x_wl - 0.62 - 2.2, OTA_TOP - 1.2),
          (x_wr + 1.62 + 2.2, Y_PROW - 2.7, x_up + uw + 4.0, OTA_TOP - 1.2)]
    for box in nw:
        rect(cell, "NWell", *box)
    y_nt = Y_PROW - 2.08
    ntap(cell, x_un - 1.5, y_nt, x_up + uw + 2.5 - x_un, 1.0)
    rect(cell, "Metal1", 13.0, y_nt + 0.16, 110.0, y_nt + 0.84)
    y_nt2 = Y_PAIR1 + 11.0
    for xa, xb in ((x_tl, x_tl + tw), (x_tr, x_tr + tw)):
        ntap(cell, xa, y_nt2, tw, 1.0)
    rect(cell, "Metal1", 13.0, y_nt2 + 0.16, x_tl + tw - 0.1, y_nt2 + 0.84)
    rect(cell, "Metal1", x_tr + 0.1, y_nt2 + 0.16, 110.0, y_nt2 + 0.84)
    rect(cell, "ThickGateOx", 5.0, 0.2, 111.0, OTA_TOP - 0.6)

    # ---------------------------------------------------------------- supplies
    rect(cell, "Metal3", 0.5, 0.4, 3.5, OTA_TOP - 0.6)
    for s in (s1, s2):
        b = s["bands"]["avss"]
        band_via(cell, 0.7, 3.3, b)
    pin_stub(cell, pins, "avss", 2.0, OTA_TOP - 1.0, 3.0)

    rect(cell, "Metal3", 107.0, y_nt, 110.0, OTA_TOP - 0.6)
    via(cell, 107.2, y_nt + 0.25, 109.8, y_nt + 0.75, "Metal1", "Metal3")
    via(cell, 107.2, y_nt2 + 0.25, 109.8, y_nt2 + 0.75, "Metal1", "Metal3")
    for b in (un["bands"]["avdd"], tr["bands"]["avdd"]):
        band_via(cell, 107.2, 109.8, b)
    pin_stub(cell, pins, "avdd", 108.5, OTA_TOP - 1.0, 3.0)

    # left avdd lane through the sources, bias and the left tail half
    x_av = 14.0
    rect(cell, "Metal3", x_av - 0.8, y_nt, x_av + 0.8, y_nt2 + 1.0)
    via(cell, x_av - 0.6, y_nt + 0.25, x_av + 0.6, y_nt + 0.75, "Metal1", "Metal3")
    via(cell, x_av - 0.6, y_nt2 + 0.25, x_av + 0.6, y_nt2 + 0.75, "Metal1", "Metal3")
    for b in (un["bands"]["avdd"], pb["bands"]["avdd"], tl["bands"]["avdd"]):
        band_via(cell, x_av - 0.6, x_av + 0.6, b)
    tap23(cell, x_av, Y_PAIR2 + 8.0)

    # ---------------------------------------------------------------- core nets
    # fn and fp: pair, cascode sources, sinks
    for x in (48.5, 54.0):
        lane(cell, x, s1["bands"]["fn"][1], r1["bands"]["fn"][3])
        for r in (s1, s2, kn, r2, r1):
            b = r["bands"]["fn"]
            via(cell, x - 0.25, b[1] + 0.1, x + 0.25, b[3] - 0.1, "Metal2", "Metal3")
    for x in (2 * xc - 48.5, 2 * xc - 54.0):
        lane(cell, x, s1["bands"]["fp"][1], r1["bands"]["fp"][3])
        for r in (s1, s2, kp, r2, r1):
            b = r["bands"]["fp"]
            via(cell, x - 0.25, b[1] + 0.1, x + 0.25, b[3] - 0.1, "Metal2", "Metal3")

    # tail between the pair rows
    for x in (x_pair + 1.7, x_pair + pw - 1.7):
        lane(cell, x, r2["bands"]["tail"][1], r1["bands"]["tail"][3])
        for r in (r1, r2):
            b = r["bands"]["tail"]
            via(cell, x - 0.25, b[1] + 0.1, x + 0.25, b[3] - 0.1, "Metal2", "Metal3")

    # outputs: cascode drains, up the well gaps to the pins
    for x_down, x_up_lane, net, kr, vr in ((51.0, 37.5, "otan", kn, vn), (2 * xc - 51.0, 2 * xc - 37.5, "otap", kp, vp)):
        d = "outn" if net == "otan" else "outp"
        kb, vb = kr["bands"][d], vr["bands"][d]
        lane(cell, x_down, kb[1], vb[3])
        via(cell, x_down - 0.25, kb[1] + 0.1, x_down + 0.25, kb[3] - 0.1, "Metal2", "Metal3")
        via(cell, x_down - 0.25, vb[1] + 0.1, x_down + 0.25, vb[3] - 0.1, "Metal2", "Metal3")
        lane(cell, x_up_lane, vb[1], OTA_TOP - 1.0)
        via(cell, x_up_lane - 0.25, vb[1] + 0.1, x_up_lane + 0.25, vb[3] - 0.1, "Metal2", "Metal3")
        pin_stub(cell, pins, net, x_up_lane, OTA_TOP - 1.0)

    # summing nodes
    x_sn, x_sp = xc - 2.0, xc + 2.0
    lane(cell, x_sn, r2["tracks"]["sumn"][1], OTA_TOP - 1.0)
    tap23(cell, x_sn, (r2["tracks"]["sumn"][1] + r2["tracks"]["sumn"][3]) / 2)
    tap23(cell, x_sn, (r1["tracks"]["sumn"][1] + r1["tracks"]["sumn"][3]) / 2)
    pin_stub(cell, pins, "sumn", x_sn, OTA_TOP - 1.0)
    lane(cell, x_sp, r2["tracks"]["sump"][1], OTA_TOP - 1.0)
    tap23(cell, x_sp, (r2["tracks"]["sump"][1] + r2["tracks"]["sump"][3]) / 2)
    pin_stub(cell, pins, "sump", x_sp, OTA_TOP - 1.0)

    # bias nets
    mid = lambda t: (t[1] + t[3]) / 2
    x_cm, x_ibp, x_vcp, x_ibn, x_vcn = 17.0, 18.5, 21.5, 26.0, 33.0
    lane(cell, x_cm, mid(s1["tracks"]["cmgate"]), OTA_TOP - 1.0)
    tap23(cell, x_cm, mid(s1["tracks"]["cmgate"]))
    pin_stub(cell, pins, "cmgate", x_cm, OTA_TOP - 1.0)

    lane(cell, x_ibp, mid(s1["tracks"]["ibp"]), OTA_TOP - 1.0)
    for t in (s1["tracks"]["ibp"], s2["tracks"]["ibp"], nb["tracks"]["ibp"]):
        tap23(cell, x_ibp, mid(t))
    pin_stub(cell, pins, "ibp", x_ibp, OTA_TOP - 1.0)
    lane(cell, 100.0, mid(s2["tracks"]["ibp"]), c_fan["ibp"])
    tap23(cell, 100.0, mid(s2["tracks"]["ibp"]))
    tap23(cell, 100.0, c_fan["ibp"])

    lane(cell, x_vcp, mid(nb["bands"]["vcp"]), mid(pq["tracks"]["vcp"]))
    tap23(cell, x_vcp, mid(nb["bands"]["vcp"]))
    tap23(cell, x_vcp, mid(vn["tracks"]["vcp"]))
    tap23(cell, x_vcp, mid(pq["tracks"]["vcp"]))

    lane(cell, x_ibn, mid(un["tracks"]["ibn"]), OTA_TOP - 1.0)
    for t in (un["tracks"]["ibn"], pb["tracks"]["ibn"], tl["tracks"]["ibn"]):
        tap23(cell, x_ibn, mid(t))
    pin_stub(cell, pins, "ibn", x_ibn, OTA_TOP - 1.0)
    lane(cell, 102.0, mid(up["tracks"]["ibn"]), mid(tr["tracks"]["ibn"]))
    tap23(cell, 102.0, mid(up["tracks"]["ibn"]))
    tap23(cell, 102.0, mid(tr["tracks"]["ibn"]))

    lane(cell, x_vcn, mid(kn["tracks"]["vcn"]), mid(pb["bands"]["vcn"]))
    tap23(cell, x_vcn, mid(kn["tracks"]["vcn"]))
    tap23(cell, x_vcn, mid(pb["bands"]["vcn"]))

    # ---------------------------------------------------------------- capacitors
    x_cap = 114.0
    caps = {}
    for name, y0, s in (("ccp", 2.0, 14), ("ccn", 18.0, 14), ("csp", 34.0, 8), ("csn", 44.0, 8)):
        cmim(cell, s, s, x_cap, y0)
        # bottom plate tab with Via4
        rect(cell, "Metal5", x_cap - 1.9, y0 + 1.0, x_cap - 0.5, y0 + 2.0)
        via(cell, x_cap - 1.6, y0 + 1.3, x_cap - 1.2, y0 + 1.7, "Metal4", "Metal5")
        # top plate out to a TopVia1 beside the bottom plate
        yt = y0 + s - 2.0
        rect(cell, "TopMetal1", x_cap - 4.6, yt - 1.0, x_cap + 1.5, yt + 1.0)
        via(cell, x_cap - 3.5, yt - 0.21, x_cap - 3.08, yt + 0.21, "Metal4", "TopMetal1")
        caps[name] = (y0 + 1.5, yt)

    # ---------------------------------------------------------------- CMFB nets
    cm_lanes = {"outp": 82.0, "outn": 83.5, "vcm": 85.0, "stp": 86.5, "stn": 88.0,
                "p1b": 89.5, "p2b": 91.0, "p1": 92.5, "p2": 94.0, "cmsense": 95.5,
                "sbp": 97.0, "sbn": 98.5}
    x_m4 = x_cap - 1.4

    def to_cap(net, y, x_end):
        x = cm_lanes[net]
        tap34(cell, x, y)
        rect(cell, "Metal4", x - 0.3, y - 0.3, x_end, y + 0.3)

    # outputs sensed by the CMFB
    for net, cap in (("outp", "ccp"), ("outn", "ccn")):
        x = cm_lanes[net]
        lane(cell, x, caps[cap][0], OTA_TOP - 1.0)
        to_cap(net, caps[cap][0], x_m4 + 0.3)
        tap23(cell, x, n_fan[net])
        tap23(cell, x, p_fan[net])
        pin_stub(cell, pins, net, x, OTA_TOP - 1.0)

    # sampling capacitor bottoms
    for net, cap in (("stp", "csp"), ("stn", "csn")):
        x = cm_lanes[net]
        lane(cell, x, min(caps[cap][0], n_fan[net]), p_fan[net])
        to_cap(net, caps[cap][0], x_m4 + 0.3)
        tap23(cell, x, n_fan[net])
        tap23(cell, x, p_fan[net])

    # vcm
    x = cm_lanes["vcm"]
    lane(cell, x, n_fan["vcm"], OTA_TOP - 1.0)
    tap23(cell, x, n_fan["vcm"])
    tap23(cell, x, p_fan["vcm"])
    pin_stub(cell, pins, "vcm", x, OTA_TOP - 1.0)

    # sense node and sampling capacitor tops
    x = cm_lanes["cmsense"]
    lane(cell, x, caps["ccp"][1], OTA_TOP - 1.0)
    to_cap("cmsense", caps["ccp"][1], x_cap - 2.9)
    to_cap("cmsense", caps["ccn"][1], x_cap - 2.9)
    tap23(cell, x, c_fan["cmsense"])
    pin_stub(cell, pins, "cmsense", x, OTA_TOP - 1.0)
    for net, cap in (("sbp", "csp"), ("sbn", "csn")):
        x = cm_lanes[net]
        lane(cell, x, c_fan[net], caps[cap][1])
        tap23(cell, x, c_fan[net])
        to_cap(net, caps[cap][1], x_cap - 2.9)

    # clocks
    for net, r in (("p1", sw1), ("p2", sw1), ("p1b", psw), ("p2b", psw)):
        x = cm_lanes[net]
        t = r["tracks"][net]
        lane(cell, x, mid(t), OTA_TOP - 1.0)
        tap23(cell, x, mid(t))
        pin_stub(cell, pins, net, x, OTA_TOP - 1.0)

    return cell, pins


# ================================================================ capacitors and trim array
CIN_SIZE           = (12.86, 12.855)
CREF_SIZE          = (12.66, 12.61)
CINT_SIDE          = 61.43
TRIM_LARGE         = 3.36
TRIM_SMALL         = 1.14
# A 1.14 um square is 1.2996 um2, under the 1.3 um2 of MIM.f. Drawing it
# 5 nm longer passes the rule and stays well inside the LVS size tolerance.
TRIM_SMALL_LENGTH  = 1.145

CAPS_SLOT          = 14.06          # Metal5 plate of one Cin unit
CAPS_GAP           = 3.8
CAPS_PITCH         = CAPS_SLOT + CAPS_GAP
CAPS_BUS_WIDTH     = 0.8
CAPS_TAB           = 1.64           # TopMetal1 minimum width

# top row first, every row and column holds each capacitor once
CAPS_PATTERN = ["ABCD", "CDAB", "BADC", "DCBA"]
ARRAY_CAPS = {"A": ("tinp", "binp", CIN_SIZE),  "B": ("tinn", "binn", CIN_SIZE),
              "C": ("tra",  "bra",  CREF_SIZE), "D": ("trb",  "brb",  CREF_SIZE)}

# Top-plate trunks on Metal4 in the column gaps, offset from the gap's left
# edge. The positive side (tinp, tra) takes gaps 0, 2 and 4, the negative side
# (tinn, trb) gaps 1 and 3, so that no gap holds nets of both sides.
CAPS_TRUNK_OFFSET  = {"tinp": 0.7, "tra": 3.1, "tinn": 0.7, "trb": 3.1}
CAPS_TRUNK_GAP     = {"p": {0: 0, 1: 2, 2: 2, 3: 4}, "n": {0: 1, 1: 1, 2: 3, 3: 3}}
# bottom-plate trunks on Metal3 under the columns, offset from the slot's left edge
CAPS_BOTTOM_OFFSET = {"binp": 2.0, "binn": 4.5, "bra": 9.56, "brb": 12.06}

# Bus centres below the array, top plates on Metal3 and bottom plates on
# Metal2. The avss lines part the two sides' top buses and the top buses
# from the bottom buses.
CAPS_BUS_Y = {"tinp": 2.0, "tra": 3.6,  "trb": 6.8,  "tinn": 8.4,
              "brb": 11.6, "bra": 13.2, "binn": 14.8, "binp": 16.4}
CAPS_SHIELD_Y = (5.2, 10.0)
CAPS_BUS_METAL = {net: ("Metal3" if net[0] == "t" else "Metal2") for net in CAPS_BUS_Y}

TRIM_PITCH         = 4.36           # branch pitch along a row
# Rows come in mirrored pairs that share one top-plate strip, kept this far
# above the small units' Metal5 so that it adds little to the 2 fF units.
TRIM_RISE          = 0.6            # extra space between the large and small units
TRIM_STRIP_CLEAR   = 1.4
TRIM_STRIP_LOW     = 6.905 + TRIM_RISE + TRIM_STRIP_CLEAR
TRIM_STRIP_HIGH    = TRIM_STRIP_LOW + CAPS_TAB
TRIM_PAIR          = 2 * TRIM_STRIP_LOW + CAPS_TAB + 1.2
TRIM_SIDE_GAP      = 1.0
TRIM_ROWS          = [(4, 8), (4, 8), (3, 8), (2, 4), (1, 2), (0, 1)]
CAPS_CLOCK_BUSES   = ["trim0b", "trim1b", "trim2b", "trim3b", "trim4b", "p1", "vcm"]


def caps_snap(v):
    return round(v / 0.005) * 0.005


def caps_mim(cell, w, l, x, y):
    """One kit MIM with its MIM corner at (x, y). Returns the MIM, Metal5 and
    TopMetal1 boxes."""
    ly = cell.layout()
    pc = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x, y))))
    boxes = {}
    for name, layer in (("mim", (36, 0)), ("m5", (67, 0)), ("tm1", (126, 0))):
        b = pya.DBox()
        for s in pc.shapes(ly.layer(*layer)).each():
            b += s.dbbox()
        boxes[name] = b.moved(pya.DVector(x, y))
    return boxes


def caps_cut(cell, x, y, lo, hi, half=0.095):
    """A via stack from lo up to hi on a square field centred at (x, y).
    The metals between get 0.4 um pads to meet the 0.144 um2 area rule."""
    via(cell, x - half, y - half, x + half, y + half, lo, hi)
    for metal in METALS[METALS.index(lo) + 1:METALS.index(hi)]:
        if metal != "TopMetal1":
            size = max(0.2, half + 0.05)
            rect(cell, metal, x - size, y - size, x + size, y + size)


def caps_stub(cell, pins, net, x, y_top, width=0.6):
    rect(cell, "Metal4", x - width / 2, 0, x + width / 2, y_top)
    pins.append((net, caps_snap(x - width / 2), 0.0, caps_snap(x + width / 2), caps_snap(y_top)))


# ---------------------------------------------------------------- unit array
def caps_ring(cell, slot, ring, w, l, size=CAPS_SLOT):
    """Dummy units of w by l on the slots of ring, whose plates are size
    wide, both plates of each joined to its neighbours in the ring."""
    for j, i in ring:
        sx, sy = slot(j, i)
        caps_mim(cell, w, l, sx + 0.6, sy + 0.6)
    mid = size / 2
    for j, i in ring:
        sx, sy = slot(j, i)
        if (j + 1, i) in ring:
            nx = slot(j + 1, i)[0]
            rect(cell, "Metal5", sx + size - 0.5, sy + mid - 1.0, nx + 0.5, sy + mid + 1.0)
            rect(cell, "TopMetal1", sx + size - 1.3, sy + mid - 1.0, nx + 1.3, sy + mid + 1.0)
            caps_cut(cell, (sx + size + nx) / 2, sy + mid, "Metal5", "TopMetal1", 0.21)
        if (j, i + 1) in ring:
            ny = slot(j, i + 1)[1]
            rect(cell, "Metal5", sx + mid - 1.0, sy + size - 0.5, sx + mid + 1.0, ny + 0.5)
            rect(cell, "TopMetal1", sx + mid - 1.0, sy + size - 1.3, sx + mid + 1.0, ny + 1.3)
            caps_cut(cell, sx + mid, (sy + size + ny) / 2, "Metal5", "TopMetal1", 0.21)


def caps_array(cell, pins, xa, ya, bus_span):
    def slot(j, i):
        return xa + (j + 1) * CAPS_PITCH, ya + (i + 1) * CAPS_PITCH

    def gap_left(k):
        return slot(k - 1, 0)[0] + CAPS_SLOT

    # dummy ring, both plates on avss
    ring = [(j, i) for j in range(-1, 5) for i in range(-1, 5) if j in (-1, 4) or i in (-1, 4)]
    caps_ring(cell, slot, ring, *CIN_SIZE)
    mid = CAPS_SLOT / 2

    # ring to avss, also tied to the substrate so that it is the trim's avss
    sx, sy = slot(-1, -1)
    cx = sx + mid
    via(cell, cx - 0.6, sy + mid - 0.6, cx + 0.6, sy + mid + 0.6, "Metal4", "Metal5")
    caps_stub(cell, pins, "avss", cx, sy + mid + 0.9, 2.0)
    ptap(cell, cx - 0.5, 0.3)
    caps_cut(cell, cx, 0.8, "Metal1", "Metal4", 0.2)

    # active units
    top_taps, bottom_taps = {}, {}
    for r, row in enumerate(CAPS_PATTERN):
        i = 3 - r
        for c, key in enumerate(row):
            top, bottom, (w, l) = ARRAY_CAPS[key]
            sx, sy = slot(c, i)
            dx = caps_snap((CIN_SIZE[0] - w) / 2)
            dy = caps_snap((CIN_SIZE[1] - l) / 2)
            unit = caps_mim(cell, w, l, sx + 0.6 + dx, sy + 0.6 + dy)
            yc = sy + mid

            # top plate to its trunk in a gap beside the column
            k = CAPS_TRUNK_GAP["p" if top in ("tinp", "tra") else "n"][c]
            tx = gap_left(k) + CAPS_TRUNK_OFFSET[top]
            if k == c + 1:
                gx, ty = gap_left(k), yc + 2.5
                rect(cell, "TopMetal1", unit["tm1"].right - 1.0, ty - CAPS_TAB / 2, gx + 1.24, ty + CAPS_TAB / 2)
                caps_cut(cell, gx + 0.61, ty, "Metal5", "TopMetal1", 0.21)
                rect(cell, "Metal5", gx + 0.3, ty - 0.31, max(gx + 0.92, tx + 0.25), ty + 0.31)
            else:
                gx, ty = gap_left(k) + CAPS_GAP, yc - 2.5
                rect(cell, "TopMetal1", gx - 1.24, ty - CAPS_TAB / 2, unit["tm1"].left + 1.0, ty + CAPS_TAB / 2)
                caps_cut(cell, gx - 0.61, ty, "Metal5", "TopMetal1", 0.21)
                rect(cell, "Metal5", min(gx - 0.92, tx - 0.25), ty - 0.31, gx - 0.3, ty + 0.31)
            caps_cut(cell, tx, ty, "Metal4", "Metal5")
            top_taps.setdefault((top, tx), []).append(ty)

            # bottom plate down to its trunk under the column
            bx = sx + CAPS_BOTTOM_OFFSET[bottom]
            via(cell, bx - 0.4, yc - 0.4, bx + 0.4, yc + 0.4, "Metal3", "Metal5")
            bottom_taps.setdefault((bottom, bx), []).append(yc)

    # trunks down to the buses
    for (net, tx), ys in top_taps.items():
        rect(cell, "Metal4", tx - 0.25, CAPS_BUS_Y[net] - 0.25, tx + 0.25, max(ys) + 0.3)
        caps_cut(cell, tx, CAPS_BUS_Y[net], "Metal3", "Metal4")
        bus_span[net] += [tx - 0.3, tx + 0.3]
    for (net, bx), ys in bottom_taps.items():
        rect(cell, "Metal3", bx - 0.5, CAPS_BUS_Y[net] - 0.3, bx + 0.5, max(ys) + 0.5)
        caps_cut(cell, bx, CAPS_BUS_Y[net], "Metal2", "Metal3")
        bus_span[net] += [bx - 0.5, bx + 0.5]

    # pins under the column middles, clear of the bottom trunks
    places = {"bra": (0, 6.03), "brb": (0, 8.03), "binp": (1, 6.03), "binn": (1, 8.03),
              "tra": (2, 6.03), "trb": (2, 8.03), "tinp": (3, 6.03), "tinn": (3, 8.03)}
    for net, (j, offset) in places.items():
        x = slot(j, 0)[0] + offset
        caps_cut(cell, x, CAPS_BUS_Y[net], CAPS_BUS_METAL[net], "Metal4")
        caps_stub(cell, pins, net, x, CAPS_BUS_Y[net] + 0.3)
        bus_span[net] += [x - 0.3, x + 0.3]

    return slot(4, 4)[0] + CAPS_SLOT, slot(4, 4)[1] + CAPS_SLOT


# ---------------------------------------------------------------- trim array
def caps_trim_row(cell, x0, base, up, n, strap_m5, strap_tm1):
    """One row of n trim branches: 3.36 um units on the bottom-plate net,
    1.14 um units on the top-plate net beyond them, their middle node on the
    Metal5 column at the row's left. A row with up false is mirrored about
    base. Returns the middle node's Metal5 column."""
    sign = 1 if up else -1

    def at(v):
        return base + sign * v

    def box(layer, x1, v1, x2, v2):
        rect(cell, layer, x1, at(v1), x2, at(v2))

    def mim(w, l, x, v):
        return caps_mim(cell, w, l, x, at(v) if up else at(v + l))

    for b in range(n):
        x = x0 + b * TRIM_PITCH
        mim(TRIM_LARGE, TRIM_LARGE, x, 0.0)
        mim(TRIM_SMALL, TRIM_SMALL_LENGTH, x + 1.11, 5.16 + TRIM_RISE)
        # The small unit's top plate leaves straight for the strip, so the
        # only Metal5 under its TopMetal1 is the unit's own 0.6 um border.
        box("TopMetal1", x + 0.86, 5.10 + TRIM_RISE, x + 2.50, TRIM_STRIP_HIGH)
    last = x0 + (n - 1) * TRIM_PITCH

    # bottom plates of the large units, out to the side's strap
    box("Metal5", x0 - 0.6, -0.6, strap_m5, 3.96)

    # middle node: large units' top plates, small units' bottom plates
    box("TopMetal1", x0 - 2.58, 0.42, last + 2.94, 2.94)
    box("Metal5", x0 - 2.7, 4.56 + TRIM_RISE, last + 2.85, 4.86 + TRIM_RISE)
    box("Metal5", x0 - 2.7, 1.0, x0 - 1.2, 6.9 + TRIM_RISE)
    caps_cut(cell, x0 - 1.95, at(1.68), "Metal5", "TopMetal1", 0.21)

    # top plates, shared with the mirrored row of the pair
    box("TopMetal1", x0 + 0.86, TRIM_STRIP_LOW, strap_tm1, TRIM_STRIP_HIGH)
    high = 6.9 + TRIM_RISE
    return (x0 - 2.7, min(at(1.0), at(high)), x0 - 1.2, max(at(1.0), at(high)))


def caps_switches(cell, xa, y0, column, k, bus_x):
    """Reset (p1) and hold (trimkb) switches of one group from vcm to the
    middle node, with a substrate tap."""
    xk = xa + 1.8
    for gate_net, ya in (("p1", y0 + 1.0), ("trim%db" % k, y0 + 3.6)):
        g = mos(cell, "nmosHV", 0.5, 0.45, 1, xa, ya)
        bar = gate_contact(cell, g)
        c0 = sum(g["cols"][0]) / 2
        c1 = sum(g["cols"][1]) / 2
        gc = (bar[0] + bar[2]) / 2

        # source and gate to the buses on the left
        caps_cut(cell, c0, ya + 0.25, "Metal1", "Metal2")
        rect(cell, "Metal2", bus_x["vcm"] - 0.145, ya + 0.105, c0 + 0.145, ya + 0.395)
        caps_cut(cell, bus_x["vcm"], ya + 0.25, "Metal2", "Metal4")
        caps_cut(cell, gc, ya + 0.85, "Metal1", "Metal2")
        rect(cell, "Metal2", bus_x[gate_net] - 0.145, ya + 0.705, gc + 0.145, ya + 0.995)
        caps_cut(cell, bus_x[gate_net], ya + 0.85, "Metal2", "Metal4")

        # drain up to the middle node
        caps_cut(cell, c1, ya + 0.25, "Metal1", "Metal2")
        rect(cell, "Metal2", c1 - 0.145, ya + 0.105, xk + 0.145, ya + 0.395)
        caps_cut(cell, xk, ya + 0.25, "Metal2", "Metal5")
        rect(cell, "Metal5", xk - 0.145, ya + 0.105, column[0] + 0.5, ya + 0.395)

    yp = y0 + 5.6
    ptap(cell, xa, yp)
    caps_cut(cell, xa + 0.5, yp + 0.5, "Metal1", "Metal2", 0.2)
    rect(cell, "Metal2", bus_x["avss"] - 0.145, yp + 0.3, xa + 0.7, yp + 0.7)
    caps_cut(cell, bus_x["avss"], yp + 0.5, "Metal2", "Metal4", 0.2)


def caps_trim(cell, pins, xl, y_first, bus_span):
    """Both trim sides stacked above each other, the clock buses on the left
    and the straps down to the array buses on the right. Returns the right
    edge of the straps and the avss shield's Metal4 tap."""
    bus_x = {net: xl + 0.3 + 1.4 * m for m, net in enumerate(CAPS_CLOCK_BUSES)}
    bus_x["avss"] = bus_x["vcm"] + 2.1
    xa = bus_x["avss"] + 2.5
    x0 = xa + 5.7

    # Bottom straps on Metal3 first, then the top straps on TopMetal1 with an
    # avss TopMetal1 shield between them. The top-plate strips cross the
    # Metal3 straps, which costs far less than running beside them.
    bottom_x = {"a": x0 + 35.8, "b": x0 + 37.4}
    top_x = {"a": (x0 + 42.0, x0 + 43.7), "b": (x0 + 49.0, x0 + 50.7)}
    shield = (x0 + 45.5, x0 + 47.2)

    base = y_first
    y_top = 0
    side_tops = {}
    for side in ("a", "b"):
        bottom, top = "br" + side, "tr" + side
        bx = bottom_x[side]
        m5_right, tm1_right = bx + 0.5, top_x[side][1]
        columns = {}
        bands = []
        for r, (k, n) in enumerate(TRIM_ROWS):
            up = r % 2 == 0
            if up:
                row_base = base
                bands.append(base + 1.68)
            else:
                row_base = base + TRIM_STRIP_LOW + TRIM_STRIP_HIGH
                bands.append(row_base - 1.68)
            column = caps_trim_row(cell, x0, row_base, up, n, m5_right, tm1_right)
            if k in columns:
                low, high = sorted((columns[k], column), key=lambda c: c[1])
                rect(cell, "Metal5", column[0], low[3] - 0.1, column[2], high[1] + 0.1)
            else:
                ys = row_base if up else row_base - 7.0
                caps_switches(cell, xa, ys, column, k, bus_x)
                y_top = max(y_top, ys + 5.6 + 1.0)
            columns[k] = column
            if not up:
                base += TRIM_PAIR
        side_tops[side] = base - 0.6

        # bottom strap, tapped at every band of large units
        rect(cell, "Metal3", bx - 0.3, min(CAPS_BUS_Y[bottom], min(bands)) - 0.4, bx + 0.3, max(bands) + 0.4)
        for yb in bands:
            caps_cut(cell, bx, yb, "Metal3", "Metal5", 0.2)
        caps_cut(cell, bx, CAPS_BUS_Y[bottom], "Metal2", "Metal3")
        bus_span[bottom] += [bx - 0.5, bx + 0.5]

        # top strap down to its bus
        x1, x2 = top_x[side]
        rect(cell, "TopMetal1", x1, CAPS_BUS_Y[top] - 0.85, x2, base - TRIM_PAIR + TRIM_STRIP_HIGH)
        tx = caps_snap((x1 + x2) / 2)
        caps_cut(cell, tx, CAPS_BUS_Y[top], "Metal3", "TopMetal1", 0.21)
        bus_span[top] += [tx - 0.4, tx + 0.4]
        base += TRIM_SIDE_GAP

    # shield between the top straps along side a, tapped on Metal4 at the bottom
    rect(cell, "TopMetal1", shield[0], 0.2, shield[1], side_tops["a"])
    sx = caps_snap((shield[0] + shield[1]) / 2)
    caps_cut(cell, sx, 1.0, "Metal4", "TopMetal1", 0.21)

    # clock, vcm and avss buses, each ending on the bottom edge
    for net in CAPS_CLOCK_BUSES:
        caps_stub(cell, pins, net, bus_x[net], y_top)
    caps_stub(cell, pins, "avss", bus_x["avss"], y_top, 2.0)
    return top_x["b"][1], sx


# ---------------------------------------------------------------- integrating caps
def caps_cint(cell, pins, xc, yc):
    """Cintn at the bottom, Cintp above it. Cintp's plates come down a lane
    on the right of Cintn."""
    side = CINT_SIDE + 1.2
    low = caps_mim(cell, CINT_SIDE, CINT_SIDE, xc + 0.6, yc + 0.6)
    high = caps_mim(cell, CINT_SIDE, CINT_SIDE, xc + 0.6, yc + side + 1.0 + 0.6)

    # sumn and outn straight down
    x = xc + 10.0
    rect(cell, "TopMetal1", x - 0.85, yc - 2.35, x + 0.85, low["tm1"].bottom + 1.0)
    caps_cut(cell, x, yc - 1.5, "Metal4", "TopMetal1", 0.21)
    caps_stub(cell, pins, "sumn", x, yc - 1.2)
    x = xc + 20.0
    rect(cell, "Metal5", x - 0.5, yc - 2.0, x + 0.5, yc + 0.5)
    via(cell, x - 0.3, yc - 1.8, x + 0.3, yc - 1.2, "Metal4", "Metal5")
    caps_stub(cell, pins, "outn", x, yc - 1.2)

    # outp on Metal5, sump on TopMetal1 further out
    lane = xc + side
    x = lane + 1.5
    rect(cell, "Metal5", high["m5"].right - 1.0, high["m5"].bottom + 2.0, x + 0.5, high["m5"].bottom + 4.0)
    rect(cell, "Metal5", x - 0.5, yc - 2.0, x + 0.5, high["m5"].bottom + 4.0)
    via(cell, x - 0.3, yc - 1.8, x + 0.3, yc - 1.2, "Metal4", "Metal5")
    caps_stub(cell, pins, "outp", x, yc - 1.2)
    x = lane + 4.5
    rect(cell, "TopMetal1", high["tm1"].right - 1.0, high["tm1"].bottom + 6.0, x + 0.85, high["tm1"].bottom + 8.0)
    rect(cell, "TopMetal1", x - 0.85, yc - 2.35, x + 0.85, high["tm1"].bottom + 8.0)
    caps_cut(cell, x, yc - 1.5, "Metal4", "TopMetal1", 0.21)
    caps_stub(cell, pins, "sump", x, yc - 1.2)


# ---------------------------------------------------------------- part cell
def draw_caps(ly):
    cell = ly.create_cell("caps_part_body")
    pins = []
    bus_span = {net: [] for net in CAPS_BUS_Y}

    trim_right, shield_x = caps_trim(cell, pins, 0.0, 3.0, bus_span)
    xa = caps_snap(trim_right + 1.8)
    array_right, _ = caps_array(cell, pins, xa, 18.2, bus_span)
    caps_cint(cell, pins, caps_snap(array_right + 3.0), 5.0)

    for net, xs in bus_span.items():
        h = CAPS_BUS_WIDTH / 2
        rect(cell, CAPS_BUS_METAL[net], min(xs), CAPS_BUS_Y[net] - h, max(xs), CAPS_BUS_Y[net] + h)

    # avss shields, tied to the dummy ring's stub
    avss_x = xa + CAPS_SLOT / 2
    h = CAPS_BUS_WIDTH / 2
    for y, nets in zip(CAPS_SHIELD_Y, (("tra", "trb"), ("tinn", "brb"))):
        x1 = min(avss_x - 0.5, max(min(bus_span[net]) for net in nets))
        x2 = max(max(bus_span[net]) for net in nets)
        rect(cell, "Metal3", x1, y - h, x2, y + h)
        caps_cut(cell, avss_x, y, "Metal3", "Metal4")
    rect(cell, "Metal4", shield_x - 0.5, 0.5, avss_x, 1.5)

    box = cell.dbbox()
    if abs(box.bottom) > 1e-6:
        raise ValueError("part does not end on y = 0: %s" % box)
    shift = pya.DTrans(pya.DVector(-box.left, 0))
    cell.transform(shift)
    pins = [(net, caps_snap(x1 - box.left), y1, caps_snap(x2 - box.left), y2)
            for net, x1, y1, x2, y2 in pins]
    return cell, pins


# ================================================================ switches and steering gates
# ---------------------------------------------------------------- row geometry
Y_AVSS      = (0.0, 2.0)        # Metal1 rail
Y_AVDD      = (2.6, 4.6)        # Metal2 rail
Y_DEV       = 5.6               # active bottom of every device
Y_PORT      = 13.9              # top of the risers inside the switch cells
RISER_W     = 0.6
RISER_PITCH = 1.4
TRACK_W     = 0.3
TRACK_PITCH = 0.6
BAND_LOW    = (0.3, 1.0)        # strap of the first terminal, above Y_DEV
BAND_OUTER  = (0.3, 0.6)        # straps of the summing switches, one cut high
BAND_INNER  = (2.6, 2.9)
BAND_HIGH   = (3.8, 4.5)        # strap of the second terminal, above Y_DEV
GATE_X      = 0.6               # gate riser of the summing switches
SUMMING_W   = 0.3               # their risers, narrowed to cut side coupling
POWER_W     = 2.4

# ---------------------------------------------------------------- small helpers


def riser(cell, x, y1, y2=Y_PORT):
    rect(cell, "Metal2", x - RISER_W / 2, y1, x + RISER_W / 2, y2)


def gate_riser(cell, bar):
    x, y = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
    via12(cell, x, y)
    riser(cell, x, y - 0.145)
    return x


def band(level):
    return Y_DEV + level[0], Y_DEV + level[1]


def straps(cell, devices, parity, level, x1=None, x2=None):
    """Via1 on every column of one parity of each device and one Metal2 bar
    across all of them, widened to x1 or x2 where a riser leaves it."""
    y1, y2 = band(level)
    for g in devices:
        sd_strap(cell, g, parity, y1, y2)
    left = devices[0]["cols"][0][0] if x1 is None else x1
    right = devices[-1]["cols"][-1][1] if x2 is None else x2
    rect(cell, "Metal2", left, y1 - 0.05, right, y2 + 0.05)


def thick_oxide(cell, width, finger):
    rect(cell, "ThickGateOx", 0, Y_DEV - 0.62, width, Y_DEV + finger + 0.62)


def nwell_tap(cell, x):
    """ntap1 under a PMOS, its well joined up to the device well and its
    Metal1 tied to the avdd rail."""
    ntap(cell, x, 3.1)
    rect(cell, "NWell", x - 0.24, 2.86, x + 1.24, Y_DEV)
    via12(cell, x + 0.5, 3.6)


def rails(cell, x1, x2, avdd=True):
    rect(cell, "Metal1", x1, Y_AVSS[0], x2, Y_AVSS[1])
    if avdd:
        rect(cell, "Metal2", x1, Y_AVDD[0], x2, Y_AVDD[1])


# ---------------------------------------------------------------- switch cells
# Each cell returns (cell, width, ports), ports mapping a terminal to the x of
# its Metal2 riser, which ends at Y_PORT. The rails come from the level above.


def nswitch_cell(ly, fingers, outer):
    """nmosHV of 5 um fingers with its gate taken out on the left and both
    channel terminals on the right, the one named outer farthest out. Ports
    map a terminal to (x, y) of the foot of its riser, drawn by the part."""
    cell = ly.create_cell("sw_nswitch%d%s" % (fingers, outer))
    n = mos(cell, "nmosHV", 5 * fingers, 0.45, fingers, 1.5, Y_DEV)
    x_inner = n["cols"][-1][1] + 0.425
    x_outer = x_inner + RISER_PITCH
    width = round(x_outer + 0.7, 1)
    inner = "b" if outer == "a" else "a"
    parity = {"a": 0, "b": 1}

    # channel straps, the outer one low so that it passes under the inner riser
    straps(cell, [n], parity[outer], BAND_OUTER, x2=x_outer + SUMMING_W / 2)
    straps(cell, [n], parity[inner], BAND_INNER, x2=x_inner + SUMMING_W / 2)
    ports = {outer: (x_outer, band(BAND_OUTER)[0] - 0.05),
             inner: (x_inner, band(BAND_INNER)[0] - 0.05)}

    # gate out to the left edge
    x1, y1, x2, y2 = gate_contact(cell, n)
    rect(cell, "Metal1", GATE_X - 0.3, y1, x2, y2)
    via12(cell, GATE_X, (y1 + y2) / 2)
    ports["on"] = (GATE_X, (y1 + y2) / 2 - 0.145)

    ptap(cell, width / 2 - 0.5, 0.5)
    thick_oxide(cell, width, 5)
    return cell, width, ports


def tgate_cell(ly):
    cell = ly.create_cell("sw_tgate")
    width = 9.6
    n = mos(cell, "nmosHV", 10, 0.45, 2, 1.5, Y_DEV)
    p = mos(cell, "pmosHV", 30, 0.4, 6, 4.7, Y_DEV)
    nbar = gate_contact(cell, n)
    pbar = gate_contact(cell, p)
    ports = {"a": 0.6, "b": 3.95}
    straps(cell, [n, p], 0, BAND_LOW, x1=ports["a"] - RISER_W / 2)
    straps(cell, [n, p], 1, BAND_HIGH)
    riser(cell, ports["a"], band(BAND_LOW)[0] - 0.05)
    riser(cell, ports["b"], band(BAND_HIGH)[0] - 0.05)
    ports["on"] = gate_riser(cell, nbar)
    ports["onb"] = gate_riser(cell, pbar)
    ptap(cell, 2.0, 0.5)
    nwell_tap(cell, 6.7)
    thick_oxide(cell, width, 5)
    return cell, width, ports


def nor2_cell(ly):
    cell = ly.create_cell("sw_nor2")
    width = 10.5
    na = mos(cell, "nmosHV", 2, 0.45, 1, 1.0, Y_DEV)      # out a avss
    nb = mos(cell, "nmosHV", 2, 0.45, 1, 2.8, Y_DEV)      # out b avss
    pb = mos(cell, "pmosHV", 12, 0.4, 2, 5.2, Y_DEV)      # out b mid
    pa = mos(cell, "pmosHV", 12, 0.4, 2, 7.66, Y_DEV)     # mid a avdd
    # pSD gap between the PMOS would be under pSD.b, so it is filled
    rect(cell, "pSD", pb["cols"][-1][1], Y_DEV - 0.4, pa["cols"][0][0], Y_DEV + 6.4)
    bars = {k: gate_contact(cell, g) for k, g in
            (("na", na), ("nb", nb), ("pa", pa), ("pb", pb))}
    ports = {"out": 0.6, "b": 4.2, "a": 8.0}

    # out and mid straps
    straps(cell, [na, nb], 0, BAND_LOW, x1=ports["out"] - RISER_W / 2, x2=pb["cols"][-1][1])
    sd_strap(cell, pb, 0, *band(BAND_LOW))
    riser(cell, ports["out"], band(BAND_LOW)[0] - 0.05)
    y1, y2 = band(BAND_HIGH)
    sd_strap(cell, pb, 1, y1, y2)
    sd_strap(cell, pa, 0, y1, y2)
    rect(cell, "Metal2", pb["cols"][1][0], y1 - 0.05, pa["cols"][-1][1], y2 + 0.05)

    # sources to the rails
    for g in (na, nb):
        x1, x2 = g["cols"][1]
        rect(cell, "Metal1", x1, 1.0, x2, Y_DEV + 0.1)
    x1, x2 = pa["cols"][1]
    rect(cell, "Metal1", x1, 3.5, x2, Y_DEV + 0.1)
    ptap(cell, 2.3, 0.5)
    nwell_tap(cell, (x1 + x2) / 2 - 0.5)

    # gate wiring, the a loop around the b loop
    ya, yb = Y_DEV + 7.6, Y_DEV + 7.0
    for key, y in (("na", ya), ("pa", ya), ("nb", yb), ("pb", yb)):
        bar = bars[key]
        cx = (bar[0] + bar[2]) / 2
        rect(cell, "Metal1", cx - 0.13, bar[1], cx + 0.13, y + 0.15)
    cna, cpa = [(bars[k][0] + bars[k][2]) / 2 for k in ("na", "pa")]
    cnb, cpb = [(bars[k][0] + bars[k][2]) / 2 for k in ("nb", "pb")]
    rect(cell, "Metal1", cna - 0.13, ya - 0.15, cpa + 0.13, ya + 0.15)
    rect(cell, "Metal1", cnb - 0.13, yb - 0.15, cpb + 0.13, yb + 0.15)
    via12(cell, ports["a"], ya)
    riser(cell, ports["a"], ya - 0.145)
    via12(cell, ports["b"], yb)
    riser(cell, ports["b"], yb - 0.145)

    # mid holding cap, top plate to mid, bottom plate to avdd
    cx, cy = 0.9, 5.0
    cmim(cell, 5.7, 5.7, cx, cy)
    xm, ym = 8.9, (y1 + y2) / 2
    stack(cell, xm, ym, "Metal5")
    via(cell, xm - 0.21, ym - 0.21, xm + 0.21, ym + 0.21, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", cx + 4.1, ym - 0.82, xm + 0.65, ym + 0.82)
    rect(cell, "Metal5", 1.0, 2.8, 3.0, cy)
    stack(cell, 2.0, 3.6, "Metal5")

    thick_oxide(cell, width, 6)
    return cell, width, ports


# ---------------------------------------------------------------- part netlist
# Instances of part_switches in placement order, left to right, with their
# nets in the order of the ports a b on onb (tgate) and a b out (nor2_hv).
ROW = [
    ("Xchppa", "tgate",   "inp chinp chopb chop"),
    ("Xchppb", "tgate",   "inp chinp chopb chop"),
    ("Xchpxa", "tgate",   "inn chinp chop chopb"),
    ("Xchpxb", "tgate",   "inn chinp chop chopb"),
    ("Xchnna", "tgate",   "inn chinn chopb chop"),
    ("Xchnnb", "tgate",   "inn chinn chopb chop"),
    ("Xchnxa", "tgate",   "inp chinn chop chopb"),
    ("Xchnxb", "tgate",   "inp chinn chop chopb"),
    ("Xsip1",  "tgate",   "chinp binp p1d p1db"),
    ("Xsin2",  "tgate",   "chinp binn p2d p2db"),
    ("Xsip2",  "tgate",   "chinn binp p2d p2db"),
    ("Xsin1",  "tgate",   "chinn binn p1d p1db"),
    ("Xrba1",  "tgate",   "vrefn bra p1d p1db"),
    ("Xrba2",  "tgate",   "vrefp bra p2d p2db"),
    ("Xrbb1",  "tgate",   "vrefp brb p1d p1db"),
    ("Xrbb2",  "tgate",   "vrefn brb p2d p2db"),
    ("gap",    0.8,       ""),
    ("Xgd",    "nor2_hv", "p2b db ptd"),
    ("Xgdb",   "nor2_hv", "p2b d ptdb"),
]
PORTS = {"tgate": "a b on onb", "nor2_hv": "a b out"}
INTERNAL = {"chinp", "chinn"}

# Summing-node switches, nets in the order a b on. Each pair of nswitch
# instances is drawn as one device of four fingers, and every second cell is
# mirrored so that gate risers meet gate risers and channel risers meet
# channel risers of the same net. The outer terminal is the one on the cell
# edge.
SUMMING = [
    ("Xtip1",          "tinp vcm p1",    2, "a"),
    ("Xtip2a Xtip2b",  "tinp sump p2",   4, "a"),
    ("Xrtapa Xrtapb",  "tra sump ptd",   4, "b"),
    ("Xrtbpa Xrtbpb",  "trb sump ptdb",  4, "b"),
    ("Xrta1",          "tra vcm p1",     2, "b"),
    ("Xrtb1",          "trb vcm p1",     2, "b"),
    ("Xrtana Xrtanb",  "tra sumn ptdb",  4, "b"),
    ("Xrtbna Xrtbnb",  "trb sumn ptd",   4, "b"),
    ("Xtin2a Xtin2b",  "tinn sumn p2",   4, "a"),
    ("Xtin1",          "tinn vcm p1",    2, "a"),
]
# Metal3 rows over the summing switches, from the bottom. The clocks stay
# under an avss shield, and vcm rows separate tra and trb from each other
# and from the summing nodes.
Y_SUMMING   = 12.0
SUMMING_ROW = {"p1": [0], "p2": [1], "ptd": [2], "ptdb": [3], "avss": [4],
               "tinp": [5], "tinn": [5], "sump": [6], "sumn": [6],
               "vcm": [7, 9], "tra": [8], "trb": [10]}
# pin of each net at its riser in this cell, p2 has its own stub on the left
SUMMING_PIN = {"p1": 0, "tinp": 0, "sump": 1, "tra": 2, "trb": 5,
               "sumn": 8, "tinn": 9, "vcm": 9}


# ---------------------------------------------------------------- part cell


def summing_switches(ly, part, x, summing=SUMMING):
    """Places the summing switches from x on. Returns their right end and
    the foot (x, y, cell index) of every riser by net."""
    cells, feet = {}, {}
    for k, (names, nets, fingers, outer) in enumerate(summing):
        if (fingers, outer) not in cells:
            cells[fingers, outer] = nswitch_cell(ly, fingers, outer)
        cell, width, ports = cells[fingers, outer]
        mirrored = k % 2 == 1
        if mirrored:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, 0))
        else:
            trans = pya.DTrans(pya.DVector(x, 0))
        part.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for port, net in zip(("a", "b", "on"), nets.split()):
            px, py = ports[port]
            feet.setdefault(net, []).append((x + width - px if mirrored else x + px, py, k))
        x += width
    return x, feet


def draw_switches(ly, name="switches_part_body", row=ROW, summing=SUMMING, summing_row=SUMMING_ROW,
                  summing_pin=SUMMING_PIN, internal=INTERNAL):
    """The switch part of a leaf from its tables of switches, summing
    switches and their tracks, the first integrator's by default."""
    makers = {"tgate": tgate_cell, "nor2_hv": nor2_cell}
    kinds = {kind: makers[kind](ly) for kind in makers}
    part = ly.create_cell(name)

    # power stubs and the device row
    left_avss = (0.0, POWER_W)
    left_avdd = (POWER_W + 0.8, 2 * POWER_W + 0.8)
    x = left_avdd[1] + 0.8
    risers = {}
    for name, kind, nets in row:
        if name == "gap":
            rect(part, "ThickGateOx", x, Y_DEV - 0.62, x + kind, Y_DEV + 5.62)
            x += kind
            continue
        cell, width, ports = kinds[kind]
        part.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, 0))))
        for port, net in zip(PORTS[kind].split(), nets.split()):
            risers.setdefault(net, []).append(x + ports[port])
        x += width

    # summing switches after a stub for p2
    x_p2 = x + 0.6
    x_sum = x_p2 + RISER_PITCH - GATE_X
    x, feet = summing_switches(ly, part, x_sum, summing)
    for net in ("ptd", "ptdb"):
        feet[net] += [(xr, Y_PORT - 0.5, None) for xr in risers.pop(net)]
    feet["p2"].append((x_p2, Y_SUMMING + TRACK_PITCH, "stub"))
    right_avdd = (x + 0.8, x + 0.8 + POWER_W)
    right_avss = (right_avdd[1] + 0.8, right_avdd[1] + 0.8 + POWER_W)
    x_end = right_avss[1]

    # the other nets with more than one riser get a packed Metal3 track
    spans = {net: (min(xs), max(xs)) for net, xs in risers.items() if len(xs) > 1}
    rows = []
    track = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        for i, end in enumerate(rows):
            if spans[net][0] - end > 1.2:
                rows[i] = spans[net][1]
                track[net] = i
                break
        else:
            track[net] = len(rows)
            rows.append(spans[net][1])
    y_track0 = Y_PORT + 0.6
    y_high = max(y_track0 + (len(rows) - 1) * TRACK_PITCH,
                 Y_SUMMING + max(max(r) for r in summing_row.values()) * TRACK_PITCH)
    y_top = y_high + 1.6

    # pin columns
    pin_x = {}
    for net, xs in risers.items():
        if net in internal:
            continue
        middle = (min(xs) + max(xs)) / 2
        pin_x[net] = min(xs, key=lambda v: abs(v - middle))

    # risers, tracks and stubs
    for net, xs in risers.items():
        y = y_track0 + track[net] * TRACK_PITCH if net in track else None
        if y is not None:
            x1, x2 = spans[net]
            rect(part, "Metal3", x1 - 0.3, y - TRACK_W / 2, x2 + 0.3, y + TRACK_W / 2)
        for xr in xs:
            if y is not None:
                via23(part, xr, y)
            top = y_top if pin_x.get(net) == xr else y + TRACK_W / 2
            riser(part, xr, Y_PORT, top)

    # summing rows, risers and stubs
    for net, levels in summing_row.items():
        if net == "avss":
            continue
        ys = [Y_SUMMING + level * TRACK_PITCH for level in levels]
        xs = [f[0] for f in feet[net]]
        for y in ys:
            rect(part, "Metal3", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
        for xr, foot, k in feet[net]:
            for y in ys:
                via23(part, xr, y)
            pin = k == "stub" or (net in summing_pin and summing_pin[net] == k)
            if pin:
                pin_x[net] = xr
            rect(part, "Metal2", xr - SUMMING_W / 2, foot, xr + SUMMING_W / 2,
                 y_top if pin else max(ys) + TRACK_W / 2)
            if pin:
                riser(part, xr, y_top - 1.0, y_top)

    # avss shield between the clock rows and the summing rows
    y = Y_SUMMING + summing_row["avss"][0] * TRACK_PITCH
    rect(part, "Metal3", x_sum, y - TRACK_W / 2, sum(right_avss) / 2 + 0.3, y + TRACK_W / 2)
    via23(part, sum(right_avss) / 2, y)

    # rails and power stubs
    rect(part, "Metal1", 0.0, Y_AVSS[0], x_end, Y_AVSS[1])
    rect(part, "Metal2", left_avdd[0], Y_AVDD[0], right_avdd[1], Y_AVDD[1])
    for x1, x2 in (left_avss, right_avss):
        # three rows of cuts only, because larger Via1 arrays need wider spacing (V1.b1)
        via(part, x1 + 0.15, Y_AVSS[0] + 0.4, x2 - 0.15, Y_AVSS[1] - 0.4, "Metal1", "Metal2")
        rect(part, "Metal2", x1, Y_AVSS[0], x2, y_top)
    for x1, x2 in (left_avdd, right_avdd):
        rect(part, "Metal2", x1, Y_AVDD[0], x2, y_top)

    pins = [("avss",) + (x1, y_top - 1.0, x2, y_top) for x1, x2 in (left_avss, right_avss)]
    pins += [("avdd",) + (x1, y_top - 1.0, x2, y_top) for x1, x2 in (left_avdd, right_avdd)]
    for net, xp in pin_x.items():
        pins.append((net, xp - RISER_W / 2, y_top - 1.0, xp + RISER_W / 2, y_top))
    pins.sort(key=lambda p: p[1])
    return part, pins


# ---------------------------------------------------------------- wiring channel
# Parts below the channel bring Metal2 stubs up to their top edge, the part
# above brings Metal4 stubs down to its bottom edge. Every net gets one
# Metal3 track across the channel, and each stub runs straight to its track.
POWER = ("avdd", "avss")
TRACK_SIGNAL, TRACK_POWER, TRACK_SPACE, CHANNEL_GAP = 0.6, 3.0, 0.6, 2.0
TRACK_WIDE_SPACE = 3.0


def channel(top, below, above, order, y_low, paired=(), balance=None):
    """below: (pins, dx, dy) of each part under the channel; above: (pins,
    dx, bottom) of the part over it, whose dy this returns. Pins are in part
    coordinates. order lists the nets from the lowest track up, and a "|"
    in it leaves a wider space between two tracks. The nets of each pair in
    paired get tracks of the same span, and each net in balance a Metal1
    strip of the given length under its track, from its first stub below."""
    nets = {p[0] for group in (below, above) for item in group for p in item[0]}
    missing = nets - set(order)
    if missing:
        raise ValueError("nets without a track: %s" % sorted(missing))

    levels, y = {}, y_low + CHANNEL_GAP
    for net in order:
        if net == "|":
            y += TRACK_WIDE_SPACE - TRACK_SPACE
        elif net in nets:
            width = TRACK_POWER if net in POWER else TRACK_SIGNAL
            levels[net] = (y, y + width)
            y += width + TRACK_SPACE
    y_high = y - TRACK_SPACE + CHANNEL_GAP

    stubs = []
    for pins, dx, dy in below:
        stubs += [("Metal2", n, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for n, x1, y1, x2, y2 in pins]
    shifts = []
    for pins, dx, bottom in above:
        dy = y_high - bottom
        shifts.append(dy)
        stubs += [("Metal4", n, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for n, x1, y1, x2, y2 in pins]

    tracks = {}
    for metal, net, x1, y1, x2, y2 in stubs:
        t1, t2 = levels[net]
        if metal == "Metal2":
            rect(top, "Metal2", x1, y2, x2, t2)
            via(top, x1 + 0.05, t1 + 0.05, x2 - 0.05, t2 - 0.05, "Metal2", "Metal3")
        else:
            rect(top, "Metal4", x1, t1, x2, y1)
            via(top, x1 + 0.05, t1 + 0.05, x2 - 0.05, t2 - 0.05, "Metal3", "Metal4")
        a, b = tracks.get(net, (x1, x2))
        tracks[net] = (min(a, x1), max(b, x2))
    for pair in paired:
        span = [x for net in pair for x in tracks[net]]
        for net in pair:
            tracks[net] = (min(span), max(span))
    for net, (x1, x2) in tracks.items():
        rect(top, "Metal3", x1, levels[net][0], x2, levels[net][1])

    for net, length in (balance or {}).items():
        x1, _, x2, _ = next(s[2:] for s in stubs if s[:2] == ("Metal2", net))
        t1, t2 = levels[net]
        via(top, x1 + 0.05, t1 + 0.05, x2 - 0.05, t2 - 0.05, "Metal1", "Metal2")
        end = x1 + length if tracks[net][1] - x2 > x1 - tracks[net][0] else x2 - length
        yc = (t1 + t2) / 2
        rect(top, "Metal1", min(x1, end), yc - BALANCE_WIDTH / 2, max(x2, end), yc + BALANCE_WIDTH / 2)
    return {n: (x1, levels[n][0], x2, levels[n][1]) for n, (x1, x2) in tracks.items()}, shifts


# ---------------------------------------------------------------- leaf
LEAF_PORTS = ("avdd avss inp inn vrefp vrefn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db d db "
         "trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b chop chopb ibn ibp "
         "otap otan cmsense cmgate sump sumn").split()

# Clocks sit on the lowest tracks and the summing-side nets on the highest,
# next to the capacitor array, with the supplies and the driven nets between.
# The summing-side tracks keep a wide space between them, because coupling
# between the two sides adds to the summing-node load twice in the
# differential mode. The outputs of each side sit next to the summing-side
# tracks of that side, where the coupling only adds to Cint.
TRACKS = ("avss p1 p1b p1d p1db p2 p2b p2d p2db d db chop chopb trim4b trim3b trim2b trim1b trim0b "
          "ibn ibp avdd inp inn vrefp vrefn binp binn bra brb cmsense cmgate otan outn "
          "| tinn | sumn | trb | vcm | tra | sump | tinp | outp otap").split()
PART_GAP = 10.0

# Both sides of the summing node must carry the same capacitance to quiet
# nets, or the common-mode settling of the summing nodes late in phase 2
# reaches x1 as a differential error of one sign. The paired tracks share one
# span. sump and tinp still sit higher in the channel, so their stubs from
# below are longer, and sumn and tinn get Metal1 strips under their tracks
# that make up the difference in the extraction (um of strip).
PAIRED = (("sump", "sumn"), ("tinp", "tinn"), ("tra", "trb"))
BALANCE = {"sumn": 50.0, "tinn": 26.0}
BALANCE_WIDTH = 2.4


def origin(cell):
    box = cell.dbbox()
    return -box.left, -box.bottom, box.width(), box.height()


def assemble(top, switches, switch_pins, ota, ota_pins, caps, caps_pins, order, paired=(), balance=None):
    """Places the switch part and the OTA side by side under the channel,
    tops aligned, and the capacitors over it, centred on it. Returns the
    channel's tracks and the height of the parts below it."""
    sx, sy, sw, sh = origin(switches)
    ox, oy, ow, oh = origin(ota)
    height = max(sh, oh)
    sy += height - sh
    ox += sw + PART_GAP
    oy += height - oh
    top.insert(pya.DCellInstArray(switches.cell_index(), pya.DTrans(pya.DVector(sx, sy))))
    top.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans(pya.DVector(ox, oy))))

    # capacitors over the channel, centred on it
    box = caps.dbbox()
    cx = (ow + PART_GAP + sw - box.width()) / 2 - box.left
    tracks, (cy,) = channel(top, [(switch_pins, sx, sy), (ota_pins, ox, oy)],
                            [(caps_pins, cx, box.bottom)], order, height, paired, balance)
    top.insert(pya.DCellInstArray(caps.cell_index(), pya.DTrans(pya.DVector(cx, cy))))
    return tracks, height


def integrator1_leaf(ly):
    top = ly.create_cell("integrator1_leaf")
    ota, ota_pins = draw_ota(ly)
    switches, switch_pins = draw_switches(ly)
    caps, caps_pins = draw_caps(ly)

    tracks, height = assemble(top, switches, switch_pins, ota, ota_pins, caps, caps_pins, TRACKS,
                              PAIRED, BALANCE)

    # port labels on the tracks, and pads for the unused true trim lines
    left = min(t[0] for t in tracks.values())
    unused = [p for p in LEAF_PORTS if p not in tracks]
    for k, net in enumerate(unused):
        y = height + CHANNEL_GAP + k * 2 * TRACK_SIGNAL
        rect(top, "Metal3", left - 4, y, left - 2, y + TRACK_SIGNAL)
        label(top, "Metal3", left - 3, y + TRACK_SIGNAL / 2, net)
    for net in LEAF_PORTS:
        if net in tracks:
            x1, y1, x2, y2 = tracks[net]
            label(top, "Metal3", x1 + 0.3, (y1 + y2) / 2, net)
    return top


# ---------------------------------------------------------------- main
# The switch cells are imported by the second integrator's script too.
if __name__ == "__main__":
    layout = new_layout()
    integrator1_leaf(layout)
    write(layout, out, globals().get("png"))
