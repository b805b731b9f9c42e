# ------------------------------------------------------------------------------
# integrator2.py  drawn second integrator leaf on IHP SG13G2
# ------------------------------------------------------------------------------
# klayout -zz -r layout/integrator2.py -rd out=GDS [-rd png=PNG]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import new_layout, rect, via, label, ntap, ptap, cmim, write  # noqa: E402
from integrator1 import (SLOTS, row_width, mos_row, fan_out, lane, tap23, tap34,  # noqa: E402
                         band_via, unit_row, draw_switches, riser,
                         assemble, caps_cut, caps_mim, caps_ring, caps_snap)


# ================================================================ ota2 and its CMFB
OTA_XC      = 36.0      # symmetry axis of pair, sinks, cascodes and sources
OTA_TOP     = 61.0      # top edge, where every pin stub ends

Y_SINK      = 2.6       # sink row, gates up
Y_NROW      = 17.0      # NMOS cascodes, bias and CMFB switches
Y_PROW      = 31.6      # PMOS sources, cascodes and bias
Y_PAIR      = 45.4      # input pair with the tail halves beside it

# left lanes, from the edge inwards
X_AVSS      = (0.3, 2.3)
X_AVDD      = (3.0, 4.6)
X_IBP       = 5.4
X_CMGATE    = 6.4
X_IBN       = 7.4
X_VCP       = 18.0
X_OTAN      = 21.6      # output lane in the gap between the pair well and the tail well
X_VCN       = 22.5
X_FN        = (30.6, 32.9)
X_OTAN_LOW  = 34.4      # cascode drains up to the PMOS cascodes
X_SUMN      = 34.0

# right side of the core
X_AVDD_R    = (61.9, 63.1)
X_IBN_R     = 52.0

# CMFB switches, lanes and capacitors
X_SW1       = 70.0
X_SW2       = 77.0
X_IBP_R     = 82.0
X_CAP       = 88.0
CM_LANES    = {"outp": 64.0, "outn": 65.5, "vcm": 67.0, "stp": 68.5, "stn": 70.0,
               "p1b": 71.5, "p2b": 73.0, "p1": 74.5, "p2": 76.0, "cmsense": 77.5,
               "sbp": 79.0, "sbn": 80.5}


def mirror(x):
    return 2 * OTA_XC - x


def pin_stub(cell, pins, net, x, y_lane, w=0.6):
    """Metal3 lane top to a Metal2 stub that ends on the top edge."""
    h = w / 2
    via(cell, x - h + 0.05, y_lane - 0.2, x + h - 0.05, y_lane + 0.2, "Metal2", "Metal3")
    rect(cell, "Metal2", x - h, y_lane - 0.3, x + h, OTA_TOP)
    pins.append((net, x - h, y_lane - 0.3, x + h, OTA_TOP))


def mid(t):
    return (t[1] + t[3]) / 2


# ---------------------------------------------------------------- unit patterns
def sink_pattern():
    """Columns and gates of the sink row. A unit is one drain column with a
    finger on each side, and each finger takes the fixed (ibp) or the CMFB
    (cmgate) gate. The right half mirrors the left with fn and fp swapped,
    so the row holds seven fixed and three CMFB fingers on each side."""
    swap = {"fn": "fp", "fp": "fn"}
    half = [("fn", "ibp", "ibp"), ("fp", "ibp", "ibp"), ("fp", "ibp", "cmgate"),
            ("fn", "cmgate", "ibp"), ("fn", "cmgate", "ibp")]
    units = half + [(swap[d], b, a) for d, a, b in reversed(half)]
    cols, gates = ["avss", "avss"], ["avss"]
    for drain, left, right in units:
        cols += [drain, "avss"]
        gates += [left, right]
    cols.append("avss")
    gates.append("avss")
    return cols, gates


# ABBAA mirrored with A and B swapped, the closest pair of centroids that
# ten two-finger units allow.
PAIR_UNITS  = "ABBAABBAAB"


