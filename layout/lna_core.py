"""lna_core drawn with klayout.db from the sky130A layers.

    python3 layout/lna_core.py build/layout/lna_core.gds [--png doc/lna_core.png]

writes the GDS, and beside it lna_core.figures with the figures of the drawn geometry."""
import argparse
import os
import klayout.db as db

UM = 1000  # database units per um
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "capm": (89, 44),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut between METALS[i] and METALS[i+1]: name, size, space, and the larger metal enclosure on
# the long sides and the short sides of a cut row
CUTS = [("mcon", 0.17, 0.19, 0.03, 0.06), ("via", 0.15, 0.17, 0.055, 0.085),
        ("via2", 0.2, 0.2, 0.065, 0.085), ("via3", 0.2, 0.2, 0.065, 0.09),
        ("via4", 0.8, 0.8, 0.31, 0.31)]


def ncut(length, size, space):
    """Cuts of this size and space in a row of this length, at least one, as Drawing.cuts places them."""
    return max(1, int((length - size) / (size + space) + 1e-6) + 1)


class Drawing:
    """One cell and the few shapes the core needs."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / UM
        self.cell = self.layout.create_cell(name)
        self.ox, self.oy = 0.0, 0.0  # origin of the block being drawn
        self.mirror = None  # while set, every shape is drawn mirrored about x = mirror
        self.figures = {}  # figures computed from the drawn geometry, printed by main

    def box(self, layer, x1, y1, x2, y2):
        """A rectangle in the block's frame; returns it in the block's frame, as given even while
        drawing mirrored."""
        a1, a2 = sorted((x1, x2))
        b1, b2 = sorted((y1, y2))
        c1, c2 = (a1, a2) if self.mirror is None else (2 * self.mirror - a2, 2 * self.mirror - a1)
        idx = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(idx).insert(db.Box(round((c1 + self.ox) * UM), round((b1 + self.oy) * UM),
                                            round((c2 + self.ox) * UM), round((b2 + self.oy) * UM)))
        return (a1, b1, a2, b2)

    def label(self, layer, x, y, text):
        idx = self.layout.layer(*LABEL[layer])
        self.cell.shapes(idx).insert(db.Text(text, round((x + self.ox) * UM), round((y + self.oy) * UM)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred in it."""
        for x in _cut_row(x1, x2, size, space):
            for y in _cut_row(y1, y2, size, space):
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Metals lo to hi over one box, joined by cut arrays inside it."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            name, size, space, side, end = CUTS[k]
            ex, ey = (side, end) if x2 - x1 < y2 - y1 else (end, side)
            self.cuts(name, x1 + ex, y1 + ey, x2 - ex, y2 - ey, size, space)

    def mos(self, x0, y0, w, l, nf, kind="n", lvt=False):
        """nf fingers of width w and length l, gates vertical, from (x0, y0) at the lower left of
        the diffusion. The poly bus above contacts every finger. Returns the met1 strips of the
        sources and drains (even index: source) and the gate bus."""
        sd = 0.29
        xr = x0 + nf * l + (nf + 1) * sd
        yt = y0 + w
        self.box("diff", x0, y0, xr, yt)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, xr + 0.125, yt + 0.125)
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - 0.31, xr + 0.18, yt + 0.67)
        strips = []
        for i in range(nf + 1):
            xs = x0 + i * (sd + l)
            self.cuts("licon", xs + 0.06, y0 + 0.08, xs + 0.23, yt - 0.08, 0.17, 0.17)
            self.box("li", xs + 0.06, y0, xs + 0.23, yt)
            self.cuts("mcon", xs + 0.06, y0 + 0.08, xs + 0.23, yt - 0.08, 0.17, 0.19)
            n = max(1, int((w - 0.16 - 0.17) / 0.36 + 1e-6) + 1)
            ym = (y0 + yt) / 2
            strips.append(self.box("met1", xs + 0.015, ym - (n * 0.36 - 0.19) / 2 - 0.06,
                                   xs + 0.275, ym + (n * 0.36 - 0.19) / 2 + 0.06))
        for i in range(nf):
            xg = x0 + sd + i * (sd + l)
            self.box("poly", xg, y0, xg + l, yt + 0.16)
            self.box("poly", xg, y0 - 0.13, xg + l, y0)
        self.box("poly", x0 + sd, yt + 0.16, xr - sd, yt + 0.49)
        self.cuts("licon", x0 + sd + 0.08, yt + 0.24, xr - sd - 0.08, yt + 0.41, 0.17, 0.17)
        self.box("npc", x0 + sd - 0.05, yt + 0.14, xr - sd + 0.05, yt + 0.51)
        self.box("li", x0 + sd, yt + 0.24, xr - sd, yt + 0.41)
        self.cuts("mcon", x0 + sd + 0.03, yt + 0.24, xr - sd - 0.03, yt + 0.41, 0.17, 0.19)
        bus = self.box("met1", x0, yt + 0.21, xr, yt + 0.44)
        return {"s": strips[0::2], "d": strips[1::2], "g": [bus], "box": (x0, y0, xr, yt)}

    def res(self, x, y, w, l):
        """res_high_po leg of width w (0.35, 1.41 or 5.73) and body length l, vertical from (x, y),
        the lower left of the body. Returns the met1 of the lower and upper heads."""
        head = 2.08
        self.box("poly", x, y - head, x + w, y + l + head)
        self.box("polyres", x, y, x + w, y + l)
        self.box("npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
        grow = max(0.2, (1.27 - w) / 2)
        self.box("rpm", x - grow, y - head - 0.2, x + w + grow, y + l + head + 0.2)
        self.box("psdm", x - grow, y - head - 0.2, x + w + grow, y + l + head + 0.2)
        nslot = {0.35: 1, 1.41: 2, 5.73: 8}[w]
        heads = []
        for yb, yh in ((y - head, y), (y + l, y + l + head)):
            for k in range(nslot):
                xc = x + w / 2 + (k - (nslot - 1) / 2) * 0.71
                ys = yh - 2.0 if yh == y else yb
                self.box("licon", xc - 0.095, ys, xc + 0.095, ys + 2.0)
            ylo, yhi = (yb, yh + 0.08) if yh == y else (yb - 0.08, yh)
            self.box("li", x, ylo, x + w, yhi)
            self.cuts("mcon", x + 0.04, ylo + 0.1, x + w - 0.04, yhi - 0.1, 0.17, 0.19)
            heads.append(self.box("met1", x + 0.05 if w < 0.4 else x + 0.02, ylo + 0.03,
                                  x + w - (0.05 if w < 0.4 else 0.02), yhi - 0.03))
        return heads

    def mim(self, x, y, w, l, tab=True):
        """cap_mim_m3_1 of w by l with its capm lower left at (x, y). The top plate is met4 inside
        the capm; with tab, met3 runs 2 um past its right edge for the bottom plate, else the bottom
        plate is reached at its edge, and no tab adds to its capacitance to the substrate.
        Returns the top plate and the tab (or the bottom plate's met3)."""
        self.box("capm", x, y, x + w, y + l)
        plate = self.box("met3", x - 0.2, y - 0.2, x + w + (2.6 if tab else 0.2), y + l + 0.2)
        top = self.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        self.cuts("via3", x + 0.26, y + 0.26, x + w - 0.26, y + l - 0.26, 0.2, 0.2)
        return top, (x + w + 1.2, y - 0.2, x + w + 2.6, y + l + 0.2) if tab else plate

    def tap(self, x1, y1, x2, y2, kind="p", trim=0.0):
        """Substrate (p) or n-well (n) tap strip with its contacts up to met1; trim keeps the
        contacts off the strip's ends where it abuts another."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        tx, ty = (trim, 0) if x2 - x1 > y2 - y1 else (0, trim)
        self.cuts("licon", x1 + 0.12 + tx, y1 + 0.12 + ty, x2 - 0.12 - tx, y2 - 0.12 - ty, 0.17, 0.17)
        self.box("li", x1, y1, x2, y2)
        self.cuts("mcon", x1 + 0.06 + tx, y1 + 0.06 + ty, x2 - 0.06 - tx, y2 - 0.06 - ty, 0.17, 0.19)
        return self.box("met1", x1, y1, x2, y2)

    def isowell(self, x1, y1, x2, y2, bare_ends=False):
        """Isolated p-well opening (x1, y1, x2, y2): deep n-well 1.03 past it and an n-well ring from
        1.03 inside to 0.4 outside the deep n-well, tapped all round. With bare_ends the taps along
        the bottom and top stop at li, so met1 can cross the ring there. Returns the ring's met1."""
        self.box("dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
        o = 1.43
        ring = [(x1 - o, y1 - o, x2 + o, y1), (x1 - o, y2, x2 + o, y2 + o),
                (x1 - o, y1, x1, y2), (x2, y1, x2 + o, y2)]
        for r in ring:
            self.box("nwell", *r)
        t = [(x1 - o + 0.4, y1 - o + 0.4, x2 + o - 0.4, y1 - 0.4), (x1 - o + 0.4, y2 + 0.4, x2 + o - 0.4, y2 + o - 0.4),
             (x1 - o + 0.4, y1 - 0.4, x1 - 0.4, y2 + 0.4), (x2 + 0.4, y1 - 0.4, x2 + o - 0.4, y2 + 0.4)]
        straps = []
        for k, r in enumerate(t):
            if k < 2 and bare_ends:
                self.box("tap", *r)
                self.box("nsdm", r[0] - 0.125, r[1] - 0.125, r[2] + 0.125, r[3] + 0.125)
                self.cuts("licon", r[0] + 0.12, r[1] + 0.12, r[2] - 0.12, r[3] - 0.12, 0.17, 0.17)
                straps.append(self.box("li", *r))
            else:
                straps.append(self.tap(*r, kind="n", trim=0.0 if k < 2 else 0.9))
        return straps

    def keep_free(self, layers, x1, y1, x2, y2):
        """Stop if anything on these layers overlaps the box (in the cell's frame)."""
        box = db.Region(db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))
        for layer in layers:
            shapes = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            if not (shapes & box).is_empty():
                raise SystemExit(f"{layer} drawn in the room kept free at ({x1:.2f}, {y1:.2f}, {x2:.2f}, {y2:.2f})")

    def write(self, path):
        self.layout.write(path)


def _cut_row(x1, x2, size, space, group=0):
    """Left edges of as many cuts as fit in x1..x2, centred in it (Drawing.cuts places each row
    and column so); with group, every (group + 1)th cut is left out, so the row is groups of
    that many cuts."""
    n = ncut(x2 - x1, size, space)
    o = round((x1 + x2 - (n - 1) * (size + space) - size) / 2 / 0.005) * 0.005  # on the 5 nm grid
    return [o + i * (size + space) for i in range(n) if not group or i % (group + 1) != group]


def _rf_rows(d, x0, y0, nrow, nf, w=2.0, lvt=False, two=True, ext=(0.3, 0.3), taps=None, group=0,
             full=False):
    """nrow rows of nf nfet fingers (L 0.15, width w) from the lower left (x0, y0) of the first
    diffusion, the poly fingers running through all rows. Alternate rows are mirror images, so
    neighbouring rows share the gate bus between them (nrow + 1 buses, two contact rows each when
    two, else one) and face each other with their sources across one bus and their drains across
    the next. In each row a 0.4 um met2 strap runs 0.4 um in from each edge, the sources' on one
    side and the drains' on the other, and each source and drain strip has its mcon and met1 only
    under its own strap (staggered, which keeps the source and drain metal apart); a drain's li
    and licon cover only 0.6 um around its strap: the diffusion's series resistance this leaves
    (about 0.45 ohm for M1, 14 ohm for M3, by hand) is in series with the drain current and costs
    only a DC drop, while the drain's capacitance to the gate and source costs noise figure. The
    met1 buses run ext (left, right)
    past the diffusion. taps ("left", "right" or "both"): a p-tap at that row end tied to the end
    source. group: each bus's licon and mcon rows drawn in groups of that many cuts with one cut
    left out between groups, so that Magic's resistance extraction gives each group its own node
    instead of lumping the whole row at the bus's middle (design notes, "Resistance extraction:
    where the cost lies"). full: each source strip has its mcon row and met1 along the whole strip
    but the part under the drains' strap (kept off it for the drain-source capacitance), not only
    under its own strap, so that the li no longer carries the strip's current to one mcon.
    Returns the diffusion's right edge and top, the rows ({"y", "s", "d": met1 strips,
    "ss", "ds": the straps' y ranges}) and the buses' met1 y ranges."""
    sd, l = 0.29, 0.15
    G = 0.99 if two else 0.65
    pitch = w + G
    xr = x0 + nf * l + (nf + 1) * sd
    ytop = y0 + (nrow - 1) * pitch + w
    d.box("nsdm", x0 - 0.125, y0 - 0.125, xr + 0.125, ytop + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.67, xr + 0.18, ytop + 0.67)
    for i in range(nf):
        xg = x0 + sd + i * (sd + l)
        d.box("poly", xg, y0 - G + 0.16, xg + l, ytop + G - 0.16)
    buses = []
    for k in range(nrow + 1):
        yb = y0 - G + k * pitch
        a, b = x0 + sd, xr - sd
        d.box("poly", a, yb + 0.16, b, yb + G - 0.16)
        d.box("npc", a - 0.05, yb + 0.14, b + 0.05, yb + G - 0.14)
        d.box("li", a, yb + 0.23, b, yb + G - 0.23)
        for lc, mc in ((0.24, 0.23), (G - 0.41, G - 0.40)) if two else ((0.24, 0.24),):
            for layer, e, y, space in (("licon", 0.08, lc, 0.17), ("mcon", 0.03, mc, 0.19)):
                for c in _cut_row(a + e, b - e, 0.17, space, group):
                    d.box(layer, c, yb + y, c + 0.17, yb + y + 0.17)
        buses.append(d.box("met1", x0 - ext[0], yb + 0.20, xr + ext[1], yb + G - 0.20)[1::2])
    rows = []
    for r in range(nrow):
        y = y0 + r * pitch
        d.box("diff", x0, y, xr, y + w)
        lo, hi = (y + 0.4, y + 0.8), (y + w - 0.8, y + w - 0.4)
        row = {"y": y, "s": [], "d": [], "ss": lo if r % 2 == 0 else hi, "ds": hi if r % 2 == 0 else lo}
        for i in range(nf + 1):
            xs = x0 + i * (sd + l)
            kind = "s" if i % 2 == 0 else "d"
            h1, h2 = row["ss" if kind == "s" else "ds"]
            c1, c2 = (y, y + w) if kind == "s" else (h1 - 0.1, h2 + 0.1)
            d.cuts("licon", xs + 0.06, c1 + 0.08, xs + 0.23, c2 - 0.08, 0.17, 0.17)
            d.box("li", xs + 0.06, c1, xs + 0.23, c2)
            m1, m2 = h1, h2
            if full and kind == "s":  # all the strip but the part under the drains' strap
                m1, m2 = (y, row["ds"][0]) if row["ds"][0] > h1 else (row["ds"][1], y + w)
            d.cuts("mcon", xs + 0.06, m1 + 0.06, xs + 0.23, m2 - 0.06, 0.17, 0.19)
            row[kind].append(d.box("met1", xs + 0.015, m1, xs + 0.275, m2))
        for kind, (s1, s2) in (("s", row["ss"]), ("d", row["ds"])):
            for st in row[kind]:
                d.stack(st[0], s1, st[2], s2, "met1", "met2")
            d.box("met2", row[kind][0][0], s1, row[kind][-1][2], s2)
        if taps in ("left", "both"):
            d.tap(x0 - 0.95, y, x0 - 0.45, y + w)
            d.box("met1", x0 - 0.95, row["ss"][0], row["s"][0][2], row["ss"][1])
        if taps in ("right", "both"):
            d.tap(xr + 0.45, y, xr + 0.95, y + w)
            d.box("met1", row["s"][-1][0], row["ss"][0], xr + 0.95, row["ss"][1])
        rows.append(row)
    return xr, ytop, rows, buses


def _rf_column(d, x, y, n, w=5.73, l=0.51):
    """n res_high_po legs of width w and body length l in one poly column from the lower left
    (x, y) of the first body, each head (2.08 um) shared by the legs on both sides of it, so
    n + 1 heads in all. Drawn as Drawing.res draws one leg, with the licon slots of a shared head
    centred in it. Returns the met1 of the heads from the bottom."""
    head, pitch = 2.08, l + 2.08
    y1, y2 = y - head, y + (n - 1) * pitch + l + head
    d.box("poly", x, y1, x + w, y2)
    d.box("npc", x - 0.095, y1 - 0.095, x + w + 0.095, y2 + 0.095)
    for layer in ("rpm", "psdm"):
        d.box(layer, x - 0.2, y1 - 0.2, x + w + 0.2, y2 + 0.2)
    heads = []
    for k in range(n + 1):
        if k < n:
            d.box("polyres", x, y + k * pitch, x + w, y + k * pitch + l)
        hb = y1 + k * pitch
        ys = hb if k == n else hb + head - 2.0 if k == 0 else hb + 0.04
        for j in range(int(w / 0.71)):
            xc = x + w / 2 + (j - (int(w / 0.71) - 1) / 2) * 0.71
            d.box("licon", xc - 0.095, ys, xc + 0.095, ys + 2.0)
        ylo, yhi = ys - 0.08, ys + 2.08
        d.box("li", x, ylo, x + w, yhi)
        d.cuts("mcon", x + 0.04, ylo + 0.1, x + w - 0.04, yhi - 0.1, 0.17, 0.19)
        heads.append(d.box("met1", x + 0.02, ylo + 0.03, x + w - 0.02, yhi - 0.03))
    return heads


# M1's and M2's finger width (cs_stages), which the replica in the mirrors copies
CS_FINGER = 1.8

# M1's and M2's gate-bus contacts in groups of four (a cut in five left out): the bus's met1
# and li still join every group, and each finger end stays within 0.6 um of a licon
GATE_GROUP = 4


def _rf_cs(d, x0, y0, nrow, nf, inner):
    """M1 or M2: nrow rows of nf fingers of CS_FINGER (L 0.15) sharing gate buses, from the lower left
    (x0, y0) of the first diffusion. The buses are fed from the inner end only (inner = 1: right,
    -1: left) by a 2.5 um met1-met4 feeder the height of the array, so no gate metal runs over the
    device. P-tap strips 1 um below and above the array tie the substrate (latch-up: every row
    within 15 um). Returns the diffusion's right edge, the rows and the buses."""
    ext = (0.3, 2.8) if inner > 0 else (2.8, 0.3)
    xr, ytop, rows, buses = _rf_rows(d, x0, y0, nrow, nf, w=CS_FINGER, lvt=True, ext=ext,
                                     group=GATE_GROUP)
    yb, yt = buses[0][0], buses[-1][1]
    fx = xr + 0.3 if inner > 0 else x0 - 2.8
    d.stack(fx, yb, fx + 2.5, yt, "met1", "met4")
    for y in (yb - 1.5, yt + 1.0):
        d.tap(x0, y, xr, y + 0.5)
    return xr, rows, buses


def _rf_cg(d, x0, y0, inner):
    """M3 or M4: 20 low-Vt fingers of 3 um from (x0, y0) in one row, staggered like M1, its two gate
    buses (one contact row each) fed at the inner end (inner = 1: right, -1: left) by a met1-met4
    feeder. In an isolated p-well just big enough for the row, the feeder and the p-tap at the
    outer end, which is tied to the end source (the body is the source). A via2 row along each
    strap lifts it to met3, where the caller's bars take the branch current. Returns the
    diffusion's right edge, the row and the ring's met1 strips."""
    ext = (0.3, 1.7) if inner > 0 else (1.7, 0.3)
    xr, yt, rows, buses = _rf_rows(d, x0, y0, 1, 20, w=3.0, lvt=True, two=False, ext=ext,
                                   taps="left" if inner > 0 else "right", full=True)
    row = rows[0]
    for key, kind in (("ss", "s"), ("ds", "d")):
        d.stack(row[kind][0][0], row[key][0], row[kind][-1][2], row[key][1], "met2", "met3")
    fx = xr + 0.5 if inner > 0 else x0 - 1.7
    d.stack(fx, buses[0][0], fx + 1.2, buses[1][1], "met1", "met4")
    gl, gr = (1.25, 2.0) if inner > 0 else (2.0, 1.25)
    ring = d.isowell(x0 - gl, y0 - 0.55, xr + gr, yt + 0.55)
    return xr, row, ring


# M3's and M4's finger width (balancer)
CG_FINGER = 1.5


def _cg_row(d, x0, y0, groups, exit_down, length=0.15):
    """One row of low-Vt fingers of CG_FINGER (L length) from the lower left (x0, y0) of its
    diffusion, in gate groups of nf fingers from the left. The fingers are contacted at one end
    only (the bottom when exit_down, else the top), on a poly bus cut between groups, each group's
    segment with its own met1; short fingers keep a group's gate resistance near that of 3 um
    fingers fed at both ends. Sources and drains alternate from the left, sharing strips across
    groups; the drains' met2 strap runs 0.1 um in from the gate side, the sources' from the far
    side, both lifted to met3 by via2 rows. Returns {"segments": [(x1, x2)], "bus": the segments'
    met1 y range, "ss", "ds": the straps' y ranges, "right": the diffusion's right edge}."""
    sd, l, w = 0.29, length, CG_FINGER
    nf = sum(groups)
    xr = x0 + nf * l + (nf + 1) * sd
    yt = y0 + w
    d.box("diff", x0, y0, xr, yt)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, xr + 0.125, yt + 0.125)
    d.box("lvtn", x0 - 0.18, y0 - 0.67, xr + 0.18, yt + 0.67)
    yb = y0 - 0.49 if exit_down else yt + 0.16
    for i in range(nf):
        xg = x0 + sd + i * (sd + l)
        d.box("poly", xg, y0 - 0.16 if exit_down else y0 - 0.13, xg + l, yt + 0.13 if exit_down else yt + 0.16)
    d.box("npc", x0 + sd - 0.05, yb - 0.02, xr - sd + 0.05, yb + 0.35)
    segments, first = [], 0
    for n in groups:
        a = x0 + sd + first * (sd + l)
        b = a + n * l + (n - 1) * sd
        d.box("poly", a, yb, b, yb + 0.33)
        d.box("li", a, yb + 0.08, b, yb + 0.25)
        d.cuts("licon", a + 0.08, yb + 0.08, b - 0.08, yb + 0.25, 0.17, 0.17)
        d.cuts("mcon", a + 0.06, yb + 0.08, b - 0.06, yb + 0.25, 0.17, 0.19)
        d.box("met1", a, yb + 0.05, b, yb + 0.28)
        segments.append((a, b))
        first += n
    lo, hi = (y0 + 0.1, y0 + 0.5), (yt - 0.5, yt - 0.1)
    ds, ss = (lo, hi) if exit_down else (hi, lo)
    row = {"segments": segments, "bus": (yb + 0.05, yb + 0.28), "ss": ss, "ds": ds, "right": xr, "s": [], "d": []}
    for i in range(nf + 1):
        xs = x0 + i * (sd + l)
        kind = "s" if i % 2 == 0 else "d"
        h1, h2 = ss if kind == "s" else ds
        c1, c2 = (y0, yt) if kind == "s" else (h1 - 0.1, h2 + 0.1)
        d.cuts("licon", xs + 0.06, c1 + 0.08, xs + 0.23, c2 - 0.08, 0.17, 0.17)
        d.box("li", xs + 0.06, c1, xs + 0.23, c2)
        d.cuts("mcon", xs + 0.06, h1 + 0.06, xs + 0.23, h2 - 0.06, 0.17, 0.19)
        row[kind].append(d.box("met1", xs + 0.015, h1, xs + 0.275, h2))
        d.stack(xs + 0.015, h1, xs + 0.275, h2, "met1", "met2")
    for kind, (s1, s2) in (("s", ss), ("d", ds)):
        d.box("met2", row[kind][0][0], s1, row[kind][-1][2], s2)
        d.stack(row[kind][0][0], s1, row[kind][-1][2], s2, "met2", "met3")
    return row


