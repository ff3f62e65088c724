"""Known-answer tests of the entropy model (specification, "The model's tests check known answers")."""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import falran_model as model  # noqa: E402


def test_zero_imbalance_gives_one_half():
    assert model.unit_p_one(0.0, 0.8) == 0.5


def test_one_sigma_gives_the_normal_tail_value():
    # one noise sigma toward a one: P(one) = Phi(1) = 1 - Q(1)
    assert model.unit_p_one(0.8, 0.8) == pytest.approx(0.8413447460685429, abs=1e-12)
    assert model.unit_p_one(0.8, 0.8) == pytest.approx(norm.cdf(1.0), abs=1e-12)


def test_negated_imbalance_gives_the_complement():
    for x in (0.1, 0.8, 2.5, 7.0):
        assert model.unit_p_one(-x, 0.8) == pytest.approx(1.0 - model.unit_p_one(x, 0.8), abs=1e-15)


def test_two_unequal_units_give_the_same_bias_in_both_orders():
    a, b = model.unit_p_one(0.3, 1.0), model.unit_p_one(-1.7, 1.0)
    assert model.piling_up([a, b]) == pytest.approx(model.piling_up([b, a]), abs=1e-15)
    # and the XOR's own value: P(one) = a (1 - b) + b (1 - a)
    assert model.piling_up([a, b]) == pytest.approx(a * (1 - b) + b * (1 - a), abs=1e-15)


def test_the_xor_of_certain_units_follows_their_parity():
    assert model.piling_up([1.0, 1.0]) == 0.0
    assert model.piling_up([1.0, 1.0, 1.0]) == 1.0
    assert model.piling_up([0.0] * 64) == 0.0


def test_one_balanced_unit_makes_the_xor_unbiased():
    assert model.piling_up([0.5, 0.99, 0.01, 0.7]) == 0.5
    assert model.h_min(0.5) == 1.0


@pytest.mark.parametrize("text", ["", "sigma_noise_mv = \n", "sigma_noise_mv = nan\n", "sigma_noise_mv = -0.8\n",
                                  "sigma_noise_mv = 0.8 mV extra\n", "sigma_noise_mv = 0\n", "sigma_offset_mv = 9\n",
                                  "sigma_noise_mv = 0.8\nsigma_noise_mv = 0.9\n"])
def test_missing_or_garbled_noise_fails_clearly(text):
    with pytest.raises(model.NoiseError, match="noise"):
        model.read_noise(text)


def test_a_good_noise_line_is_read():
    assert model.read_noise("trip_v = 0.6\nsigma_noise_mv = 0.84532\n") == pytest.approx(0.84532)


@pytest.mark.parametrize("sigma_n", [None, "x", float("nan"), 0.0, -1.0, float("inf")])
def test_the_model_refuses_a_bad_noise_figure(sigma_n):
    with pytest.raises(model.NoiseError):
        model.unit_p_one(1.0, sigma_n)


def test_budget_yields_match_the_architecture():
    # the architecture's entropy budget: R = 15 gives 96.7%, R = 30 gives 76% (10,000 macros)
    assert model.model(15.0, [0.0] * 8, 1.0)["yield_pct"] == pytest.approx(96.7, abs=1.0)
    assert model.model(30.0, [0.0] * 8, 1.0)["yield_pct"] == pytest.approx(76.0, abs=1.5)


def test_fixed_seed_gives_the_same_macros():
    a = model.model(15.0, [0.0] * 8, 1.0, macros=200)
    b = model.model(15.0, [0.0] * 8, 1.0, macros=200)
    assert np.array_equal(a["h_min"], b["h_min"])


def test_raw_stream_follows_the_piling_up_product():
    p_units = [0.9, 0.8, 0.7, 0.2]
    bits = model.raw_stream(p_units, 200_000, np.random.default_rng(1))
    assert bits.mean() == pytest.approx(model.piling_up(p_units), abs=0.005)
