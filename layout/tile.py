"""falran_tile: eight falran_unit in a row, drawn on IHP SG13G2 with klayout.db.

    klayout -zz -r layout/tile.py -rd out=build/gds/falran_tile.gds   (or $PYTHON_EXE layout/tile.py OUT)
    klayout -zz -r layout/tile.py -rd out=build/gds/falran_tile.gds -rd png=docs/tile.png

Each unit is mirror-symmetric about its axis: NAND A, its q buffer and two dummy columns on the left
(x < 0), NAND B, its qb buffer and the XOR-input dummy load on the right, drawn by one function with
x -> -x. Rows from the bottom: vss rail on a substrate tap, NMOS, a channel of gate pads under
horizontal Metal2 tracks, PMOS, vdds rail, and the n-well tap strip (vnw, apart from vdds).

Columns of a half-unit, from the axis outward (gate centres X_M, X_K, X_PK, X_COL):
  1. matched pair xmp_x / xmn_x on one poly column, drains (n1 or n2) on a vertical Metal1 spine;
     the footer xmn_k shares the stack node with xmn_x in one diffusion;
  2. footer and precharge gates joined on one poly pad under the ck spine: every NAND
     clock input of every unit sees the same poly and no Metal2 stub;
  3. first buffer inverter (gate n1 or n2), 4. second buffer inverter (drives q or qb),
  5. and 6. on the qb side the dummy load (an inverter on qb and the gates of a second pair);
     on the q side the same footprint as shorted dummies, so q and qb see the same neighbours.
The cross-coupled wires: n1 from A's spine to B's matched gate, n2 from B's spine to A's matched
gate, of equal length, one track below and one above the ck spine; precharge drains join their
spine on a P-row track.
Shorted dummy columns (gate, source and drain on the rail) close both ends of the row.
"""
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Contacts, save  # noqa: E402

# Device sizes from cells/falran_unit.spice (um): W, L of each column, N and P. The gate centres
# below are placed for these sizes: after a change, move them and rerun the DRC deck.
SIZES = {
    "matched": dict(wn=2.0, wp=2.0, l=0.18),            # xmna_x/xmnb_x, xmpa_x/xmpb_x
    "footer": dict(wn=2.0, l=0.5),                       # xmna_k/xmnb_k
    "precharge": dict(wp=0.3, l=0.13),                   # xmpa_k/xmpb_k
    "buf1": dict(wn=0.15, wp=0.3, l=0.13),               # xmqi_n/p, xmqbi_n/p
    "buf2": dict(wn=0.3, wp=0.6, l=0.13),                # xmq_n/p, xmqb_n/p
    "load1": dict(wn=0.3, wp=0.6, l=0.13),               # xmqd_n/p (on qb)
    "load2": dict(wn=0.3, wp=0.6, l=0.13),               # xmqe_n/p (gates on qbd)
}
UNITS = 8

# Rules used (SG13G2 layout rules, sg13g2_tech_mod.json): contact 0.16, its enclosure 0.07 in Activ
# and GatPoly, 0.11 to a gate; gate end cap 0.18; Metal1 0.16 wide, 0.18 apart; Via1 0.19.
CS, CE, CG, SD = 0.16, 0.07, 0.11, 0.34   # contact size, enclosure, to gate; contacted S/D length
STRIPE = 0.21                             # S/D Metal1 width (takes a Via1)
PAD = 0.15                                # half size of a gate contact pad
OFF = 0.20                                # pad offset from the gate toward the source (clears the drain spine)

# Heights (um).
VSS = (0.0, 0.5)                  # vss rail on the substrate tap
YN = 2.9                          # NMOS end here (tops toward the channel)
YN_BIG = YN - SIZES["matched"]["wn"]   # the matched and footer stack (one diffusion, one W)
assert SIZES["footer"]["wn"] == SIZES["matched"]["wn"]
# Channel tracks (Metal2): n1 and n2 cross one on either side of the ck spine, in the channel's
# middle. At 4.85 exactly, the lower track (n1) extracted 0.031 fF more to ck and 2.1% more wiring
# than n2 (signoff extract, tile at 4.85 against one with n1 and n2 swapped: the sign follows the
# track); the spine 10 nm up gives ck 0.738 / 0.746 fF and wiring 3.785 / 3.747 fF (n1 / n2).
QI, Q, N1, CK, N2, QBD = 3.35, 3.85, 4.35, 4.86, 5.35, 5.85
YP = 6.8                          # PMOS start (all start here)
YPT = YP + 0.15                   # P-row track: precharge drain to its spine
VDDS = (9.05, 9.55)               # vdds rail
VNW = (9.8, 10.2)                 # n-well tap strip (vnw)
NW_Y = (6.45, 10.5)