def _hres(d, x, y, l):
    """A res_high_po_0p35 leg lying along x, its body from (x, y) to (x + l, y + 0.35), with a
    head at each end as Drawing.res draws them; the caller draws one npc, rpm and psdm box over
    its bank. Returns the met1 of the left and right heads."""
    w, head = 0.35, 2.08
    d.box("poly", x - head, y, x + l + head, y + w)
    d.box("polyres", x, y, x + l, y + w)
    heads = []
    for xb, xh in ((x - head, x), (x + l, x + l + head)):
        xs = xh - 2.0 if xh == x else xb
        d.box("licon", xs, y + w / 2 - 0.095, xs + 2.0, y + w / 2 + 0.095)
        xlo, xhi = (xb, xh + 0.08) if xh == x else (xb - 0.08, xh)
        d.box("li", xlo, y, xhi, y + w)
        d.cuts("mcon", xlo + 0.1, y + 0.04, xhi - 0.1, y + w - 0.04, 0.17, 0.19)
        heads.append(d.box("met1", xlo + 0.03, y + 0.05, xhi - 0.03, y + w - 0.05))
    return heads


# the balancer's gate groups from the left (balancer.sp), in fingers of CG_FINGER: the output row
# (the fixed part, then units 0 to 7) and the twin row (units 0 to 7)
OUT_GROUPS = [("f", 10)] + [(f"o{k}", 4) for k in range(7)] + [("o7", 2)]
TWIN_GROUPS = [(f"t{k}", 4) for k in range(7)] + [("t7", 2)]
# C_C of each group as a capm column (w, l), the C_C3 group's: C_C3's 24.64 um2 for each 3 um of
# device in the output row and half that in the twin row, since a twin carries signal only in
# the steps; the C_C4 group's columns are the same width, CC4_SCALE as long in the output row's
# units (C_C4 20% smaller), FIXED_CC4_SCALE in its fixed part (75% smaller), which centres the
# -12 dB step's amplitude, and TWIN_CC4_SCALE as long in the twin row (C_C4t 12% larger than
# C_C3t), which holds the -12 dB step's phase imbalance at the cold fast crossing on the rc
# extraction (balancer.sp)
CC_COLUMNS = {"f": (3.85, 32.0), "o7": (1.54, 16.0), "t7": (1.84, 6.7),
              **{f"o{k}": (1.54, 32.0) for k in range(7)}, **{f"t{k}": (1.84, 13.4) for k in range(7)}}
