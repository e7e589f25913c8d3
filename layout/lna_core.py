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


class Drawing:
    """One cell and the few shapes the core needs."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / UM
        self.cell = self.layout.create_cell(name)
        self.ox, self.oy = 0.0, 0.0  # origin of the block being drawn
        self.figures = {}  # figures computed from the drawn geometry, printed by main

    def box(self, layer, x1, y1, x2, y2):
        """A rectangle in the block's frame; returns it in the block's frame."""
        a1, a2 = sorted((x1, x2))
        b1, b2 = sorted((y1, y2))
        idx = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(idx).insert(db.Box(round((a1 + self.ox) * UM), round((b1 + self.oy) * UM),
                                            round((a2 + self.ox) * UM), round((b2 + self.oy) * UM)))
        return (a1, b1, a2, b2)

    def label(self, layer, x, y, text):
        idx = self.layout.layer(*LABEL[layer])
        self.cell.shapes(idx).insert(db.Text(text, round((x + self.ox) * UM), round((y + self.oy) * UM)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred in it."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        ox = (x1 + x2 - (nx - 1) * pitch - size) / 2
        oy = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Metals lo to hi over one box, joined by cut arrays inside it."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            name, size, space, side, end = CUTS[k]
            ex, ey = (side, end) if x2 - x1 < y2 - y1 else (end, side)
            self.cuts(name, x1 + ex, y1 + ey, x2 - ex, y2 - ey, size, space)

    def mos(self, x0, y0, w, l, nf, kind="n", lvt=False, both=False, gate_width=0.23, gate_ext=0.0):
        """nf fingers of width w and length l, gates vertical, from (x0, y0) at the lower left of
        the diffusion. The poly bus above (and below when both) contacts every finger; its met1 runs
        gate_ext past the diffusion's ends. Returns the met1 strips of the sources and drains (even index: source) and the gate buses."""
        sd = 0.29
        xr = x0 + nf * l + (nf + 1) * sd
        yt = y0 + w
        self.box("diff", x0, y0, xr, yt)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, xr + 0.125, yt + 0.125)
        ends = [1, -1] if both else [1]
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - (0.67 if both else 0.31), xr + 0.18, yt + 0.67)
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
        buses = []
        for s in ends:
            base = yt if s > 0 else y0
            for i in range(nf):
                xg = x0 + sd + i * (sd + l)
                self.box("poly", xg, y0 - (0.16 if s < 0 else 0), xg + l, yt + (0.16 if s > 0 else 0))
            self.box("poly", x0 + sd, base + s * 0.16, xr - sd, base + s * 0.49)
            self.cuts("licon", x0 + sd + 0.08, base + s * 0.24, xr - sd - 0.08, base + s * 0.41, 0.17, 0.17)
            self.box("npc", x0 + sd - 0.05, base + s * 0.14, xr - sd + 0.05, base + s * 0.51)
            self.box("li", x0 + sd, base + s * 0.24, xr - sd, base + s * 0.41)
            self.cuts("mcon", x0 + sd + 0.03, base + s * 0.24, xr - sd - 0.03, base + s * 0.41, 0.17, 0.19)
            buses.append(self.box("met1", min(x0 + sd - 0.03, x0 - gate_ext), base + s * 0.21,
                                  max(xr - sd + 0.03, xr + gate_ext), base + s * (0.21 + gate_width)))
        if not both:
            for i in range(nf):
                xg = x0 + sd + i * (sd + l)
                self.box("poly", xg, y0 - 0.13, xg + l, y0)
        return {"s": strips[0::2], "d": strips[1::2], "g": buses, "box": (x0, y0, xr, yt)}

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

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w by l with its capm lower left at (x, y). The top plate is met4 inside
        the capm; met3 runs 2 um past its right edge for the bottom plate. Returns top, bottom tab."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.2, y - 0.2, x + w + 2.6, y + l + 0.2)
        top = self.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        self.cuts("via3", x + 0.26, y + 0.26, x + w - 0.26, y + l - 0.26, 0.2, 0.2)
        return top, (x + w + 1.2, y - 0.2, x + w + 2.6, y + l + 0.2)

    def tap(self, x1, y1, x2, y2, kind="p", well=False, trim=0.0):
        """Substrate (p) or n-well (n) tap strip with its contacts up to met1; trim keeps the
        contacts off the strip's ends where it abuts another."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if well:
            self.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        tx, ty = (trim, 0) if x2 - x1 > y2 - y1 else (0, trim)
        self.cuts("licon", x1 + 0.12 + tx, y1 + 0.12 + ty, x2 - 0.12 - tx, y2 - 0.12 - ty, 0.17, 0.17)
        self.box("li", x1, y1, x2, y2)
        self.cuts("mcon", x1 + 0.06 + tx, y1 + 0.06 + ty, x2 - 0.06 - tx, y2 - 0.06 - ty, 0.17, 0.19)
        return self.box("met1", x1, y1, x2, y2)

    def isowell(self, x1, y1, x2, y2):
        """Isolated p-well opening (x1, y1, x2, y2): deep n-well 1.03 past it and an n-well ring from
        1.03 inside to 0.4 outside the deep n-well, tapped all round. Returns the ring's met1."""
        self.box("dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
        o = 1.43
        ring = [(x1 - o, y1 - o, x2 + o, y1), (x1 - o, y2, x2 + o, y2 + o),
                (x1 - o, y1, x1, y2), (x2, y1, x2 + o, y2)]
        for r in ring:
            self.box("nwell", *r)
        t = [(x1 - o + 0.4, y1 - o + 0.4, x2 + o - 0.4, y1 - 0.4), (x1 - o + 0.4, y2 + 0.4, x2 + o - 0.4, y2 + o - 0.4),
             (x1 - o + 0.4, y1 - 0.4, x1 - 0.4, y2 + 0.4), (x2 + 0.4, y1 - 0.4, x2 + o - 0.4, y2 + 0.4)]
        return [self.tap(*r, kind="n", trim=0.0 if k < 2 else 0.9) for k, r in enumerate(t)]

    def write(self, path):
        self.layout.write(path)


def _rf_ncut(length, size, space):
    """Cuts in a row of this length, as Drawing.cuts places them."""
    return max(1, int((length - size) / (size + space) + 1e-6) + 1)


def _rf_gate2(d, m):
    """A second licon and mcon row on both gate buses of d.mos(..., both=True, gate_width=0.6): the
    poly bus grows 0.34 outward, which halves the contacts' share of the gate resistance."""
    x0, y0, xr, yt = m["box"]
    a, b = x0 + 0.29, xr - 0.29
    for base, s in ((yt, 1), (y0, -1)):
        d.box("poly", a, base + s * 0.49, b, base + s * 0.83)
        d.box("npc", a - 0.05, base + s * 0.51, b + 0.05, base + s * 0.85)
        d.box("li", a, base + s * 0.41, b, base + s * 0.77)
        lo, hi = sorted((base + s * 0.58, base + s * 0.75))
        d.cuts("licon", a + 0.08, lo, b - 0.08, hi, 0.17, 0.17)
        lo, hi = sorted((base + s * 0.60, base + s * 0.77))
        d.cuts("mcon", a + 0.03, lo, b - 0.03, hi, 0.17, 0.19)


def _rf_cs(d, x0, y0, nrow, nf):
    """M1 or M2: nrow rows of nf 2 um fingers (L 0.15), 4 um apart, from the lower left (x0, y0) of
    the first diffusion. Gates contacted at both ends and fed by met1-met4 stacks at both ends of
    the rows; a p-tap at each row end tied to the end sources (latch-up); met2 straps over the
    sources (low) and drains (high), 0.5 mA a row. Returns the diffusion's right edge and the
    feeders' bottom and top."""
    for r in range(nrow):
        y = y0 + 4.0 * r
        m = d.mos(x0, y, 2.0, 0.15, nf, both=True, gate_width=0.6, gate_ext=1.3)
        _rf_gate2(d, m)
        xr = m["box"][2]
        d.tap(x0 - 0.95, y, x0 - 0.45, y + 2.0)
        d.tap(xr + 0.45, y, xr + 0.95, y + 2.0)
        d.box("met1", x0 - 0.95, y + 0.6, x0 + 0.275, y + 1.4)
        d.box("met1", xr - 0.275, y + 0.6, xr + 0.95, y + 1.4)
        for strips, ys in ((m["s"], y + 0.2), (m["d"], y + 1.1)):
            for s in strips:
                d.stack(s[0], ys, s[2], ys + 0.7, "met1", "met2")
            d.box("met2", strips[0][0], ys, strips[-1][2], ys + 0.7)
    yb, yt = y0 - 0.81, y0 + 4.0 * (nrow - 1) + 2.81
    for fx in (x0 - 2.3, xr + 1.2):
        d.stack(fx, yb, fx + 1.1, yt, "met1", "met4")
    return xr, yb, yt


def _rf_cg(d, x0, y0, inner):
    """M3 or M4: 20 low-Vt fingers of 2 um from (x0, y0) in an isolated p-well whose p-taps, one at
    each end, are tied to the end sources (the body is the source). Sources run down on met2 combs
    to a 3 um bar below, drains up to a bar above, so no thin strap carries the branch current.
    Both gate buses meet in a met1-met4 feeder at the inner end (inner = 1: right, -1: left).
    Returns the diffusion's right edge and the deep n-well ring's met1 strips."""
    m = d.mos(x0, y0, 2.0, 0.15, 20, lvt=True, both=True, gate_ext=1.3)
    xr, yt = m["box"][2], y0 + 2.0
    d.tap(x0 - 0.95, y0, x0 - 0.45, yt)
    d.tap(xr + 0.45, y0, xr + 0.95, yt)
    d.box("met1", x0 - 0.95, y0 + 0.6, x0 + 0.275, y0 + 1.4)
    d.box("met1", xr - 0.275, y0 + 0.6, xr + 0.95, y0 + 1.4)
    for s in m["s"] + m["d"]:
        d.stack(s[0], y0 + 0.2, s[2], yt - 0.2, "met1", "met2")
    for s in m["s"]:                           # teeth 0.6 wide off the diffusion
        d.box("met2", s[0], y0 - 0.6, s[2], yt - 0.2)
        d.box("met2", s[0] - 0.17, y0 - 0.6, s[2] + 0.17, y0 + 0.05)
    for s in m["d"]:
        d.box("met2", s[0], y0 + 0.2, s[2], yt + 0.6)
        d.box("met2", s[0] - 0.17, yt - 0.05, s[2] + 0.17, yt + 0.6)
    d.box("met2", m["s"][0][0], y0 - 3.6, m["s"][-1][2], y0 - 0.6)
    d.box("met2", m["d"][0][0], yt + 0.6, m["d"][-1][2], yt + 3.6)
    fx = xr + 1.2 if inner > 0 else x0 - 2.3
    d.stack(fx, y0 - 0.44, fx + 1.1, yt + 0.44, "met1", "met4")
    gl, gr = (1.25, 2.6) if inner > 0 else (2.6, 1.25)
    ring = d.isowell(x0 - gl, y0 - 1.3, xr + gr, yt + 1.3)
    return xr, ring


def _rf_gate_ohm(nrow, nf, feed, route):
    """Whole gate resistance (ohm) of a _rf_cs array from its drawn sizes with Magic's sky130A
    values (poly 48.2 ohm/sq, licon on poly 152 ohm, mcon 9.3 ohm, met1 0.125 ohm/sq, via 4.5 ohm,
    via2 and via3 3.41 ohm); feed is the feeder stacks' height, route the resistance of the way
    from the capacitor plate to the feeders.
      R = Rsh W / (12 L) / (nrow nf)       every finger fed at both ends, all in parallel
        + bus / (2 nrow)                   the 2 nrow gate buses in parallel; on one bus the two
                                           contact rows in parallel, each 152 / nlicon + 9.3 / nmcon
                                           + 48.2 dy / span for the poly from the finger ends to the
                                           row (dy 0.165 and 0.505 um); li left out, since each mcon
                                           row lies on a licon row; plus the 0.6 um met1 bus fed at
                                           both ends with its load spread along it: 0.125 L / 0.6 / 12
        + feeder / 2                       the via1, via2 and via3 cuts of one feeder stack in series;
                                           each of the two feeders carries half the current
        + route"""
    span = nf * 0.44 - 0.29
    nl, nm = _rf_ncut(span - 0.16, 0.17, 0.17), _rf_ncut(span - 0.06, 0.17, 0.19)
    row = lambda dy: 152 / nl + 9.3 / nm + 48.2 * dy / span
    bus = 1 / (1 / row(0.165) + 1 / row(0.505)) + 0.125 * (span + 3.18) / 0.6 / 12
    cuts = lambda size, space, side, end: (_rf_ncut(1.1 - 2 * side, size, space)
                                           * _rf_ncut(feed - 2 * end, size, space))
    feeder = (4.5 / cuts(0.15, 0.17, 0.055, 0.085) + 3.41 / cuts(0.2, 0.2, 0.065, 0.085)
              + 3.41 / cuts(0.2, 0.2, 0.065, 0.09))
    return 48.2 * 2.0 / (12 * 0.15) / (nrow * nf) + bus / (2 * nrow) + feeder / 2 + route


def draw_rf(d):
    """cs_stages, balancer and load, mirror images about one vertical axis. Drawn in its own frame
    with its lower left at (0, 0). Returns its size and its ports as {net: (layer, box)}.
    Rows from the bottom: rails and stubs; C_B; M1 | C_in | M2; M3, C_C3 | C_C4, M4; R_D with R_F
    to its left; the tap buses and the pins. x < 8 is kept free of met4 and met5 for vb1."""
    A = 60.0                                   # the mirror axis, x = width / 2
    W, H = 2 * A, 153.0
    X = lambda x: 2 * A - x

    def mb(layer, x1, y1, x2, y2):             # a box and its mirror image
        d.box(layer, x1, y1, x2, y2)
        d.box(layer, X(x2), y1, X(x1), y2)

    def ms(x1, y1, x2, y2, lo, hi):            # a via stack and its mirror image
        d.stack(x1, y1, x2, y2, lo, hi)
        d.stack(X(x2), y1, X(x1), y2, lo, hi)

    def pin(net, x, y, lo, yr):                # a 4 um met5 pin on the top edge, a met4 riser from yr
        d.stack(x, y, x + 4.0, y + 2.5 if lo == "met3" else y + 3.0, lo, "met4")   # fed from lo at y
        d.box("met4", x, yr, x + 4.0, H)
        d.stack(x, H - 4.0, x + 4.0, H, "met4", "met5")
        ports[net] = ("met5", d.box("met5", x, H - 4.0, x + 4.0, H))

    ports = {}
    # bottom rails: vss (3.5 mA from each side), vb3 and vdd, with met4 stubs down to y = 0
    d.box("met3", 9.5, 1.0, W - 9.5, 4.0)
    d.box("met2", 2.0, 5.0, W - 2.0, 5.8)
    d.box("met2", 3.5, 6.6, W - 3.5, 7.4)
    d.stack(A - 2.5, 1.0, A + 2.5, 4.0, "met3", "met4")
    ports["vss"] = ("met4", d.box("met4", A - 2.5, 0.0, A + 2.5, 4.0))
    d.stack(A - 12.0, 5.0, A - 10.0, 5.8, "met2", "met4")
    ports["vb3"] = ("met4", d.box("met4", A - 12.0, 0.0, A - 10.0, 5.8))
    d.stack(A + 10.0, 6.6, A + 15.0, 7.4, "met2", "met4")
    ports["vdd"] = ("met4", d.box("met4", A + 10.0, 0.0, A + 15.0, 7.4))
    # a vss spine on the axis up to the substrate taps under R_D
    d.stack(A - 0.5, 1.0, A + 0.5, 4.0, "met1", "met3")
    d.box("met1", A - 0.25, 1.0, A + 0.25, 123.1)

    # C_B, its bottom plate (g2) tab under M2's inner feeder; R_B2 beside it
    cb, cbt = d.mim(A + 1.0, 11.0, 28.13, 28.13)
    d.res(97.5, 14.0, 0.35, 9.1)
    d.stack(96.6, 12.0, 98.6, 14.0, "met1", "met4")
    ports["vb2"] = ("met4", d.box("met4", 96.6, 0.0, 98.6, 14.0))
    d.stack(96.6, 23.1, 98.6, 25.1, "met1", "met3")
    d.box("met3", cbt[0], 23.1, 98.6, 25.1)

    # C_in between M1 and M2; M1 next to its top plate (g1)
    y2 = 42.13
    cin, _ = d.mim(A - 27.31, y2, 54.62, 54.62)
    nr, nf, x1, ycs = 7, 30, 10.8, y2 + 1.5
    xr1, yb, yt = _rf_cs(d, x1, ycs, nr, nf)
    _rf_cs(d, X(xr1), ycs, nr, nf)
    for r in range(nr):                        # 3 um met3 collectors: sources to vss, drains to d1 / d2
        y = ycs + 4.0 * r
        ms(11.3, y + 0.2, 14.3, y + 0.9, "met2", "met3")
        ms(20.5, y + 1.1, 23.5, y + 1.8, "met2", "met3")
    mb("met3", 11.3, 1.0, 14.3, yt)
    y3s = 117.4 - 0.6                          # top of M3's source bar
    d.box("met3", 20.5, 35.5, 23.5, y3s)
    d.box("met3", X(23.5), ycs + 1.0, X(20.5), y3s)
    # met4 gate sheets over M1 and M2 with a slot over the drain collector (less Miller
    # capacitance), bridged at the top and bottom; M1's runs into C_in's top plate
    mb("met4", x1 - 2.3, yb, 20.1, yt)
    mb("met4", 20.1, yb, 23.9, yb + 2.0)
    mb("met4", 20.1, yt - 2.0, 23.9, yt)
    mb("met4", 23.9, yb, xr1 + 2.3, yt)
    d.box("met4", xr1 + 2.3, yb, cin[0] + 1.0, yt)
    # g2: from C_B's tab along a met3 strip under M2, up into its sheet
    d.box("met3", cbt[0], 39.0, X(15.0), 42.2)
    d.stack(X(29.0), 39.0, X(15.0), 42.2, "met3", "met4")
    d.box("met4", X(29.0), 39.0, X(15.0), yb + 0.5)
    # d1 to C_B's top plate
    d.stack(20.5, 35.5, 23.5, 38.5, "met3", "met4")
    d.box("met4", 20.5, 35.5, cb[0] + 1.0, 38.5)
    # rfin: met5 from its pin down the left, onto C_in's bottom plate above M1
    d.box("met3", 27.5, 80.0, cin[0], 84.0)
    d.stack(27.5, 80.0, 31.5, 84.0, "met3", "met5")
    d.box("met5", 8.5, 80.0, 31.5, 84.0)
    d.box("met5", 8.5, 80.0, 12.5, H)
    ports["rfin"] = ("met5", (8.5, H - 4.0, 12.5, H))

    # the two C_C side by side, each bottom plate 2.6 past both sides
    y3 = y2 + 54.62 + 3.0
    for x in (A - 25.0, A + 2.8):
        d.mim(x, y3, 22.2, 22.2)
    mb("met3", A - 27.6, y3 - 0.2, A - 0.2, y3 + 22.4)
    # d1 to C_C4's bottom plate and d2 to C_C3's, on met2 under the caps at two heights
    d.stack(20.5, 101.0, 23.5, 102.0, "met2", "met3")
    d.box("met2", 20.5, 101.0, A + 2.4, 102.0)
    d.stack(A + 0.4, 101.0, A + 2.4, 102.0, "met2", "met3")
    d.stack(X(23.5), 103.0, X(20.5), 104.0, "met2", "met3")
    d.box("met2", A - 2.4, 103.0, X(20.5), 104.0)
    d.stack(A - 2.4, 103.0, A - 0.4, 104.0, "met2", "met3")

    # M3 and M4 in their isolated p-wells
    y0 = 117.4
    xr3, ring = _rf_cg(d, 17.0, y0, 1)
    _rf_cg(d, X(xr3), y0, -1)
    ms(20.5, y0 - 3.6, 23.5, y0 - 0.6, "met2", "met3")          # sources: d1, d2
    ms(17.3, y0 + 2.6, 19.8, y0 + 5.6, "met2", "met3")          # drains: outn, outp
    mb("met3", 17.3, y0 + 2.6, 19.8, 130.5)
    d.stack(17.3, 124.0, 19.8, 127.0, "met2", "met3")
    d.stack(X(19.8), 127.5, X(17.3), 130.5, "met2", "met3")
    mb("met2", 3.5, 118.0, ring[2][2], 118.8)                   # vdd to the rings
    ms(ring[2][0], 118.0, ring[2][2], 118.8, "met1", "met2")
    mb("met2", 3.5, 6.6, 4.3, 118.8)
    # R_G3 and R_G4 under M3 and M4: vb3 from the side on met1, g3 / g4 on met4 to the C_C top plates
    for x in (29.3, X(29.65)):
        d.res(x, 107.2, 0.35, 4.06)
    mb("met1", 2.0, 105.4, 29.6, 106.4)
    ms(2.0, 105.4, 2.8, 106.4, "met1", "met2")
    mb("met2", 2.0, 5.0, 2.8, 106.4)
    ms(28.9, 111.3, 30.9, 113.3, "met1", "met4")
    mb("met4", 28.9, 111.3, 30.9, 118.0)
    mb("met4", xr3 + 1.2, y0 - 0.44, A - 24.0, y0 + 2.44)

    # substrate taps under R_D, on the vss spine
    d.tap(31.0, 122.6, X(31.0), 123.1)
    # R_D: D n p n p n p n p D, one row; outn and outp buses below it, tapn and tapp above
    yr = 133.1
    legs = [A - 30.45 + 6.13 * i for i in range(10)]
    for x in legs:
        d.res(x, yr, 5.73, 6.5)
    for layer, g in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):    # merged over the gaps
        d.box(layer, legs[0] - g, yr - 2.08 - g, legs[-1] + 5.73 + g, yr + 8.58 + g)
    for x in (legs[0], legs[-1]):              # dummies: heads and body shorted, down to the taps
        d.box("met1", x + 0.02, 122.6, x + 5.71, yr + 8.55)
    for i in range(1, 9):
        x, n = legs[i] + 0.865, i % 2 == 1
        yo, yp = (124.0, 145.5) if n else (127.5, 148.5)
        d.box("met1", x, yo, x + 4.0, yr)
        d.stack(x, yo, x + 4.0, yo + 3.0, "met1", "met2")
        d.stack(x, yr + 6.5, x + 4.0, yr + 8.5, "met1", "met2")
        d.box("met2", x, yr + 6.5, x + 4.0, yp)
        d.stack(x, yp - 2.5, x + 4.0, yp, "met2", "met3")
    d.box("met2", 17.3, 124.0, legs[7] + 4.865, 127.0)
    d.box("met2", legs[2] + 0.865, 127.5, X(17.3), 130.5)
    d.box("met3", legs[1] + 0.865, 143.0, legs[7] + 4.865, 145.5)
    d.box("met3", legs[2] + 0.865, 146.0, legs[8] + 4.865, 148.5)
    pin("tapn", legs[1] + 0.865, 143.0, "met3", 143.0)
    pin("tapp", X(legs[1] + 4.865), 146.0, "met3", 143.0)
    pin("outn", A - 12.0, 124.0, "met2", 124.0)
    pin("outp", A + 8.0, 127.5, "met2", 124.0)

    # R_F: two rows of three legs left of R_D; fb in the middle, g1 above and below, down to M1
    for y in (130.5, 135.57):
        for k in range(3):
            d.res(8.7 + 6.13 * k, y, 5.73, 0.51)
    for layer, g in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        d.box(layer, 8.7 - g, 128.42 - g, 26.69 + g, 138.16 + g)
    d.box("met1", 8.72, 130.96, 26.67, 135.62)
    d.box("met1", 8.72, 128.45, 26.67, 130.55)
    d.box("met1", 8.72, 136.03, 26.67, 138.13)
    d.stack(8.72, 128.5, 12.72, 130.5, "met1", "met4")
    d.stack(8.72, 136.08, 12.72, 138.08, "met1", "met4")
    d.box("met4", x1 - 2.3, yt - 1.0, 13.5, 138.13)            # g1 down the left on met4 and met3
    d.stack(x1 - 2.3, yt + 0.5, 13.5, 127.5, "met3", "met4")
    d.box("met3", x1 - 2.3, yt + 0.5, 13.5, 138.13)
    d.stack(16.0, 131.2, 20.0, 135.4, "met1", "met5")
    d.box("met5", 16.0, 131.2, 20.0, H)
    ports["fb"] = ("met5", (16.0, H - 4.0, 20.0, H))

    # gate resistance: M1 fed from C_in's plate by its sheet, the inner feeder 6.8 um away and the
    # outer 23.8 um away (3.8 um of it across the slot, over the two 2 um bridges); each feeder
    # carries half, so (R_in + R_out) / 4. M2 fed from C_B's tab along the 3.2 um met3 strip that
    # gives its current up along 14 um (a third of its length counts), the strip's via3 cuts, and
    # the sheet spreading the current up its height (a third of height / width counts).
    h = yt - yb
    r_in = 0.047 * (cin[0] - (xr1 + 1.75)) / h
    r_out = 0.047 * (3.8 / 4.0 + (cin[0] - (x1 - 1.75) - 3.8) / h)
    d.figures["m1_gate_ohm"] = round(_rf_gate_ohm(nr, nf, h, (r_in + r_out) / 4), 3)
    via3 = _rf_ncut(14.0 - 0.18, 0.2, 0.2) * _rf_ncut(3.2 - 0.13, 0.2, 0.2)
    route = 0.047 * 14.0 / 3.2 / 3 + 3.41 / via3 + 0.047 * h / (xr1 + 2.3 - x1 + 2.3) / 3
    d.figures["m2_gate_ohm"] = round(_rf_gate_ohm(nr, nf, h, route), 3)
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
    # the middle row, all in one orientation, n-taps along every row (latch-up).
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
            a = d.mos(xp0, yt - 11.88, 11.88, 8, 20, kind="p", lvt=True)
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
        d.tap(x1 + 0.3, yi1 + 0.3, x1 + 0.8, yi2 - 0.3)
    d.box("met1", ring[0][0], ring[0][1], 98.0, ring[0][3])  # rings to vdd
    d.box("met1", 97.5, ring[0][1], 98.0, yt2 - 20.4)
    A = d.mos(xa + 1.4, ytc - 8, 8, 1, 1)
    B = d.mos(xb + 1.4, ytc - 6, 6, 1, 1)
    C = d.mos(xc + 1.4, ytc - 3, 3, 0.15, 3, lvt=True)
    R = d.mos(65.66, ytc - 2, 2, 0.15, 31)
    d.box("met1", xa + 0.3, 4.0, A["s"][0][2], 4.6)  # sink1 = A's source and well
    d.box("met1", xb + 0.3, 6.0, B["s"][0][2], 6.6)  # level = B's source and well
    d.box("met1", xc + 0.3, 10.7, C["s"][0][2], 11.1)  # tail = C's source and well
    _mir_to(d, B["d"], ytc + 0.21)  # diode
    xcg = C["box"][2] + 0.47
    d.box("met1", C["box"][2] - 0.33, ytc + 0.21, xcg + 0.3, ytc + 0.44)  # C's gate out to its riser
    d.box("met1", R["box"][2] - 0.33, ytc + 0.21, 80.3, ytc + 0.44)  # xreplica's gate to the replica riser
    # xreplica's p-tap, tied up to the row tap; the replica branch's 0.5 mA returns this way,
    # so its met1 is widened below the taps
    d.tap(65.4, ytc - 2.9, 86.0, ytc - 2.4)
    d.box("met1", 65.4, ytc - 3.9, 86.0, ytc - 2.4)
    d.box("met1", 85.0, ytc - 3.9, 86.0, tapn + 0.5)
    _mir_to(d, R["s"], ytc - 2.4)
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

    # ---- resistors in the gap: xr2, xr1, xrshift in four legs of 26 in series, xr3
    yr = 110.98
    legs = [d.res(78.0 + 1.8 * k, yr, 1.41, 26.0 if 2 <= k <= 5 else 20.5) for k in range(7)]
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


