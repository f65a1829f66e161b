import math
from pathlib import Path

import numpy as np

FULL_SCALE = 0.9
LSB = 2 * FULL_SCALE / 256


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("a record needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    return power


def sfdr_db(samples):
    # coherent record: the tone is the largest bin, no window
    power = spectrum(samples)
    tone = int(np.argmax(power))
    spurs = np.delete(power, [0, tone])
    return float(10 * np.log10(power[tone] / spurs.max()))


def sinad_db(samples):
    power = spectrum(samples)
    tone = int(np.argmax(power))
    return float(10 * np.log10(power[tone] / (power.sum() - power[tone])))


def enob_bits(samples):
    return (sinad_db(samples) - 1.76) / 6.02


def ideal_code(vin):
    """Code of the ideal +-0.9 V transfer: the largest code whose level lies below vin."""
    code = math.ceil((vin + FULL_SCALE) / LSB) - 1
    return min(max(code, 0), 255)


def code_errors_lsb(codes, inputs):
    """Code minus the ideal transfer's code centre, in LSB, with the mean offset removed."""
    codes = np.asarray(codes, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if codes.size == 0 or codes.shape != inputs.shape:
        raise ValueError("codes and inputs must be equal, non-empty lists")
    centre = (inputs + FULL_SCALE) / LSB - 0.5
    errors = codes - centre
    return errors - errors.mean()


def aperture_fit(codes, instants, time, signal, span=10e-9, step=1e-12):
    """Aperture delay and offset of a converter, by least squares.

    Each code is matched to the ideal code centre of the input taken a delay before its nominal
    instant; the delay is searched on a grid of step over +-span and the offset, in LSB, is the
    mean residual at the best delay. A positive delay means the charge was set before the instant."""
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if codes.size < 3 or codes.shape != instants.shape:
        raise ValueError("the fit needs at least 3 codes, one for each instant")
    delays = np.arange(-span, span + step / 2, step)
    centres = (np.interp(instants[None, :] - delays[:, None], time, signal) + FULL_SCALE) / LSB - 0.5
    residuals = codes[None, :] - centres
    offsets = residuals.mean(axis=1)
    cost = ((residuals - offsets[:, None]) ** 2).sum(axis=1)
    best = int(np.argmin(cost))
    return float(delays[best]), float(offsets[best])


def levels_from_weights(weights):
    """DAC level of every code for binary bit weights b0 first, in any unit."""
    weights = np.asarray(weights, dtype=float)
    codes = np.arange(2 ** weights.size)
    bits = (codes[:, None] >> np.arange(weights.size)) & 1
    return bits @ weights


def dnl_inl(levels):
    """DNL of every code and INL of every transition, end-point fit, in LSB.

    Code k spans from levels[k] to levels[k + 1]."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 4:
        raise ValueError("a transfer needs at least 4 levels")
    lsb = (levels[-1] - levels[1]) / (levels.size - 2)
    dnl = np.diff(levels[1:]) / lsb - 1
    inl = (levels[1:] - levels[1] - lsb * np.arange(levels.size - 1)) / lsb
    return np.concatenate([[0.0], dnl]), np.concatenate([[0.0], inl])


def worst(results, lower_is_worse):
    """The (name, value) pair that is worst, from (name, value) pairs in any order."""
    results = list(results)
    if not results:
        raise ValueError("no results to compare")
    for name, value in results:
        if not math.isfinite(value):
            raise ValueError(f"{name} has no finite figure")
    pick = min if lower_is_worse else max
    return pick(results, key=lambda pair: pair[1])


def read_pairs(path, lines, first_number, kind, what):
    """(line number, time, value) of each two-column line; a line of another shape, or one that
    does not parse or holds a value that is not finite, raises ValueError."""
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected time and {what}, read {line!r}")
        try:
            time, value = float(fields[0]), kind(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: value not finite {line!r}")
        yield number, time, value


def read_codes(path):
    """(time in ns, code) pairs of a code file; any fault in it raises ValueError."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: truncated, the last line has no end")
    records = []
    for number, time, code in read_pairs(path, text.splitlines(), 1, int, "code"):
        if not 0 <= code <= 255:
            raise ValueError(f"{path}:{number}: out of range {code}")
        if records and time <= records[-1][0]:
            raise ValueError(f"{path}:{number}: time does not increase")
        records.append((time, code))
    if not records:
        raise ValueError(f"{path}: no codes")
    return records


def transition_distance_lsb(convert, vin, code, toward, reach=1.5, step=1 / 64, tolerance=1e-6):
    """Distance in LSB from the input vin, where convert reads code, to the nearest input at which
    its code reaches toward.

    convert maps an array of differential inputs to codes. The input is stepped away from vin on the
    side of toward, no further than reach LSB for each code between the two, and the first step that
    reaches toward is bisected against the one before it."""
    if not math.isfinite(vin):
        raise ValueError(f"input {vin} is not finite")
    for value in (code, toward):
        if value != int(value) or not 0 <= value <= 255:
            raise ValueError(f"{value} is not a code")
    if code == toward:
        raise ValueError(f"codes agree at {code}, there is no transition to find")
    read = int(np.asarray(convert(np.array([vin])))[0])
    if read != code:
        raise ValueError(f"the converter reads {read} at {vin:.6f} V, not {code}")

    direction = 1 if toward > code else -1

    def reached(codes):
        codes = np.asarray(codes)
        return codes >= toward if direction > 0 else codes <= toward

    # nearest step that reaches the code
    count = int(math.ceil(reach * abs(toward - code) / step))
    grid = vin + direction * LSB * step * np.arange(1, count + 1)
    hits = np.nonzero(reached(convert(grid)))[0]
    if hits.size == 0:
        raise ValueError(f"code {toward} is not reached within {reach * abs(toward - code):g} LSB "
                         f"of {vin:.6f} V, which reads {code}")
    first = int(hits[0])
    inside, outside = (vin if first == 0 else grid[first - 1]), grid[first]

    while abs(outside - inside) > tolerance * LSB:
        middle = 0.5 * (inside + outside)
        if reached(convert(np.array([middle])))[0]:
            outside = middle
        else:
            inside = middle
    return float(abs(0.5 * (inside + outside) - vin) / LSB)


def transition_distances_lsb(convert, inputs, codes, modelled, reach=1.5):
    """(index, code, modelled code, distance in LSB) of every conversion whose modelled code differs,
    the distance taken from its input to the model's transition toward the code read, and the
    largest distance, 0 when every code agrees."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    modelled = np.asarray(modelled)
    if inputs.ndim != 1 or inputs.size == 0 or codes.shape != inputs.shape or modelled.shape != inputs.shape:
        raise ValueError("inputs, codes and modelled codes must be equal, non-empty lists")
    differing = []
    for index in np.nonzero(codes != modelled)[0]:
        distance = transition_distance_lsb(convert, float(inputs[index]), int(modelled[index]),
                                           int(codes[index]), reach)
        differing.append((int(index), int(codes[index]), int(modelled[index]), distance))
    largest = max((item[3] for item in differing), default=0.0)
    return differing, largest