# ---------------------------------------------------------------- part cell
def draw_ota(ly):
    cell = ly.create_cell("ota2_part_body")
    pins = []
    xc = OTA_XC

    # ---------------------------------------------------------------- sinks
    cols, gates = sink_pattern()
    sink_w = row_width(len(gates), 2)
    x_sink = xc - sink_w / 2
    sk = mos_row(cell, "nmosHV", 2, 10, cols, gates, x_sink, Y_SINK, "top",
                 {"ibp": 0, "cmgate": 1},
                 [("avss", *SLOTS[0], X_AVSS[0] + 0.2, None), ("fn", *SLOTS[1], None, None),
                  ("fp", *SLOTS[2], None, None)],
                 {"ibp": (X_IBP - 0.3, X_IBP_R + 0.3), "cmgate": (X_CMGATE - 0.3, None)})

    # substrate ties below and above the sinks, the upper one on to the CMFB switches
    y_tie = Y_SINK + 12.4
    ptap(cell, x_sink, Y_SINK - 2.0, sink_w, 1.0)
    ptap(cell, x_sink, y_tie, X_SW2 + 4.0 - x_sink, 1.0)
    for yt, x2 in ((Y_SINK - 2.0, x_sink + 1.0), (y_tie, X_SW2 + 4.0)):
        rect(cell, "Metal1", X_AVSS[0] + 0.2, yt + 0.16, x2, yt + 0.84)
        via(cell, X_AVSS[0] + 0.4, yt + 0.25, X_AVSS[1] - 0.4, yt + 0.75, "Metal1", "Metal3")

    # ---------------------------------------------------------------- NMOS row
    kw = row_width(3, 1.2)
    x_kn = xc - 0.9 - kw
    x_kp = xc + 0.9
    kn = mos_row(cell, "nmosHV", 1.2, 10, ["fn", "otan", "fn", "otan"], ["vcn"] * 3, x_kn, Y_NROW,
                 "top", {"vcn": 0}, [("fn", *SLOTS[0], None, None), ("otan", *SLOTS[2], None, None)],
                 {"vcn": (19.5, x_kp + kw)})
    kp = mos_row(cell, "nmosHV", 1.2, 10, ["otap", "fp", "otap", "fp"], ["vcn"] * 3, x_kp, Y_NROW,
                 "top", {"vcn": 0}, [("fp", *SLOTS[0], None, None), ("otap", *SLOTS[2], None, None)])

    # ibp diode with the vcp sink beside it, weak vcn diode
    nb = mos_row(cell, "nmosHV", 2, 10, ["ibp", "avss", "vcp"], ["ibp", "ibp"], 12.0, Y_NROW,
                 "top", {"ibp": 0}, [("vcp", *SLOTS[1], None, X_VCP + 0.3)], {"ibp": (X_IBP - 0.3, None)})
    a, b = nb["cols"][1]
    rect(cell, "Metal1", a, y_tie + 0.5, b, Y_NROW + 0.1)
    nc = mos_row(cell, "nmosHV", 1.4, 0.5, ["vcn", "avss"], ["vcn"], 19.5, Y_NROW + 9.5,
                 "top", {"vcn": 0})
    a, b = nc["cols"][1]
    rect(cell, "Metal1", a, y_tie + 0.5, b, Y_NROW + 9.6)

    # CMFB NMOS switches
    y_sw = Y_NROW + 9.4
    sw1 = mos_row(cell, "nmosHV", 0.45, 0.6, ["outp", "stp", "vcm", "stn", "outn"],
                  ["p1", "p2", "p2", "p1"], X_SW1, y_sw, "top", {"p1": 0, "p2": 1},
                  track_ext={"p1": (X_SW1, X_SW2 + 3.7), "p2": (X_SW1, X_SW2 + 3.7)})
    sw2 = mos_row(cell, "nmosHV", 0.45, 0.6, ["cmsense", "sbp", "ibp", "sbn", "cmsense"],
                  ["p1", "p2", "p2", "p1"], X_SW2, y_sw, "top", {"p1": 0, "p2": 1})
    lanes_left = {net: (CM_LANES[net] - 0.3, None) for net in ("outp", "stp", "vcm", "stn", "outn")}
    n_fan = fan_out(cell, sw1, {"outp": 0, "stp": 1, "vcm": 2, "stn": 3, "outn": 4}, y_sw - 0.6,
                    ext=lanes_left)
    c_fan = fan_out(cell, sw2, {"cmsense": 0, "sbp": 1, "ibp": 2, "sbn": 3}, y_sw - 0.6,
                    ext={"ibp": (None, X_IBP_R + 0.3), "sbp": (None, CM_LANES["sbp"] + 0.3),
                         "sbn": (None, CM_LANES["sbn"] + 0.3)})

    # ---------------------------------------------------------------- PMOS row
    uw = row_width(7, 1)
    vw = row_width(3, 0.5)
    x_vn = xc - 0.5 - vw
    x_vp = xc + 0.5
    x_un = x_vn - 1.0 - uw
    x_up = x_vp + vw + 1.0
    un_cols = ["avdd"] + ["avdd" if k % 2 else "un" for k in range(1, 8)]
    up_cols = list(reversed(["avdd"] + ["avdd" if k % 2 else "up" for k in range(1, 8)]))
    un = mos_row(cell, "pmosHV", 1, 10, un_cols, ["avdd"] + ["ibn"] * 6, x_un, Y_PROW, "top",
                 {"ibn": 1}, [("avdd", *SLOTS[0], X_AVDD[0], None), ("un", *SLOTS[1], None, x_vn + 1)],
                 {"ibn": (X_IBN - 0.3, None)})
    up = mos_row(cell, "pmosHV", 1, 10, up_cols, ["ibn"] * 6 + ["avdd"], x_up, Y_PROW, "top",
                 {"ibn": 1}, [("avdd", *SLOTS[0], None, X_AVDD_R[1]), ("up", *SLOTS[1], x_vp + vw - 1, None)],
                 {"ibn": (None, X_IBN_R + 0.3)})
    vn = mos_row(cell, "pmosHV", 0.5, 10, ["un", "otan", "un", "otan"], ["vcp"] * 3, x_vn, Y_PROW, "top",
                 {"vcp": 0}, [("un", *SLOTS[1], None, None), ("otan", *SLOTS[2], X_OTAN - 0.3, None)],
                 {"vcp": (X_VCP - 0.3, x_vp + vw)})
    vp = mos_row(cell, "pmosHV", 0.5, 10, ["otap", "up", "otap", "up"], ["vcp"] * 3, x_vp, Y_PROW, "top",
                 {"vcp": 0}, [("up", *SLOTS[1], None, None), ("otap", *SLOTS[2], None, mirror(X_OTAN) + 0.3)])
    # the ibn track joins over the cascodes
    rect(cell, "Metal2", un["tracks"]["ibn"][0], un["tracks"]["ibn"][1], up["tracks"]["ibn"][2],
         un["tracks"]["ibn"][3])

    # ibn diode with the vcn source beside it, weak vcp diode
    pb = mos_row(cell, "pmosHV", 1, 10, ["ibn", "avdd", "vcn"], ["ibn", "ibn"], 14.0, Y_PROW,
                 "top", {"ibn": 0}, [("avdd", *SLOTS[0], X_AVDD[0], None), ("vcn", *SLOTS[1], None, X_VCN + 0.3)],
                 {"ibn": (X_IBN - 0.3, None)})
    pq = mos_row(cell, "pmosHV", 1, 1.4, ["vcp", "avdd"], ["vcp"], 18.5, Y_PROW + 8.6, "top",
                 {"vcp": 0}, track_ext={"vcp": (X_VCP - 0.3, None)})
    fan_out(cell, pq, {"avdd": 0}, Y_PROW + 8.0, ext={"avdd": (X_AVDD[0], None)})

    # CMFB PMOS switches
    y_psw = Y_PROW + 8.8
    psw = mos_row(cell, "pmosHV", 0.4, 1.2, ["outp", "stp", "vcm", "stn", "outn"],
                  ["p1b", "p2b", "p2b", "p1b"], X_SW1, y_psw, "top", {"p1b": 0, "p2b": 1},
                  track_ext={"p1b": (None, CM_LANES["p2b"] + 0.3), "p2b": (X_SW1, CM_LANES["p2b"] + 0.3)})
    p_fan = fan_out(cell, psw, {"outp": 0, "stp": 1, "vcm": 2, "stn": 3, "outn": 4}, y_psw - 0.6,
                    ext=lanes_left)

    # ---------------------------------------------------------------- input pair
    pw = row_width(2 * len(PAIR_UNITS) + 2, 0.6)
    x_pair = xc - pw / 2
    tw = row_width(5, 1)
    x_tl = 11.0
    x_tr = mirror(x_tl + tw)
    cols, gates = unit_row(PAIR_UNITS, "tail", {"A": "fn", "B": "fp"}, {"A": "sumn", "B": "sump"}, "tail")
    pr = mos_row(cell, "pmosHV", 0.6, 10, cols, gates, x_pair, Y_PAIR, "top", {"sumn": 0, "sump": 1},
                 [("tail", *SLOTS[0], x_tl, x_tr + tw), ("fn", *SLOTS[1], None, None),
                  ("fp", *SLOTS[2], None, None)])

    # pair well, tied to tail
    x_wl, x_wr = x_pair - 2.0, x_pair + pw + 1.0
    for xt in (x_wl, x_wr):
        ntap(cell, xt, Y_PAIR + 0.5, 1.0, 9.0)
        via(cell, xt + 0.3, Y_PAIR + SLOTS[0][0], xt + 0.7, Y_PAIR + SLOTS[0][1], "Metal1", "Metal2")
    rect(cell, "NWell", x_wl - 0.62, Y_PAIR - 0.8, x_wr + 1.62, Y_PAIR + 10.62)

    # tail halves, four fingers and an outer dummy each
    tl_cols = ["avdd"] + ["avdd" if k % 2 else "tail" for k in range(1, 6)]
    tl = mos_row(cell, "pmosHV", 1, 10, tl_cols, ["avdd"] + ["ibn"] * 4, x_tl, Y_PAIR, "top",
                 {"ibn": 0}, [("tail", *SLOTS[0], None, None), ("avdd", *SLOTS[1], X_AVDD[0], None)],
                 {"ibn": (X_IBN - 0.3, None)})
    tr = mos_row(cell, "pmosHV", 1, 10, list(reversed(tl_cols)), ["ibn"] * 4 + ["avdd"], x_tr, Y_PAIR,
                 "top", {"ibn": 0}, [("tail", *SLOTS[0], None, None), ("avdd", *SLOTS[1], None, X_AVDD_R[1])],
                 {"ibn": (X_IBN_R - 0.3, None)})

    # ---------------------------------------------------------------- wells and ties
    y_nt = Y_PROW - 2.08
    y_nt2 = Y_PAIR + 11.6
    x_well = 11.4
    rect(cell, "NWell", x_well, Y_PROW - 2.7, X_SW1 + 5.0, Y_PROW + 10.8)
    rect(cell, "NWell", x_tl - 0.62, Y_PROW - 2.7, x_wl - 0.62 - 2.2, y_nt2 + 1.7)
    rect(cell, "NWell", x_wr + 1.62 + 2.2, Y_PROW - 2.7, x_tr + tw + 0.62, y_nt2 + 1.7)
    ntap(cell, x_well + 0.6, y_nt, X_SW1 + 4.0 - x_well - 0.6, 1.0)
    rect(cell, "Metal1", X_AVDD[0], y_nt + 0.16, X_SW1 + 4.0, y_nt + 0.84)
    ntap(cell, x_tl, y_nt2, tw, 1.0)
    ntap(cell, x_tr, y_nt2, tw, 1.0)
    rect(cell, "Metal1", X_AVDD[0], y_nt2 + 0.16, x_tl + tw - 0.1, y_nt2 + 0.84)
    rect(cell, "Metal1", x_tr + 0.1, y_nt2 + 0.16, X_AVDD_R[1], y_nt2 + 0.84)
    rect(cell, "ThickGateOx", 8.6, 0.2, X_SW2 + 4.6, OTA_TOP - 1.6)

    # ---------------------------------------------------------------- supplies
    rect(cell, "Metal3", X_AVSS[0], 0.4, X_AVSS[1], OTA_TOP - 0.6)
    band_via(cell, X_AVSS[0] + 0.2, X_AVSS[1] - 0.2, sk["bands"]["avss"])
    pin_stub(cell, pins, "avss", sum(X_AVSS) / 2, OTA_TOP - 1.0, X_AVSS[1] - X_AVSS[0])

    for x1, x2 in (X_AVDD, X_AVDD_R):
        rect(cell, "Metal3", x1, y_nt, x2, OTA_TOP - 0.6)
        for y in (y_nt, y_nt2):
            via(cell, x1 + 0.2, y + 0.25, x2 - 0.2, y + 0.75, "Metal1", "Metal3")
        pin_stub(cell, pins, "avdd", (x1 + x2) / 2, OTA_TOP - 1.0, x2 - x1)
    for b in (un["bands"]["avdd"], tl["bands"]["avdd"]):
        band_via(cell, X_AVDD[0] + 0.2, X_AVDD[1] - 0.2, b)
    for b in (up["bands"]["avdd"], tr["bands"]["avdd"]):
        band_via(cell, X_AVDD_R[0] + 0.2, X_AVDD_R[1] - 0.2, b)
    tap23(cell, sum(X_AVDD) / 2, Y_PROW + 8.0, X_AVDD[1] - X_AVDD[0])

    # ---------------------------------------------------------------- core nets
    # fn and fp: sinks, cascode sources, pair drains
    for x in X_FN:
        for net, xl, rows in (("fn", x, (sk, kn, pr)), ("fp", mirror(x), (sk, kp, pr))):
            lane(cell, xl, sk["bands"][net][1], pr["bands"][net][3])
            for r in rows:
                b = r["bands"][net]
                via(cell, xl - 0.25, b[1] + 0.1, xl + 0.25, b[3] - 0.1, "Metal2", "Metal3")

    # outputs: cascode drains, then up the well gaps to the pins
    for net, x_low, x_up, kr, vr in (("otan", X_OTAN_LOW, X_OTAN, kn, vn),
                                     ("otap", mirror(X_OTAN_LOW), mirror(X_OTAN), kp, vp)):
        kb, vb = kr["bands"][net], vr["bands"][net]
        lane(cell, x_low, kb[1], vb[3])
        via(cell, x_low - 0.25, kb[1] + 0.1, x_low + 0.25, kb[3] - 0.1, "Metal2", "Metal3")
        via(cell, x_low - 0.25, vb[1] + 0.1, x_low + 0.25, vb[3] - 0.1, "Metal2", "Metal3")
        lane(cell, x_up, vb[1], OTA_TOP - 1.0)
        via(cell, x_up - 0.25, vb[1] + 0.1, x_up + 0.25, vb[3] - 0.1, "Metal2", "Metal3")
        pin_stub(cell, pins, net, x_up, OTA_TOP - 1.0)

    # summing nodes
    for net, x in (("sumn", X_SUMN), ("sump", mirror(X_SUMN))):
        t = pr["tracks"][net]
        lane(cell, x, mid(t), OTA_TOP - 1.0)
        tap23(cell, x, mid(t))
        pin_stub(cell, pins, net, x, OTA_TOP - 1.0)

    # bias nets
    lane(cell, X_CMGATE, mid(sk["tracks"]["cmgate"]), OTA_TOP - 1.0)
    tap23(cell, X_CMGATE, mid(sk["tracks"]["cmgate"]))
    pin_stub(cell, pins, "cmgate", X_CMGATE, OTA_TOP - 1.0)

    lane(cell, X_IBP, mid(sk["tracks"]["ibp"]), OTA_TOP - 1.0)
    for t in (sk["tracks"]["ibp"], nb["tracks"]["ibp"]):
        tap23(cell, X_IBP, mid(t))
    pin_stub(cell, pins, "ibp", X_IBP, OTA_TOP - 1.0)
    lane(cell, X_IBP_R, mid(sk["tracks"]["ibp"]), c_fan["ibp"])
    tap23(cell, X_IBP_R, mid(sk["tracks"]["ibp"]))
    tap23(cell, X_IBP_R, c_fan["ibp"])

    lane(cell, X_IBN, mid(pb["tracks"]["ibn"]), OTA_TOP - 1.0)
    for t in (pb["tracks"]["ibn"], un["tracks"]["ibn"], tl["tracks"]["ibn"]):
        tap23(cell, X_IBN, mid(t))
    pin_stub(cell, pins, "ibn", X_IBN, OTA_TOP - 1.0)
    lane(cell, X_IBN_R, mid(up["tracks"]["ibn"]), mid(tr["tracks"]["ibn"]))
    tap23(cell, X_IBN_R, mid(up["tracks"]["ibn"]))
    tap23(cell, X_IBN_R, mid(tr["tracks"]["ibn"]))

    lane(cell, X_VCP, mid(nb["bands"]["vcp"]), mid(pq["tracks"]["vcp"]))
    tap23(cell, X_VCP, mid(nb["bands"]["vcp"]))
    tap23(cell, X_VCP, mid(pq["tracks"]["vcp"]))

    lane(cell, X_VCN, mid(kn["tracks"]["vcn"]), mid(pb["bands"]["vcn"]))
    tap23(cell, X_VCN, mid(kn["tracks"]["vcn"]))
    tap23(cell, X_VCN, mid(pb["bands"]["vcn"]))

    # ---------------------------------------------------------------- capacitors
    # sense (10 um) and sampling (7 um) capacitors of ota2_cmfb, in a column
    caps = {}
    for name, y0, s in (("ccp", 2.0, 10), ("ccn", 14.0, 10), ("csp", 26.0, 7), ("csn", 35.0, 7)):
        cmim(cell, s, s, X_CAP, y0)
        # bottom plate tab with Via4
        rect(cell, "Metal5", X_CAP - 1.9, y0 + 1.0, X_CAP - 0.5, y0 + 2.0)
        via(cell, X_CAP - 1.6, y0 + 1.3, X_CAP - 1.2, y0 + 1.7, "Metal4", "Metal5")
        # top plate out to a TopVia1 beside the bottom plate
        yt = y0 + s - 2.0
        rect(cell, "TopMetal1", X_CAP - 4.6, yt - 1.0, X_CAP + 1.5, yt + 1.0)
        via(cell, X_CAP - 3.5, yt - 0.21, X_CAP - 3.08, yt + 0.21, "Metal4", "TopMetal1")
        caps[name] = (y0 + 1.5, yt)

    # ---------------------------------------------------------------- CMFB nets
    def to_cap(net, y, x_end):
        x = CM_LANES[net]
        tap34(cell, x, y)
        rect(cell, "Metal4", x - 0.3, y - 0.3, x_end, y + 0.3)

    bottom_end, top_end = X_CAP - 1.1, X_CAP - 2.9

    # outputs sensed by the CMFB
    for net, cap in (("outp", "ccp"), ("outn", "ccn")):
        x = CM_LANES[net]
        lane(cell, x, caps[cap][0], OTA_TOP - 1.0)
        to_cap(net, caps[cap][0], bottom_end)
        tap23(cell, x, n_fan[net])
        tap23(cell, x, p_fan[net])
        pin_stub(cell, pins, net, x, OTA_TOP - 1.0)

    # sampling capacitor bottoms
    for net, cap in (("stp", "csp"), ("stn", "csn")):
        x = CM_LANES[net]
        lane(cell, x, min(caps[cap][0], n_fan[net]), max(caps[cap][0], p_fan[net]))
        to_cap(net, caps[cap][0], bottom_end)
        tap23(cell, x, n_fan[net])
        tap23(cell, x, p_fan[net])

    x = CM_LANES["vcm"]
    lane(cell, x, n_fan["vcm"], OTA_TOP - 1.0)
    tap23(cell, x, n_fan["vcm"])
    tap23(cell, x, p_fan["vcm"])
    pin_stub(cell, pins, "vcm", x, OTA_TOP - 1.0)

    # sense node and sampling capacitor tops
    x = CM_LANES["cmsense"]
    lane(cell, x, caps["ccp"][1], OTA_TOP - 1.0)
    to_cap("cmsense", caps["ccp"][1], top_end)
    to_cap("cmsense", caps["ccn"][1], top_end)
    tap23(cell, x, c_fan["cmsense"])
    pin_stub(cell, pins, "cmsense", x, OTA_TOP - 1.0)
    for net, cap in (("sbp", "csp"), ("sbn", "csn")):
        x = CM_LANES[net]
        lane(cell, x, c_fan[net], caps[cap][1])
        tap23(cell, x, c_fan[net])
        to_cap(net, caps[cap][1], top_end)

    # clocks
    for net, r in (("p1", sw1), ("p2", sw1), ("p1b", psw), ("p2b", psw)):
        x = CM_LANES[net]
        t = r["tracks"][net]
        lane(cell, x, mid(t), OTA_TOP - 1.0)
        tap23(cell, x, mid(t))
        pin_stub(cell, pins, net, x, OTA_TOP - 1.0)

    return cell, pins


