"""What the layout scripts (layout/tile.py, nwbias.py, clktree.py) share: the contact column and
its spacing, and writing a cell's GDS and, with -rd png=FILE, its plot in docs/ (the kit's layer
colours, on white, without text)."""
import os

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    import pya as lay

CS, CE, CP = 0.16, 0.07, 0.34   # contact size, its enclosure in Activ, contact pitch (um)
STRIPE = 0.21                   # S/D Metal1 width (takes a Via1)
L_CONT, L_M1, L_V1 = (6, 0), (8, 0), (19, 0)


def contact_ys(y1, y2):
    """Centres of the contacts in a column on a diffusion from y1 to y2: as many as fit at the
    pitch with their enclosure, centred."""
    n = max(1, int((y2 - y1 - 2 * CE + (CP - CS)) // CP + 1e-9))
    y = (y1 + y2 - (n * CS + (n - 1) * (CP - CS))) / 2 + CS / 2
    return [y + k * CP for k in range(n)]


class Contacts:
    """Contacts and Via1 on a script's own box(layer, x1, y1, x2, y2)."""

    def cont(self, x, y):
        self.box(L_CONT, x - CS / 2, y - CS / 2, x + CS / 2, y + CS / 2)

    def via(self, x, y):
        self.box(L_V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def conts(self, x, y1, y2):
        """A column of contacts on a S/D region from y1 to y2, and its Metal1 stripe."""
        for y in contact_ys(y1, y2):
            self.cont(x, y)
        self.box(L_M1, x - STRIPE / 2, y1, x + STRIPE / 2, y2)


def save(ly, top, out, png=None, size=(1200, 600), box=None):
    """Write out (no timestamps: the same script gives the same bytes), print the cell's size, and
    with png write the plot: size in pixels, box (x1, y1, x2, y2 in um) the part shown, default the
    whole cell with 0.4 um of margin."""
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(out, opt)
    b = top.dbbox()
    print(f"{out}: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")
    if not png:
        return
    lv = lay.LayoutView()
    lv.load_layout(out, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "false")
    lv.zoom_box(b.enlarged(0.4, 0.4) if box is None else db.DBox(*box))
    lv.save_image(png, *size)