CC4_SCALE = 25.45 / 32
FIXED_CC4_SCALE = 7.9 / 32
TWIN_CC4_SCALE = 15.0 / 13.4
# the twins' channel length: longer than the output devices' 0.15, to offset part of the
# threshold drop that their larger drain voltage brings in the steps; a longer one leaves the
# -12 dB step too shallow at the fast corners (balancer.sp)
TWIN_L = 0.16
# the gate channels: a track a gate at this pitch, each a feed resistor of this body length
TRACK, TRACK_W = 0.7, 0.35
LOW_TRACK = 103.95                             # the lowest, its pads 0.3 um above d1's bar
FEED_L = 19.13                                 # 20 kohm of res_high_po_0p35


def cc_size(group, scale):
    """The capm (w, l) of a group's C_C, rounded to the 5 nm grid as drawn: scale is a factor,
    or a {group: factor} map."""
    w, l = CC_COLUMNS[group]
    factor = scale[group] if isinstance(scale, dict) else scale
    return w, round(l * factor / 0.005) * 0.005


def _gate_channel(d, segments, groups, first, step, row_edge, leads):
    """The gate channel of one row: each group's feed resistor lies along its own track, the
    leftmost group's nearest the row, so that no gate strap crosses another group's resistor. A
    strap drops from the group's bus to the gate-side head of its resistor, where a stack takes
    the gate up to met3 and across to its capm column's lead; the resistor's far head takes the
    switch node on met2 to the block's left edge. Returns {group: the switch node's track y}."""
    ends = {}
    for k, ((group, _), (a, b)) in enumerate(zip(groups, segments)):
        y = first + step * k
        xh = a + 0.4 - 2.08                   # the gate-side head ends just right of the strap
        heads = _hres(d, xh - FEED_L, y, FEED_L)
        d.box("met1", a, min(y + 0.05, row_edge), a + 0.26, max(y + 0.30, row_edge))
        d.stack(a - 0.055, y - 0.01, a + 0.315, y + 0.36, "met1", "met3")
        lx, ly = leads[group]
        d.box("met3", min(a - 0.055, lx - 0.25), y, max(a + 0.315, lx + 0.25), y + TRACK_W)
        d.stack(lx - 0.25, y, lx + 0.25, y + TRACK_W, "met3", "met4")
        d.box("met4", lx - 0.25, min(y, ly), lx + 0.25, max(y + TRACK_W, ly))
        far = heads[0]
        d.stack(far[0], y - 0.01, far[0] + 0.6, y + 0.36, "met1", "met2")
        d.box("met2", -2.0, y, far[0] + 0.6, y + TRACK_W)
        ends[group] = y
    lo = min(first, first + step * (len(groups) - 1))
    hi = max(first, first + step * (len(groups) - 1)) + TRACK_W
    x1 = min(a for a, _ in segments) + 0.4 - 2.08 - FEED_L - 2.08
    x2 = max(a for a, _ in segments) + 0.4
    for layer, grow in (("npc", 0.095), ("rpm", 0.46), ("psdm", 0.46)):
        d.box(layer, x1 - 0.2, lo - grow, x2 + 0.2, hi + grow)
    return ends


def _balancer_half(d, scale, twin_scale):
    """M3 with its C_C3 group (scales 1), or M4 with its C_C4 group (scale FIXED_CC4_SCALE and
    CC4_SCALE for the output row's columns and twin_scale TWIN_CC4_SCALE for the twins', drawn
    with d.mirror set),
    in the RF block's frame, from the left half's geometry.

    The output row (gates down, drains on outn) and the twin row above it (gates up, drains on
    tapn) share one isolated p-well, their sources on one met3 plate between the rows (d1), which
    meets d1's bar at the left end. Each gate group leaves its row through the ring, whose top and
    bottom taps have no met1, into its row's gate channel (_gate_channel). The C_C columns stand on
    one met3 plate (d2): the output row's right of the rows, the twins' over the twin channel.
    outn and tapn leave their drain straps on met4 and rise on met5."""
    x0 = 13.0
    n_out, n_twin = len(OUT_GROUPS), len(TWIN_GROUPS)
    top_low = LOW_TRACK + TRACK * (n_out - 1)
    y1 = top_low + TRACK_W + 0.5 + 1.43             # the p-well opening's bottom
    y0 = y1 + 0.6
    out = _cg_row(d, x0, y0, [nf for _, nf in OUT_GROUPS], True)
    yt = y0 + CG_FINGER + 0.7
    twin = _cg_row(d, x0, yt, [nf for _, nf in TWIN_GROUPS], False, TWIN_L)
    ytop = yt + CG_FINGER
    y2 = ytop + 0.6

    # body taps at both ends, tied to the source straps; the d1 plate between the rows
    right = out["right"] + 0.4
    for x in (x0 - 0.9, right):
        d.tap(x, y0, x + 0.5, ytop)
        for (s1, s2) in (out["ss"], twin["ss"]):
            d.stack(x, s1, x + 0.5, s2, "met1", "met3")
    for row in (out, twin):
        d.box("met2", x0 - 0.9, row["ss"][0], right + 0.5, row["ss"][1])
    d.box("met3", 10.2, out["ss"][0], right + 0.5, twin["ss"][1])
    d.box("met3", 10.2, 101.8, 11.6, twin["ss"][1])
    ring = d.isowell(x0 - 1.1, y1, right + 0.7, y2, bare_ends=True)

    # vdd: from the bottom rail up the block's left side on met4, on met1 into the ring
    d.stack(5.5, 6.6, 7.0, 7.4, "met2", "met4")
    d.box("met4", 5.5, 6.6, 7.0, y0 + 1.2)
    d.stack(5.5, y0 + 0.4, 7.0, y0 + 1.2, "met1", "met4")
    d.box("met1", 5.5, y0 + 0.4, ring[2][2], y0 + 1.2)

    # the C_C columns, each capm at the foot of its slot, where its lead leaves, on one d2 plate
    high_track = y2 + 1.43 + 0.5
    plate_lo = top_low + TRACK_W + 1.2              # a bottom plate keeps 1.2 um from other met3
    plate_hi = high_track + TRACK * (n_twin - 1) + TRACK_W + 1.2
    leads = {}
    for groups, xc, yc, s in ((OUT_GROUPS, 34.2, plate_lo, scale), (TWIN_GROUPS, 12.2, plate_hi, twin_scale)):
        start = xc
        for group, _ in groups:
            w, l = cc_size(group, s)
            d.mim(xc, yc + 0.2, w, l, tab=False)
            leads[group] = (xc + CC_COLUMNS[group][0] / 2, yc + 0.2 + 0.195 + 0.3)
            xc += CC_COLUMNS[group][0] + 0.84
        # the plate only as tall as its tallest capm: C_C4's are shorter, and the plate loads d1
        tall = max(cc_size(g, s)[1] for g, _ in groups)
        d.box("met3", start, yc, xc - 0.84 + (0.4 if groups is TWIN_GROUPS else 1.4), yc + tall + 0.4)
    d.box("met3", 32.8, plate_hi - 1.0, 34.5, plate_hi + cc_size("t0", twin_scale)[1] + 0.4)

    # the gate channels: the output row's below it, leftmost group on the top track; the twins'
    # above, leftmost on the bottom
    ends = _gate_channel(d, out["segments"], OUT_GROUPS, top_low, -TRACK, out["bus"][0], leads)
    ends.update(_gate_channel(d, twin["segments"], TWIN_GROUPS, high_track, TRACK, twin["bus"][1], leads))

    # outn and tapn: each drain strap on met4 too, widened where it rises on met5
    pads = {}
    for (x1, x2), row, name in (((19.1, 20.7), out, "out_pad"), ((27.2, 28.8), twin, "tap_pad")):
        s1, s2 = row["ds"]
        d.stack(row["d"][0][0], s1, row["d"][-1][2], s2, "met3", "met4")
        d.box("met4", row["d"][0][0], s1, max(row["d"][-1][2], x2), s2)
        p1 = s1 if row is out else s2 - 1.42
        d.box("met4", x1, p1, x2, p1 + 1.42)
        d.stack(x1, p1, x2, p1 + 1.42, "met4", "met5")
        pads[name] = p1
    return {"outn": (19.1, 20.7), "tapn": (27.2, 28.8), "ends": ends, **pads}