# ================================================================ capacitor array
# Six capacitors in two rows of three inside a ring of dummies, each pair
# placed point-symmetric about the array centre so that its two halves share
# one centroid. Top row first.
CINT_SIDE   = 14.99
CS_SIDE     = 12.855
CREF_SIDE   = 8.42
CAPS_PATTERN = [("Crefa", "Csp", "Cintn"), ("Cintp", "Csn", "Crefb")]
ARRAY_CAPS  = {"Cintp": ("sump", "outp", CINT_SIDE), "Cintn": ("sumn", "outn", CINT_SIDE),
               "Csp":   ("tsp",  "bsp",  CS_SIDE),   "Csn":   ("tsn",  "bsn",  CS_SIDE),
               "Crefa": ("tra",  "bra",  CREF_SIDE), "Crefb": ("trb",  "brb",  CREF_SIDE)}

CAPS_SLOT   = CINT_SIDE + 1.2   # Metal5 plate of the largest unit
CAPS_GAP    = 6.0               # trunk channel between columns
CAPS_ROW_GAP = 2.0
CAPS_TAB    = 1.64              # TopMetal1 minimum width
CAPS_Y0     = 1.0               # the trunks alone reach down to the part's bottom edge

# Trunks in each column gap, left to right, with the offset of each from
# the gap's left edge. Gaps 0 and 3 and gaps 1 and 2 are each other's image
# under the half turn that maps every capacitor on its partner, so both
# sides see the same wiring. Top-plate trunks sit next to their own
# capacitor, because TopMetal1 needs 1.64 um to the next plate.
CAPS_TRUNKS = [{"sump": 3.6, "tra": 4.8},
               {"outp": 1.2, "bra": 2.4, "bsp": 3.6, "tsn": 4.8},
               {"tsp": 1.2, "bsn": 2.4, "brb": 3.6, "outn": 4.8},
               {"trb": 1.2, "sumn": 2.4}]
