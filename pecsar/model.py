# ---------------------------------------------------------------------------
# model.py  converter model of errors and noise
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy as np

from pecsar.codes import FULL_CODE, MID_CODE, RecordError

BITS = 10
STEPS = 13
PRESET = MID_CODE
BOLTZMANN = 1.380649e-23

# Units in each group, bit 9 first, and the dummy
UNITS = np.array([1 << bit for bit in range(BITS - 1, -1, -1)], dtype=float)
DUMMY_UNITS = 1.0


@dataclass
class Parameters:
    """Figures of the block runs at one corner. Voltages are differential at the top
    plates unless named single-ended; weights run from bit 9 to bit 0."""
    vdd: float
    temperature: float              # K
    clock_period: float             # s
    weights_p: np.ndarray           # V, fall of TOPP - TOPN when P register bit k is set
    weights_n: np.ndarray           # V, the same for the N register
    sampling_gain: float
    sampling_offset: float          # V
    residue: np.ndarray             # V, input-referred top-plate residue, coefficients of 1, v, v^2, v^3
    comparator_offset: float        # V
    comparator_noise: float = 0.0   # V rms, .noise estimate
    top_capacitance: float = 0.0    # F on each top plate, array and parasitic
    unit_sigma: float = 0.0         # relative sigma of one unit capacitor
    source_ohms: float = 0.0
    switch_levels: np.ndarray = None   # V single-ended, where switch_ohms was measured
    switch_ohms: np.ndarray = None
    settling_tau: float = 0.0       # s, DAC time constant
    settle_time: float = 0.0        # s, from the register edge to the decision
    common_mode: float = 0.9
    hold_delay: np.ndarray = None   # s, hold past the SE fall, coefficients of 1, v - VCM, (v - VCM)^2
    plate_charge: np.ndarray = None  # V, h(x) of the differential top plate x, coefficients of 1, x, x^2, x^3

    @property
    def weights(self):
        return self.weights_p + self.weights_n

    @property
    def lsb(self):
        """Differential input of one code: the array's mean unit weight referred to the input."""
        return float(np.sum(self.weights) / np.sum(UNITS) / self.sampling_gain)

    @property
    def full_scale(self):
        """Peak differential input of a full-scale sine."""
        return PRESET * self.lsb

    @property
    def sample_rate(self):
        return 1.0 / (STEPS * self.clock_period)

    def without_noise(self):
        return replace(self, comparator_noise=0.0, top_capacitance=0.0)


# ---------------------------------------------------------------------------
# Capacitor mismatch
# ---------------------------------------------------------------------------
def mismatched(weights, unit_sigma, rng):
    """Weights of one array with every group drawn from its units.

    A group of n units has relative sigma unit_sigma / sqrt(n). Each weight is
    w_k = W_k (1 + d_k) Ct / (Ct + sum_j C_j d_j), since the array's own capacitance
    sits in the attenuation too."""
    spread = rng.standard_normal(BITS + 1) * unit_sigma / np.sqrt(np.append(UNITS, DUMMY_UNITS))
    units = np.append(UNITS, DUMMY_UNITS)
    total = np.sum(units)
    return weights * (1 + spread[:BITS]) * total / (total + np.sum(units * spread))


def array_draws(params, count, seed):
    """count parameter sets with fixed-seed mismatch of both arrays."""
    rng = np.random.default_rng(seed)
    draws = []
    for _ in range(count):
        weights_p = mismatched(params.weights_p, params.unit_sigma, rng)
        weights_n = mismatched(params.weights_n, params.unit_sigma, rng)
        draws.append(replace(params, weights_p=weights_p, weights_n=weights_n))
    return draws


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------
def tracking_tau(params, level):
    """tau(v) = (Rs + Ron(v)) Ctop on one side, Ron interpolated over the measured levels."""
    ohms = np.interp(level, params.switch_levels, params.switch_ohms)
    return (params.source_ohms + ohms) * params.top_capacitance


def hold_delay(params, level):
    """Delay d(v) of the effective hold past the SE fall on one side at its input level."""
    if params.hold_delay is None:
        return np.zeros_like(level)
    return np.polynomial.polynomial.polyval(level - params.common_mode, params.hold_delay)


