# ============================================================================
# ber.py                  sampled charge and bit-error ratio equations
# ============================================================================

import math
from dataclasses import dataclass, field

# Units: currents in nA, times in ns, charges in fC (1 nA x 1 ns = 1e-3 fC).
FC_PER_NA_NS = 1e-3
ELECTRON_FC  = 1.602176634e-4

# ----------------------------------------------------------------------------
# Parameters from the block benches
# ----------------------------------------------------------------------------


@dataclass
class Dac:
    code0_na:   float                              # drawn from IN at code 0
    bits_na:    list = field(default_factory=list)  # D0 to D5, each alone
    half_na:    float = 7.5                        # less drawn with H high
    quarter_na: float = 3.75                       # more drawn with Q high
    unit_na:    float = 15.0

    def drawn_na(self, code, half, quarter=0):
        """Net current that the DAC and its 400 nA source draw from IN."""
        if len(self.bits_na) != 6:
            raise ValueError("the DAC needs six bit currents")
        if not 0 <= code <= 63:
            raise ValueError(f"code {code} is outside 0 to 63")
        current = self.code0_na - self.half_na * half + self.quarter_na * quarter
        for index in range(6):
            if code >> index & 1:
                current -= self.bits_na[index]
        return current


@dataclass
class Parameters:
    window_ns:     float   # charge per current at the sample
    residue_fc_na: float   # charge left per nA of the previous bit
    static_fc:     float   # pedestal and amplifier offset at the sample
    offset_fc:     float   # comparator offset referred to IN
    sigma_fc:      float   # window noise, StrongARM included
    dac:           Dac
    dark_na:       float = 1.0


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, from the all-ones state."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bits.append(state >> 6 & 1)
        feedback = (state >> 6 ^ state >> 5) & 1
        state = (state << 1 | feedback) & 0x7F
    return bits


def photocurrents(bits, one_levels, zero_na):
    """Light of each bit; successive ones take the levels in turn."""
    currents = []
    ones = 0
    for bit in bits:
        if bit:
            currents.append(one_levels[ones % len(one_levels)])
            ones += 1
        else:
            currents.append(zero_na)
    return currents


# ----------------------------------------------------------------------------
# Sampled charge
# ----------------------------------------------------------------------------


def sampled_charges(parameters, currents_na, code, half, quarter=0, periodic=True):
    """Charge at IN that the comparator compares at the end of each window.

    The previous bit's light leaves a residue. The first bit of a run that is
    not periodic follows a dark window.
    """
    steady_na = parameters.dark_na + parameters.dac.drawn_na(code, half, quarter)
    charges = []
    for index, current in enumerate(currents_na):
        if index > 0:
            previous = currents_na[index - 1]
        else:
            previous = currents_na[-1] if periodic else 0.0
        charges.append(parameters.window_ns * FC_PER_NA_NS * (current + steady_na)
                       + parameters.static_fc
                       + parameters.residue_fc_na * previous)
    return charges


# ----------------------------------------------------------------------------
# Error probability
# ----------------------------------------------------------------------------


def q_tail(x):
    """Gaussian tail Q(x) = P(N(0, 1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def bit_sigma_fc(parameters, current_na):
    """Window noise with the shot noise of the bit's own light and dark."""
    charge = parameters.window_ns * FC_PER_NA_NS * (current_na + parameters.dark_na)
    return math.sqrt(parameters.sigma_fc ** 2 + ELECTRON_FC * max(charge, 0.0))


def error_probabilities(parameters, bits, currents_na, code, half):
    """Per-bit error probability at one operating code, periodic pattern.

    A '1' is decided when the sampled charge exceeds the comparator's offset,
    so the margin of a '1' is charge - offset and that of a '0' its negative.
    """
    charges = sampled_charges(parameters, currents_na, code, half)
    probabilities = []
    for bit, current, charge in zip(bits, currents_na, charges):
        margin = charge - parameters.offset_fc
        if not bit:
            margin = -margin
        probabilities.append(q_tail(margin / bit_sigma_fc(parameters, current)))
    return probabilities


def margins_fc(parameters, bits, currents_na, code, half):
    """Smallest margin of the ones and of the zeros, in fC."""
    charges = sampled_charges(parameters, currents_na, code, half)
    ones = [charge - parameters.offset_fc for bit, charge in zip(bits, charges) if bit]
    zeros = [parameters.offset_fc - charge for bit, charge in zip(bits, charges) if not bit]
    return min(ones), min(zeros)


def worst(values):
    """Index and value of the largest entry; the first wins a tie."""
    if not values:
        raise ValueError("no values to take the worst of")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

# The search runs in the dark through the same comparator, so it takes out
# the static terms: the comparator's offset, the pedestal and amplifier offset
# at the sample, the dark current and the DAC's absolute current near the
# balance code. It leaves the unit current's error times THR, the DAC's step
# errors between the balance and operating codes, the rounding to a half
# step, the spread of results from window noise, and the residue of a
# preceding '1'.


def operating_code(result, thr=8):
    """DAC code and half bit applied after a calibration, THR added."""
    if not 0 <= result <= 127:
        raise ValueError(f"result {result} is outside 0 to 127")
    return min(63, (result >> 1) + thr), result & 1


