"""Statistical eye and bathtub of one bit from the model's parameters: an estimate, with stated noise and jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

TARGET = 1e-12
VOLT_BIN = 0.1e-3
PHASE_STEP = 2e-12


class BudgetError(ValueError):
    """Parameters that give no statistical eye."""


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2.0))


def mean_step(parameters, kind):
    """The step of a transition as the mean of the rising step and the negated falling one, in V on the step grid.

    The model itself keeps both; the budget takes one linear pulse, which is what a statistical eye needs.
    """
    return 0.5 * (parameters[f"step_{kind}_rise"] - parameters[f"step_{kind}_fall"])


def pulse(step, samples_per_unit):
    """Pulse response of one UI from a step response that starts at zero."""
    later = np.concatenate((np.zeros(samples_per_unit), step[:-samples_per_unit]))
    return step - later


def cursors(response, phase_index, samples_per_unit):
    """Samples of a pulse response one UI apart through phase_index: the bit's own first, then every other."""
    indices = phase_index + samples_per_unit * np.arange(-(phase_index // samples_per_unit),
                                                          (response.size - 1 - phase_index) // samples_per_unit + 1)
    values = response[indices]
    own = int(np.nonzero(indices == phase_index)[0][0])
    return values[own], np.delete(values, own)


def isi_distribution(others, bin_width=VOLT_BIN):
    """Distribution of the sum of others, each present or absent with equal odds: (voltage grid, probability)."""
    others = np.asarray(others, dtype=float)
    if not np.all(np.isfinite(others)):
        raise BudgetError("a cursor is not finite")
    low = np.sum(np.minimum(others, 0.0))
    high = np.sum(np.maximum(others, 0.0))
    count = int(np.ceil((high - low) / bin_width)) + 1
    shift0 = int(round(-low / bin_width))
    probability = np.zeros(count)
    probability[shift0] = 1.0
    for value in others:
        shift = int(round(value / bin_width))
        moved = np.roll(probability, shift)
        if shift > 0:
            moved[:shift] = 0.0
        elif shift < 0:
            moved[shift:] = 0.0
        probability = 0.5 * (probability + moved)
    grid = (np.arange(count) - shift0) * bin_width
    return grid, probability


def voltage_error_rate(main, grid, probability, threshold, sigma):
    """Error rate of equally likely ones and zeros: a one at main + ISI, a zero at ISI, noise of sigma."""
    if not sigma > 0:
        raise BudgetError("the noise sigma must be positive")
    ones = np.sum(probability * q_function((main + grid - threshold) / sigma))
    zeros = np.sum(probability * q_function((threshold - grid) / sigma))
    return 0.5 * (ones + zeros)


def opening(phases, rates, target=TARGET):
    """Width of the run of phases around the lowest rate where the rate stays below target (0 if none)."""
    rates = np.asarray(rates, dtype=float)
    best = int(np.argmin(rates))
    if rates[best] >= target:
        return 0.0, best
    left, right = best, best
    while left > 0 and rates[left - 1] < target:
        left -= 1
    while right < rates.size - 1 and rates[right + 1] < target:
        right += 1
    if left == 0 or right == rates.size - 1:
        raise BudgetError("the open eye reaches the end of the phases swept")
    return float(phases[right] - phases[left] + (phases[1] - phases[0])), best


@dataclass
class Estimate:
    phases: np.ndarray
    bathtub: np.ndarray
    width: float
    unit: float
    quantisation: float
    duty: float
    noise: float
    jitter: float
    offset: float

    @property
    def margin(self):
        return max(self.width - 2 * self.quantisation, 0.0) / self.unit

    def save(self, path, corner):
        np.savez_compressed(path, phases=self.phases, bathtub=self.bathtub, unit=self.unit, margin=self.margin,
                            noise=self.noise, jitter=self.jitter, corner=corner)

    def figures(self):
        return {"margin_ui": self.margin, "eye_width_1e12_ui": self.width / self.unit,
                "budget_noise_mv": self.noise * 1e3, "budget_jitter_ps": self.jitter * 1e12,
                "budget_offset_mv": self.offset * 1e3, "budget_dcd_ps": self.duty * 1e12,
                "budget_quantisation_ps": self.quantisation * 1e12}


def estimate(parameters, trained, offset_sigmas=3.0):
    """Bathtub of the trained bit and its margin at 1e-12.

    The timing terms are the random jitter (Gaussian), the duty-cycle error of the path at the trained codes
    (slicer A and slicer B each half of it off the centre that training picks) and the quantisation of the DQS
    and deskew codes (half the largest step of each, taken off both sides of the opening). The voltage terms
    are the noise (Gaussian), the crosstalk of both neighbours with random data, and the part of the two
    slicers' offsets that VREF can't train out (offset_sigmas of their difference, half to each side).
    """
    unit = parameters["unit_ps"] * 1e-12
    step = parameters["step_ps"] * 1e-12
    per_unit = int(round(unit / step))
    if abs(per_unit * step - unit) > 1e-15:
        raise BudgetError("the step grid does not divide the UI")
    own = pulse(mean_step(parameters, "dq"), per_unit)
    below = pulse(mean_step(parameters, "below"), per_unit)
    above = pulse(mean_step(parameters, "above"), per_unit)
    noise = parameters["noise_mv"] * 1e-3
    jitter = parameters["jitter_ps"] * 1e-12
    offset = offset_sigmas * parameters["offset_sigma_mv"] * 1e-3 / np.sqrt(2.0)

    # voltage error rate at each phase, threshold at the middle of the eye at its best phase
    peak = int(np.argmax(own))
    indices = np.arange(max(peak - per_unit, 0), min(peak + per_unit, own.size - per_unit))
    distributions, mains = [], []
    for index in indices:
        main, others = cursors(own, index, per_unit)
        crosstalk = [np.append(*cursors(line, index, per_unit)[::-1]) for line in (below, above)]
        grid, probability = isi_distribution(np.concatenate([others, *crosstalk]))
        distributions.append((grid, probability))
        mains.append(main)
    heights = [main + grid[probability > 0].min() - grid[probability > 0].max() for main, (grid, probability)
               in zip(mains, distributions)]
    centre = int(np.argmax(heights))
    grid, probability = distributions[centre]
    threshold = 0.5 * (mains[centre] + grid[probability > 0].min() + grid[probability > 0].max())
    rates = []
    for main, (grid, probability) in zip(mains, distributions):
        worst = max(voltage_error_rate(main, grid, probability, threshold + sign * offset, noise) for sign in (-1, 1))
        rates.append(worst)
    rates = np.array(rates)
    phases = (indices - indices[centre]) * step

    # timing: duty-cycle error at the trained codes, jitter and quantisation
    dqs, deskew = int(trained["dqs_code"]), int(trained["deskew_code_7"])
    rise = parameters["strobe_rise_ps"] + parameters["dqs_rise_ps"][dqs] + parameters["deskew_rise_ps"][deskew]
    fall = parameters["strobe_fall_ps"] + parameters["dqs_fall_ps"][dqs] + parameters["deskew_fall_ps"][deskew]
    duty = abs(fall - rise) * 1e-12 / 2
    steps = [np.max(np.diff(parameters[name])) for name in ("dqs_rise_ps", "dqs_fall_ps")]
    deskew_steps = [np.max(np.diff(parameters[name])) for name in ("deskew_rise_ps", "deskew_fall_ps")]
    quantisation = 0.5 * (max(steps) + max(deskew_steps)) * 1e-12

    shifts = np.arange(-6 * jitter, 6 * jitter + step / 2, step) if jitter > 0 else np.array([0.0])
    weights = np.exp(-0.5 * (shifts / jitter) ** 2) if jitter > 0 else np.array([1.0])
    weights /= weights.sum()
    bathtub = np.zeros(rates.size)
    for side in (-duty, duty):
        for shift, weight in zip(shifts, weights):
            bathtub += 0.5 * weight * np.interp(phases + side + shift, phases, rates, left=0.5, right=0.5)
    width, _ = opening(phases, bathtub)
    return Estimate(phases, bathtub, width, unit, quantisation, duty, noise, jitter, offset)