def plate_charge(params, top):
    """Nonlinear charge h(x) of the top plates at the differential voltage x, in volts of
    the linear top capacitance."""
    if params.plate_charge is None:
        return np.zeros_like(top)
    return np.polynomial.polynomial.polyval(top, params.plate_charge)


def ktc_rms(params):
    """Differential kT/C noise of the two top plates, sqrt(2 kT / Ctop)."""
    if params.top_capacitance <= 0:
        return 0.0
    return math.sqrt(2 * BOLTZMANN * params.temperature / params.top_capacitance)


def sampled(params, vinp, vinn, slope_p=0.0, slope_n=0.0, rng=None):
    """Differential top-plate voltage after the hold, with the MSB preset on the plates.

    Each side lags its input by tau(v) dv/dt while tracking and is held d(v) after the
    SE fall, so it samples v - (tau(v) + d(v)) dv/dt. The hold gives g (vp - vn) + o
    plus the residue e(v) read with the plates back near the common mode, less the
    plates' own nonlinear charge h(g v) that the conversion has not yet moved them
    out of. kT/C adds sqrt(2 kT / Ctop) of differential noise. e(v) and h are those of
    the nominal circuit, so the part that mismatch of the switches, arrays and
    comparator adds is left out of every array draw."""
    vinp = np.asarray(vinp, dtype=float)
    vinn = np.asarray(vinn, dtype=float)
    lag_p = hold_delay(params, vinp)
    lag_n = hold_delay(params, vinn)
    if params.switch_ohms is not None:
        lag_p = lag_p + tracking_tau(params, vinp)
        lag_n = lag_n + tracking_tau(params, vinn)
    vinp = vinp - lag_p * slope_p
    vinn = vinn - lag_n * slope_n
    vdiff = vinp - vinn
    residue = np.polynomial.polynomial.polyval(vdiff, params.residue)
    linear = params.sampling_gain * vdiff
    top = linear + params.sampling_offset + residue - plate_charge(params, linear)
    if rng is not None and params.top_capacitance > 0:
        top = top + ktc_rms(params) * rng.standard_normal(top.shape)
    return top


# ---------------------------------------------------------------------------
# Successive approximation
# ---------------------------------------------------------------------------
def convert(params, top, rng=None):
    """Codes of sampled top-plate voltages.

    Bit k is tested with the decided bits and bit k on the bottom plates,
    v = v_s - m - h(v_s - m) + h(v_s) with m = sum_j (b_j - p_j) w_j, and kept when v
    plus the comparator noise exceeds its offset. The last move settles as e^(-t/tau),
    so the decision sees v + dv e^(-t/tau) of a move dv."""
    top = np.atleast_1d(np.asarray(top, dtype=float))
    weights = params.weights
    preset = np.array([(PRESET >> bit) & 1 for bit in range(BITS - 1, -1, -1)], dtype=float)
    bits = np.tile(preset, (len(top), 1))
    unsettled = math.exp(-params.settle_time / params.settling_tau) if params.settling_tau > 0 else 0.0
    charge = plate_charge(params, top)
    dac = np.zeros_like(top)
    for index in range(BITS):
        bits[:, index] = 1.0
        moved = (bits - preset) @ weights
        seen = top - moved - plate_charge(params, top - moved) + charge + (moved - dac) * unsettled
        if rng is not None and params.comparator_noise > 0:
            seen = seen + params.comparator_noise * rng.standard_normal(top.shape)
        keep = seen > params.comparator_offset
        bits[:, index] = keep
        dac = moved
    return (bits @ (2 ** np.arange(BITS - 1, -1, -1))).astype(int)


