import numpy as np

BITS = 10
CODES = 2 ** BITS
WEIGHTS = 2 ** np.arange(BITS - 1, -1, -1)
ROUNDING = 1e-9  # V; the loop's common mode differs from the table's by rounding only
TRIP_COMMON_MODES = (0.31, 0.38, 0.45)  # V, where the linearity bench finds each sample's trip point
FULL_SCALES = (1.00, 1.03, 1.05, 1.06, 1.10)  # Vpp, nominal and the trim's range


class OffsetCurve:
    """Comparator trip point (differential input, V) against input common mode (V)."""

    def __init__(self, common_mode, offset):
        common_mode = np.asarray(common_mode, dtype=float)
        offset = np.asarray(offset, dtype=float)
        if common_mode.ndim != 1 or offset.ndim != 1:
            raise ValueError("offset table must be one-dimensional")
        if common_mode.shape != offset.shape:
            raise ValueError(f"{common_mode.size} common modes but {offset.size} offsets")
        if common_mode.size < 2:
            raise ValueError("offset table needs at least two points")
        if not (np.all(np.isfinite(common_mode)) and np.all(np.isfinite(offset))):
            raise ValueError("offset table holds a value that is not finite")
        if np.any(np.diff(common_mode) <= 0):
            raise ValueError("common modes of the offset table must rise strictly")
        self.common_mode = common_mode
        self.offset = offset

    def __call__(self, common_mode):
        common_mode = np.asarray(common_mode, dtype=float)
        low, high = self.common_mode[0], self.common_mode[-1]
        if np.any(common_mode < low - ROUNDING) or np.any(common_mode > high + ROUNDING):
            raise ValueError(f"a decision's common mode lies outside {low:.4f} to {high:.4f} V")
        return np.interp(common_mode, self.common_mode, self.offset)


def flat(offset, vdd=0.9):
    return OffsetCurve([0.0, vdd], [offset, offset])


def trip_points(offsets):
    """Offsets (V) at 0.31, 0.38 and 0.45 V of common mode, interpolated for the decisions between."""
    return OffsetCurve(TRIP_COMMON_MODES, offsets)


# SWITCHBACK LOOP
def convert(vdiff, curve, full_scale=1.0, vdd=0.9, vcm=0.45, common_modes=None):
    if not full_scale > 0 or not vdd > 0:
        raise ValueError("full scale and vdd must be positive")
    total = vdd * CODES / full_scale  # Cu per side, attenuation capacitor included
    unit = vdd / total
    vdiff = np.atleast_1d(np.asarray(vdiff, dtype=float))
    positive = vcm + vdiff / 2
    negative = vcm - vdiff / 2
    code = np.zeros(vdiff.shape, dtype=int)

    for index in range(BITS):
        common_mode = (positive + negative) / 2
        if common_modes is not None:
            common_modes.append(common_mode)
        decision = positive - negative > curve(common_mode)
        code += decision * WEIGHTS[index]
        if index == BITS - 1:
            break

        step = WEIGHTS[index + 1] * unit
        if index == 0:
            # The 256-unit capacitor falls on the higher side.
            positive = np.where(decision, positive - step, positive)
            negative = np.where(decision, negative, negative - step)
        else:
            # The next capacitor rises on the lower side.
            positive = np.where(decision, positive, positive + step)
            negative = np.where(decision, negative + step, negative)

    return code


def decision_common_modes(full_scale=1.0, vdd=0.9, vcm=0.45):
    common_modes = []
    convert(0.0, flat(0.0, vdd), full_scale, vdd, vcm, common_modes)
    return np.array([value[0] for value in common_modes])


def per_decision(offsets, full_scale=1.0, vdd=0.9, vcm=0.45):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (BITS,):
        raise ValueError(f"need exactly {BITS} offsets, one per decision, got shape {offsets.shape}")
    common_modes = decision_common_modes(full_scale, vdd, vcm)
    order = np.argsort(common_modes)
    return OffsetCurve(common_modes[order], offsets[order])