# Gate centres of the half-unit (x from the unit's axis).
X_M, X_K, X_PK = 0.58, 1.44, 1.625        # matched, footer (L 0.5; its neck lines up with the precharge gate), precharge
X_COL = [2.675, 3.725, 4.745, 5.765]      # buf1, buf2, load1, load2 (buf1's dog-bone heads need 0.03 more)
PITCH_COL = 1.02
HALF = 6.275                              # half-unit width: 0.21 between neighbouring units' Activ

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_PSD, L_NW = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)
PIN = {L_M1: (8, 2), L_M2: (10, 2)}
TXT = {L_M1: (8, 25), L_M2: (10, 25)}


class Tile(Contacts):
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("falran_tile")
        self.xc, self.s = 0.0, 1

    def box(self, layer, x1, y1, x2, y2, local=True):
        if local:
            x1, x2 = sorted((self.xc + self.s * x1, self.xc + self.s * x2))
        li = self.ly.layer(*layer)
        self.top.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    def pad(self, x, y, m1=True, via=False):
        """Gate contact: GatPoly pad, contact, Metal1 pad, and a Via1 up to a track."""
        self.box(L_POLY, x - PAD, y - PAD, x + PAD, y + PAD)
        self.cont(x, y)
        if m1:
            self.box(L_M1, x - PAD, y - 0.16, x + PAD, y + 0.16)
        if via:
            self.via(x, y)

    def mos(self, xg, l, w, y1, nmos):
        """One device, gate centred at xg, diffusion from y1 to y1 + w; returns (source x, drain x):
        source toward the axis. Under 0.3 um a dog-bone: 0.3 um contact heads, gate 0.07 from them."""
        y2 = y1 + w
        if w >= 0.3:
            self.box(L_ACT, xg - l / 2 - SD, y1, xg + l / 2 + SD, y2)
            xs, xd = xg - l / 2 - CG - CS / 2, xg + l / 2 + CG + CS / 2
            self.conts(xs, y1, y2)
            self.conts(xd, y1, y2)
            return xs, xd, y1, y2
        h1, h2 = y1, y1 + 0.3
        ym = y1 + 0.15
        self.box(L_ACT, xg - l / 2 - 0.37, ym - w / 2, xg + l / 2 + 0.37, ym + w / 2)
        self.box(L_ACT, xg - l / 2 - 0.37, h1, xg - l / 2 - 0.07, h2)
        self.box(L_ACT, xg + l / 2 + 0.07, h1, xg + l / 2 + 0.37, h2)
        xs, xd = xg - l / 2 - 0.22, xg + l / 2 + 0.22
        self.conts(xs, h1, h2)
        self.conts(xd, h1, h2)
        return xs, xd, h1, h2

    def column(self, xg, sz, track):
        """An inverter column: NMOS ending at YN, PMOS from YP on one poly, sources to the rails;
        the drains joined by a spine (track given), or both on the rails (track for the gate only)."""
        l = sz["l"]
        ns, nd, n1, n2 = self.mos(xg, l, sz["wn"], YN - max(sz["wn"], 0.3), True)
        ps, pd, p1, p2 = self.mos(xg, l, sz["wp"], YP, False)
        self.box(L_POLY, xg - l / 2, n1 - 0.18 + (0.075 if sz["wn"] < 0.3 else 0), xg + l / 2, p2 + 0.18)
        self.box(L_M1, ns - STRIPE / 2, VSS[1] - 0.1, ns + STRIPE / 2, n2)
        self.box(L_M1, ps - STRIPE / 2, p1, ps + STRIPE / 2, VDDS[0] + 0.1)
        self.pad(xg - OFF, track, via=True)
        return nd, pd, n1, p2

    def dummy(self, xg, sz):
        """Shorted dummies (gate, source, drain on the rail), NMOS and PMOS, same footprint as a column."""
        l = sz["l"]
        _, _, n1, n2 = self.mos(xg, l, sz["wn"], YN - sz["wn"], True)
        self.box(L_POLY, xg - l / 2, n1 - 0.37, xg + l / 2, n2 + 0.18)
        self.pad(xg, n1 - 0.22, m1=False)
        self.box(L_M1, xg - 0.36, VSS[1] - 0.1, xg + 0.36, n2)
        _, _, p1, p2 = self.mos(xg, l, sz["wp"], YP, False)
        self.box(L_POLY, xg - l / 2, p1 - 0.18, xg + l / 2, p2 + 0.37)
        self.pad(xg, p2 + 0.22, m1=False)
        self.box(L_M1, xg - 0.36, p1, xg + 0.36, VDDS[0] + 0.1)

    def half(self, xc, s):
        """Half a unit: s = -1 NAND A (n1, q), s = +1 NAND B (n2, qb, dummy load)."""
        self.xc, self.s = xc, s
        m, f, pk = SIZES["matched"], SIZES["footer"], SIZES["precharge"]
        # NMOS stack: drain (spine) | matched gate | stack node, uncontacted | footer | vss
        xd = X_M - m["l"] / 2 - CG - CS / 2
        xs = X_K + f["l"] / 2 + CG + CS / 2
        self.box(L_ACT, xd - CS / 2 - CE, YN_BIG, xs + CS / 2 + CE, YN)
        self.conts(xd, YN_BIG, YN)
        self.conts(xs, YN_BIG, YN)
        self.box(L_M1, xs - STRIPE / 2, VSS[1] - 0.1, xs + STRIPE / 2, YN)
        self.box(L_POLY, X_M - m["l"] / 2, YN_BIG - 0.18, X_M + m["l"] / 2, YP + m["wp"] + 0.18)
        self.box(L_POLY, X_K - f["l"] / 2, YN_BIG - 0.18, X_K + f["l"] / 2, YN + 0.18)
        self.box(L_POLY, X_K + f["l"] / 2 - 0.13, YN, X_K + f["l"] / 2, CK)        # neck: as wide as the precharge gate
        # PMOS: matched (drain on the spine, source to vdds), precharge (drain to the spine on a track)
        ps, pd, _, _ = self.mos(X_M, m["l"], m["wp"], YP, False)
        assert abs(pd - xd) < 1e-6 or abs(ps - xd) < 1e-6
        self.box(L_M1, X_M + m["l"] / 2 + CG + CS / 2 - STRIPE / 2, YP, X_M + m["l"] / 2 + CG + CS / 2 + STRIPE / 2, VDDS[0] + 0.1)
        ks, kd, _, _ = self.mos(X_PK, pk["l"], pk["wp"], YP, False)
        self.box(L_M1, ks - STRIPE / 2, YP, ks + STRIPE / 2, VDDS[0] + 0.1)
        self.box(L_POLY, X_PK - pk["l"] / 2, CK, X_PK + pk["l"] / 2, YP + pk["wp"] + 0.18)
        self.box(L_M1, xd - STRIPE / 2, YN_BIG, xd + STRIPE / 2, YP + m["wp"])       # n1 / n2 spine
        self.box(L_M1, kd - STRIPE / 2, YP, kd + STRIPE / 2, YP + 0.45)           # Metal1 area
        self.box(L_M2, xd - 0.15, YPT - 0.1, kd + 0.15, YPT + 0.1)
        self.via(xd, YPT)
        self.via(kd, YPT)
        # ck: footer and precharge gates on one poly pad under the spine
        xk = X_PK + pk["l"] / 2 - PAD - 0.03
        self.box(L_POLY, xk - PAD - 0.03, CK - PAD, xk + PAD + 0.03, CK + PAD)
        self.cont(xk, CK)
        self.box(L_M1, xk - PAD, CK - 0.16, xk + PAD, CK + 0.16)
        self.via(xk, CK)
        # matched gate pad: B's gate is n1, A's is n2
        self.pad(X_M + 0.17, N1 if s > 0 else N2, via=True)
        # buffers
        d3n, d3p, a, b = self.column(X_COL[0], SIZES["buf1"], N1 if s < 0 else N2)
        self.box(L_M1, min(d3n, d3p) - STRIPE / 2, a, max(d3n, d3p) + STRIPE / 2, b)
        x3 = (min(d3n, d3p) + max(d3n, d3p)) / 2
        d4, _, a, b = self.column(X_COL[1], SIZES["buf2"], QI)
        self.box(L_M1, d4 - STRIPE / 2, a, d4 + STRIPE / 2, b)
        self.box(L_M2, x3 - 0.15, QI - 0.1, X_COL[1] - OFF + 0.15, QI + 0.1)
        self.via(x3, QI)
        self.box(L_M2, d4 - 0.15, Q - 0.1, X_COL[2] - OFF + 0.15, Q + 0.1)   # q / qb: equal stubs
        self.via(d4, Q)
        if s > 0:   # dummy load on qb: inverter qb -> qbd, then gates on qbd with S/D on the rails
            d5, _, a, b = self.column(X_COL[2], SIZES["load1"], Q)
            self.box(L_M1, d5 - STRIPE / 2, a, d5 + STRIPE / 2, b)
            self.box(L_M2, d5 - 0.15, QBD - 0.1, X_COL[3] - OFF + 0.15, QBD + 0.1)
            self.via(d5, QBD)
            d6n, d6p, a, b = self.column(X_COL[3], SIZES["load2"], QBD)
            self.box(L_M1, d6n - STRIPE / 2, VSS[1] - 0.1, d6n + STRIPE / 2, YN)
            self.box(L_M1, d6p - STRIPE / 2, YP, d6p + STRIPE / 2, VDDS[0] + 0.1)
        else:
            self.dummy(X_COL[2], SIZES["load1"])
            self.dummy(X_COL[3], SIZES["load2"])
        return d4

    def label(self, layer, x, y, text):
        self.box(PIN[layer], x - 0.05, y - 0.05, x + 0.05, y + 0.05, local=False)
        for l in (PIN[layer], TXT[layer]):
            self.top.shapes(self.ly.layer(*l)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def build():
    t = Tile()
    ends = 2                                      # shorted dummy columns at each end of the row
    x_first = ends * PITCH_COL + HALF + 0.6       # axis of unit 0
    width = 2 * x_first + (UNITS - 1) * 2 * HALF
    for k in range(UNITS):
        xc = x_first + k * 2 * HALF
        dq = t.half(xc, -1)
        t.half(xc, +1)
        t.xc, t.s = xc, 1
        # cross-coupled tracks: n1 (below ck) from A's spine to B's matched gate and A's buffer;
        # n2 (above ck) the mirror image
        xs = X_M - SIZES["matched"]["l"] / 2 - CG - CS / 2
        for s, tr in ((-1, N1), (+1, N2)):
            t.s = s
            t.box(L_M2, X_COL[0] - OFF + 0.15, tr - 0.1, -(X_M + 0.17) - 0.15, tr + 0.1)
            t.via(xs, tr)
        t.label(L_M2, xc - dq, Q, f"q{k}")
    # end dummies
    t.xc, t.s = 0.0, 1
    for i in range(ends):
        g = x_first - X_COL[3] - PITCH_COL * (i + 1)
        t.dummy(g, SIZES["load2"])
        t.dummy(width - g, SIZES["load2"])
    # rails, taps, wells, implant, ck spine
    x1, x2 = 0.3, width - 0.3
    t.box(L_M1, 0, VSS[0], width, VSS[1])
    t.box(L_ACT, x1, VSS[0] + 0.1, x2, VSS[1] - 0.1)
    t.box(L_PSD, x1 - 0.18, VSS[0] - 0.08, x2 + 0.18, VSS[1] + 0.08)
    t.box(L_M1, 0, VDDS[0], width, VDDS[1])
    t.box(L_M1, 0, VNW[0], width, VNW[1])
    t.box(L_ACT, x1, VNW[0] + 0.05, x2, VNW[1] - 0.05)
    t.box(L_NW, x1 - 0.24, NW_Y[0], x2 + 0.24, NW_Y[1])
    t.box(L_PSD, x1, YP - 0.3, x2, YP + 2.0 + 0.3)
    x = x1 + 0.2
    while x + 0.2 < x2:
        t.cont(x, (VSS[0] + VSS[1]) / 2)
        t.cont(x, (VNW[0] + VNW[1]) / 2)
        x += 0.5
    t.box(L_M2, 0, CK - 0.1, width, CK + 0.1)
    t.label(L_M2, 0.3, CK, "ck")
    t.label(L_M1, 0.3, sum(VSS) / 2, "vss")
    t.label(L_M1, 0.3, sum(VDDS) / 2, "vdds")
    t.label(L_M1, 0.3, sum(VNW) / 2, "vnw")
    # merge each layer's shapes into clean polygons
    for li in t.ly.layer_indexes():
        if t.ly.get_info(li).datatype in (0,):
            r = db.Region(t.top.shapes(li))
            r.merge()
            t.top.shapes(li).clear()
            t.top.shapes(li).insert(r)
    return t


if __name__ == "__main__":
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/falran_tile.gds")
    t = build()
    # docs/tile.png: the left end of the row, the end dummies and units 0 and 1
    save(t.ly, t.top, out, globals().get("png"), (1600, 640), (0, -0.3, 27.0, 10.9))
