"""falran_nwbias: the n-well forward-bias generator, drawn on IHP SG13G2 with klayout.db.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/nwbias.py -rd out=build/gds/falran_nwbias.gds
    (add -rd png=docs/nwbias.png for the picture; the kit's rhigh PCell needs klayout, not $PYTHON_EXE)

Devices and sizes are those of cells/falran_nwbias.spice. Two rows around one channel of
horizontal Metal2 tracks; every terminal reaches its track on a vertical Metal1 stripe and a Via1.
  Bottom row, on the vss rail (substrate tap), from the left:
    the reference and chain NMOS, every 2/2 um finger its own island at one pitch, mirrored about
    xmn1: xmn5, xmn2, xmn2, xmn1, xmn2, xmn2, xmn5 (xmn2 = 4 x xmn1 and xmn5 = 2 x xmn1 around
    their diode), their gates on one poly bar (vbn); then the self-cascode xmn5t (two fingers on
    a shared drain); then the capacitors xcsp, xcg2, xcg1 in one n-well on vss; then xr, 17
    straight segments of the kit's rhigh PCell in series.
  Channel: the bottom row's tracks below, the top row's above; a net used by both rows has one
    track in each half, joined by a Metal1 link at the left end (vss's link comes up from the rail).
  Top row, under the vdds rail (the vdds well's tap), from the left:
    xcst in its own well (vbn), its gate up to the rail;
    the vdds well: xmp4b, the mirror pair xmp4a / xmp3 on one shared source, then the chain's
    pull-up row: dummy, xpu x 3, xpr, xpu x 3, dummy (every finger its own 0.3/1.2 island);
    the follower row: xpd x 3 in a well on vnw, xpg in its own well on vr, xpd x 3 in a well on
    vnw (every finger its own 1/1 island), all gates on one poly bar (vg).
Every n-well has its own net as the schematic's bulk terminals give it: vdds (xmp*, xpr, xpu),
vbn (xcst), vr (xpg), vnw (xpd), vss (xcsp, xcg1, xcg2).
"""
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Contacts, save  # noqa: E402

# Rules used (SG13G2 layout rules, sg13g2_tech_mod.json): contact 0.16, its enclosure 0.07 in Activ
# and GatPoly, 0.11 to a gate; gate end cap 0.18; Metal1 0.16 wide, 0.18 apart; Via1 0.19 (Metal1
# 0.05 beyond it at a stripe's end); Metal2 0.20 wide, 0.21 apart; NWell around p+ Activ 0.31, around
# an n+ tap 0.24, 1.8 between wells of different nets; pSD 0.30 around a gate's Activ (pSD.i), pSD
# shapes 0.31 apart or joined (pSD.b).
CS, CE, CG, SD = 0.16, 0.07, 0.11, 0.34   # contact size, enclosure, to gate; contacted S/D length
STRIPE = 0.21                             # S/D Metal1 width (takes a Via1)
PAD = 0.15                                # half size of a gate contact's Metal1 pad
NW_P, NW_TAP, NW_SPACE, PSD = 0.31, 0.24, 1.8, 0.30
TAP_W = 0.36                              # tap column's Activ width
PITCH = 0.5                               # channel track pitch

# Heights (um).
VSS = (0.0, 0.6)                          # vss rail on the substrate tap
YB = 11.3                                 # bottom row's Activ ends here (tops toward the channel)
BAR_B = (YB + 0.3, YB + 0.6)              # bottom row's gate bar and pads
YC0 = YB + 1.4                            # first track
LOWER = ["ns", "m5", "vbn", "vbp", "vg", "vnw"]            # bottom row's tracks
UPPER = ["vss", "vbn", "vbp", "vg", "vnw", "vr", "m4"]     # top row's tracks
YT = YC0 + PITCH * (len(LOWER) + len(UPPER) - 1) + 1.1     # top row's Activ starts here
BAR_T = (YT - 0.6, YT - 0.3)
YR = (YT + 4.5, YT + 5.1)                 # vdds rail over the vdds well's tap strip
LINKS = ["vss", "vbn", "vbp", "vg", "vnw"]                 # Metal1 links at the left end
X_LINK = 0.6                              # first link

