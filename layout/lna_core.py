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


def draw_rf(d):
    """cs_stages, balancer and load, mirror images about one vertical axis. Drawn in its own frame
    with its lower left at (0, 0). Returns its size and its ports as {net: (layer, box)}."""
    return (0.0, 0.0), {}


def draw_mirrors(d):
    """The branch mirrors with their filter capacitors, in their own frame with the lower left at
    (0, 0). Returns its size and its ports as {net: (layer, box)}."""
    return (0.0, 0.0), {}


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
