"""Drawn diffusion of each net of the tile, counted with klayout.db (design-review D38).

    klayout -zz -r layout/diffusion.py -rd gds=build/gds/falran_tile.gds
    $PYTHON_EXE layout/diffusion.py build/gds/falran_tile.gds

Prints one line a net and kind, 'diffusion NET KIND area_um2 perimeter_um', where KIND is
pdiff (p+ source/drain in the n-well: Activ and pSD and NWell, less GatPoly), ndiff (n+ source/
drain in the substrate: Activ less pSD, NWell and GatPoly), ptap (p+ in the substrate, pSD
outside NWell) or ntap (n+ in the n-well). Nets are traced from the diffusion through Cont,
Metal1, Via1 and Metal2 to the labels on Metal1 and Metal2; a diffusion region of a net with no
label is printed under the name KLayout gives it. The perimeter is that of the diffusion region,
gate edges included, as a junction's sidewall counts it.
"""
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# SG13G2 GDS layers (the kit's layer table): drawing, and the Metal1 / Metal2 text layers.
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "psd": (14, 0), "nwell": (31, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25)}
KINDS = ("pdiff", "ndiff", "ptap", "ntap")


def count(gds):
    """{(net, kind): (area um2, perimeter um)} of the drawn diffusion of every net of the top cell."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    l2n.threads = 1
    shapes = {name: l2n.make_polygon_layer(ly.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(ly.layer(*spec), f"{name}_label") for name, spec in TEXTS.items()}
    sd = shapes["activ"] - shapes["gatpoly"]
    psd, nwell = shapes["psd"], shapes["nwell"]
    kinds = {"pdiff": sd & psd & nwell, "ndiff": sd - psd - nwell, "ptap": (sd & psd) - nwell,
             "ntap": (sd & nwell) - psd}
    for name, region in kinds.items():
        l2n.register(region, name)
        l2n.connect(region)
        l2n.connect(region, shapes["cont"])
    for name in ("gatpoly", "cont", "metal1", "via1", "metal2"):
        l2n.connect(shapes[name])
    for a, b in (("gatpoly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2")):
        l2n.connect(shapes[a], shapes[b])
    for name, text in labels.items():
        l2n.connect(shapes[name], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    result = {}
    for net in circuit.each_net():
        for kind, region in kinds.items():
            found = l2n.shapes_of_net(net, region, True)
            found.merge()
            if not found.is_empty():
                area = found.area() * ly.dbu ** 2
                perimeter = found.perimeter() * ly.dbu
                old = result.get((net.expanded_name(), kind), (0.0, 0.0))
                result[(net.expanded_name(), kind)] = (old[0] + area, old[1] + perimeter)
    return result


def main(gds):
    for (net, kind), (area, perimeter) in sorted(count(gds).items()):
        print(f"diffusion {net} {kind} {area:.4f} {perimeter:.4f}")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds"):
        main(sys.argv[-1])
    else:
        main(gds)  # noqa: F821 (klayout -rd gds=...)