# The resistor: R_N straight segments of the kit's rhigh PCell (b = 0) in series, R_N x R_L = 184.96 um
# (185 / 17 rounded to the kit's 5 nm grid). Not one bent PCell: Magic extracts a bent one as its PCell's l and b, which the kit's model turns
# into 21 l + 0.68 um a bend, while the LVS match counts 1.18 um a bend; no stripe length satisfies
# both (5% apart at 20 bends). Straight segments give both the same length; each joint adds two
# contact heads (160 ohm each in the kit's model), about +0.9% of the resistance (0.3 mV on the bias).
R_W, R_N, R_L, R_PITCH = "0.5u", 17, "10.88u", 0.86

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_PSD, L_NW = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)
PIN = {L_M1: (8, 2), L_M2: (10, 2)}
TXT = {L_M1: (8, 25), L_M2: (10, 25)}


class Block(Contacts):
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"      # the kit's PCells (rhigh)
        self.top = self.ly.create_cell("falran_nwbias")
        self.track = {}        # (net, half) -> x of its vias
        self.wells = {}        # well name -> list of boxes the n-well must cover
        for n in LOWER:
            self.track[(n, 0)] = []
        for n in UPPER:
            self.track[(n, 1)] = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    @staticmethod
    def ty(net, half):
        return YC0 + PITCH * (LOWER.index(net) if half == 0 else len(LOWER) + UPPER.index(net))

    def to(self, x, y, net, half=None):
        """Metal1 stripe from y to the net's track (its half by the row: below or above the channel)."""
        if net == "vss" and y < YC0:
            self.box(L_M1, x - STRIPE / 2, VSS[1] - 0.1, x + STRIPE / 2, y)
            return
        if net == "vdds":
            self.box(L_M1, x - STRIPE / 2, y, x + STRIPE / 2, YR[0] + 0.1)
            return
        half = half if half is not None else 0 if y < YC0 else 1
        yt = self.ty(net, half)
        self.box(L_M1, x - STRIPE / 2, min(y, yt - 0.145), x + STRIPE / 2, max(y, yt + 0.145))
        self.via(x, yt)
        self.track[(net, half)].append(x)

    def gate_pad(self, x, y, net):
        """Gate contact on poly at (x, y) (the poly is the caller's), Metal1 pad, stripe to its track."""
        self.cont(x, y)
        self.box(L_M1, x - PAD, y - 0.16, x + PAD, y + 0.16)
        self.to(x, y, net)

    def mos(self, x, y1, w, l, ng, pmos, well=None):
        """ng gates of one W and L on one Activ, from x (left edge) and y1 to y1 + w; returns the
        S/D stripes' x (ng + 1) and the gates' x. Contacts on every S/D; gates with end caps only."""
        y2 = y1 + w
        xg = [x + SD + l / 2 + i * (l + 2 * CG + CS) for i in range(ng)]
        xs = [x + SD - CG - CS / 2] + [g + l / 2 + CG + CS / 2 for g in xg]
        x2 = xg[-1] + l / 2 + SD
        self.box(L_ACT, x, y1, x2, y2)
        for s in xs:
            self.conts(s, y1, y2)
        for g in xg:
            self.box(L_POLY, g - l / 2, y1 - 0.18, g + l / 2, y2 + 0.18)
        if pmos:
            self.box(L_PSD, x - PSD, y1 - PSD, x2 + PSD, y2 + PSD)
            self.wells.setdefault(well, []).append(db.DBox(x, y1, x2, y2).enlarged(NW_P, NW_P))
        return xs, xg, x2

    def ntap(self, x, y1, y2, well):
        """An n+ tap column in a well: Activ, contacts, Metal1 stripe."""
        self.box(L_ACT, x - TAP_W / 2, y1, x + TAP_W / 2, y2)
        self.conts(x, y1, y2)
        self.wells.setdefault(well, []).append(db.DBox(x - TAP_W / 2, y1, x + TAP_W / 2, y2).enlarged(NW_TAP, NW_TAP))

    def label(self, layer, x, y, text):
        self.box(PIN[layer], x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        for l in (PIN[layer], TXT[layer]):
            self.top.shapes(self.ly.layer(*l)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def bottom_row(b, x):
    """NMOS of the reference and the chain, the capacitors on vss, the resistor. Returns the row's end."""
    # NMOS, 2/2 um islands at one pitch, mirrored about xmn1: (name, source net, drain net, source left?)
    w, l, pitch = 2.0, 2.0, 3.2
    row = [("xmn5", "vss", "m5", True), ("xmn2", "ns", "vbp", True), ("xmn2", "ns", "vbp", True),
           ("xmn1", "vss", "vbn", True),
           ("xmn2", "ns", "vbp", False), ("xmn2", "ns", "vbp", False), ("xmn5", "vss", "m5", False)]
    gates = []
    for i, (_, s, d, left) in enumerate(row):
        xs, xg, _ = b.mos(x + i * pitch, YB - w, w, l, 1, False)
        for sx, net in zip(xs, (s, d) if left else (d, s)):
            b.to(sx, YB if net != "vss" else YB - w, net)
        gates += [(g, l) for g in xg]
    x_n1 = gates[3][0]
    # xmn5t: 4/0.5 um fingers, source (m5) outside, the drain (vg) shared between them
    x5t = x + len(row) * pitch
    xs, xg, x_end = b.mos(x5t, YB - 4.0, 4.0, 0.5, 2, False)
    for sx, net in zip(xs, ("m5", "vg", "m5")):
        b.to(sx, YB, net)
    gates += [(g, 0.5) for g in xg]
    # one poly bar over the gates (vbn), its contact over xmn1's gate
    for g, gl in gates:
        b.box(L_POLY, g - gl / 2, YB, g + gl / 2, BAR_B[1])
    b.box(L_POLY, gates[0][0] - gates[0][1] / 2, BAR_B[0], gates[-1][0] + gates[-1][1] / 2, BAR_B[1])
    b.gate_pad(x_n1, sum(BAR_B) / 2, "vbn")

    # capacitors in one n-well on vss: tap column, xcsp (gate vbp), xcg2 and xcg1 (gate vnw)
    x = x_end + 1.6
    b.ntap(x, YB - 2.0, YB, "vss")
    b.to(x, YB - 2.0, "vss")
    x += TAP_W / 2 + 0.6
    for w, l, g in ((5.0, 2.0, "vbp"), (10.0, 2.5, "vnw"), (10.0, 10.0, "vnw")):
        xs, xg, x2 = b.mos(x, YB - w, w, l, 1, True, "vss")
        for sx in xs:
            b.to(sx, YB - w, "vss")
        b.box(L_POLY, xg[0] - l / 2, YB, xg[0] + l / 2, BAR_B[1])
        b.gate_pad(xg[0], sum(BAR_B) / 2, g)
        x = x2 + 0.7
    x = x - 0.7 + NW_P + 1.2

    # xr: R_N straight segments of the kit's rhigh PCell in series, joined on Metal1 at alternate
    # ends; the first's bottom on the vss rail, the last's top to ns
    r = b.ly.create_cell("rhigh", "SG13_dev", {"w": R_W, "l": R_L, "b": 0, "ps": "0.18u"})
    y0 = VSS[1] + 1.0
    pads = sorted((p.bbox().to_dtype(b.ly.dbu) for p in
                   db.Region(r.begin_shapes_rec(b.ly.layer(8, 0))).merged().each()), key=lambda p: p.bottom)
    lo, hi = pads[0].moved(x, y0), pads[-1].moved(x, y0)
    for i in range(R_N):
        b.top.insert(db.DCellInstArray(r.cell_index(), db.DTrans(db.DVector(x + i * R_PITCH, y0))))
        if i + 1 < R_N:
            p = hi if i % 2 == 0 else lo
            b.box(L_M1, p.left + i * R_PITCH, p.bottom, p.right + (i + 1) * R_PITCH, p.top)
    b.box(L_M1, lo.left, VSS[1] - 0.1, lo.right, lo.top)
    last = hi.moved((R_N - 1) * R_PITCH, 0)
    b.to(last.center().x, last.top, "ns", 0)
    c, yt = last.center().x, b.ty("ns", 0)                 # the via meets the pad: 0.05 of Metal1 all round
    b.box(L_M1, c - 0.145, yt - 0.145, c + 0.145, yt + 0.145)
    return r.dbbox().moved(x + (R_N - 1) * R_PITCH, y0).right


def top_row(b, x):
    """xcst, the vdds well (mirror, pull-up row), the follower row. Returns (the row's end, vdds well's span)."""
    yb, bar = YT, sum(BAR_T) / 2
    # xcst in its own well (vbn): source and drain on vbn, gate up to the vdds rail
    b.ntap(x, yb, yb + 1.5, "vbn")
    b.to(x, yb, "vbn")
    xs, xg, x2 = b.mos(x + TAP_W / 2 + 0.6, yb, 1.5, 2.0, 1, True, "vbn")
    for sx in xs:
        b.to(sx, yb, "vbn")
    b.box(L_POLY, xg[0] - 1.0, yb + 1.5, xg[0] + 1.0, sum(YR) / 2 + 0.15)
    b.cont(xg[0], sum(YR) / 2)
    x = x2 + NW_P + NW_SPACE + NW_P

    # vdds well: xmp4b (4/1: m4 -> vbn), then xmp4a / xmp3 (2/4) on one shared source
    x_well = x - NW_P
    xs, xg, x2 = b.mos(x, yb, 4.0, 1.0, 1, True, "vdds")
    b.to(xs[0], yb, "m4")
    b.to(xs[1], yb, "vbn")
    g0 = xg[0] - 0.5
    xs, xg, x2 = b.mos(x2 + 0.8, yb, 2.0, 4.0, 2, True, "vdds")
    b.to(xs[0], yb, "m4")
    b.to(xs[1], yb + 2.0, "vdds")
    b.to(xs[2], yb, "vbp")
    b.box(L_POLY, g0, BAR_T[0], xg[1] + 2.0, BAR_T[1])
    for g in xg:
        b.box(L_POLY, g - 2.0, BAR_T[0], g + 2.0, yb)
    b.box(L_POLY, g0, BAR_T[0], g0 + 1.0, yb)
    b.gate_pad(xg[1], bar, "vbp")

    # pull-up row: dummy, xpu x 3, xpr, xpu x 3, dummy; 0.3/1.2 islands at one pitch, mirrored about xpr
    x = x2 + 0.9
    pitch, w, l = 2.4, 0.3, 1.2
    for i, kind in enumerate(["dummy", "xpu", "xpu", "xpu", "xpr", "xpu", "xpu", "xpu", "dummy"]):
        xs, xg, x2 = b.mos(x + i * pitch, yb, w, l, 1, True, "vdds")
        out = (xs[0], xs[1]) if i < 4 else (xs[1], xs[0])     # (source, drain): drains toward xpr
        b.box(L_POLY, xg[0] - l / 2, BAR_T[0], xg[0] + l / 2, yb)
        if kind == "dummy":   # gate, source and drain on vdds
            b.to(xs[0], yb + w, "vdds")
            b.to(xs[1], yb + w, "vdds")
            b.cont(xg[0], bar)
            b.box(L_M1, min(out[0], xg[0]) - PAD, bar - 0.16, max(out[0], xg[0]) + PAD, bar + 0.16)
            b.box(L_M1, out[0] - STRIPE / 2, bar, out[0] + STRIPE / 2, yb)
            continue
        net = "vnw" if kind == "xpu" else "vr"
        b.to(out[0], yb + w, "vdds")
        b.to(out[1], yb, net)
        b.gate_pad(xg[0], bar, net)
    x_well_end = x2 + NW_P
    # the vdds well's tap strip under the rail
    b.box(L_ACT, x_well + 0.5, YR[0] + 0.15, x_well_end - 0.5, YR[1] - 0.15)
    xc = x_well + 0.7
    while xc < x_well_end - 0.7:
        b.cont(xc, sum(YR) / 2)
        xc += 0.5
    b.wells["vdds"].append(db.DBox(x_well + 0.5, YR[0] + 0.15, x_well_end - 0.5, YR[1] - 0.15).enlarged(NW_TAP, NW_TAP))
    rail = (x_well, x_well_end)

    # follower row: xpd x 3 (well vnw), xpg (well vr), xpd x 3 (well vnw); 1/1 islands, gates on one bar (vg)
    x = x_well_end + NW_SPACE + NW_TAP + TAP_W / 2
    pitch, w, l = 2.2, 1.0, 1.0
    gates = []

    def device(x, s, d, well):
        xs, xg, x2 = b.mos(x, yb, w, l, 1, True, well)
        b.to(xs[0], yb, s)
        b.to(xs[1], yb, d)
        gates.append(xg[0])
        return x2

    b.ntap(x, yb, yb + w, "vnw_a")
    b.to(x, yb, "vnw")
    x += TAP_W / 2 + 0.6
    for i in range(3):
        x2 = device(x + i * pitch, "vss", "vnw", "vnw_a")
    x = x2 + NW_P + NW_SPACE + NW_P
    x2 = device(x, "vr", "vg", "vr")
    x_tap = x2 + 0.6 + TAP_W / 2
    b.ntap(x_tap, yb, yb + w, "vr")
    b.to(x_tap, yb, "vr")
    x = x_tap + TAP_W / 2 + NW_TAP + NW_SPACE + NW_P
    for i in range(3):
        x2 = device(x + i * pitch, "vnw", "vss", "vnw_b")
    x_tap = x2 + 0.6 + TAP_W / 2
    b.ntap(x_tap, yb, yb + w, "vnw_b")
    b.to(x_tap, yb, "vnw")
    for g in gates:
        b.box(L_POLY, g - l / 2, BAR_T[0], g + l / 2, yb)
    b.box(L_POLY, gates[0] - l / 2, BAR_T[0], gates[-1] + l / 2, BAR_T[1])
    b.gate_pad(gates[3], bar, "vg")
    return x_tap + TAP_W / 2 + NW_TAP, rail


def build():
    b = Block()
    x_dev = X_LINK + PITCH * len(LINKS) + 0.6
    end_b = bottom_row(b, x_dev)
    end_t, rail = top_row(b, x_dev)
    width = max(end_b, end_t) + 0.6
    # links between the channel's halves; vss's comes up from the rail
    for k, net in enumerate(LINKS):
        x = X_LINK + k * PITCH
        y1 = VSS[0] if net == "vss" else b.ty(net, 0) - 0.145
        if net != "vss":
            b.via(x, b.ty(net, 0))
            b.track[(net, 0)].append(x)
        b.box(L_M1, x - STRIPE / 2, y1, x + STRIPE / 2, b.ty(net, 1) + 0.145)
        b.via(x, b.ty(net, 1))
        b.track[(net, 1)].append(x)
    for (net, half), xs in b.track.items():
        assert xs, (net, half)
        y = b.ty(net, half)
        b.box(L_M2, min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
    # vss rail on its substrate tap
    b.box(L_M1, 0, VSS[0], width, VSS[1])
    b.box(L_ACT, 0.3, VSS[0] + 0.15, width - 0.3, VSS[1] - 0.15)
    b.box(L_PSD, 0.3 - PSD, VSS[0] - 0.03, width - 0.3 + PSD, VSS[1] + 0.03)
    x = 0.5
    while x < width - 0.4:
        b.cont(x, sum(VSS) / 2)
        x += 0.5
    # vdds rail over the vdds well and xcst's gate
    b.box(L_M1, 0.3, YR[0], rail[1], YR[1])
    # n-wells, one rectangle each
    for boxes in b.wells.values():
        r = db.DBox()
        for bx in boxes:
            r += bx
        b.box(L_NW, r.left, r.bottom, r.right, r.top)
    b.label(L_M1, 0.4, sum(VSS) / 2, "vss")
    b.label(L_M1, 0.4, sum(YR) / 2, "vdds")
    b.label(L_M2, X_LINK + LINKS.index("vnw") * PITCH, b.ty("vnw", 1), "vnw")
    # merge each layer's shapes into clean polygons; pSD's gaps under 0.31 closed
    for li in b.ly.layer_indexes():
        if b.ly.get_info(li).datatype == 0:
            r = db.Region(b.top.shapes(li))
            r.merge()
            if (b.ly.get_info(li).layer, 0) == L_PSD:
                r = r.sized(160).sized(-160)
            b.top.shapes(li).clear()
            b.top.shapes(li).insert(r)
    return b


if __name__ == "__main__":
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/falran_nwbias.gds")
    b = build()
    save(b.ly, b.top, out, globals().get("png"), (1600, 560))   # docs/nwbias.png: the whole block