def dark_margin_fc(parameters, result, quarter):
    """Dark window's charge against the comparator's offset at a trial."""
    charge = sampled_charges(parameters, [0.0], result >> 1, result & 1,
                             quarter, periodic=False)[0]
    return charge - parameters.offset_fc


def balance_half_steps(parameters):
    """Dark balance for the noisy logic bench, in half steps.

    The search decides '1' while the trial lies below the point x where the
    dark margin with Q high crosses zero. The noisy bench lowers each trial by
    half a half step itself, so it gets x - 0.5, and the measured quarter step
    enters through x.
    """
    margins = [dark_margin_fc(parameters, result, 1) for result in range(128)]
    if margins[0] <= 0:
        raise ValueError("the dark margin is not positive at result 0")
    if margins[-1] > 0:
        raise ValueError("the dark margin is still positive at result 127")
    for result in range(127):
        upper, lower = margins[result], margins[result + 1]
        if upper > 0 >= lower:
            return result + upper / (upper - lower) - 0.5
    raise ValueError("the dark margin does not fall through zero")


def sigma_half_steps(parameters):
    """Window noise in half steps of the measured unit current."""
    step_fc = parameters.dac.unit_na / 2 * parameters.window_ns * FC_PER_NA_NS
    if step_fc <= 0:
        raise ValueError("the half step must be positive")
    return parameters.sigma_fc / step_fc


def weighted_probabilities(outcomes, per_outcome):
    """Per-bit error probability weighted by the calibrated outcomes.

    outcomes maps a result to its probability, per_outcome a result to its
    list of per-bit error probabilities.
    """
    total = sum(outcomes.values())
    if abs(total - 1.0) > 1e-9:
        raise ValueError(f"outcome probabilities add up to {total}")
    length = None
    weighted = None
    for result, share in outcomes.items():
        probabilities = per_outcome[result]
        if weighted is None:
            length = len(probabilities)
            weighted = [0.0] * length
        elif len(probabilities) != length:
            raise ValueError("outcomes cover different numbers of bits")
        for index, probability in enumerate(probabilities):
            weighted[index] += share * probability
    return weighted


def agreement(model_fc, transistor_fc, floor_fc=0.1, fraction=0.05):
    """Worst per-bit error as a fraction of max(floor, fraction x charge)."""
    if len(model_fc) != len(transistor_fc) or not model_fc:
        raise ValueError("model and transistor charges must cover the same bits")
    ratios = [abs(model - transistor) / max(floor_fc, fraction * abs(transistor))
              for model, transistor in zip(model_fc, transistor_fc)]
    return worst(ratios)


# ----------------------------------------------------------------------------
# Bit-error ratio against the '1' current
# ----------------------------------------------------------------------------


def pattern_ber(parameters, outcomes, one_na, zero_na=20.0, thr=8):
    """Worst bit of PRBS7, weighted by the calibrated outcomes."""
    bits = prbs7(127)
    currents = photocurrents(bits, [one_na], zero_na)
    per_outcome = {}
    for result in outcomes:
        code, half = operating_code(result, thr)
        per_outcome[result] = error_probabilities(parameters, bits, currents, code, half)
    return worst(weighted_probabilities(outcomes, per_outcome))[1]


def current_grid(low_na=1.0, high_na=2000.0, steps=200):
    return [low_na * (high_na / low_na) ** (index / steps) for index in range(steps + 1)]


def ratio_floor(parameters, outcomes, low_na=1.0, high_na=2000.0, steps=200):
    """Lowest bit-error ratio over '1' currents up to the largest '1'."""
    return min(pattern_ber(parameters, outcomes, current)
               for current in current_grid(low_na, high_na, steps))


def one_current_for(parameters, outcomes, target, low_na=1.0, high_na=2000.0, steps=200):
    """Smallest '1' current whose bit-error ratio is at most the target.

    The ratio is not monotonic in the '1' current, because a strong '1'
    leaves more residue on the next '0', so a log grid up to the largest
    '1' of 2 uA finds the first crossing and bisection refines it.
    """
    grid = current_grid(low_na, high_na, steps)
    if pattern_ber(parameters, outcomes, grid[0]) <= target:
        raise ValueError(f"the ratio is already below {target:g} at {low_na:g} nA")
    for index in range(1, steps + 1):
        if pattern_ber(parameters, outcomes, grid[index]) <= target:
            low, high = grid[index - 1], grid[index]
            break
    else:
        raise ValueError(f"the ratio stays above {target:g} up to {high_na:g} nA")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if pattern_ber(parameters, outcomes, middle) > target:
            low = middle
        else:
            high = middle
    return high


def unseen_bound(parameters, outcomes, calibrations, bits, currents_na, thr=8):
    """Upper bound on what results just outside the seen ones could add.

    A result that none of the calibrations gave has a share below 3/N at 95%
    confidence (rule of three); it is weighted by its own worst bit.
    """
    if calibrations < 1:
        raise ValueError("the bound needs at least one calibration")
    neighbours = [result for result in (min(outcomes) - 1, max(outcomes) + 1)
                  if 0 <= result <= 127]
    worst_error = 0.0
    for result in neighbours:
        code, half = operating_code(result, thr)
        worst_error = max(worst_error,
                          max(error_probabilities(parameters, bits, currents_na, code, half)))
    return 3.0 / calibrations * worst_error
