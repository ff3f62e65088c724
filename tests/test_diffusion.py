"""The drawn diffusion of each supply net against the schematic and the extraction (design-review D38).

layout/diffusion.py counts the drawn diffusion of every net of build/gds/falran_tile.gds with
klayout.db (`make layout` draws it); build/extracted/falran_tile.spice is the tile as signoff
extracts it (`make build/extracted/falran_tile.spice`). Both are made by `make test` first; a
missing file fails here.

- The own check: the p+ on vdds (in the n-well at vnw, forward-biased in every macro run) and
  the n+ on vss, as drawn, equal the junctions of the schematic unit on those nets (eight units,
  cells/falran_unit.spice's ad and as) plus the tile's shorted dummies (two columns a unit on
  the q side and two at each end of the row, layout/tile.py: 20 NMOS and 20 PMOS, each with
  both diffusions on its rail, counted at the schematic's own rule for a single diffusion).
- The n-well generator and the clock tree (layout/nwbias.py, layout/clktree.py): the drawn p+ and
  n+ of every port equal the schematic's junctions on that net (and the generator's two shorted
  dummies, EXTRA below).
- The extraction of those two against their drawing, port by port (for the generator only vnw: see
  EXTRACTION_PORTS below).
- The tile's extraction against its drawing: expected to fail, a listed miss (signoff/pending,
  extracted_dummy_junction): Magic lumps the supply nets' diffusion onto one shorted dummy.
"""
import functools
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/falran_tile.gds"
EXTRACTED = ROOT / "build/extracted/falran_tile.spice"
UNITS = 8
DUMMIES = 20                       # each of NMOS and PMOS (layout/tile.py: 2 per unit, 2 at each end)
DUMMY_W = {"n": 0.3, "p": 0.6}     # the dummies' widths (load2's size in layout/tile.py), um
TOLERANCE = 0.05
SUPPLIES = {("vdds", "p"): "pdiff", ("vss", "n"): "ndiff"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# The other drawn blocks and their ports: every port's drawn diffusion against the schematic's junctions.
BLOCKS = {"falran_nwbias": ("vdds", "vnw", "vss"),
          "falran_clktree": ("gclk", "ck0", "ck1", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7", "cks",
                             "vdds", "vss")}
LAYER = {"p": "pdiff", "n": "ndiff"}
# Drawn and not in the schematic: falran_nwbias's two shorted PMOS dummies at the ends of the
# pull-up row (layout/nwbias.py), 0.3 um wide, both diffusions on vdds.
EXTRA = {"falran_nwbias": {("vdds", "pdiff"): 2 * 2 * 0.3 * 0.34}}


def number(text):
    value, unit = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text).groups()
    return float(value) * SCALE[unit[:1].lower()]


def junctions(text, prefix=""):
    """{(net, 'n' or 'p'): area in um2} summed over the drain and source of every MOS line."""
    found = defaultdict(float)
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0][0].lower() != "x" or len(words) < 6 or "mos" not in words[5]:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        kind = "p" if "pmos" in words[5] else "n"
        found[(words[1], kind)] += number(params["ad"]) * 1e12
        found[(words[3], kind)] += number(params["as"]) * 1e12
    return found


@functools.lru_cache(maxsize=None)
def drawn(gds=GDS):
    """{(net, kind): area um2} from layout/diffusion.py on gds (one run a file for all the tests)."""
    if not gds.exists():
        pytest.fail(f"{gds} is missing: run make layout")
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/diffusion.py"), "-rd", f"gds={gds}"],
                         capture_output=True, text=True, timeout=300, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    counts = {}
    for line in run.stdout.splitlines():
        words = line.split()
        assert len(words) == 5 and words[0] == "diffusion", f"unparsed line from layout/diffusion.py: {line!r}"
        counts[(words[1], words[2])] = float(words[3])
    return counts