# tab height of each net above its slot's bottom edge
CAPS_TAB_Y  = {"sump": 11.0, "tra": 11.0, "outp": 4.0, "bra": 4.0, "tsn": 11.0, "bsp": 7.5,
               "tsp": 5.19, "bsn": 8.69, "brb": 12.19, "outn": 12.19, "trb": 5.19, "sumn": 5.19}


def draw_caps(ly):
    cell = ly.create_cell("caps2_part_body")
    pins = []
    pitch_x = CAPS_SLOT + CAPS_GAP
    pitch_y = CAPS_SLOT + CAPS_ROW_GAP

    def slot(j, i):
        return (j + 1) * pitch_x, CAPS_Y0 + (i + 1) * pitch_y

    def gap_left(k):
        return slot(k - 1, 0)[0] + CAPS_SLOT

    # dummy ring, both plates on avss
    ring = [(j, i) for j in range(-1, 4) for i in range(-1, 3) if j in (-1, 3) or i in (-1, 2)]
    caps_ring(cell, slot, ring, CINT_SIDE, CINT_SIDE, CAPS_SLOT)
    half = CAPS_SLOT / 2

    # ring to avss
    sx, sy = slot(-1, -1)
    cx = sx + half
    via(cell, cx - 0.6, sy + half - 0.6, cx + 0.6, sy + half + 0.6, "Metal4", "Metal5")
    rect(cell, "Metal4", cx - 1.0, 0.0, cx + 1.0, sy + half + 0.9)
    pins.append(("avss", cx - 1.0, 0.0, cx + 1.0, sy + half + 0.9))

    # active units and their tabs into the gaps
    taps = {}
    for r, row in enumerate(CAPS_PATTERN):
        i = 1 - r
        for c, name in enumerate(row):
            top, bottom, side = ARRAY_CAPS[name]
            sx, sy = slot(c, i)
            offset = caps_snap((CINT_SIDE - side) / 2)
            unit = caps_mim(cell, side, side, sx + 0.6 + offset, sy + 0.6 + offset)
            for net, plate in ((top, "tm1"), (bottom, "m5")):
                k = next(g for g, trunks in enumerate(CAPS_TRUNKS) if net in trunks)
                tx = gap_left(k) + CAPS_TRUNKS[k][net]
                ty = sy + CAPS_TAB_Y[net]
                box = unit[plate]
                if plate == "tm1":
                    x1, x2 = (tx - 0.82, box.left + 1.0) if k == c else (box.right - 1.0, tx + 0.82)
                    rect(cell, "TopMetal1", x1, ty - CAPS_TAB / 2, x2, ty + CAPS_TAB / 2)
                    caps_cut(cell, tx, ty, "Metal4", "TopMetal1", 0.21)
                else:
                    x1, x2 = (tx - 0.35, box.left + 0.5) if k == c else (box.right - 0.5, tx + 0.35)
                    rect(cell, "Metal5", x1, ty - 0.35, x2, ty + 0.35)
                    caps_cut(cell, tx, ty, "Metal4", "Metal5")
                taps.setdefault((net, tx), []).append(ty)

    # trunks down to the bottom edge, where each is a pin
    for (net, tx), ys in taps.items():
        rect(cell, "Metal4", tx - 0.3, 0.0, tx + 0.3, max(ys) + 0.3)
        pins.append((net, caps_snap(tx - 0.3), 0.0, caps_snap(tx + 0.3), caps_snap(max(ys) + 0.3)))
    return cell, pins