def draw_core(d):
    """The mirrors at the bottom and the RF block above them, its vb1 channel over the mirrors'
    vb1 stub; vb2, vb3, vdd and vss cross the gap on met3 tracks between met4 risers."""
    (wm, hm), mp = draw_mirrors(d)
    gap = 20.0
    d.ox, d.oy = 80.0, hm + gap
    (wr, hr), rp = draw_rf(d)
    xr, yr = d.ox, d.oy
    d.ox, d.oy = 0.0, 0.0
    rp = {net: (layer, (b[0] + xr, b[1] + yr, b[2] + xr, b[3] + yr)) for net, (layer, b) in rp.items()}

    # gap: one met3 track a net, met4 from each stub down or up to it
    tracks = {"vss": (hm + 2.0, 5.0), "vdd": (hm + 8.0, 3.0), "vb2": (hm + 12.0, 2.0), "vb3": (hm + 15.0, 2.0)}
    for net, (y, w) in tracks.items():
        lo, hi = mp[net][1], rp[net][1]
        d.box("met4", lo[0], hm, lo[2], y + w)
        d.box("met4", hi[0], y, hi[2], yr)
        d.box("met3", min(lo[0], hi[0]), y, max(lo[2], hi[2]), y + w)
        for b in (lo, hi):
            d.stack(b[0], y, b[2], y + w, "met3", "met4")

    # vb1: up the RF block's free channel to a pin on the top edge
    vb1 = mp["vb1"][1]
    top = yr + hr
    d.box("met4", vb1[0], hm, vb1[2], top)
    d.stack(vb1[0] - 1.0, top - 4.0, vb1[2] + 1.0, top, "met4", "met5")
    ports = {"vb1": ("met5", (vb1[0] - 1.0, top - 4.0, vb1[2] + 1.0, top))}

    # every port labelled on its metal: coil pins, rfin and outputs on the top edge,
    # iref and the supplies at the bottom
    ports.update({net: rp[net] for net in ("rfin", "fb", "tapn", "tapp", "outn", "outp")})
    ports.update({"iref": mp["iref"], "vdd": mp["vdd_bottom"], "vss": mp["vss_bottom"]})
    for net, (layer, b) in ports.items():
        d.label(layer, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, net)
    return (max(wm, xr + wr), top), ports


def png(gds, path):
    """A picture of the drawn core in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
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
