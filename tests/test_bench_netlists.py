"""The netlists the entropy and regen benches make from the cells: the bisection's core (design-review
D36, D42), the extracted tile's half-circuits (D32), the renamed schematic tile, and the ngspice tally."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import entropy  # noqa: E402
import falran_meas as meas  # noqa: E402
import halfnoise  # noqa: E402


def core_lines():
    return halfnoise.subckt((ROOT / "cells/falran_core.spice").read_text(), "falran_core")


def instances(lines):
    return [line.split()[0] for line in lines if line.split() and line.split()[0][0].lower() == "x"]


def test_bisection_core_keeps_everything_before_the_xor_tree_in_order():
    lines = core_lines()
    out = entropy.bisection_core(lines)
    before = instances(lines)
    kept = [name for name in instances(out) if not name.startswith("xlq")]
    assert kept == [name for name in before if name not in ("xx", "xff")]
    # falran_por follows the flop in falran_core and is kept: it is always-on, not after the tiles' outputs
    assert kept[:4] == ["xaon", "xpw", "xnw", "xck"] and kept[4:] == [f"xt{t}" for t in range(8)] + ["xpor"]
    # the tiles use their own copies; every other kept line is as drawn
    assert "xt3 ck3 q24 q25 q26 q27 q28 q29 q30 q31 vdds_tile3 vnw vss falran_tile_3" in out
    # (the supply taps of the XOR tree and the flop feed nothing kept, and go with them)
    assert all(line in out for line in lines if line.split()[:1] and line.split()[0] not in
               [f"xt{t}" for t in range(8)] + ["xx", "xff", "vtap_xortree", "vtap_sff"])


def test_bisection_core_loads_each_q_with_one_xor_input_after_the_tiles():
    out = entropy.bisection_core(core_lines())
    last_tile = max(i for i, line in enumerate(out) if line.startswith("xt"))
    loads = [i for i, line in enumerate(out) if line.startswith("xlq")]
    assert len(loads) == 64 * 4 and min(loads) > last_tile     # MOS draws after the tiles' own
    for k in (0, 37, 63):
        assert f"xlq{k}_n1 lq{k}_y q{k} vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u" in out
        assert f"cwq{k} q{k} vss 4f" in out
    assert f"ccks_flop cks vss {entropy.FLOP_CLOCK_F}" in out and "vsq_hold sq vss 0" in out


def test_a_supply_tap_that_feeds_only_the_dropped_blocks_goes_with_them():
    lines = core_lines()
    assert "vtap_xortree vdds vdds_xortree 0" in lines and "vtap_sff vdds vdds_sff 0" in lines
    out = entropy.bisection_core(lines)
    assert not any(line.split()[:1] in (["vtap_xortree"], ["vtap_sff"]) for line in out)
    for kept in ("vtap_aon vdd vdd_aon 0", "vtap_pwr vdd vdd_pwr 0", "vtap_tile0 vdds vdds_tile0 0",
                 "vtap_clktree vdds vdds_clktree 0", "vtap_nwbias vdds vdds_nwbias 0"):
        assert kept in out


def test_blocks_before_the_last_tile_are_never_dropped():
    lines = core_lines()
    xx = next(line for line in lines if line.startswith("xx "))
    moved = [line for line in lines if line is not xx]
    moved.insert(next(i for i, line in enumerate(moved) if line.startswith("xt0 ")), xx)
    with pytest.raises(meas.MeasureError):
        entropy.bisection_core(moved)


def test_the_running_state_holds_no_flop_lines():
    text = entropy.running_ic(1.2)
    assert "xff" not in text and ".ic v(xcore.xaon.run)=1.2" in text


# one unit of a flat tile as Magic writes it (the fixture of the series-source tests)
from test_entropy_split import FLAT  # noqa: E402


def test_the_open_tile_moves_only_nand_a_matched_gates_to_vin():
    lines = halfnoise.open_tile(FLAT, "falran_tile_half", [0]).split("\n")
    assert lines[0] == ".subckt falran_tile_half ck q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw vss vin0"
    assert "X3 xu0_n1 vin0 vdds vnw sg13_lv_pmos w=2u l=0.18u" in lines
    assert "X154 xu0_n1 vin0 xu0_na vss sg13_lv_nmos w=2u l=0.18u" in lines
    # NAND B, the buffer and the wire between the two nodes stay
    assert "X191 xu0_nb xu0_n1 xu0_n2 vss sg13_lv_nmos w=2u l=0.18u" in lines
    assert "X108 xu0_qbi xu0_n2 vdds vnw sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "Cw340 xu0_n1 xu0_n2 1.1e-15" in lines
    with pytest.raises(meas.MeasureError):
        halfnoise.open_tile(FLAT, "t", [0, 1])      # position 1 has no devices here


def test_the_schematic_tile_is_renamed_once_for_both_benches():
    tile = halfnoise.subckt((ROOT / "cells/falran_tile.spice").read_text(), "falran_tile")
    lines = halfnoise.renamed_tile(tile, "falran_tile_plant", {3: "falran_unit_plant"}).split("\n")
    assert lines[0].startswith(".subckt falran_tile_plant ck q0 ")
    assert "xu3 ck q3 vdds vnw vss falran_unit_plant" in lines and "xu4 ck q4 vdds vnw vss falran_unit" in lines
    assert not halfnoise.is_extracted("\n".join(tile))
    assert halfnoise.is_extracted("\n".join(FLAT))
    with pytest.raises(meas.MeasureError):
        halfnoise.renamed_tile(tile[:3] + tile[4:], "t", {})


def test_wrdata_tables_and_the_interpolated_pole(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text("1e5 2.0 4.0\n1e6 1.0 3.0\n")
    assert halfnoise.pairs(table, 2) == [[(1e5, 2.0), (1e6, 1.0)], [(1e5, 4.0), (1e6, 3.0)]]
    rows = [(1e9, 1.0), (1e10, 0.5)]
    f = halfnoise.crossing_below(rows, 0.75)
    assert 1e9 < f < 1e10 and f == pytest.approx(10 ** 9.5)
    assert halfnoise.first_below(rows, 0.75) == 1e10


def test_the_tally_counts_runs_and_failed_runs(tmp_path, monkeypatch):
    calls = []

    def fake(deck, log=None, timeout_s=3600):
        calls.append(deck)
        if deck == "bad":
            raise meas.MeasureError("failed")
        return "ok"

    monkeypatch.setattr(meas, "run_ngspice", fake)
    tally = meas.Tally()
    assert tally.run("good") == "ok"
    with pytest.raises(meas.MeasureError):
        tally.run("bad")
    assert tally.runs == 2 and tally.seconds >= 0.0


def test_regen_reads_its_options_in_main_not_at_import(tmp_path, monkeypatch):
    import regen
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(FLAT) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    setup = regen.read_setup(["--droop-pct", "3.1", "--plant", "3"])
    assert setup.rail == pytest.approx(1.2 * 0.969) and setup.plant == 3 and setup.extracted
    assert setup.n1(2) == "xt.xu2_n1" and setup.n2(9) == "xc1.n2"
    assert ".subckt falran_unit" in setup.cells.read_text()     # the schematic unit for the noise and the pair
    plain = regen.read_setup([])
    assert plain.rail == 1.2 and plain.plant is None