def _rf_gate_ohm(nrow, nf, feed, route):
    """Whole gate resistance (ohm) of a _rf_cs array from its drawn sizes with Magic's sky130A
    values (poly 48.2 ohm/sq, licon on poly 152 ohm, mcon 9.3 ohm, met1 0.125 ohm/sq, via 4.5 ohm,
    via2 and via3 3.41 ohm); feed is the feeder's height, route the resistance of the way from the
    capacitor plate into the feeder's met4.
      R = Rsh W / (12 L) / (nrow nf)     every finger fed at both ends, all in parallel
        + bus (nrow - 0.5) / nrow^2      nrow + 1 buses: the inner ones carry a row's current, the
                                         outer two half a row's, so sum (I_k / I)^2 R_bus. On one
                                         bus the two contact rows in parallel, each 152 / nlicon (the cuts drawn)
                                         + 9.3 / nmcon + 48.2 dy / span for the poly from the finger
                                         ends to the row (dy 0.165 and 0.505 um); li left out, since
                                         each mcon row lies on a licon row; plus the 0.59 um met1
                                         fed at the inner end, its load spread along the span:
                                         0.125 (span / 3 + 0.59) / 0.59
        + feeder                         the via1, via2 and via3 cuts of the 2.5 um feeder stack in
                                         series, all sharing the current
        + route"""
    span = nf * 0.44 - 0.29
    nl = len(_cut_row(0.08, span - 0.08, 0.17, 0.17, GATE_GROUP))
    nm = len(_cut_row(0.03, span - 0.03, 0.17, 0.19, GATE_GROUP))
    fingers = 48.2 * CS_FINGER / (12 * 0.15) / (nrow * nf)
    row = lambda dy: 152 / nl + 9.3 / nm + 48.2 * dy / span
    bus = 1 / (1 / row(0.165) + 1 / row(0.505)) + 0.125 * (span / 3 + 0.59) / 0.59
    cuts = lambda size, space, side, end: (ncut(2.5 - 2 * side, size, space)
                                           * ncut(feed - 2 * end, size, space))
    feeder = (4.5 / cuts(0.15, 0.17, 0.055, 0.085) + 3.41 / cuts(0.2, 0.2, 0.065, 0.085)
              + 3.41 / cuts(0.2, 0.2, 0.065, 0.09))
    return fingers + bus * (nrow - 0.5) / nrow ** 2 + feeder + route


def draw_rf(d):
    """cs_stages, balancer and load, mirror images about one vertical axis. Drawn in its own frame
    with its lower left at (0, 0). Returns its size and its ports as {net: (layer, box)}.
    Rows from the bottom: rails and stubs; C_in with R_F at its upper left corner; M1 | C_B | M2;
    M3, C_C4 | C_C3, M4; the g3 and g4 crossings; R_D; the tap buses and the pins. x < 8 is kept
    free of met4 and met5 for vb1."""
    A = 60.0                                   # the mirror axis, x = width / 2
    W = 2 * A
    H = 172.3                                  # the top edge, checked against R_D's below
    X = lambda x: 2 * A - x

    def mb(layer, x1, y1, x2, y2):             # a box and its mirror image
        d.box(layer, x1, y1, x2, y2)
        d.box(layer, X(x2), y1, X(x1), y2)

    def ms(x1, y1, x2, y2, lo, hi):            # a via stack and its mirror image
        d.stack(x1, y1, x2, y2, lo, hi)
        d.stack(X(x2), y1, X(x1), y2, lo, hi)

    ports = {}
    # bottom rail: vdd, with a met4 stub down to y = 0
    d.box("met2", 3.5, 6.6, W - 3.5, 7.4)
    d.stack(A + 10.0, 6.6, A + 15.0, 7.4, "met2", "met4")
    ports["vdd"] = ("met4", d.box("met4", A + 10.0, 0.0, A + 15.0, 7.4))

    # C_in low in the middle, its bottom plate (rfin) fed at its right edge from the pin down the
    # right edge of the block on met5; its top plate (g1) meets R_F and M1's feeder at its upper
    # left corner
    cin, cin3 = d.mim(A - 27.31, 10.5, 54.62, 54.62, tab=False)
    # the crossing high on the plate's edge, which shortens the route down the edge by 13.6 um;
    # the route is 6.8 um wide, about the met5 area it had at 6 um from the plate's mid-height
    yin = 58.0
    d.box("met3", cin3[2] - 0.5, yin, 94.0, yin + 3.2)
    d.stack(89.0, yin, 94.0, yin + 3.2, "met3", "met5")  # six via4 cuts, not one (0.38 ohm a cut)
    d.box("met5", 89.0, yin, 117.9, yin + 3.2)
    d.box("met5", 111.1, yin, 117.9, H)
    ports["rfin"] = ("met5", d.box("met5", 109.5, H - 4.0, 113.5, H))

    # R_F: five legs in one column, each with its own two heads, so the drawn value is the five
    # legs' model value (shared heads would add about 10 ohm of contact); fb / g1 g1 / fb fb / g1 g1 /
    # fb fb / g1 from the bottom, with one npc, rpm and psdm box over the column. Each g1 pair (and the
    # top head) goes on met4
    # into C_in's top plate, the fb heads join on met2 to the left and up the left edge on met5 to
    # the fb pin
    xf, yf, gap = 24.8, 43.88, 0.5
    pitch = 0.51 + 4.16 + gap
    heads = []
    for k in range(5):
        heads += d.res(xf, yf + k * pitch, 5.73, 0.51)
    y1, y2 = yf - 2.08, yf + 4 * pitch + 0.51 + 2.08
    d.box("npc", xf - 0.095, y1 - 0.095, xf + 5.825, y2 + 0.095)
    for layer in ("rpm", "psdm"):
        d.box(layer, xf - 0.2, y1 - 0.2, xf + 5.93, y2 + 0.2)
    d.box("psdm", xf - 0.8, y2 - 0.3, xf + 0.1, y2 + 0.85)  # joins M1's tap psdm at the top corner
    fbh = [heads[0], (heads[3][0], heads[3][1], heads[4][2], heads[4][3]),
           (heads[7][0], heads[7][1], heads[8][2], heads[8][3])]
    for a, b in ((heads[1], heads[2]), (heads[5], heads[6]), (heads[9], heads[9])):
        d.box("met1", a[0], a[1], b[2], b[3])
        d.stack(27.5, a[1], 30.5, b[3], "met1", "met4")
        d.box("met4", 27.5, a[1], cin[0] + 1.0, b[3])
    for a, b in ((heads[3], heads[4]), (heads[7], heads[8])):
        d.box("met1", a[0], a[1], b[2], b[3])
    for hd in fbh:
        d.stack(24.82, hd[1], 26.5, hd[3], "met1", "met2")
    d.box("met2", 24.82, y1, 26.5, y2)
    yfb = (fbh[1][1] + fbh[1][3]) / 2
    d.box("met2", 8.5, yfb - 0.5, 26.5, yfb + 0.5)
    d.stack(8.5, yfb - 1.25, 11.0, yfb + 1.25, "met2", "met5")
    d.box("met5", 8.5, yfb - 1.25, 10.1, H)
    ports["fb"] = ("met5", d.box("met5", 8.5, H - 4.0, 12.5, H))

    # M1 | C_B | M2: C_B's top plate (g2) beside M2's inner feeder, its bottom plate (d1) reached
    # from C_C4's above; each array's gate fed at its inner end
    cb, _ = d.mim(60.5 - 28.13, 71.5, 56.26, 28.13, tab=False)
    nr, nf, x1, ycs = 7, 30, 10.8, 70.0
    xr1, rows, buses = _rf_cs(d, x1, ycs, nr, nf, 1)
    _rf_cs(d, X(xr1), ycs, nr, nf, -1)
    yb, yt = buses[0][0], buses[-1][1]
    # met3 collectors: the sources' 3.7 um across the middle of the rows (9 via2 to each row's
    # strap), the drains' 2 um a quarter in from the inner end, clear of the feeder
    cx1, cx2, xd1 = x1 + 4.4, x1 + 8.1, xr1 - 4.0
    for r in rows:
        ms(cx1, r["ss"][0], cx2, r["ss"][1], "met2", "met3")
        ms(xd1, r["ds"][0], xd1 + 2.0, r["ds"][1], "met2", "met3")
    for y in (yb - 1.5, yt + 1.0):
        ms(cx1, y, cx2, y + 0.5, "met1", "met3")
    mb("met3", xd1, yb, xd1 + 2.0, 101.8)
    # vss return: each source collector up to met5, then a met3-met5 column below the array down
    # to the bottom edge (3.8 mA each), its met5 broken round rfin's crossing on the M2 side
    ms(cx1, yb - 1.5, cx2, yt + 1.5, "met3", "met5")
    vx1, vx2, vy1, vy2 = 13.3, 22.9, yin - 1.6, yin + 4.8
    ms(vx1, 0.0, vx2, vy1, "met3", "met5")
    # below R_F the column widens to 21 um (8 to 29), its met4 clear of vb2's stub on the M2 side
    for layer in ("met3", "met5"):
        mb(layer, 8.0, 0.0, 29.0, 41.0)
    ms(8.0, 0.0, vx1, 41.0, "met3", "met5")
    ms(25.7, 0.0, 29.0, 41.0, "met3", "met5")
    ms(vx1, vy2, vx2, yb - 2.0, "met3", "met5")
    ms(vx1, vy1, vx2, vy2, "met3", "met4")
    for layer in ("met3", "met4", "met5"):
        mb(layer, vx1, yb - 2.0, vx2, yb - 1.0)
    ports["vss"] = ("met5", (vx1, 0.0, X(vx1), 1.0))
    # g1: C_in's top plate to M1's feeder; g2: C_B's top plate across to M2's feeder
    d.box("met4", xr1 + 0.3, 60.0, cin[0] + 3.0, yb + 1.3)
    d.box("met4", cb[2] - 1.0, yb + 1.3, X(xr1 + 0.3), yt)
    # R_B2 under M2's feeder: g2 at the top, vb2 at the bottom down to its stub. It carries no
    # signal current, so its g2 head joins the foot of M2's feeder on a narrow met1 jog, not a
    # met1-met4 stack and a met4 box, whose area over the substrate only loaded g2
    hb2 = d.res(95.5, 55.2, 0.35, 9.1)[1]
    d.box("met1", 95.0, hb2[3] - 0.6, hb2[2], hb2[3])
    d.box("met1", 95.0, hb2[3] - 0.6, X(xr1 + 0.3), yb + 0.5)
    d.stack(94.7, 53.2, 96.7, 55.2, "met1", "met4")
    ports["vb2"] = ("met4", d.box("met4", 94.7, 0.0, 96.7, 55.2))

    # d1 from M1's drain collector on one met3 bar to the left end of M3's rows and across to the
    # C_C4 group's plate and C_B's corner; d2 from M2's on a bar to the right end of M4's rows and
    # on met2 under the bar to the C_C3 group's plate
    d.box("met3", 9.0, 101.8, 62.7, 103.6)
    # the bar 4 um tall from M1's collector to the riser, where no gate track runs above it
    d.box("met3", 9.0, 99.6, 29.0, 101.8)
    # C_B's bottom plate joins the bar in 2 um tabs along its top edge, narrow enough that the bar
    # keeps the 0.3 um spacing of thin met3 to the gate tracks above it
    for k in range(8):
        d.box("met3", 60.5 - 4.0 * k, 99.6, 62.5 - 4.0 * k, 101.8)
    d.box("met3", X(22.29), 101.8, X(9.0), 103.6)
    d.stack(X(xd1 + 2.0), 100.0, X(xd1), 100.8, "met2", "met3")
    d.box("met2", 57.3, 100.0, X(xd1), 100.8)
    for x in (57.3, X(58.1)):
        d.box("met2", x, 100.0 if x < A else 101.8, x + 0.8, 111.7)
        d.stack(x, 111.1, x + 0.8, 111.7, "met2", "met3")
    d.stack(X(58.1), 101.8, X(57.3), 103.6, "met2", "met3")

    # M3 and its C_C3 group, then M4 and its C_C4 group drawn as its mirror image
    half = _balancer_half(d, 1.0, 1.0)
    ports["feed_lines"] = half["ends"]
    d.mirror = A
    _balancer_half(d, {group: FIXED_CC4_SCALE if group == "f" else CC4_SCALE for group, _ in OUT_GROUPS},
                   TWIN_CC4_SCALE)
    d.mirror = None

    # R_D: D n p n p n p n p D, legs 1.77 um apart; outputs at the bottom heads, on met4 buses
    # 4 um apart below the row (outn lower, its links on met1 under the outp bus, which gives
    # outn the few fF more than outp that make up for M2's delay in the outp path), taps at the
    # top heads on met2 buses drawn as mirror images: in each half the outer side's legs take the
    # near bus and the other side's the far one, and the two cross on the axis (tapp on met3);
    # the dummies shorted on p-taps beside them
    yp, yn = 145.04, 151.04
    yr = yn + 2.0 + 0.6 + 2.08
    ytop = yr + 6.5 + 2.08
    assert abs(H - (ytop + 8.0)) < 0.05
    legs = [A - 36.585 + 7.5 * i for i in range(10)]
    for x in legs:
        d.res(x, yr, 5.73, 6.5)
    d.box("met1", legs[0] + 0.02, yr - 2.05, legs[0] + 5.71, yr + 8.55)
    d.box("met1", legs[-1] + 0.02, yr - 2.05, legs[-1] + 5.71, yr + 8.55)
    mb("met1", legs[0] - 1.3, yr - 2.05, legs[0] + 1.0, yr - 1.0)
    for x in (legs[0] - 1.3, X(legs[0] - 0.8)):
        d.tap(x, yr - 2.05, x + 0.5, yr + 8.55)
    for i in range(1, 9):
        x, n = legs[i] + 2.065, i % 2 == 1
        yo, yq = yp if n else yn, ytop + (0.5 if n == (i <= 4) else 4.0)
        d.box("met1", x, yo, x + 1.6, yr - 1.0)
        d.stack(x, yo, x + 1.6, yo + 2.0, "met1", "met4")
        d.box("met1", legs[i] + 0.865, yr + 6.6, legs[i] + 4.865, yq + 1.5)
        d.stack(legs[i] + 0.865, yq, legs[i] + 4.865, yq + 1.5, "met1", "met2")
    d.box("met4", 19.1, yp, legs[7] + 3.665, yp + 2.0)
    d.box("met4", legs[2] + 2.065, yn, X(19.1), yn + 2.0)
    t1, t2 = ytop + 0.5, ytop + 4.0
    d.box("met2", legs[1] + 0.865, t1, A + 1.3, t1 + 1.5)           # tapn, near, left
    d.box("met2", A + 0.3, t1, A + 1.3, t2 + 1.5)
    d.box("met2", A + 0.3, t2, legs[7] + 4.865, t2 + 1.5)           # tapn, far, right
    d.box("met2", legs[2] + 0.865, t2, A - 0.3, t2 + 1.5)           # tapp, far, left
    d.stack(A - 1.3, t2, A - 0.3, t2 + 1.5, "met2", "met3")
    d.box("met3", A - 1.3, t1, A - 0.3, t2 + 1.5)
    d.box("met3", A - 1.3, t1, A + 2.6, t1 + 1.5)
    d.stack(A + 1.6, t1, A + 2.6, t1 + 1.5, "met2", "met3")
    d.box("met2", A + 1.6, t1, legs[8] + 4.865, t1 + 1.5)           # tapp, near, right
    # outputs: up on met5 from the pads over M3's and M4's output rows to their buses and pins;
    # taps: up on met5 from the pads over the twin rows to their pins
    x1, x2 = half["outn"]
    mb("met5", x1, half["out_pad"], x2, H)
    d.stack(x1, yp, x2, yp + 2.0, "met4", "met5")
    d.stack(X(x2), yn, X(x1), yn + 2.0, "met4", "met5")
    x1, x2 = half["tapn"]
    mb("met5", x1, half["tap_pad"], x2, H)
    mb("met5", x1, H - 4.0, legs[1] + 1.865, H)
    for net, x in (("outn", 18.9), ("outp", X(22.9))):
        d.stack(x, H - 4.0, x + 4.0, H, "met4", "met5")
        ports[net] = ("met5", d.box("met5", x, H - 4.0, x + 4.0, H))
    # C_D across each R_D (the outn side's with C_O in it, see load.sp): capm between the output's
    # pin stack and the tap's riser, over the tap buses; the top plate on the pin's met4, the
    # bottom plate on the riser's met3, so its substrate capacitance falls on the tap
    for size, sign in ((7.24, 1), (7.07, -1)):
        x = 23.4 if sign > 0 else X(23.4) - size
        top, plate = d.mim(x, 164.7, size, size, tab=False)
        if sign > 0:
            d.box("met4", 22.5, 168.3, top[0] + 0.5, top[3])
            d.box("met3", plate[2] - 0.5, plate[1], legs[1] + 1.2, plate[3])
        else:
            d.box("met4", top[2] - 0.5, 168.3, X(22.5), top[3])
            d.box("met3", X(legs[1] + 1.2), plate[1], plate[0] + 0.5, plate[3])
    for net, x, yq in (("tapn", legs[1] + 0.865, t1), ("tapp", X(legs[1] + 4.865), t1)):
        d.stack(x, yq, x + 4.0, yq + 1.5, "met2", "met3")
        d.box("met3", x, yq, x + 4.0, H)
        d.stack(x, H - 4.0, x + 4.0, H, "met3", "met5")
        ports[net] = ("met5", d.box("met5", x, H - 4.0, x + 4.0, H))

    # gate resistance: M1 fed from C_in's plate corner through the met4 box, about 1.4 squares
    # from the corner to the foot of its feeder, which spreads the current up its height (a third
    # of the stack's height / width counts, its four metals in parallel, 0.0172 ohm/sq); M2 from
    # C_B's plate edge 5.5 um across the met4 box that runs the feeder's height
    h = yt - yb
    feed = 0.0172 * h / 2.5 / 3
    d.figures["m1_gate_ohm"] = round(_rf_gate_ohm(nr, nf, h, 0.047 * 1.4 + feed), 3)
    d.figures["m2_gate_ohm"] = round(_rf_gate_ohm(nr, nf, h, 0.047 * 5.5 / h), 3)
    return (W, H), ports


