"""Known answers for the measurement code that the command benches share (benches/falran_meas.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import falran_meas as meas  # noqa: E402


def test_bisection_finds_each_units_balance_point():
    balance = [-3.0e-6, 0.0, 1.25e-6, 7.0e-7]
    calls = []

    def decide(points):
        calls.append(list(points))
        return [x > b for x, b in zip(points, balance)]

    lo, hi = meas.bisect_all(decide, [-1e-5] * 4, [1e-5] * 4, 24)
    assert len(calls) == 26  # two checks of the bounds, then one simulation a step
    for a, b, want in zip(lo, hi, balance):
        assert a <= want <= b
        assert b - a == pytest.approx(2e-5 / 2**24)


def test_bisection_widens_a_unit_outside_its_bracket():
    balance = [3e-6, 3e-5, -1e-4]   # the second and third outside +-1e-5: widened once and twice
    calls = []

    def decide(points):
        calls.append(list(points))
        return [x > b for x, b in zip(points, balance)]

    lo, hi = meas.bisect_all(decide, [-1e-5] * 3, [1e-5] * 3, 20, widen=3)
    assert len(calls) == 2 + 2 * 2 + 20 + 2 * 2   # checks, two widenings, steps and two more each
    for a, b, want in zip(lo, hi, balance):
        assert a <= want <= b
    assert hi[0] - lo[0] == pytest.approx(2e-5 / 2**24)
    assert hi[2] - lo[2] == pytest.approx(2e-5 * 16 / 2**24)


def test_bisection_refuses_bounds_that_do_not_bracket():
    with pytest.raises(meas.MeasureError):
        meas.bisect_all(lambda xs: [True for _ in xs], [0.0], [1.0], 4)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    freqs = [1e5 * 10 ** (k / 20) for k in range(0, 121)]  # 100 kHz to 100 GHz
    rms = meas.integrate_density(freqs, [2e-9] * len(freqs), 1.25e6, 5e9)
    assert rms == pytest.approx(2e-9 * math.sqrt(5e9 - 1.25e6), rel=1e-9)


def test_noise_band_outside_the_result_fails():
    with pytest.raises(meas.MeasureError):
        meas.integrate_density([1e6, 1e9], [1e-9, 1e-9], 1e5, 1e8)


def test_garbled_noise_result_fails():
    with pytest.raises(meas.MeasureError):
        meas.integrate_density([1e6, 1e7, 1e9], [1e-9, math.nan, 1e-9], 2e6, 1e8)
    with pytest.raises(meas.MeasureError):
        meas.integrate_density([1e6, 1e9], [1e-9], 2e6, 1e8)


def test_reads_ngspice_values_and_measures():
    text = "\n".join([
        "Circuit: * a bench",
        "tres                =  1.234560e-09 targ=  2.0e-09 trig=  7.6e-10",
        "v(xt.xu0.n1) = 1.091450e+00",
        "gm = 2.5e-04",
        "gm = 2.6e-04",
    ])
    found = meas.values(text, ["tres", "gm", "v(xt.xu0.n1)"])
    assert found["tres"] == pytest.approx(1.23456e-9)
    assert found["gm"] == pytest.approx(2.6e-4)


def test_missing_or_garbled_value_fails():
    with pytest.raises(meas.MeasureError):
        meas.values("tau = 1e-11\n", ["tres"])
    with pytest.raises(meas.MeasureError):
        meas.values("tres = failed\n", ["tres"])
    with pytest.raises(meas.MeasureError):
        meas.values("tres = nan\n", ["tres"])


def test_error_lines_void_a_run():
    assert meas.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert meas.errors("Error: no such vector v(x)\n")
    assert meas.errors("meas tran tres trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1 failed!\n")
    assert meas.errors("Warning : IC on non-existent node xcore.xaon.rdys\n")
    assert not meas.errors("Note: Simulation executed from .control section\n")


def test_table_reader_fails_on_missing_short_or_unparsed_files(tmp_path):
    with pytest.raises(meas.MeasureError):
        meas.read_table(tmp_path / "absent.txt", 2)
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e6  2.0e-9\n 1.0e7  1.5e-9\n")
    assert meas.read_table(good, 2) == [[1e6, 2e-9], [1e7, 1.5e-9]]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1.0e6  2.0e-9\n 1.0e7  oops\n")
    with pytest.raises(meas.MeasureError):
        meas.read_table(bad, 2)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(meas.MeasureError):
        meas.read_table(tmp_path / "empty.txt", 2)