# ================================================================ switches and steering gates
# Instances in placement order, with their nets in the order of the ports
# a b on onb (tgate) and a b out (nor2_hv).
ROW = [
    ("Xsip1",  "tgate",   "inp bsp p1d p1db"),
    ("Xsin1",  "tgate",   "inn bsn p1d p1db"),
    ("Xsb2",   "tgate",   "bsp bsn p2d p2db"),
    ("Xrba1",  "tgate",   "vrefn bra p1d p1db"),
    ("Xrba2",  "tgate",   "vrefp bra p2d p2db"),
    ("Xrbb1",  "tgate",   "vrefp brb p1d p1db"),
    ("Xrbb2",  "tgate",   "vrefn brb p2d p2db"),
    ("gap",    0.8,       ""),
    ("Xgd",    "nor2_hv", "p2b db ptd"),
    ("Xgdb",   "nor2_hv", "p2b d ptdb"),
]
PORTS = {"tgate": "a b on onb", "nor2_hv": "a b out"}

# Summing-node switches of two 5 um fingers, nets in the order a b on, with
# the terminal on the cell edge. Every second cell is mirrored so that
# risers of one net meet.
SUMMING = [
    ("Xtsp1", "tsp vcm p1",    2, "a"),
    ("Xtsp2", "tsp sump p2",   2, "a"),
    ("Xrtap", "tra sump ptd",  2, "b"),
    ("Xrtbp", "trb sump ptdb", 2, "b"),
    ("Xrta1", "tra vcm p1",    2, "b"),
    ("Xrtb1", "trb vcm p1",    2, "b"),
    ("Xrtan", "tra sumn ptdb", 2, "b"),
    ("Xrtbn", "trb sumn ptd",  2, "b"),
    ("Xtsn2", "tsn sumn p2",   2, "a"),
    ("Xtsn1", "tsn vcm p1",    2, "a"),
]
# Metal3 rows over the summing switches, from the bottom, with the clocks
# under an avss shield and vcm rows between tra, trb and the summing nodes.
Y_SUMMING   = 12.0
SUMMING_ROW = {"p1": [0], "p2": [1], "ptd": [2], "ptdb": [3], "avss": [4],
               "tsp": [5], "tsn": [5], "sump": [6], "sumn": [6],
               "vcm": [7, 9], "tra": [8], "trb": [10]}