def _mir_bar(d, strips, y1, y2, x1=None, x2=None):
    """A met2 bar at y1..y2 over the met1 strips, with a via on each; x1, x2 stretch it."""
    for s in strips:
        d.stack(s[0], y1, s[2], y2, "met1", "met2")
    xs = [s[0] for s in strips] + [s[2] for s in strips] + [x for x in (x1, x2) if x is not None]
    return d.box("met2", min(xs), y1, max(xs), y2)


def _mir_to(d, strips, y):
    """Stretch met1 strips down to a tap whose top is at y (sources), or up to a bus at y (diodes)."""
    for s in strips:
        d.box("met1", s[0], min(y, s[1]), s[2], max(y, s[3]))


def _mir_via(d, x, y1, y2, lo="met2", hi="met3", w=0.6):
    """A via stack lo..hi, w wide, centred on x."""
    d.stack(x - w / 2, y1, x + w / 2, y2, lo, hi)


def draw_mirrors(d):
    """The branch mirrors with their filter capacitors, in their own frame with the lower left at
    (0, 0). Returns its size and its ports as {net: (layer, box)}."""
    W, H = 184.0, 142.0
    ports = {}
    # supply rails on met4 down both sides; their ends are the four supply ports
    d.box("met4", 0, 0, 5, H)
    d.box("met4", W - 5, 0, W, H)
    ports.update(vss=("met4", (0, H - 2, 5, H)), vss_bottom=("met4", (0, 0, 5, 2)),
                 vdd=("met4", (W - 5, H - 2, W, H)), vdd_bottom=("met4", (W - 5, 0, W, 2)))

    def to_rail(y1, y2, x1, net):
        """met1 from x1 to the rail of net, stacked up to it."""
        if net == "vss":
            d.box("met1", 0.5, y1, x1, y2)
            d.stack(0.5, y1, 4.5, y2, "met1", "met4")
        else:
            d.box("met1", x1, y1, W - 0.5, y2)
            d.stack(W - 4.5, y1, W - 0.5, y2, "met1", "met4")

    # ---- pbias2 mirror: xpdiode2 and xpreplica (L 8) in three rows, the diode in the middle of
    # the middle row, all in one orientation, n-taps along every row (latch-up). xpreplica's 57
    # fingers (mirrors.sp): 20 in the bottom row, 9 + 9 beside the diode, 19 in the top row.
    xp0, T0, pitch = 8.0, 29.4, 13.7
    taps = [T0 + k * pitch for k in range(4)]
    for t in taps:
        d.tap(7.6, t, 176.6, t + 0.5, kind="n")
        to_rail(t, t + 0.5, 176.6, "vdd")
    rows = []
    for r in range(3):
        yt = taps[r] + 0.9 + 12.0
        if r == 1:
            a = d.mos(xp0, yt - 11.88, 11.88, 8, 9, kind="p", lvt=True)
            g = d.mos(a["box"][2] + 0.8, yt - 12.0, 12.0, 8, 2, kind="p", lvt=True)
            b = d.mos(g["box"][2] + 0.8, yt - 11.88, 11.88, 8, 9, kind="p", lvt=True)
            devs, drains = [a, g, b], a["d"] + b["d"]
            _mir_to(d, g["d"], yt + 0.21)  # diode
        else:
            a = d.mos(xp0, yt - 11.88, 11.88, 8, 20 if r == 0 else 19, kind="p", lvt=True)
            devs, drains = [a], a["d"]
        for m in devs:
            _mir_to(d, m["s"], taps[r] + 0.5)
        right = devs[-1]["box"][2]
        d.box("lvtn", xp0 - 0.18, yt - 12.31, right + 0.18, yt + 0.67)
        d.box("met1", xp0 + 0.26, yt + 0.21, right - 0.26, yt + 0.44)  # one gate bus per row
        rows.append(_mir_bar(d, drains, yt - 6.3, yt - 5.7))  # replica
        _mir_via(d, 15.435, yt + 0.21, yt + 0.61, "met1", "met3", 0.7)  # pbias2 riser
    d.box("met3", 15.135, 20.4, 15.735, taps[2] + 12.9 + 0.61)
    d.box("nwell", 7.3, T0 - 0.18, 178.6, taps[3] + 0.68)

    # ---- pbias1 mirror: xpstack, xpdiode1, xpcascode (L 2, 20 um fingers) side by side
    yt2 = T0 - 0.8
    d.tap(99.5, yt2 - 20.9, 176.5, yt2 - 20.4, kind="n")
    to_rail(yt2 - 20.9, yt2 - 20.4, 97.5, "vdd")
    ps = d.mos(99.85, yt2 - 20, 20, 2, 20, kind="p", lvt=True)
    pd = d.mos(ps["box"][2] + 1.0, yt2 - 20, 20, 2, 8, kind="p", lvt=True)
    pc = d.mos(pd["box"][2] + 1.0, yt2 - 20, 20, 2, 4, kind="p", lvt=True)
    for m in (ps, pd, pc):
        _mir_to(d, m["s"], yt2 - 20.4)
    _mir_to(d, pd["d"], yt2 + 0.21)  # diode
    d.box("lvtn", 99.67, yt2 - 20.31, pc["box"][2] + 0.18, yt2 + 0.67)
    d.box("met1", 95.7, yt2 + 0.21, pc["box"][2] - 0.26, yt2 + 0.44)  # pbias1 bus
    _mir_via(d, 96.0, yt2 + 0.21, yt2 + 0.61, "met1", "met3")
    d.box("nwell", 99.3, yt2 - 21.08, 178.6, T0)
    _mir_bar(d, ps["d"], 21.7, 22.3, x1=89.7)  # stack
    _mir_via(d, 90.0, 21.7, 22.3)

    # ---- nfet mirror row with gate iref (L 8, tops aligned, one gate bus): xsink2, xin,
    # xsink1, xstart with xstartb (one diffusion, startmid between), then xlevel
    ytn, tapn = 28.15, 19.25
    d.tap(0.5, tapn, 86.0, tapn + 0.5)
    d.box("met1", 0.5, tapn - 1.0, 86.0, tapn + 0.5)  # wide for the currents to vss
    to_rail(tapn - 1.0, tapn + 0.5, 6.0, "vss")
    s2 = d.mos(7.0, ytn - 8, 8, 8, 1)
    xin = d.mos(16.58, ytn - 8, 8, 8, 4)
    s1 = d.mos(51.03, ytn - 4, 4, 8, 1)
    st = d.mos(60.61, ytn - 0.42, 0.42, 4, 2)
    lv = d.mos(70.48, ytn - 2, 2, 8, 1)
    for m in (s2, xin, s1, lv):
        _mir_to(d, m["s"], tapn + 0.5)
    _mir_to(d, [st["s"][1]], tapn + 0.5)  # xstartb source
    _mir_to(d, xin["d"] + lv["d"], ytn + 0.21)  # diodes
    d.box("met1", 7.26, ytn + 0.21, st["box"][2] - 0.26, ytn + 0.44)  # iref bus
    sm = st["d"][0]
    d.box("met1", sm[0], ytn - 0.53, sm[2], ytn + 0.07)  # startmid, big enough for met1.6
    _mir_via(d, 15.435, 20.4, 21.0, "met1", "met3")  # xsink2 drain: pbias2
    _mir_via(d, 30.05, ytn + 0.21, ytn + 0.61, "met1", "met4", 0.7)  # iref to its port
    d.box("met4", 29.05, 0, 31.05, ytn + 0.61)
    ports["iref"] = ("met4", (29.05, 0, 31.05, 2))

    # ---- bodies tied to sources: xsinkcascode1 (A), xcascodediode (B), xcascode (C) in isolated
    # p-wells of one deep n-well, split by n-well strips; an opening pitch of 6.12 um (a multiple
    # of both contact pitches) lines up the contacts where neighbouring rings overlap. xreplica
    # sits beside C, the same way up.
    yi1, yi2, ytc = 2.43, 12.83, 11.43
    xa, xb, xc = 45.8, 51.92, 58.04
    for x1 in (xa, xb, xc):
        ring = d.isowell(x1, yi1, x1 + 4.69, yi2)
        # C's tap closer to its edge, which leaves room for M3's six short fingers
        tx = x1 + (0.15 if x1 == xc else 0.3)
        d.tap(tx, yi1 + 0.3, tx + 0.5, yi2 - 0.3)
    d.box("met1", ring[0][0], ring[0][1], 98.0, ring[0][3])  # rings to vdd
    d.box("met1", 97.5, ring[0][1], 98.0, yt2 - 20.4)
    A = d.mos(xa + 1.4, ytc - 8, 8, 1, 1)
    B = d.mos(xb + 1.4, ytc - 6, 6, 1, 1)
    C = d.mos(xc + 1.0, ytc - CG_FINGER, CG_FINGER, 0.15, 6, lvt=True)
    R = d.mos(65.66, ytc - CS_FINGER, CS_FINGER, 0.15, 31, lvt=True)
    d.box("met1", xa + 0.3, 4.0, A["s"][0][2], 4.6)  # sink1 = A's source and well
    d.box("met1", xb + 0.3, 6.0, B["s"][0][2], 6.6)  # level = B's source and well
    d.box("met1", xc + 0.3, 10.7, C["s"][0][2], 11.1)  # tail = C's source and well
    _mir_to(d, B["d"], ytc + 0.21)  # diode
    xcg = C["box"][2] + 0.47
    d.box("met1", C["box"][2] - 0.33, ytc + 0.21, xcg + 0.3, ytc + 0.44)  # C's gate out to its riser
    d.box("met1", R["box"][2] - 0.33, ytc + 0.21, 80.3, ytc + 0.44)  # xreplica's gate to the replica riser
    # xreplica's p-tap and sources: not tied to the row tap, but up to met5 at the right end for
    # the sense tie (draw_core), which carries the replica branch's 0.5 mA
    d.tap(65.4, ytc - 2.9, 86.0, ytc - 2.4)
    d.box("met1", 65.4, ytc - 3.9, 86.0, ytc - 2.4)
    _mir_to(d, R["s"], ytc - 2.4)
    d.stack(81.0, ytc - 4.4, 89.0, ytc - 2.4, "met1", "met5")
    ports["sense"] = ("met5", (81.0, ytc - 4.4, 89.0, ytc - 2.4))
    _mir_bar(d, C["s"] + R["d"], 9.5, 10.25)  # tail, two vias a strip for the 0.5 mA
    _mir_bar(d, C["d"], 10.5, 11.25, x2=80.7)  # replica
    _mir_via(d, 80.2, 10.5, 11.25, w=1.0)
    _mir_via(d, 80.0, ytc + 0.21, ytc + 0.81, "met1", "met3")  # xreplica's gate
    d.box("met3", 79.7, 10.5, 80.3, rows[0][3])
    _mir_via(d, 80.2, rows[0][1], rows[0][3], w=1.0)
    d.box("met2", 79.7, rows[0][1], 80.3, 109.6)  # replica up through the rows to the slot

    # ---- channel between the wells and the nfet row: met2 tracks, met3 risers
    xad = A["d"][0][0] + 0.13
    tracks = {"vb3": 14.7, "pbias1": 15.6, "cascode": 16.5, "sink1": 17.4, "level": 18.3}
    risers = [("sink1", xa + 0.6, 4.0, "met1"), ("pbias1", xad, 4.0, "met1"),
              ("cascode", xad - 0.935, ytc + 0.21, "met1"), ("level", xb + 0.6, 6.0, "met1"),
              ("cascode", xb + 2.4, ytc + 0.21, "met1"), ("vb3", xcg, ytc + 0.21, "met1"),
              ("sink1", s1["d"][0][0] + 0.13, 24.3, "met1"), ("pbias1", st["s"][0][0] + 0.13, ytn - 0.53, "met1"),
              ("level", lv["d"][0][0] + 0.13, 26.3, "met1"), ("pbias1", 96.0, yt2 + 0.21, None),
              ("vb3", 92.0, 71.6, None)]
    for n, x, y, lo in risers:
        y0 = tracks[n]
        if lo:
            _mir_via(d, x, y, y + 0.6, lo, "met3")
        d.box("met3", x - 0.3, min(y, y0), x + 0.3, max(y + (0.6 if lo else 0.4), y0 + 0.5))
        _mir_via(d, x, y0, y0 + 0.5)
    for n, y in tracks.items():
        xs = [x for m, x, _, _ in risers if m == n]
        d.box("met2", min(xs) - 0.3, y, max(xs) + 0.3, y + 0.5)
    d.box("met2", xad - 1.235, tracks["cascode"], pc["box"][2], tracks["cascode"] + 0.5)  # on to xpcascode
    _mir_bar(d, pc["d"], tracks["cascode"], tracks["cascode"] + 0.5)
    d.box("met3", 89.7, 21.7, 90.3, 72.2)  # stack riser to the slot

    # ---- filter capacitors: vb1 row below, vb2 and vb3 above with the resistors in the gap
    # between them; one met3 bottom plate on vss
    cx = [7.5 + 34 * c for c in range(5)]
    tops = {}
    for c, x in enumerate(cx):
        tops[("vb1", c)] = d.mim(x, 74.5, 32, 32)[0]
        if c != 2:
            tops[("vb2" if c < 2 else "vb3", c)] = d.mim(x, 108.5, 32, 32)[0]
    d.box("met3", 0, 74.3, 7.3, 140.7)
    d.box("met3", 7.3, 106.5, 76.1, 108.5)
    d.box("met3", 109.3, 106.5, 178.1, 108.5)
    d.stack(0.5, 80, 4.5, 100, "met3", "met4")
    d.stack(0.5, 115, 4.5, 135, "met3", "met4")
    for c in range(4):  # top plates of one net joined across the gaps
        d.box("met4", cx[c] + 31.5, 84.5, cx[c] + 34.5, 96.5)
    d.box("met4", cx[0] + 31.5, 118.5, cx[0] + 34.5, 130.5)
    d.box("met4", cx[3] + 31.5, 118.5, cx[3] + 34.5, 130.5)
    for n, x1, y1 in (("vb2", 56.5, 139.0), ("vb3", 124.5, 139.0), ("vb1", 82.5, 100.0)):
        d.box("met4", x1, y1, x1 + 2, H)
        ports[n] = ("met4", (x1, H - 2, x1 + 2, H))

    # ---- resistors in the gap: xr2, xr1, xrshift in four legs of 24 in series, xr3
    yr = 110.98
    legs = [d.res(78.0 + 1.8 * k, yr, 1.41, 24.0 if 2 <= k <= 5 else 20.5) for k in range(7)]
    d.box("npc", 77.905, yr - 2.175, 90.305, yr + 22.675)  # legs closer than npc.2 allows
    d.box("npc", 81.505, yr - 2.175, 88.505, yr + 28.175)
    (b2, t2), (b1, t1), (l1b, l1t), (l2b, l2t), (l3b, l3t), (l4b, l4t), (b3, t3) = legs
    d.box("met1", b2[0], b2[1], l1b[2], b2[3])  # replica
    d.box("met1", l2b[0], l2b[1], l3b[2], l2b[3])
    d.box("met1", l4b[0], l4b[1], 90.3, l4b[3])  # stack
    d.box("met1", l1t[0], l1t[1], l2t[2], l1t[3])
    d.box("met1", l3t[0], l3t[1], l4t[2], l3t[3])
    _mir_via(d, 80.0, 109.0, 109.6, "met1", "met2")
    _mir_via(d, 90.0, 109.0, 109.6, "met1", "met2")
    d.box("met2", 89.7, 71.6, 90.3, 109.6)
    _mir_via(d, 90.0, 71.6, 72.2)
    for t in (t2, t1, t3):
        d.stack(t[0], t[1], t[2], t[3], "met1", "met4")
    d.box("met4", tops[("vb2", 1)][2] - 1, t2[1], t2[2], t2[3])
    d.box("met4", t1[0], t1[1], 84.5, t1[3])
    d.box("met4", t3[0], t3[1], tops[("vb3", 3)][0] + 1, t3[3])
    d.box("met1", t3[0], t3[1], 92.3, t3[3])  # vb3 down to xcascode's gate
    _mir_via(d, 92.0, t3[1], t3[1] + 0.6, "met1", "met2")
    d.box("met2", 91.7, 71.6, 92.3, t3[1] + 0.6)
    _mir_via(d, 92.0, 71.6, 72.2)
    return (W, H), ports


