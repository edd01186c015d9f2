# ---------------------------------------------------------------------------
# test_calibration.py  trim search model, known answers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pecsar import calibration

SIGMA = 3.3e-3
NOISE = 0.36e-3
HALF_STEP = 0.5e-3

# Residual rms with the mean included at 3.3 mV offset sigma, 0.36 mV noise and
# a 1 mV step, from the exact code probabilities, which the Monte Carlo search
# meets within 0.5%. Twice the noise gives 0.709, 0.542 and 0.474 mV.
KNOWN_RMS = {1: 0.456e-3, 3: 0.376e-3, 5: 0.347e-3}


# Trim law and decisions

def test_higher_code_raises_the_trip_point():
    assert calibration.trip_point(0.0, calibration.UNTRIMMED, HALF_STEP) == 0.0
    assert calibration.trip_point(0.0, calibration.UNTRIMMED + 1, HALF_STEP) == pytest.approx(HALF_STEP)
    assert calibration.trip_point(1e-3, 0, HALF_STEP) == pytest.approx(1e-3 - 64 * HALF_STEP)


def test_keep_probability_of_three_votes():
    # one decision is 1 with probability Phi(1) when the trip point sits one noise rms below zero
    one = 0.5 * math.erfc(-1 / math.sqrt(2))
    assert calibration.keep_probability(-NOISE, NOISE, 3) == pytest.approx(one ** 3 + 3 * one ** 2 * (1 - one))
    assert calibration.keep_probability(0.0, NOISE, 5) == pytest.approx(0.5)
    assert calibration.keep_probability(-1e-6, 0.0, 3) == 1.0


@pytest.mark.parametrize("ones, votes, keep", [(2, 3, True), (1, 3, False), (3, 5, True), (2, 5, False),
                                               (1, 1, True), (0, 1, False)])
def test_majority(ones, votes, keep):
    assert calibration.majority(ones, votes) == keep


def test_even_votes_are_refused():
    with pytest.raises(ValueError):
        calibration.search([0.0], NOISE, HALF_STEP, votes=2)


# Search without noise

@pytest.mark.parametrize("offset_steps, code", [(10.2, 53), (-10.2, 75), (0.5, 63), (-0.5, 65),
                                                (100.0, 1), (-100.0, 127)])
def test_noiseless_search_known_codes(offset_steps, code):
    found = calibration.search([offset_steps * HALF_STEP], 0.0, HALF_STEP)
    assert found.tolist() == [code]


def test_noiseless_residual_is_centred_within_a_half_step():
    offsets = ((np.arange(2400) + 0.5) / 20 - 60) * HALF_STEP
    codes = calibration.search(offsets, 0.0, HALF_STEP)
    left = calibration.trip_point(offsets, codes, HALF_STEP)
    assert np.all(codes % 2 == 1)
    assert np.max(np.abs(left)) <= HALF_STEP * (1 + 1e-9)
    assert abs(np.mean(left)) < 0.01 * HALF_STEP


def test_noiseless_residual_rms_is_a_uniform_half_step():
    rms, mean = calibration.residual(SIGMA, 0.0, HALF_STEP)
    assert rms == pytest.approx(HALF_STEP / math.sqrt(3), rel=0.02)
    assert abs(mean) < 0.03 * HALF_STEP


# Search with noise

@pytest.mark.parametrize("votes", [1, 3, 5])
def test_residual_with_noise_known_answer(votes):
    rms, mean = calibration.residual(SIGMA, NOISE, HALF_STEP, votes)
    assert rms == pytest.approx(KNOWN_RMS[votes], rel=0.03)
    assert abs(mean) < 0.03 * HALF_STEP


@pytest.mark.parametrize("votes", [1, 3])
def test_exact_residual_known_answer(votes):
    rms, mean = calibration.expected_residual(SIGMA, NOISE, HALF_STEP, votes, points=201)
    assert rms == pytest.approx(KNOWN_RMS[votes], rel=0.01)
    assert abs(mean) < 1e-3 * HALF_STEP


def test_votes_lower_the_residual():
    one, _ = calibration.residual(SIGMA, NOISE, HALF_STEP, 1)
    three, _ = calibration.residual(SIGMA, NOISE, HALF_STEP, 3)
    assert three < 0.88 * one


def test_majority_of_votes_in_the_search():
    # half a step below code 64, against noise of half a step, bit 6 is kept with
    # probability Phi(1) by one vote and by the majority of three as below
    offsets = np.full(4000, -0.5 * HALF_STEP)
    rng = np.random.default_rng(3)
    one = 0.5 * math.erfc(-1 / math.sqrt(2))
    by_one = calibration.search(offsets, 0.5 * HALF_STEP, HALF_STEP, 1, rng)
    by_three = calibration.search(offsets, 0.5 * HALF_STEP, HALF_STEP, 3, rng)
    assert np.mean(by_one == 65) == pytest.approx(one, abs=0.02)
    assert np.mean(by_three == 65) == pytest.approx(one ** 3 + 3 * one ** 2 * (1 - one), abs=0.02)
