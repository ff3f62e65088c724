"""The tile's drawn diffusion on each supply net against its schematic and its extraction (design-review D38).

layout/diffusion.py counts the drawn diffusion of every net of build/gds/falran_tile.gds with
klayout.db (`make layout` draws it); build/extracted/falran_tile.spice is the tile as signoff
extracts it (`make build/extracted/falran_tile.spice`). Both are made by `make test` first; a
missing file fails here.

- The own check: the p+ on vdds (in the n-well at vnw, forward-biased in every macro run) and
  the n+ on vss, as drawn, equal the junctions of the schematic unit on those nets (eight units,
  cells/falran_unit.spice's ad and as) plus the tile's shorted dummies (two columns a unit on
  the q side and two at each end of the row, layout/tile.py: 20 NMOS and 20 PMOS, each with
  both diffusions on its rail, counted at the schematic's own rule for a single diffusion).
- The extraction against the drawing: expected to fail, a listed miss (signoff/pending,
  extracted_dummy_junction): Magic lumps the supply nets' diffusion onto one shorted dummy.
"""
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


def drawn():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout")
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/diffusion.py"), "-rd", f"gds={GDS}"],
                         capture_output=True, text=True, timeout=300, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    counts = {}
    for line in run.stdout.splitlines():
        words = line.split()
        assert len(words) == 5 and words[0] == "diffusion", f"unparsed line from layout/diffusion.py: {line!r}"
        counts[(words[1], words[2])] = float(words[3])
    for net, kind in SUPPLIES.items():
        assert (net[0], kind) in counts, f"no {kind} on {net[0]} in the drawn tile"
    return counts


def test_drawn_supply_diffusion_equals_the_schematic_and_dummies():
    counts = drawn()
    unit = junctions((ROOT / "cells/falran_unit.spice").read_text())
    for (net, kind), layer in SUPPLIES.items():
        # a shorted dummy: both diffusions at the schematic's single-diffusion rule, W * 0.34 um
        expected = UNITS * unit[(net, kind)] + DUMMIES * 2 * DUMMY_W[kind] * 0.34
        got = counts[(net, layer)]
        print(f"drawn {layer} on {net}: {got:.3f} um2; schematic units and dummies {expected:.3f} um2")
        assert abs(got - expected) <= TOLERANCE * expected, (net, got, expected)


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
