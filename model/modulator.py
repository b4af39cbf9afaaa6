import numpy as np

WIDTH = 16
MASK = (1 << WIDTH) - 1
SIXTHS = 6
FRACTION_STEPS = 1 << WIDTH


class ModulatorError(ValueError):
    pass


def check_setting(ratio, fraction):
    """Whole ratio M and fraction F of the frequency plan, as integers."""
    if not isinstance(ratio, (int, np.integer)) or not isinstance(fraction, (int, np.integer)):
        raise ModulatorError("M and F must be integers")
    if not 0 <= fraction < FRACTION_STEPS:
        raise ModulatorError(f"F = {fraction} lies outside 0 to 65535")
    if not (7 <= ratio <= 11 or (ratio == 12 and fraction == 0)):
        raise ModulatorError(f"M = {ratio} with F = {fraction} lies outside the frequency plan")
    return int(ratio), int(fraction)


def corrections(fraction_sixths, cycles, seed=1):
    """Carries and the correction c of the MASH 1-1-1 for a 16-bit fraction of a sixth."""
    if not 0 <= fraction_sixths <= MASK:
        raise ModulatorError("the fraction of a sixth must fit 16 bits")
    if cycles < 1:
        raise ModulatorError("at least one cycle")
    acc1, acc2, acc3 = seed & MASK, 0, 0
    c2_last = c3_last = c3_before = 0
    out = np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        acc1 += fraction_sixths
        c1, acc1 = acc1 >> WIDTH, acc1 & MASK
        acc2 += acc1
        c2, acc2 = acc2 >> WIDTH, acc2 & MASK
        acc3 += acc2
        c3, acc3 = acc3 >> WIDTH, acc3 & MASK
        out[k] = c1 + (c2 - c2_last) + (c3 - 2 * c3_last + c3_before)
        c2_last, c3_before, c3_last = c2, c3_last, c3
    return out


def sequence(ratio, fraction, cycles):
    """Divide values D in sixths of an ILFD period, one per fdiv cycle, from the modulator's restart."""
    ratio, fraction = check_setting(ratio, fraction)
    k = SIXTHS * fraction
    whole_sixths, fraction_sixths = k >> WIDTH, k & MASK
    return SIXTHS * ratio + whole_sixths + corrections(fraction_sixths, cycles)


def divider_inputs(values):
    """value (whole ILFD periods) and phase_step (sixths) of each divide value."""
    values = np.asarray(values, dtype=np.int64)
    return values // SIXTHS, values % SIXTHS


def phase_error(values, ratio, fraction):
    """Running sum of D less its ideal ramp, in sixths: the modulator's own phase error."""
    ideal = SIXTHS * (ratio + fraction / FRACTION_STEPS)
    return np.cumsum(np.asarray(values, dtype=float) - ideal)
