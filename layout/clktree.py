"""falran_clktree: the balanced clock tree, drawn on IHP SG13G2 with klayout.db.

    klayout -zz -r layout/clktree.py -rd out=build/gds/falran_clktree.gds   (or $PYTHON_EXE layout/clktree.py OUT)
    klayout -zz -r layout/clktree.py -rd out=build/gds/falran_clktree.gds -rd png=docs/clktree.png

One row of inverters. From the bottom: the trunk's routing field (Metal2 and Metal3, net b only),
the vss rail on a substrate tap, NMOS, a channel of gate pads, PMOS, the vdds rail on an n-well tap
(the well is on vdds). From the left: stage a and the trunk driver b, then the nine branches
ck0 .. ck7 and cks, each a c inverter and its d leaf driver, drawn by one function (branch) at a
fixed pitch. Every finger is 2 um (NMOS) or 4 um (PMOS) wide but stage a's: d has four fingers
(drains inside, shared), b two, c one.

Ports: the outputs ck0, ck1, ... ck7, cks, in that order from left to right, on Metal2 at the top
edge (each over the middle of its leaf driver); gclk on Metal2 at the left edge, in the channel;
vss and vdds on their Metal1 rails at the left edge.

Trunk to branches (equal wire): b's drain goes down on Metal3 into the routing field, then on a
Metal2 trunk to a star point under the middle branch (ck4), 0.6 um left of ck4's riser. From the
star a Metal3 spine goes down; each branch leaves it on its own Metal2 track and climbs on its own
Metal3 riser to its c gate (a Metal2 stub in the channel, the same for all). A nearer branch gets a
deeper track: each unit of depth adds two units of Metal3 (down the spine, up the riser), so the
track's depth is half the branch's distance short of the farthest branch's, and the path from b's
drain to every c gate is the same length, with the same layers and vias in the same order (Metal3,
Metal2, Metal3, Metal2). The script prints the lengths.
"""
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import contact_ys, save  # noqa: E402