def second_decision_step(base, step, full_scale=1.0, vdd=0.9, vcm=0.45):
    """Offset base at every decision's common mode except the second's, which gets base + step."""
    offsets = np.full(BITS, float(base))
    offsets[1] += step
    return per_decision(offsets, full_scale, vdd, vcm)


# CODE TRANSITIONS
def transitions(curve, full_scale=1.0, vdd=0.9, vcm=0.45, iterations=64):
    """Lowest input of every code c = 1 ... 1023, by bisection; the code rises monotonically with the input."""
    targets = np.arange(1, CODES)
    low = np.full(targets.shape, -full_scale)
    high = np.full(targets.shape, full_scale)
    if convert(low[:1], curve, full_scale, vdd, vcm)[0] != 0:
        raise ValueError("code 0 is not reached within the search range")
    if convert(high[:1], curve, full_scale, vdd, vcm)[0] != CODES - 1:
        raise ValueError(f"code {CODES - 1} is not reached within the search range")

    for _ in range(iterations):
        middle = (low + high) / 2
        above = convert(middle, curve, full_scale, vdd, vcm) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)

    result = np.full(CODES, np.nan)
    result[1:] = high
    return result


def linearity(curve, full_scale=1.0, vdd=0.9, vcm=0.45):
    """Code widths, DNL and INL in LSB of the end-point fit."""
    edges = transitions(curve, full_scale, vdd, vcm)
    average = (edges[CODES - 1] - edges[1]) / (CODES - 2)

    width = np.full(CODES, np.nan)
    width[1:CODES - 1] = np.diff(edges[1:]) / average
    inl = np.full(CODES, np.nan)
    inl[1:] = (edges[1:] - edges[1]) / average - np.arange(CODES - 1)
    return {"transitions": edges, "width": width, "dnl": width - 1, "inl": inl}


def code_figures(curve, full_scale=1.0, vdd=0.9, vcm=0.45, codes=(255, 256, 767, 768)):
    result = linearity(curve, full_scale, vdd, vcm)
    return {
        "width": {code: float(result["width"][code]) for code in codes},
        "dnl": {code: float(result["dnl"][code]) for code in codes},
        "worst_dnl": float(np.nanmax(np.abs(result["dnl"]))),
        "worst_inl": float(np.nanmax(np.abs(result["inl"]))),
    }


def major_codes(step, base=0.010, full_scale=1.0, vdd=0.9, vcm=0.45, codes=(255, 256, 767, 768)):
    return code_figures(second_decision_step(base, step, full_scale, vdd, vcm), full_scale, vdd, vcm, codes)


def main():
    print("decision common modes in V, decisions 1 to 10 (ideal binary capacitors, vdd 0.9 V)")
    print("last column: worst |DNL| in LSB from trip points of 9.9, 10.0 and 10.0 mV at 0.31, 0.38 and 0.45 V")

    # The loop refuses a common mode outside the trip points, so a printed DNL means that no decision was extrapolated.
    curve = trip_points([0.0099, 0.010, 0.010])
    for full_scale in FULL_SCALES:
        common_modes = decision_common_modes(full_scale)
        worst = code_figures(curve, full_scale)["worst_dnl"]
        print(f"  {full_scale:.2f} Vpp  " + " ".join(f"{value:.4f}" for value in common_modes) + f"  {worst:.3f}")

    print()
    print("offset of decision 2 minus that of every other decision, 10 mV base offset")
    for full_scale in (1.00, 1.05):
        print(f"full scale {full_scale:.2f} Vpp")
        for step in (-0.001, 0.001):
            figures = major_codes(step, full_scale=full_scale)
            cells = "  ".join(f"{code}: {figures['width'][code]:.3f} ({figures['dnl'][code]:+.3f})"
                              for code in figures["width"])
            print(f"  {step * 1e3:+.1f} mV  width (DNL) in LSB  {cells}  "
                  f"worst |DNL| {figures['worst_dnl']:.3f}  worst |INL| {figures['worst_inl']:.3f}")


if __name__ == "__main__":
    main()