def decision_voltages(params, top, code):
    """Differential top-plate voltage before each of the ten decisions of conversions
    that ended in code, bit 9 first, without comparator offset and noise.

    Before bit k is decided the plates hold the bits of code above k, bit k set and
    the bits below k cleared, v = v_s - m - h(v_s - m) + h(v_s) + (m - m_last) e^(-t/tau)
    with m = sum_j (b_j - p_j) w_j."""
    top = np.atleast_1d(np.asarray(top, dtype=float))
    code = np.atleast_1d(np.asarray(code, dtype=int))
    if top.shape != code.shape:
        raise RecordError(f"{top.size} top-plate values and {code.size} codes")
    if np.any((code < 0) | (code >= FULL_CODE)):
        raise RecordError("a code is outside 0 to 1023")
    shifts = np.arange(BITS - 1, -1, -1)
    preset = (PRESET >> shifts) & 1
    unsettled = math.exp(-params.settle_time / params.settling_tau) if params.settling_tau > 0 else 0.0
    charge = plate_charge(params, top)
    voltages = np.zeros((len(top), BITS))
    dac = np.zeros_like(top)
    for index, bit in enumerate(shifts):
        tested = (code >> (bit + 1) << (bit + 1)) | (1 << bit)
        moved = (((tested[:, None] >> shifts) & 1) - preset) @ params.weights
        voltages[:, index] = top - moved - plate_charge(params, top - moved) + charge + (moved - dac) * unsettled
        dac = moved
    return voltages


def held_codes(params, inputs):
    """Codes of held differential inputs about the common mode, without noise."""
    inputs = np.asarray(inputs, dtype=float)
    quiet = params.without_noise()
    top = sampled(quiet, params.common_mode + inputs / 2, params.common_mode - inputs / 2)
    return convert(quiet, top)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def sine_codes(params, samples, cycles, level_dbfs, rng):
    """Codes of a coherent sine of cycles periods in samples conversions."""
    rate = params.sample_rate
    frequency = cycles * rate / samples
    time = np.arange(samples) / rate
    amplitude = params.full_scale * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * frequency * time
    vdiff = amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase)
    top = sampled(params, params.common_mode + vdiff / 2, params.common_mode - vdiff / 2,
                  slope / 2, -slope / 2, rng)
    return convert(params, top, rng), frequency


def ramp_codes(params, per_code):
    """Codes of a slow ramp from 1% below to 1% above the full range, per_code
    conversions a code, without noise."""
    quiet = params.without_noise()
    span = 1.01 * quiet.full_scale
    vdiff = np.linspace(-span, span, int(per_code * FULL_CODE * 1.01))
    top = sampled(quiet, quiet.common_mode + vdiff / 2, quiet.common_mode - vdiff / 2)
    return convert(quiet, top)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def sndr_db(codes, cycles, samples):
    """SNDR of a coherent sine record of cycles periods in samples conversions:
    the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != samples:
        raise RecordError(f"the record holds {len(codes)} conversions, {samples} expected")
    if samples < 64:
        raise RecordError(f"{samples} samples are too few for a spectrum")
    if not 0 < cycles < samples / 2 or math.gcd(int(cycles), samples) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples is not a coherent record")
    if not np.all(np.isfinite(codes)):
        raise RecordError("the record holds values that are not finite")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise RecordError("the record has no signal or no error to compare")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes):
    """One-sided power spectrum in dB against a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    full = (FULL_CODE / 2 * samples / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full)


def dnl_inl(codes):
    """DNL and INL in LSB of codes 1 to 1022 from a ramp's code density.

    The two end codes take the over-range and are left out. DNL_k = h_k / mean(h) - 1,
    and INL is the transition level against the line through the first and last one."""
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() > 0 or codes.max() < FULL_CODE - 1:
        raise RecordError("the ramp does not reach both end codes")
    hits = np.bincount(codes, minlength=FULL_CODE)[1:FULL_CODE - 1].astype(float)
    if np.mean(hits) < 4:
        raise RecordError(f"{np.mean(hits):.1f} conversions a code are too few for a code density")
    dnl = hits / np.mean(hits) - 1
    transitions = np.concatenate([[0.0], np.cumsum(dnl + 1)])
    line = np.linspace(0, transitions[-1], len(transitions))
    inl = (transitions - line)[:-1]
    return dnl, inl


def percentile_worst(values, percent):
    """The percent-th percentile over arrays of each array's worst magnitude."""
    worst = [float(np.max(np.abs(v))) for v in values]
    if not worst:
        raise RecordError("no arrays to rank")
    return float(np.percentile(worst, percent))


def worst_difference(first, second):
    """Largest magnitude of an element-wise difference of two equal-length records."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise RecordError(f"records of {first.size} and {second.size} values cannot be compared")
    return float(np.max(np.abs(first - second)))
