import math
from dataclasses import dataclass

ITERATIONS = 100
TOLERANCE = 1e-10


class ScurveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fit:
    mean: float          # input at which half the decisions are ones
    sigma: float         # input-referred noise, in the unit of the levels
    mean_error: float    # standard errors from the fit's information matrix
    sigma_error: float
    iterations: int


def _tails(argument):
    """(Phi(x), Phi(-x)), each from erfc, so neither loses its digits far out in the other tail."""
    return 0.5 * math.erfc(-argument / math.sqrt(2)), 0.5 * math.erfc(argument / math.sqrt(2))


def _density(argument):
    return math.exp(-0.5 * argument * argument) / math.sqrt(2 * math.pi)


def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ScurveError(f"{where}: {value!r} is not a number") from None
    if isinstance(value, bool) or not math.isfinite(number):
        raise ScurveError(f"{where}: {value!r} is not a number")
    return number


def _whole(value, where):
    number = _number(value, where)
    if number != int(number):
        raise ScurveError(f"{where}: {value!r} is not a whole number")
    return int(number)


def _checked(levels, ones, decisions):
    levels, ones, decisions = list(levels), list(ones), list(decisions)
    if not (len(levels) == len(ones) == len(decisions)):
        raise ScurveError(f"{len(levels)} levels, {len(ones)} counts of ones and {len(decisions)} counts of decisions")
    levels = [_number(level, "level") for level in levels]
    for index, level in enumerate(levels):
        if level in levels[:index]:
            raise ScurveError(f"level {level:g} is given twice")
    counts = []
    for level, one, total in zip(levels, ones, decisions):
        one = _whole(one, f"ones at level {level:g}")
        total = _whole(total, f"decisions at level {level:g}")
        if total < 1 or not 0 <= one <= total:
            raise ScurveError(f"level {level:g}: {one} ones of {total} decisions")
        counts.append((float(level), one, total))
    mixed = sum(1 for _, one, total in counts if 0 < one < total)
    if mixed < 2:
        raise ScurveError(f"{mixed} of {len(counts)} levels hold both outcomes; a probit fit needs two, otherwise the "
                          f"steepest curve always fits best")
    return counts


def _likelihood(counts, offset, slope):
    total = 0.0
    for place, one, decisions in counts:
        low, high = _tails(offset + slope * place)
        if (one and low <= 0) or (one < decisions and high <= 0):
            return -math.inf
        if one:
            total += one * math.log(low)
        if one < decisions:
            total += (decisions - one) * math.log(high)
    return total


def _inverse_erfc(value):
    """x with erfc(x) = value, 0 < value < 2, by Newton steps from a rough start."""
    if not 0 < value < 2:
        raise ScurveError(f"no inverse erfc of {value}")
    guess = 0.0
    for _ in range(100):
        error = math.erfc(guess) - value
        slope = -2 / math.sqrt(math.pi) * math.exp(-guess * guess)
        step = error / slope
        guess -= max(-1.0, min(1.0, step))
        if abs(step) < 1e-14:
            return guess
    raise ScurveError(f"no inverse erfc of {value}")


