# ------------------------------------------------------------------------------
# primitives.py  drawing primitives shared by the leaf scripts on IHP SG13G2
# ------------------------------------------------------------------------------
# Rectangles, wires, via stacks, labels and kit PCell placement. Each leaf
# script in layout/ does its own placement and wiring with these.
import pya

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
     "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
     "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
     "pSD": (14, 0), "nSD": (7, 0), "ThickGateOx": (44, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, cut space, enclosure below, enclosure above (endcap on all sides)
CUT_RULE = {"Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
            "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05),
            "TopVia1": (0.42, 0.42, 0.10, 0.42)}


def new_layout():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is missing: set KLAYOUT_PATH to "
                         "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def rect(cell, layer, x1, y1, x2, y2):
    ly = cell.layout()
    cell.shapes(ly.layer(*L[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, w):
    """A straight axis-parallel wire of width w from (x1,y1) to (x2,y2)."""
    h = w / 2
    rect(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def _cuts(cell, cut, x1, y1, x2, y2):
    a, s, _, _ = CUT_RULE[cut]
    nx = max(1, int((x2 - x1 + s) // (a + s)))
    ny = max(1, int((y2 - y1 + s) // (a + s)))
    if nx > 3 and ny > 3 and cut != "TopVia1":
        # arrays beyond 3 x 3 cuts need the wider space of Vn.b1
        s = 0.29
        nx = max(1, int((x2 - x1 + s) // (a + s)))
        ny = max(1, int((y2 - y1 + s) // (a + s)))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    x0 = cx - (nx * a + (nx - 1) * s) / 2
    y0 = cy - (ny * a + (ny - 1) * s) / 2
    for i in range(nx):
        for j in range(ny):
            xa, ya = x0 + i * (a + s), y0 + j * (a + s)
            rect(cell, cut, xa, ya, xa + a, ya + a)
    return (x0, y0, x0 + nx * a + (nx - 1) * s, y0 + ny * a + (ny - 1) * s)


def via(cell, x1, y1, x2, y2, lo, hi):
    """Cuts from metal lo up to metal hi over the field (x1,y1,x2,y2), with
    each metal enclosing its cuts by the endcap rule on every side."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j):
        cut = CUTS[k]
        a, s, eb, ea = CUT_RULE[cut]
        g = _cuts(cell, cut, x1, y1, x2, y2)
        rect(cell, METALS[k], g[0] - eb, g[1] - eb, g[2] + eb, g[3] + eb)
        rect(cell, METALS[k + 1], g[0] - ea, g[1] - ea, g[2] + ea, g[3] + ea)
        if i < k + 1 < j:
            # a landing between two cuts must still meet the minimum area
            cx, cy = (g[0] + g[2]) / 2, (g[1] + g[3]) / 2
            rect(cell, METALS[k + 1], cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)


def label(cell, metal, x, y, name):
    """A port label on metal (text on datatype 25), in the cell given."""
    ly = cell.layout()
    cell.shapes(ly.layer(L[metal][0], 25)).insert(pya.DText(name, x, y))


def mos(cell, kind, w, l, ng, x, y):
    """Places one kit PCell (nmosHV or pmosHV) with its origin at (x, y).
    Returns its geometry: cols, the S/D Metal1 columns left to right as
    (x1, x2) (even index = first terminal, odd = second), gates as (x1, x2),
    wf the finger width, y0 the active bottom."""
    ly = cell.layout()
    pc = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x, y))))
    m1 = sorted((s.dbox for s in pc.shapes(ly.layer(8, 0)).each()), key=lambda b: b.left)
    gp = sorted((s.dbox for s in pc.shapes(ly.layer(5, 0)).each()), key=lambda b: b.left)
    return {"cols": [(b.left + x, b.right + x) for b in m1],
            "gates": [(b.left + x, b.right + x) for b in gp],
            "wf": w / ng, "y0": y, "x": x, "bbox": pc.dbbox().moved(pya.DVector(x, y))}


def gate_contact(cell, g, top=True, m1_width=0.34):
    """Joins all gates of one device by a poly bar beyond the end of the
    active area (above it when top), with one contact over each gate and a
    Metal1 bar over the contacts. Returns the Metal1 bar (x1, y1, x2, y2)."""
    ga, gb = g["gates"][0][0], g["gates"][-1][1]
    if top:
        p1 = g["y0"] + g["wf"] + 0.18
        p2 = p1 + 0.34
    else:
        p2 = g["y0"] - 0.18
        p1 = p2 - 0.34
    rect(cell, "GatPoly", ga, p1, gb, p2)
    cy = (p1 + p2) / 2
    for (a, b) in g["gates"]:
        cx = (a + b) / 2
        rect(cell, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    h = m1_width / 2
    mx1, mx2 = (g["gates"][0][0] + g["gates"][0][1]) / 2 - 0.13, (g["gates"][-1][0] + g["gates"][-1][1]) / 2 + 0.13
    rect(cell, "Metal1", mx1, cy - h, mx2, cy + h)
    return (mx1, cy - h, mx2, cy + h)


def sd_strap(cell, g, parity, y1, y2, x_ext=0.0):
    """Via1 from every column of one parity (0: first terminal, 1: second)
    between heights y1 and y2 (inside the finger), and a Metal2 bar across
    the device joining them. Returns the Metal2 bar (x1, y1, x2, y2)."""
    xs = []
    for i, (a, b) in enumerate(g["cols"]):
        if i % 2 == parity:
            c = (a + b) / 2
            via(cell, c - 0.095, y1, c + 0.095, y2, "Metal1", "Metal2")
            xs.append(c)
    x1, x2 = g["cols"][0][0] - x_ext, g["cols"][-1][1] + x_ext
    rect(cell, "Metal2", x1, y1 - 0.05, x2, y2 + 0.05)
    return (x1, y1 - 0.05, x2, y2 + 0.05)


def ptap(cell, x, y, w=1.0, l=1.0):
    ly = cell.layout()
    pc = ly.create_cell("ptap1", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x, y))))


def ntap(cell, x, y, w=1.0, l=1.0):
    ly = cell.layout()
    pc = ly.create_cell("ntap1", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x, y))))


def cmim(cell, w, l, x, y):
    """One kit MIM with its lower-left plate corner at (x, y): bottom plate on
    Metal5, top plate on TopMetal1 (the first terminal in the netlist)."""
    ly = cell.layout()
    pc = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return pc.dbbox().moved(pya.DVector(x, y))


def via12(cell, x, y):
    via(cell, x - 0.095, y - 0.095, x + 0.095, y + 0.095, "Metal1", "Metal2")


def via23(cell, x, y):
    via(cell, x - 0.095, y - 0.095, x + 0.095, y + 0.095, "Metal2", "Metal3")


def stack(cell, x, y, top):
    """Via2 up to Via4 at one point. The Metal3 and Metal4 landings are
    drawn 0.4 um square to meet the minimum area of 0.144 um2."""
    via(cell, x - 0.095, y - 0.095, x + 0.095, y + 0.095, "Metal2", top)
    for metal in ("Metal3", "Metal4"):
        rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def write(ly, out, png=None):
    """Writes the layout to out, and when png is given a picture of it."""
    ly.write(out)
    if png:
        view = pya.LayoutView()
        view.load_layout(out, "sg13g2")
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 800, 600)