def _switch(d, x, y):
    """One switch pair of the balancer's gate feeds (balancer.sp), its column from (x, y), the lower
    left of the nfet's diffusion: the nfet (W 0.5) from the output to vss below, the pfet (W 1)
    from the output to vb3buf above, in the n-well, one poly gate through both, contacted on a
    pad at its left between them. The nfet's source reaches the p-tap below on li, the pfet's the
    vb3buf rail above on met1. Returns the gate's met1 pad and the drains' met1 link."""
    xg = x + 0.29
    ypf = y + 2.8
    d.box("diff", x, y, x + 0.73, y + 0.5)
    d.box("nsdm", x - 0.125, y - 0.125, x + 0.855, y + 0.625)
    d.box("diff", x, ypf, x + 0.73, ypf + 1.0)
    d.box("psdm", x - 0.125, ypf - 0.125, x + 0.855, ypf + 1.125)
    d.box("poly", xg, y - 0.13, xg + 0.15, ypf + 1.13)
    d.box("poly", x - 0.62, y + 1.2, xg + 0.15, y + 1.53)
    d.box("npc", x - 0.67, y + 1.15, x - 0.24, y + 1.58)
    d.box("licon", x - 0.54, y + 1.28, x - 0.37, y + 1.45)
    d.box("li", x - 0.62, y + 1.28, x - 0.29, y + 1.45)
    d.box("mcon", x - 0.54, y + 1.28, x - 0.37, y + 1.45)
    gate = d.box("met1", x - 0.62, y + 1.22, x - 0.29, y + 1.51)
    for yd, h in ((y, 0.5), (ypf, 1.0)):
        for xs in (x, x + 0.44):
            d.cuts("licon", xs + 0.06, yd + 0.08, xs + 0.23, yd + h - 0.08, 0.17, 0.17)
    # nfet source down to the tap on li, pfet source up to the rail on met1
    d.box("li", x + 0.06, y - 1.4, x + 0.23, y + 0.5)
    d.box("li", x + 0.06, ypf, x + 0.23, ypf + 1.0)
    d.cuts("mcon", x + 0.06, ypf + 0.08, x + 0.23, ypf + 0.92, 0.17, 0.19)
    d.box("met1", x + 0.02, ypf, x + 0.27, y + 4.5)
    # drains joined on li and met1
    d.box("li", x + 0.5, y, x + 0.67, ypf + 1.0)
    d.cuts("mcon", x + 0.5, y + 0.08, x + 0.67, y + 0.42, 0.17, 0.19)
    d.cuts("mcon", x + 0.5, ypf + 0.08, x + 0.67, ypf + 0.92, 0.17, 0.19)
    link = d.box("met1", x + 0.46, y, x + 0.72, ypf + 1.0)
    return gate, link