def test_drawn_supply_diffusion_equals_the_schematic_and_dummies():
    counts = drawn()
    for net, kind in SUPPLIES.items():
        assert (net[0], kind) in counts, f"no {kind} on {net[0]} in the drawn tile"
    unit = junctions((ROOT / "cells/falran_unit.spice").read_text())
    for (net, kind), layer in SUPPLIES.items():
        # a shorted dummy: both diffusions at the schematic's single-diffusion rule, W * 0.34 um
        expected = UNITS * unit[(net, kind)] + DUMMIES * 2 * DUMMY_W[kind] * 0.34
        got = counts[(net, layer)]
        print(f"drawn {layer} on {net}: {got:.3f} um2; schematic units and dummies {expected:.3f} um2")
        assert abs(got - expected) <= TOLERANCE * expected, (net, got, expected)


def test_the_extractions_are_there():
    """Outside the listed miss below, so that a missing extraction fails and is never an expected miss."""
    for cell in ("falran_tile", *sorted(BLOCKS)):
        path = ROOT / f"build/extracted/{cell}.spice"
        assert path.exists(), f"{path} is missing: run make {path.relative_to(ROOT)}"


@pytest.mark.xfail(strict=True, reason="tool: Magic's extraction lumps each supply net's diffusion onto one "
                   "shorted dummy (signoff/pending, extracted_dummy_junction)")
def test_extracted_supply_junctions_equal_the_drawn_diffusion():
    counts = drawn()
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run make build/extracted/falran_tile.spice")
    extracted = junctions(EXTRACTED.read_text())
    misses = []
    for (net, kind), layer in SUPPLIES.items():
        got, want = extracted[(net, kind)], counts[(net, layer)]
        print(f"extracted {kind}-junction on {net}: {got:.3f} um2 against {want:.3f} um2 drawn")
        if abs(got - want) > TOLERANCE * want:
            misses.append((net, got, want))
    assert not misses, misses



def port_misses(what, cell, ports, want, got):
    """(net, layer, got, want) of each port and diffusion kind where got differs from want by more
    than TOLERANCE (of want, or of 0.01 um2 where want is nothing); want and got map (net, layer)."""
    misses = []
    for net in ports:
        for layer in LAYER.values():
            w, g = want.get((net, layer), 0.0), got.get((net, layer), 0.0)
            print(f"{cell} {layer} on {net}: {what[1]} {g:.3f} um2, {what[0]} {w:.3f} um2")
            if abs(g - w) > TOLERANCE * max(w, 0.01):
                misses.append((net, layer, g, w))
    return misses


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_drawn_diffusion_of_each_port_equals_the_schematic(cell):
    counts = drawn(ROOT / f"build/gds/{cell}.gds")
    schematic = junctions((ROOT / f"cells/{cell}.spice").read_text())
    want = {(net, LAYER[kind]): area for (net, kind), area in schematic.items()}
    for key, area in EXTRA.get(cell, {}).items():
        want[key] = want.get(key, 0.0) + area
    misses = port_misses(("schematic and dummies", "drawn"), cell, BLOCKS[cell], want, counts)
    assert not misses, misses


# The ports compared with the extraction. In falran_nwbias Magic lumps the p+ on vdds and on vss onto
# a shorted dummy and the well capacitors, whose wells are on those same nets (their junctions carry
# no bias, so no current): those two are not compared; vnw, the node that the units' well current
# and the generator's own junctions load, is.
EXTRACTION_PORTS = {"falran_nwbias": ("vnw",), "falran_clktree": BLOCKS["falran_clktree"]}


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_extracted_junctions_of_each_port_equal_the_drawn_diffusion(cell):
    counts = drawn(ROOT / f"build/gds/{cell}.gds")
    path = ROOT / f"build/extracted/{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make {path.relative_to(ROOT)}")
    extracted = {(net, LAYER[kind]): area for (net, kind), area in junctions(path.read_text()).items()}
    misses = port_misses(("drawn", "extracted"), cell, EXTRACTION_PORTS[cell], counts, extracted)
    assert not misses, misses
