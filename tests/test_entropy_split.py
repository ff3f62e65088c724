"""The entropy bench's bookkeeping: the systematic and random split (design-review D13) and the series
sources it puts on the extracted tile's matched gates."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import entropy  # noqa: E402
import falran_meas as meas  # noqa: E402
import halfnoise  # noqa: E402


def test_nominal_core_through_the_split_gives_zero_random_parts():
    nominal = [0.013 * k - 0.4 for k in range(64)]
    assert entropy.split(nominal, nominal) == [0.0] * 64


def test_random_part_is_mismatch_less_nominal_of_the_same_unit():
    assert entropy.split([1.0, -2.0, 0.5], [0.25, 0.5, 0.5]) == [0.75, -2.5, 0.0]
    with pytest.raises(meas.MeasureError):
        entropy.split([1.0, 2.0], [1.0])


# one unit of a flat tile as Magic writes it: drain and source in either order
FLAT = """.subckt falran_tile ck q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw vss
X3 xu0_n1 xu0_n2 vdds vnw sg13_lv_pmos w=2u l=0.18u
X19 vdds xu0_n1 xu0_n2 vnw sg13_lv_pmos w=2u l=0.18u
X154 xu0_n1 xu0_n2 xu0_na vss sg13_lv_nmos w=2u l=0.18u
X191 xu0_nb xu0_n1 xu0_n2 vss sg13_lv_nmos w=2u l=0.18u
X108 xu0_qbi xu0_n2 vdds vnw sg13_lv_pmos w=0.3u l=0.13u
X57 xu0_n2 ck vdds vnw sg13_lv_pmos w=0.3u l=0.13u
Cw340 xu0_n1 xu0_n2 1.1e-15
.ends falran_tile""".split("\n")


def test_series_sources_go_on_nand_a_matched_gates_only():
    text, matched = halfnoise.series_tile(FLAT, "falran_tile_0", {0: "dc {vos_0}"})
    lines = text.split("\n")
    assert lines[0].startswith(".subckt falran_tile_0 ")
    assert "va0 xu0_n2s xu0_n2 dc {vos_0}" in lines and "vb0 xu0_n1s xu0_n1 dc 0" in lines
    assert sorted(matched[0]) == [("x154", "nmos"), ("x3", "pmos")]
    assert "X3 xu0_n1 xu0_n2s vdds vnw sg13_lv_pmos w=2u l=0.18u" in lines
    assert "X191 xu0_nb xu0_n1s xu0_n2 vss sg13_lv_nmos w=2u l=0.18u" in lines
    # the buffer's and the precharge device's gates stay where they were, and so do the wire capacitors
    assert "X108 xu0_qbi xu0_n2 vdds vnw sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "Cw340 xu0_n1 xu0_n2 1.1e-15" in lines


def test_a_tile_without_the_matched_pair_fails():
    with pytest.raises(meas.MeasureError):
        halfnoise.series_tile(FLAT[:1] + FLAT[3:], "t", {0: "dc 0"})