def draw_follower(d):
    """The vb3 follower (follower.sp) in its own frame with the lower left at (0, 0): its seven
    decoupling MIMs in two columns, four on the left and three on the right, and its devices
    above the right column: the sinks on iref at the bottom, the input pair above them, the PMOS
    row in its n-well at the top and xrgate's legs on the left. Returns its size and its ports
    as {net: (layer, box)}."""
    W, H = 70.0, 143.0
    ports = {}

    # ---- decoupling: one met3 bottom plate on vss under both columns, top plates joined on met4
    cells = [(1.5 + 34 * c, 1.5 + 34 * r) for c in range(2) for r in range(4) if (c, r) != (1, 3)]
    for x, y in cells:
        d.mim(x, y, 32, 32, tab=False)
    d.box("met3", 1.3, 1.3, 67.7, 101.7)
    d.box("met3", 1.3, 101.7, 33.7, 135.7)
    for x, y in cells:
        if (x, y + 34) in cells:
            d.box("met4", x + 10.0, y + 31.5, x + 22.0, y + 34.5)
        if (x + 34, y) in cells:
            d.box("met4", x + 31.5, y + 10.0, x + 34.5, y + 22.0)

    # ---- sinks on iref (L 8), tops aligned under one gate bus, sources down to the p-tap
    yts = 111.0
    d.tap(35.5, 104.0, 68.5, 104.5)
    ref = d.mos(36.0, yts - 1, 1, 8, 1)
    sink = d.mos(45.58, yts - 4, 4, 8, 1)
    tail = d.mos(55.16, yts - 5, 5, 8, 1)
    for m in (ref, sink, tail):
        _mir_to(d, m["s"], 104.5)
    d.box("met1", 35.0, yts + 0.21, tail["box"][2] - 0.26, yts + 0.44)  # iref bus
    # iref from the right edge under the plate, up to the bus's left end
    _mir_via(d, 35.3, yts + 0.21, yts + 0.81, "met1", "met2")
    d.box("met2", 35.0, 28.36, 35.6, yts + 0.81)
    ports["iref"] = ("met2", d.box("met2", 35.0, 28.36, W, 28.96))

    # ---- input pair (L 2) and the side p-tap, its sources on the tail bar
    ypd = 113.5
    ina = d.mos(57.0, ypd, 8, 2, 2)
    inb = d.mos(63.0, ypd, 8, 2, 2)
    d.tap(69.0, 104.0, 69.5, 122.0)
    for layer, grow in (("tap", 0.0), ("psdm", 0.125), ("met1", 0.0)):  # the corner between them
        d.box(layer, 68.5 - grow, 104.0 - grow, 69.0 + grow, 104.5 + grow)
    _mir_bar(d, ina["s"] + inb["s"], ypd + 0.5, ypd + 1.1)  # tail
    t = tail["d"][0]
    d.stack(t[0], yts - 0.8, t[2], yts - 0.2, "met1", "met2")
    d.box("met2", t[0], yts - 0.8, t[2], ypd + 1.1)

    # ---- PMOS row: xreplica, xpass, xpa, xpb, tops aligned, sources down to the n-tap
    ytp = 131.5
    rep = d.mos(50.5, ytp - 2, 2, 0.5, 1, kind="p", lvt=True)
    pas = d.mos(53.08, ytp - 4, 4, 0.5, 2, kind="p", lvt=True)
    pa = d.mos(57.0, ytp - 6, 6, 1.5, 2, kind="p", lvt=True)
    pb = d.mos(63.0, ytp - 6, 6, 1.5, 2, kind="p", lvt=True)
    d.tap(50.0, 123.6, 67.0, 124.1, kind="n")
    for m in (rep, pas, pa, pb):
        _mir_to(d, m["s"], 124.1)
    d.box("lvtn", 50.32, ytp - 6.31, 67.05, ytp + 0.67)
    d.box("nwell", 49.6, 122.9, 67.3, 132.4)
    _mir_to(d, rep["d"] + pa["d"], ytp + 0.21)  # diodes
    d.box("met1", pa["box"][2], ytp + 0.21, pb["box"][0], ytp + 0.44)  # pd: xpa and xpb gates
    ports["vdd"] = ("met4", d.box("met4", 60.9, 123.6, 62.7, H))
    d.stack(60.9, 123.6, 62.7, 124.1, "met1", "met4")

    # ---- xrgate: five legs of 24 um in series, gref at leg 0's foot, gate at leg 4's head
    xs = [43.0 - 1.5 * k for k in range(5)]
    yr, lr = 115.5, 24.0
    legs = [d.res(x, yr, 0.35, lr) for x in xs]
    for layer, grow in (("npc", 0.095), ("rpm", 0.46), ("psdm", 0.46)):
        d.box(layer, xs[-1] - grow, yr - 2.08 - 0.2, xs[0] + 0.35 + grow, yr + lr + 2.08 + 0.2)
    for k in range(4):
        end = 1 if k % 2 == 0 else 0  # heads joined alternately at the top and the foot
        a, b = legs[k + 1][end], legs[k][end]
        d.box("met1", a[0], a[1], b[2], b[3])

    # ---- nets between the rows on met2
    # gref: xrefsink's drain, leg 0's foot and xreplica's diode
    r = ref["d"][0]
    d.stack(r[0], yts - 0.8, r[2], yts - 0.2, "met1", "met2")
    d.box("met2", r[0], yts - 0.8, r[2], 112.5)
    d.box("met1", xs[0] + 0.025, 112.0, xs[0] + 0.325, legs[0][0][1] + 0.1)
    d.stack(xs[0] + 0.025, 112.0, xs[0] + 0.325, 112.5, "met1", "met2")
    g = rep["d"][0]
    d.box("met2", xs[0] + 0.025, 112.0, g[2], 112.5)
    d.stack(g[0], ytp - 1.7, g[2], ytp - 1.1, "met1", "met2")
    d.box("met2", g[0], 112.0, g[2], ytp - 1.1)
    # pd: xina's drain up to xpa's
    a, b = ina["d"][0], pa["d"][0]
    d.stack(a[0], ypd + 7.1, a[2], ypd + 7.7, "met1", "met2")
    d.stack(b[0], ytp - 5.5, b[2], ytp - 4.9, "met1", "met2")
    d.box("met2", b[0], ypd + 7.1, a[2], ytp - 4.9)
    # gate: xinb's drain, xpb's, xpass's gate and leg 4's head on a line above the row
    a, b = inb["d"][0], pb["d"][0]
    d.stack(a[0], ypd + 7.1, a[2], ypd + 7.7, "met1", "met2")
    d.stack(b[0], ytp - 5.5, b[2], ytp - 4.9, "met1", "met2")
    d.box("met2", b[0], ypd + 7.1, a[2], 142.5)
    _mir_via(d, 54.0, ytp + 0.21, ytp + 0.81, "met1", "met2")
    d.box("met2", 53.7, ytp + 0.21, 54.3, 142.5)
    top = legs[4][1]
    d.box("met1", xs[4] + 0.025, top[1], xs[4] + 0.325, 142.5)
    d.stack(xs[4] + 0.025, 142.0, xs[4] + 0.325, 142.5, "met1", "met2")
    d.box("met2", xs[4] + 0.025, 142.0, a[2], 142.5)
    # vb3buf: xsink's drain, xpass's, xina's gate, then on met4 to the top plates
    s, p = sink["d"][0], pas["d"][0]
    d.stack(s[0], yts - 0.8, s[2], yts - 0.2, "met1", "met2")
    d.stack(p[0], ytp - 3.5, p[2], ytp - 2.9, "met1", "met2")
    d.box("met2", s[0], yts - 0.8, s[2], ytp - 2.9)
    _mir_via(d, 57.9, ypd + 8.21, ypd + 8.81, "met1", "met2")
    d.box("met2", s[0], ypd + 8.21, 58.2, ypd + 8.81)
    d.stack(53.7, ypd + 8.21, 55.0, ypd + 9.7, "met2", "met4")
    d.box("met4", 33.0, ypd + 8.21, 55.0, ypd + 9.7)
    ports["vb3buf"] = ("met4", d.box("met4", 18.0, 135.0, 21.0, H))
    # vb3: xinb's gate from its bus's right end up to a met4 lead
    _mir_via(d, 67.95, ypd + 8.21, ypd + 8.81, "met1", "met2", 0.7)
    d.box("met2", 67.7, ypd + 8.21, 68.3, 134.5)
    d.stack(67.7, 133.0, 68.7, 134.5, "met2", "met4")
    ports["vb3"] = ("met4", d.box("met4", 67.7, 133.0, 68.7, H))

    # ---- vss: the taps up to met4 at the right edge, the plate's met3 out to the right edge
    d.stack(69.0, 105.0, 69.5, 107.0, "met1", "met4")
    ports["vss"] = ("met4", d.box("met4", 69.0, 105.0, W, 107.0))
    ports["vss_plate"] = ("met3", d.box("met3", 67.7, 75.0, W, 101.0))
    return (W, H), ports