# cell whose riser of each net is the pin, p2 has its own stub on the left
SUMMING_PIN = {"p1": 0, "tsp": 0, "sump": 1, "tra": 2, "trb": 5, "sumn": 8, "tsn": 9, "vcm": 9}


# ================================================================ leaf
LEAF_PORTS = ("avdd avss inp inn vrefp vrefn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db d db "
              "ibn ibp otap otan cmsense cmgate sump sumn").split()

# Clocks next to the switch part, the summing-side nets next to the
# capacitor array with wide spaces between the two sides, and each side's
# outputs beside its own summing-side tracks.
TRACKS = ("avss p1 p1b p1d p1db p2 p2b p2d p2db d db ibn ibp avdd inp inn vrefp vrefn "
          "bsp bsn bra brb cmsense cmgate otan outn | tsn | sumn | trb | vcm | tra | sump | tsp "
          "| outp otap").split()


def integrator2_leaf(ly):
    top = ly.create_cell("integrator2_leaf")
    ota, ota_pins = draw_ota(ly)
    switches, switch_pins = draw_switches(ly, "switches2_part_body", ROW, SUMMING, SUMMING_ROW, SUMMING_PIN, set())
    caps, caps_pins = draw_caps(ly)

    tracks, _ = assemble(top, switches, switch_pins, ota, ota_pins, caps, caps_pins, TRACKS)

    # port labels on the tracks
    for net in LEAF_PORTS:
        x1, y1, x2, y2 = tracks[net]
        label(top, "Metal3", x1 + 0.3, (y1 + y2) / 2, net)
    return top


# ---------------------------------------------------------------- main
layout = new_layout()
integrator2_leaf(layout)
write(layout, out, globals().get("png"))