# Device sizes from cells/falran_clktree.spice (um): total W of each stage, N and P, and fingers.
# All at L 0.13. The heights below are placed for a finger of 2 um (NMOS) and 4 um (PMOS).
STAGES = {
    "a": dict(wn=0.8, wp=1.6, nf=1),      # xma_n, xma_p
    "b": dict(wn=4.0, wp=8.0, nf=2),      # xmb_n, xmb_p
    "c": dict(wn=2.0, wp=4.0, nf=1),      # xmc<k>_n, xmc<k>_p
    "d": dict(wn=8.0, wp=16.0, nf=4),     # xmd<k>_n, xmd<k>_p
}
L = 0.13
LEAVES = ["ck0", "ck1", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7", "cks"]

# Rules used (SG13G2 layout rules, sg13g2_tech_mod.json): contact 0.16, its enclosure 0.07 in Activ
# and GatPoly, 0.11 to a gate; Metal1 0.16 wide, 0.18 apart; Via1 and Via2 0.19 with 0.05 end caps;
# Metal2 and Metal3 0.2 wide, 0.21 apart, 0.144 um2 at least; pSD 0.31 from n+ Activ; NWell 0.31
# around p+ Activ and from n+ Activ, 0.24 around an n-well tap.
CS, CE, CG = 0.16, 0.07, 0.11     # contact size, enclosure, to gate
SD = CE + CS + CG                 # outer contacted S/D length (0.34)
INNER = 2 * CG + CS               # inner (shared) contacted S/D length (0.38)
STRIPE = 0.21                     # S/D Metal1 width
PAD = 0.15                        # half size of a gate contact pad
OFF = 0.20                        # c and a gate pads sit this far toward the source (clear of the drain)
VP = 0.145                        # half size of a metal pad around a via (0.19 + 2 x 0.05)
MW = 0.2                          # Metal2 and Metal3 wire width (net b)
OUTW = 0.3                        # Metal2 width of the outputs ck*
GAP_CD = 0.5                      # Activ gap between a stage and its fingered driver (c to d, a to b)
GAP_B = 0.5                       # Activ gap between neighbouring pairs

# Heights (um).
VSS = (0.0, 0.5)                  # vss rail on the substrate tap
YN = 2.9                          # NMOS end here (tops toward the channel)
Y_PB = YN + 0.4                   # poly bar joining the driver's fingers, and its contact
Y_G = YN + 1.0                    # gate pads of the first stages (c, a)
Y_DJ = YN + 1.55                  # Metal1 joining the driver's drains, and the output's Via1
YP = YN + 2.1                     # PMOS start
YP_TOP = YP + 4.0
VDDS = (YP_TOP + 0.35, YP_TOP + 1.2)            # vdds rail on the n-well tap
NTAP = (YP_TOP + 0.65, YP_TOP + 1.0)
TOP = YP_TOP + 1.3                               # top edge (n-well edge): outputs end here

# Routing field (below the vss rail).
Y_T = -0.4                        # Metal2 trunk from b to the star
G = 0.6                           # shallowest track below the trunk
U = 0.8                           # riser to the left of its c gate
V = 0.6                           # star to the left of the middle branch's riser
X_A = 0.8                         # Activ of stage a starts here

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3, L_PSD, L_NW = \
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (31, 0)
PIN = {L_M1: (8, 2), L_M2: (10, 2)}
TXT = {L_M1: (8, 25), L_M2: (10, 25)}


def act_width(nf):
    return 2 * SD + nf * L + (nf - 1) * INNER


class Tree:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("falran_clktree")

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def cont(self, x, y):
        self.box(L_CONT, x - CS / 2, y - CS / 2, x + CS / 2, y + CS / 2)

    def via(self, layer, x, y, below=None, above=None):
        """A Via1 or Via2 with a square pad on the metals given."""
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in (below, above):
            if m:
                self.box(m, x - VP, y - VP, x + VP, y + VP)

    def conts(self, x, y1, y2):
        """A column of contacts on a S/D region from y1 to y2 (pitch 0.34), no stripe."""
        for y in contact_ys(y1, y2):
            self.cont(x, y)

    def inverter(self, x0, st):
        """A fingered inverter, Activ from x0: NMOS ending at YN, PMOS from YP, one poly line a finger.
        Columns alternate source (even, to the rails) and drain (odd, a Metal1 spine across the channel).
        Returns (gate centres, drain columns, right edge of Activ)."""
        nf = st["nf"]
        wn, wp = st["wn"] / nf, st["wp"] / nf
        x1 = x0 + act_width(nf)
        cols = [x0 + CE + CS / 2]
        gates = []
        for i in range(nf):
            g = x0 + SD + L / 2 + i * (L + INNER)
            gates.append(g)
            cols.append(g + L / 2 + CG + CS / 2)
        cols[-1] = x1 - CE - CS / 2
        for (y1, y2) in ((YN - wn, YN), (YP, YP + wp)):
            self.box(L_ACT, x0, y1, x1, y2)
            for c in cols:
                self.conts(c, y1, y2)
        for g in gates:
            self.box(L_POLY, g - L / 2, YN - wn - 0.18, g + L / 2, YP + wp + 0.18)
        for i, c in enumerate(cols):
            if i % 2 == 0:   # source: to the rails
                self.box(L_M1, c - STRIPE / 2, VSS[1] - 0.1, c + STRIPE / 2, YN)
                self.box(L_M1, c - STRIPE / 2, YP, c + STRIPE / 2, VDDS[0] + 0.1)
            else:            # drain: N to P across the channel
                self.box(L_M1, c - STRIPE / 2, YN - wn, c + STRIPE / 2, YP + wp)
        return gates, cols[1::2], x1

    def pair(self, x0, first, second):
        """A one-finger inverter and the fingered inverter that it drives (a -> b, c -> d).
        Returns (input pad x, output x at Y_DJ, right edge of Activ)."""
        (g,), (d1,), x1 = self.inverter(x0, first)
        # input: GatPoly pad, contact, Metal1, Via1 and a Metal2 pad at Y_G, toward the source
        xi = g - OFF
        self.box(L_POLY, xi - PAD, Y_G - PAD, xi + PAD, Y_G + PAD)
        self.cont(xi, Y_G)
        self.box(L_M1, xi - PAD, Y_G - 0.16, xi + PAD, Y_G + 0.16)
        self.via(L_V1, xi, Y_G, above=L_M2)
        # the driver; its fingers joined by a poly bar whose contact takes the first stage's drain
        gates, drains, x2 = self.inverter(x1 + GAP_CD, second)
        xc = g + 0.5
        self.box(L_POLY, xc - PAD, Y_PB - PAD, gates[-1] + L / 2, Y_PB + PAD)
        self.cont(xc, Y_PB)
        self.box(L_M1, d1 - STRIPE / 2, Y_PB - 0.16, xc + PAD, Y_PB + 0.16)
        # drains joined on Metal1; the output taken from their middle
        self.box(L_M1, drains[0] - STRIPE / 2, Y_DJ - 0.13, drains[-1] + STRIPE / 2, Y_DJ + 0.13)
        xo = (drains[0] + drains[-1]) / 2
        return xi, xo, x2

    def branch(self, x0, name):
        """One leaf: c<k> -> d<k>. The input comes up a Metal3 riser U left of the c gate onto a Metal2
        stub; the output goes up on Metal2 from the middle of the leaf driver to the top edge.
        Returns (riser x, right edge of Activ)."""
        xi, xo, x2 = self.pair(x0, STAGES["c"], STAGES["d"])
        xr = xi + OFF - U
        self.box(L_M2, xr, Y_G - VP, xi, Y_G + VP)
        self.via(L_V2, xr, Y_G, L_M2, L_M3)
        self.via(L_V1, xo, Y_DJ, L_M1, L_M2)
        self.box(L_M2, xo - OUTW / 2, Y_DJ - VP, xo + OUTW / 2, TOP)
        self.label(L_M2, xo, TOP - 0.15, name)
        return xr, x2

    def label(self, layer, x, y, text):
        self.box(PIN[layer], x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        for lay in (PIN[layer], TXT[layer]):
            self.top.shapes(self.ly.layer(*lay)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def build():
    t = Tree()
    # stage a and the trunk driver b
    xa, xb, x = t.pair(X_A, STAGES["a"], STAGES["b"])
    t.box(L_M2, 0, Y_G - VP, xa, Y_G + VP)
    t.label(L_M2, 0.1, Y_G, "gclk")
    # the nine branches
    risers = []
    for name in LEAVES:
        xr, x = t.branch(x + GAP_B, name)
        risers.append(xr)
    width = x + X_A
    # trunk: b's drain down on Metal3, Metal2 to the star, the star's spine down on Metal3
    mid = len(LEAVES) // 2
    xs = risers[mid] - V
    t.via(L_V1, xb, Y_DJ, L_M1, L_M2)
    t.box(L_M2, xb - 0.2, Y_DJ - 0.2, xb + 0.2, Y_DJ + 0.2)   # Metal2 area
    t.via(L_V2, xb, Y_DJ, None, L_M3)
    t.box(L_M3, xb - MW / 2, Y_T, xb + MW / 2, Y_DJ)
    t.via(L_V2, xb, Y_T, L_M2, L_M3)
    t.box(L_M2, xb, Y_T - MW / 2, xs, Y_T + MW / 2)
    t.via(L_V2, xs, Y_T, L_M2, L_M3)
    dist = [abs(xr - xs) for xr in risers]
    far = max(dist)
    depth = [Y_T - G - (far - d) / 2 for d in dist]
    t.box(L_M3, xs - MW / 2, min(depth), xs + MW / 2, Y_T)
    lengths = []
    for xr, d, y in zip(risers, dist, depth):
        t.via(L_V2, xs, y, L_M2, L_M3)
        t.box(L_M2, xs, y - MW / 2, xr, y + MW / 2)
        t.via(L_V2, xr, y, L_M2, L_M3)
        t.box(L_M3, xr - MW / 2, y, xr + MW / 2, Y_G)
        m3 = (Y_T - y) + (Y_G - y)
        lengths.append((m3, d + U - OFF))
    common = (Y_DJ - Y_T, xs - xb)
    bottom = min(depth) - VP - 0.3
    # rails, taps, well, implant
    x1, x2 = 0.3, width - 0.3
    t.box(L_M1, 0, VSS[0], width, VSS[1])
    t.box(L_ACT, x1, VSS[0] + 0.1, x2, VSS[1] - 0.1)
    t.box(L_PSD, x1 - 0.18, VSS[0] - 0.08, x2 + 0.18, VSS[1] + 0.08)
    t.box(L_M1, 0, VDDS[0], width, VDDS[1])
    t.box(L_ACT, x1, NTAP[0], x2, NTAP[1])
    t.box(L_NW, x1 - 0.24, YP - 0.35, x2 + 0.24, TOP)
    t.box(L_PSD, x1, YP - 0.3, x2, YP_TOP + 0.3)
    x = x1 + 0.2
    while x + 0.2 < x2:
        t.cont(x, sum(VSS) / 2)
        t.cont(x, sum(NTAP) / 2)
        x += 0.5
    t.label(L_M1, 0.3, sum(VSS) / 2, "vss")
    t.label(L_M1, 0.3, sum(VDDS) / 2, "vdds")
    # merge each layer's drawn shapes into clean polygons
    for li in t.ly.layer_indexes():
        if t.ly.get_info(li).datatype == 0:
            r = db.Region(t.top.shapes(li))
            r.merge()
            t.top.shapes(li).clear()
            t.top.shapes(li).insert(r)
    return t, lengths, common, (0.0, bottom, width, TOP)


if __name__ == "__main__":
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/falran_clktree.gds")
    t, lengths, trunk, _ = build()
    save(t.ly, t.top, out, globals().get("png"), (1200, 600))   # docs/clktree.png: the whole cell
    print(f"b's drain to the star (all branches): Metal3 {trunk[0]:.2f} um, Metal2 {trunk[1]:.2f} um")
    for name, (m3, m2) in zip(LEAVES, lengths):
        print(f"star to {name}'s c gate: Metal3 {m3:.2f} um, Metal2 {m2:.2f} um, total {m3 + m2:.2f} um")