def draw_core(d):
    """The mirrors at the bottom and the RF block above them, its vb1 channel over the mirrors'
    vb1 stub, and the follower left of the mirrors; vb2, vb3, vdd and vss cross the gap on met3
    tracks between met4 risers."""
    (wm, hm), mp = draw_mirrors(d)
    gap = 20.0
    d.ox, d.oy = 80.0, hm + gap
    (wr, hr), rp = draw_rf(d)
    xr, yr = d.ox, d.oy
    d.ox, d.oy = 0.0, 0.0
    feeds = sorted(rp.pop("feed_lines").items(), key=lambda item: item[1])
    ports = {}
    rp = {net: (layer, (b[0] + xr, b[1] + yr, b[2] + xr, b[3] + yr)) for net, (layer, b) in rp.items()}

    # gap: one met3 track a net, met4 from each stub down or up to it
    tracks = {"vdd": (hm + 8.0, 3.0), "vb2": (hm + 12.0, 2.0)}
    for net, (y, w) in tracks.items():
        lo, hi = mp[net][1], rp[net][1]
        d.box("met4", lo[0], hm, lo[2], y + w)
        d.box("met4", hi[0], y, hi[2], yr)
        d.box("met3", min(lo[0], hi[0]), y, max(lo[2], hi[2]), y + w)
        for b in (lo, hi):
            d.stack(b[0], y, b[2], y + w, "met3", "met4")

    # vss: the RF block's two return columns land on one met5 sheet that runs down over the
    # mirrors to the pin on the bottom edge (about 2 squares); the mirrors' rail joins it at the
    # bottom edge. The replica's source is tied on its own track (met5 up, met3 across the gap)
    # to the middle of the sheet between the columns, where the returns of M1 and M2 meet, so a
    # drop in the return moves the replica with them.
    sx1, sx2 = rp["vss"][1][0], rp["vss"][1][2]
    d.box("met5", sx1, 0.0, sx2, yr + 1.0)
    d.box("met5", 0.0, 0.0, sx1, 5.0)
    d.stack(0.0, 0.0, 5.0, 5.0, "met4", "met5")
    sense, xm = mp["sense"][1], (sx1 + sx2) / 2
    ys1, ys2 = hm + 0.6, hm + 7.0
    d.box("met5", sense[0], sense[1], sense[2], ys2)
    d.stack(sense[2] - 4.0, ys1, sense[2], ys2, "met3", "met5")
    d.box("met3", sense[2] - 4.0, ys1, xm + 2.0, ys2)
    d.stack(xm - 2.0, ys1, xm + 2.0, ys2, "met3", "met5")

    # the feed bus: each switch node's line leaves the RF block's left edge at its gate's track,
    # runs left, down beside the block, across the gap under the tracks, up the right side and
    # into the block at the same track, one met2 line a node, the lines nested at every turn so
    # that none crosses another
    axis = xr + wr / 2
    lines = {}
    for j, (group, y) in enumerate(feeds):
        y += yr
        xl, yg = 49.0 - TRACK * j, hm + 1.5 + TRACK * (len(feeds) - 1 - j)
        for x1, x2 in ((xl, xr - 2.0), (2 * axis - xr + 2.0, 2 * axis - xl)):
            d.box("met2", x1, y, x2, y + TRACK_W)
        for x in (xl, 2 * axis - xl - TRACK_W):
            d.box("met2", x, yg, x + TRACK_W, y + TRACK_W)
        d.box("met2", xl, yg, 2 * axis - xl, yg + TRACK_W)
        lines[group] = (xl, yg)

    # the switches: a row of 16 pairs left of the bus, the output devices' then the twins',
    # their gates fed from the pins on the core's left edge on nested met2 lines below, their
    # outputs lifted on met2 and carried on met3 to their lines of the bus
    sx, sy = 4.0, 200.0
    columns = [(f"en_out_n{k}", f"o{k}") for k in range(8)] + [(f"en_tap_n{k}", f"t{k}") for k in range(8)]
    last = sx + 2.0 * (len(columns) - 1)
    for k, (pin, j) in enumerate(columns):
        x = sx + 2.0 * k
        gate, link = _switch(d, x, sy)
        ye = sy - 2.2 - TRACK * k
        d.box("met2", 0.0, ye, x - 0.31, ye + TRACK_W)
        d.box("met2", x - 0.6, ye, x - 0.31, sy + 1.51)
        d.stack(x - 0.62, sy + 1.22, x - 0.29, sy + 1.51, "met1", "met2")
        ports[pin] = ("met2", (0.0, ye, 1.0, ye + TRACK_W))
        yo = sy + 6.3 + TRACK * k
        d.stack(x + 0.46, sy + 3.0, x + 0.72, sy + 3.4, "met1", "met2")
        d.box("met2", x + 0.425, sy + 3.0, x + 0.755, yo + TRACK_W)
        d.stack(x + 0.405, yo - 0.02, x + 0.775, yo + TRACK_W + 0.02, "met2", "met3")
        xl = lines[j][0]
        d.box("met3", x + 0.405, yo, xl + TRACK_W, yo + TRACK_W)
        d.stack(xl - 0.02, yo - 0.02, xl + TRACK_W + 0.02, yo + TRACK_W + 0.02, "met2", "met3")
    d.tap(sx - 1.0, sy - 1.4, last + 1.73, sy - 0.9)
    d.box("nwell", sx - 1.2, sy + 2.2, last + 1.93, sy + 5.8)
    d.tap(sx - 1.0, sy + 4.9, last + 1.73, sy + 5.4, kind="n")
    # vb3buf: the pfets' rail, on to the bus's first line
    d.box("met1", sx - 0.2, sy + 4.2, lines["f"][0] + TRACK_W, sy + 4.5)
    d.stack(lines["f"][0] - 0.02, sy + 4.1, lines["f"][0] + TRACK_W + 0.02, sy + 4.6, "met1", "met2")
    # vss from the mirrors' rail, vdd from the gap's track, up the left edge
    d.box("met4", 0.0, hm, 1.8, sy - 0.9)
    d.stack(0.0, sy - 1.4, 1.8, sy - 0.9, "met1", "met4")
    d.box("met1", 0.0, sy - 1.4, sx, sy - 0.9)
    vdd_track = tracks["vdd"]
    d.box("met3", 2.3, vdd_track[0], mp["vdd"][1][0], vdd_track[0] + vdd_track[1])
    d.stack(2.3, vdd_track[0], 4.0, vdd_track[0] + vdd_track[1], "met3", "met4")
    d.box("met4", 2.3, vdd_track[0], 4.0, sy + 5.4)
    d.stack(2.3, sy + 4.9, 4.0, sy + 5.4, "met1", "met4")
    d.box("met1", 2.3, sy + 4.9, sx, sy + 5.4)
    # the follower left of the mirrors: iref from the mirrors' gate bus, vss from their rail and
    # plate, vdd from the gap's track, vb3 from the mirrors across the gap, vb3buf to the bus's
    # first line above the gap
    xf = -71.0
    d.ox = xf
    _, fp = draw_follower(d)
    d.ox = 0.0
    fp = {net: (layer, (b[0] + xf, b[1], b[2] + xf, b[3])) for net, (layer, b) in fp.items()}
    b = fp["iref"][1]
    d.box("met2", b[0], b[1], 7.2, b[3])
    _mir_via(d, 6.9, b[1], b[3], "met1", "met2")
    d.box("met4", fp["vss"][1][0], fp["vss"][1][1], 0.5, fp["vss"][1][3])
    d.box("met3", fp["vss_plate"][1][0], fp["vss_plate"][1][1], 0.5, fp["vss_plate"][1][3])
    b = fp["vdd"][1]
    d.box("met3", b[0], vdd_track[0], 2.3, vdd_track[0] + vdd_track[1])
    d.stack(b[0], vdd_track[0], b[2], vdd_track[0] + vdd_track[1], "met3", "met4")
    d.box("met4", b[0], b[3], b[2], vdd_track[0] + vdd_track[1])
    vb3 = mp["vb3"][1]
    y3 = hm + 15.0
    d.box("met4", vb3[0], hm, vb3[2], y3 + 2.0)
    d.stack(vb3[0], y3, vb3[2], y3 + 2.0, "met3", "met4")
    b = fp["vb3"][1]
    d.box("met3", b[0], y3, vb3[2], y3 + 2.0)
    d.stack(b[0], y3, b[2], y3 + 2.0, "met3", "met4")
    d.box("met4", b[0], b[3], b[2], y3 + 2.0)
    b, yb = fp["vb3buf"][1], hm + 26.0
    d.box("met4", b[0], b[3], b[2], yb + 2.0)
    d.stack(b[0], yb, b[2], yb + 2.0, "met3", "met4")
    d.box("met3", b[0], yb, lines["f"][0] + TRACK_W + 0.02, yb + 2.0)
    d.stack(lines["f"][0] - 0.02, yb, lines["f"][0] + TRACK_W + 0.02, yb + 2.0, "met2", "met3")

    # vb1: up the RF block's free channel to a pin on the top edge
    vb1 = mp["vb1"][1]
    top = yr + hr
    d.box("met4", vb1[0], hm, vb1[2], top)
    d.stack(vb1[0] - 1.0, top - 4.0, vb1[2] + 1.0, top, "met4", "met5")
    ports["vb1"] = ("met5", (vb1[0] - 1.0, top - 4.0, vb1[2] + 1.0, top))

    # every port labelled on its metal: coil pins, rfin and outputs on the top edge,
    # iref and the supplies at the bottom
    ports.update({net: rp[net] for net in ("rfin", "fb", "tapn", "tapp", "outn", "outp")})
    ports.update({"iref": mp["iref"], "vdd": mp["vdd_bottom"], "vss": ("met5", (xm - 20.0, 0.0, xm + 20.0, 4.0))})
    for net, (layer, b) in ports.items():
        d.label(layer, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, net)
    return (max(wm, xr + wr), top), ports


def _label_places(xs, pitch):
    """Places for labels at these x in order, at least pitch apart: each run of labels too close
    together is spread evenly about its mean."""
    runs = [[x] for x in sorted(xs)]

    def place(run):
        mean = sum(run) / len(run)
        return [mean + (index - (len(run) - 1) / 2) * pitch for index in range(len(run))]

    index = 0
    while index < len(runs) - 1:
        if place(runs[index + 1])[0] - place(runs[index])[-1] < pitch:
            runs[index:index + 2] = [runs[index] + runs[index + 1]]
            index = max(index - 1, 0)
        else:
            index += 1
    return [x for run in runs for x in place(run)]


def png(gds, path):
    """A picture of the drawn core in the kit's layer colours, each pin named outside its edge
    on a leader line, since the pins on the top edge sit closer than their names are long."""
    import klayout.lay as lay
    pitch, rise = 30.0, 22.0  # um between names, and from the edge to a name
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # the pins from the GDS labels, in a row above the top edge and a row below the bottom edge
    layout, cell = view.cellview(0).layout(), view.cellview(0).cell
    bounds = cell.dbbox()
    pins = [(shape.dtext.x, shape.dtext.y, shape.text_string)
            for index in layout.layer_indexes() for shape in cell.shapes(index).each(db.Shapes.STexts)]
    frame = db.DBox(bounds)

    def leader(pin, place, xalign, yalign):
        mark = lay.Annotation()
        mark.p1, mark.p2 = db.DPoint(pin[0], pin[1]), place
        mark.fmt = pin[2]
        mark.style = lay.Annotation.StyleLine
        mark.outline = lay.Annotation.OutlineDiag
        mark.main_position = lay.Annotation.PositionP2
        mark.main_xalign, mark.main_yalign = xalign, yalign
        view.insert_annotation(mark)
        return place

    # the gain step's enables sit 0.7 um apart inside the core's left part, too close for a
    # name each: one name a bank, in a column left of the core, on a leader to the bank's middle
    banks = {}
    for pin in pins:
        if pin[2].startswith("en_"):
            banks.setdefault(pin[2].rstrip("0123456789"), []).append(pin)
    for bank, members in sorted(banks.items()):
        ys = [pin[1] for pin in members]
        middle = (members[0][0], (min(ys) + max(ys)) / 2, "%s0..%d" % (bank, len(members) - 1))
        y = middle[1] + (pitch / 4 if bank.startswith("en_out") else -pitch / 4)
        frame += leader(middle, db.DPoint(bounds.left - rise, y), lay.Annotation.AlignRight,
                        lay.Annotation.AlignCenter)
    for upper in (True, False):
        row = sorted(pin for pin in pins if (pin[1] > bounds.center().y) == upper
                     and not pin[2].startswith("en_"))
        y = bounds.top + rise if upper else bounds.bottom - rise
        for pin, x_name in zip(row, _label_places([pin[0] for pin in row], pitch)):
            frame += leader(pin, db.DPoint(x_name, y), lay.Annotation.AlignCenter,
                            lay.Annotation.AlignBottom if upper else lay.Annotation.AlignTop)
    view.zoom_box(frame.enlarged(12.0, 12.0) + db.DPoint(frame.left - 60.0, frame.bottom))
    view.save_image(path, 800, 800)


def main():
    parser = argparse.ArgumentParser(description="Draw lna_core.")
    parser.add_argument("gds", help="GDS to write; the figures go beside it as lna_core.figures")
    parser.add_argument("--png", help="also draw a picture of the core to this PNG")
    options = parser.parse_args()
    d = Drawing("lna_core")
    draw_core(d)
    d.write(options.gds)
    figures = os.path.join(os.path.dirname(options.gds), "lna_core.figures")
    with open(figures, "w") as handle:
        handle.write("# written by layout/lna_core.py from the drawn geometry\n")
        for name, value in d.figures.items():
            handle.write(f"{name} = {value:.4f}\n")
            print(f"{name} = {value:.4f}")
    if options.png:
        png(options.gds, options.png)


if __name__ == "__main__":
    main()
