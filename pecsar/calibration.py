# ---------------------------------------------------------------------------
# calibration.py  model of the start-up offset trim search
# ---------------------------------------------------------------------------
import math
import sys

import numpy as np

TRIM_BITS = 7
UNTRIMMED = 1 << (TRIM_BITS - 1)
TOP_CODE = (1 << TRIM_BITS) - 1
VOTES = 3

# Figures of the vote analysis: untrimmed offset sigma and noise of the
# CI run on 3c6b0dc (offset rows and comparator_noise, worst corner), and
# half the search step at the corner where the step is largest
OFFSET_SIGMA = 3.3e-3
NOISE = 0.36e-3
HALF_STEP = 0.5e-3
SAMPLES = 20000
SEED = 1


# ---------------------------------------------------------------------------
# Trim law and search
# ---------------------------------------------------------------------------
def trip_point(offset, code, half_step):
    """Differential input at which the comparator trips, at trim code code."""
    return offset + (np.asarray(code) - UNTRIMMED) * half_step


def majority(ones, votes):
    return 2 * ones > votes


def search(offsets, noise, half_step, votes=VOTES, rng=None):
    """Final trim codes of the sequencer's search with the inputs shorted.

    Bits 6 to 1 are tried against even codes with TRIM0 at 0. A decision is 1
    when the input noise exceeds the trip point, and a bit is kept when the
    majority of its votes is 1. TRIM0 is set at the end, which puts the applied
    code half way between two searched codes."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"{votes} votes: the majority needs an odd count")
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    rng = rng if rng is not None else np.random.default_rng(SEED)
    codes = np.zeros(offsets.shape, dtype=int)
    for bit in range(TRIM_BITS - 1, 0, -1):
        trial = codes | (1 << bit)
        draws = noise * rng.standard_normal(offsets.shape + (votes,))
        ones = np.sum(draws > trip_point(offsets, trial, half_step)[..., None], axis=-1)
        codes = np.where(majority(ones, votes), trial, codes)
    return codes | 1


def residual(sigma, noise, half_step, votes=VOTES, samples=SAMPLES, seed=SEED):
    """(rms with the mean included, mean) of the trip point at the final code over
    fixed-seed Gaussian offsets of the given sigma."""
    rng = np.random.default_rng(seed)
    offsets = sigma * rng.standard_normal(samples)
    left = trip_point(offsets, search(offsets, noise, half_step, votes, rng), half_step)
    return float(np.sqrt(np.mean(left ** 2))), float(np.mean(left))


# ---------------------------------------------------------------------------
# Exact residual of one offset
# ---------------------------------------------------------------------------
def keep_probability(trip, noise, votes):
    """Probability that the majority of votes decisions is 1 at a trip point."""
    if noise == 0:
        one = 1.0 if trip < 0 else 0.0
    else:
        one = 0.5 * math.erfc(trip / (noise * math.sqrt(2)))
    return sum(math.comb(votes, k) * one ** k * (1 - one) ** (votes - k)
               for k in range(votes // 2 + 1, votes + 1))


def code_probabilities(offset, noise, half_step, votes=VOTES):
    """Probability of every final code for one offset, walked bit by bit."""
    paths = {0: 1.0}
    for bit in range(TRIM_BITS - 1, 0, -1):
        walked = {}
        for code, chance in paths.items():
            trial = code | (1 << bit)
            keep = keep_probability(float(trip_point(offset, trial, half_step)), noise, votes)
            walked[trial] = walked.get(trial, 0.0) + chance * keep
            walked[code] = walked.get(code, 0.0) + chance * (1 - keep)
        paths = walked
    return {code | 1: chance for code, chance in paths.items()}


def expected_residual(sigma, noise, half_step, votes=VOTES, points=801):
    """(rms with the mean included, mean) of the residual over Gaussian offsets, by
    quadrature over +-6 sigma of the exact code probabilities."""
    offsets = np.linspace(-6 * sigma, 6 * sigma, points)
    weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    weights /= np.sum(weights)
    square = mean = 0.0
    for offset, weight in zip(offsets, weights):
        for code, chance in code_probabilities(offset, noise, half_step, votes).items():
            left = float(trip_point(offset, code, half_step))
            square += weight * chance * left ** 2
            mean += weight * chance * left
    return math.sqrt(square), mean


# ---------------------------------------------------------------------------
# Vote analysis
# ---------------------------------------------------------------------------
def main(argv):
    noise = float(argv[1]) * 1e-3 if len(argv) > 1 else NOISE
    half_step = float(argv[2]) * 1e-3 if len(argv) > 2 else HALF_STEP
    print(f"offset sigma {OFFSET_SIGMA * 1e3:.2f} mV, noise {noise * 1e3:.3f} mV rms, "
          f"step {2 * half_step * 1e3:.3f} mV, {SAMPLES} samples")
    print(f"{'votes':>5}  {'rms mV':>7}  {'mean mV':>8}  {'exact rms mV':>12}  {'decision clocks':>15}")
    for votes in (1, 3, 5, 7):
        rms, mean = residual(OFFSET_SIGMA, noise, half_step, votes)
        exact, _ = expected_residual(OFFSET_SIGMA, noise, half_step, votes)
        print(f"{votes:>5}  {rms * 1e3:>7.3f}  {mean * 1e3:>+8.3f}  {exact * 1e3:>12.3f}  {6 * votes:>15}")


if __name__ == "__main__":
    main(sys.argv)