def probit_fit(levels, ones, decisions):
    """Fit of Phi((level - mean) / sigma) to the fraction of ones at each level, by maximum likelihood.

    Every level is given once, with its count of ones and of decisions; at least two levels must hold both outcomes.
    """
    counts = _checked(levels, ones, decisions)

    # The levels are centred and scaled first, so the two unknowns stay of order one.
    centre = sum(level for level, _, _ in counts) / len(counts)
    spread = max(abs(level - centre) for level, _, _ in counts)
    scaled = [((level - centre) / spread, one, total) for level, one, total in counts]

    # START FROM A WEIGHTED LINE THROUGH THE PROBITS
    sums = [0.0] * 5
    for place, one, total in scaled:
        fraction = (one + 0.5) / (total + 1)
        probit = -math.sqrt(2) * _inverse_erfc(2 * fraction)
        for index, value in enumerate((1.0, place, place * place, probit, place * probit)):
            sums[index] += total * value
    determinant = sums[0] * sums[2] - sums[1] ** 2
    offset = (sums[2] * sums[3] - sums[1] * sums[4]) / determinant
    slope = (sums[0] * sums[4] - sums[1] * sums[3]) / determinant

    # FISHER SCORING WITH STEP HALVING
    likelihood = _likelihood(scaled, offset, slope)
    for iteration in range(1, ITERATIONS + 1):
        score = [0.0, 0.0]
        information = [0.0, 0.0, 0.0]
        for place, one, total in scaled:
            argument = offset + slope * place
            low, high = _tails(argument)
            product = max(low * high, 1e-300)
            density = _density(argument)
            residual = (one - total * low) * density / product
            weight = total * density * density / product
            score[0] += residual
            score[1] += residual * place
            information[0] += weight
            information[1] += weight * place
            information[2] += weight * place * place
        determinant = information[0] * information[2] - information[1] ** 2
        if not determinant > 0:
            raise ScurveError("the fit's information matrix is singular")
        step_offset = (information[2] * score[0] - information[1] * score[1]) / determinant
        step_slope = (information[0] * score[1] - information[1] * score[0]) / determinant
        scale = 1.0
        while True:
            trial = _likelihood(scaled, offset + scale * step_offset, slope + scale * step_slope)
            if trial >= likelihood - 1e-12 * abs(likelihood) or scale < 1e-6:
                break
            scale /= 2
        offset += scale * step_offset
        slope += scale * step_slope
        likelihood = trial
        if max(abs(step_offset), abs(step_slope)) * scale < TOLERANCE:
            break
    else:
        raise ScurveError(f"the probit fit did not settle in {ITERATIONS} iterations")

    if not slope > 0:
        raise ScurveError(f"the fraction of ones falls as the level rises (slope {slope:.4g})")
    if not math.isfinite(likelihood):
        raise ScurveError("the probit fit ended on a curve that gives a seen outcome no chance")

    # BACK TO THE LEVELS' UNIT
    sigma = spread / slope
    mean = centre - offset * spread / slope
    variance_offset = information[2] / determinant
    variance_slope = information[0] / determinant
    covariance = -information[1] / determinant
    sigma_error = spread / slope ** 2 * math.sqrt(variance_slope)
    gradient = (-spread / slope, offset * spread / slope ** 2)
    mean_variance = (gradient[0] ** 2 * variance_offset + 2 * gradient[0] * gradient[1] * covariance
                     + gradient[1] ** 2 * variance_slope)
    return Fit(mean, sigma, math.sqrt(max(mean_variance, 0.0)), sigma_error, iteration)


def count_decisions(times, positive, negative, period, supply, decisions):
    """(ones, decisions) from the outputs sampled once a period just before reset, the first sample skipped.

    A one is outp above outn. A decision counts as made only when the outputs stand more than half the supply apart;
    any decision still open fails the whole run, since it is neither a one nor a zero."""
    times, positive, negative = list(times), list(positive), list(negative)
    if not (len(times) == len(positive) == len(negative)):
        raise ScurveError(f"{len(times)} sample times for {len(positive)} and {len(negative)} output samples")
    if len(times) != decisions + 1:
        raise ScurveError(f"{len(times)} samples, not the {decisions + 1} of {decisions} decisions and the start")
    for index, time in enumerate(times):
        if not math.isclose(time, index * period, rel_tol=0, abs_tol=period * 1e-3):
            raise ScurveError(f"sample {index} is at {time:.6g} s, not at {index * period:.6g} s")
    ones, open_times = 0, []
    for time, high, low in zip(times[1:], positive[1:], negative[1:]):
        if not (math.isfinite(high) and math.isfinite(low)):
            raise ScurveError(f"an output at {time:.6g} s is not a number")
        difference = high - low
        if abs(difference) <= supply / 2:
            open_times.append(time)
        elif difference > 0:
            ones += 1
    if open_times:
        raise ScurveError(f"{len(open_times)} of {decisions} decisions were still open when read, the first at "
                          f"{open_times[0]:.6g} s")
    return ones, decisions
