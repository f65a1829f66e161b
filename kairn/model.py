import math
from dataclasses import dataclass, field

import numpy as np
from scipy import constants, integrate

from kairn import dac_caps, measure

CELLS = 10
SIDES = ("topp", "topn")


def cell_bits(codes):
    """Drive of the ten dac cells for each trial code, 1 where d goes to vref.

    Cells 0 to 5 take the binary bits, the unary cells 6 to 8 the thermometer of the two MSBs, and
    cell 9, the termination unit, stays low."""
    codes = np.asarray(codes, dtype=np.int64)
    bits = (codes[..., None] >> np.arange(8)) & 1
    cells = np.zeros(codes.shape + (CELLS,), dtype=np.int64)
    cells[..., :6] = bits[..., :6]
    cells[..., 6] = bits[..., 7] | bits[..., 6]
    cells[..., 7] = bits[..., 7]
    cells[..., 8] = bits[..., 7] & bits[..., 6]
    return cells


@dataclass
class CapacitorTable:
    """Capacitance seen by each top plate, fF.

    strips[side] holds each cell's coupling from d and from db, shape (2, CELLS); between is
    topp to topn; rest[side] is everything else on the plate, to nets that hold still."""
    strips: dict
    between: float
    rest: dict = field(default_factory=lambda: {side: 0.0 for side in SIDES})

    def total(self, side):
        return self.strips[side].sum() + self.between + self.rest[side]

    def weights(self, side):
        """Switched weight of each cell: d less db on topp, db less d on topn."""
        d, db = self.strips[side]
        return d - db if side == "topp" else db - d

    def alpha(self, side):
        return self.weights(side).sum() / self.total(side)

    def with_totals(self, totals):
        """The table with each plate's rest set so that its whole capacitance is totals[side]."""
        rest = {}
        for side in SIDES:
            rest[side] = totals[side] - self.strips[side].sum() - self.between
            if rest[side] < 0:
                raise ValueError(f"{side}: whole capacitance {totals[side]:.2f} fF is below its strips'")
        return CapacitorTable(self.strips, self.between, rest)


def read_table(path, cell="kairn_cdac"):
    """Capacitor table of an extracted dac: every strip net's coupling to both top plates, the
    coupling between the plates, and the rest of each plate's capacitance in the netlist."""
    caps = dac_caps.couplings(path, cell)

    def cap(first, second):
        return caps.get(tuple(sorted((first, second))), 0.0)

    strips = {}
    for side in SIDES:
        strips[side] = np.array([[cap(f"d{k}", side) for k in range(CELLS)],
                                 [cap(f"db{k}", side) for k in range(CELLS)]])
    between = cap("topp", "topn")
    strip_nets = {f"d{k}" for k in range(CELLS)} | {f"db{k}" for k in range(CELLS)} | set(SIDES)
    rest = {side: sum(value for pair, value in caps.items()
                      if side in pair and not set(pair) <= strip_nets) for side in SIDES}
    table = CapacitorTable(strips, between, rest)
    for side in SIDES:
        weights = table.weights(side)
        if np.any(weights <= 0):
            missing = [k for k in range(CELLS) if weights[k] <= 0]
            raise ValueError(f"{path}: {side} has no switched weight for cells {missing}")
    return table


STATIC_ORDER = 5
SLOPE_ORDER = 4


@dataclass
class Distortion:
    """Sampling error as a polynomial in the input x and its slope dx/dt.

    error = (a2 x^2 + a3 x^3 + a4 x^4 + a5 x^5 + dx/dt (b1 x + b2 x^2 + b3 x^3 + b4 x^4)) / a1, the
    static terms and the terms of an input-dependent delay. The constant, the gain and the fixed
    delay b0 are not distortion."""
    static: tuple = (0.0, 1.0, 0.0, 0.0, 0.0, 0.0)
    slope: tuple = (0.0, 0.0, 0.0, 0.0, 0.0)

    def held(self, x, slope):
        """The fitted held value itself, gain, offset and fixed delay included."""
        static = sum(a * x ** k for k, a in enumerate(self.static))
        delay = sum(b * x ** k for k, b in enumerate(self.slope))
        return static + slope * delay

    def error(self, x, slope):
        a0, a1 = self.static[:2]
        b0 = self.slope[0]
        return (self.held(x, slope) - a0 - a1 * x - slope * b0) / a1


def fit_distortion(x, slope, held, with_slope=True, static_order=STATIC_ORDER, slope_order=SLOPE_ORDER):
    """Least-squares fit of held samples against the input and its slope at the sampling edge.

    One tone gives each harmonic a term in phase and a term in quadrature, so the full orders
    reproduce the record's harmonics up to the fifth exactly. Terms above the orders asked for
    stay at zero."""
    if not (1 <= static_order <= STATIC_ORDER and 0 <= slope_order <= SLOPE_ORDER):
        raise ValueError(f"orders {static_order} and {slope_order} exceed the model's "
                         f"{STATIC_ORDER} and {SLOPE_ORDER}")
    x, slope, held = (np.asarray(value, dtype=float) for value in (x, slope, held))
    columns = [x ** k for k in range(static_order + 1)]
    if with_slope:
        columns += [slope * x ** k for k in range(slope_order + 1)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] <= matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} samples for {matrix.shape[1]} terms")
    scale = np.abs(matrix).max(axis=0)
    coefficients = np.linalg.lstsq(matrix / scale, held, rcond=None)[0] / scale

    static_terms = np.zeros(STATIC_ORDER + 1)
    slope_terms = np.zeros(SLOPE_ORDER + 1)
    static_terms[:static_order + 1] = coefficients[:static_order + 1]
    if with_slope:
        slope_terms[:slope_order + 1] = coefficients[static_order + 1:]
    return Distortion(tuple(float(value) for value in static_terms),
                      tuple(float(value) for value in slope_terms))


@dataclass
class Converter:
    """One kairn converter at one corner: its capacitors, reference, comparator and sampling."""
    table: CapacitorTable
    vref: float
    vcm: float
    temperature: float
    offset: float = 0.0
    noise: float = 0.0
    ktc: bool = True
    distortion: Distortion = field(default_factory=Distortion)

    def alpha(self):
        """Differential attenuation from the input to the comparator's pins."""
        return 0.5 * (self.table.alpha("topp") + self.table.alpha("topn"))

    def convert(self, vin, slope=None, rng=None):
        """Codes for differential inputs vin sampled with the given slope.

        Bottom-plate sampling: the d strips follow vinp and the db strips vinn while both top
        plates sit at vref. After the switches open each plate keeps its charge, and the trial
        code drives d to vref or ground and db the other way. Charge balance on the two plates
        gives their voltages; the comparator keeps the bit when topn is above topp by more than
        its offset."""
        vin = np.asarray(vin, dtype=float)
        if slope is None:
            slope = np.zeros_like(vin)
        sampled = vin + self.distortion.error(vin, np.asarray(slope, dtype=float))
        vinp = self.vcm + sampled / 2
        vinn = self.vcm - sampled / 2
        if rng is None:
            rng = np.random.default_rng(1)
        kt = constants.k * (self.temperature + 273.15)

        # charge noise frozen on each plate when the switches open, fC
        charge = {}
        for side in SIDES:
            sigma = math.sqrt(kt * self.table.total(side) * 1e-15) * 1e15 if self.ktc else 0.0
            charge[side] = rng.normal(0.0, sigma, vin.shape) if sigma else np.zeros_like(vin)

        decided = np.zeros(vin.shape, dtype=np.int64)
        for bit in range(7, -1, -1):
            trial = decided | (1 << bit)
            topp, topn = self.plates(vinp, vinn, trial, charge)
            difference = topn - topp
            if self.noise:
                difference = difference + rng.normal(0.0, self.noise, vin.shape)
            decided = np.where(difference > self.offset, trial, decided)
        return decided

    def plates(self, vinp, vinn, trial, charge=None):
        """Top-plate voltages less vref under a trial code, for strips sampled at vinp and vinn.

        Each plate keeps the charge it had at vref; the strips' moves and any frozen noise charge
        (fC) are shared out by the 2 by 2 capacitance matrix of the two plates."""
        vinp, vinn = np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float)
        drive = cell_bits(trial) * self.vref
        moved = {}
        for side in SIDES:
            d, db = self.table.strips[side]
            moved[side] = (drive - vinp[..., None]) @ d + (self.vref - drive - vinn[..., None]) @ db
            if charge is not None:
                moved[side] = moved[side] + charge[side]
        p, n = self.table.total("topp"), self.table.total("topn")
        c = self.table.between
        determinant = p * n - c * c
        topp = (n * moved["topp"] + c * moved["topn"]) / determinant
        topn = (c * moved["topp"] + p * moved["topn"]) / determinant
        return topp, topn

    def transitions(self, points_per_lsb=64):
        """Input level of every code's lower edge, from code density on a fine ramp, noise off."""
        quiet = Converter(self.table, self.vref, self.vcm, self.temperature, self.offset, 0.0, False,
                          self.distortion)
        # the ramp reaches past both ends, further while an offset keeps code 0 or 255 off it; its
        # points sit midway between multiples of the step, never on an ideal level
        step = measure.LSB / points_per_lsb
        margin = 4
        while True:
            count = (256 + 2 * margin) * points_per_lsb
            ramp = -measure.FULL_SCALE - margin * measure.LSB + step * (np.arange(count) + 0.5)
            codes = quiet.convert(ramp)
            if codes[0] == 0 and codes[-1] == 255:
                break
            if margin >= 256:
                raise ValueError("codes 0 and 255 are not both reached within twice the full scale")
            margin *= 2
        # a missing code has no width, a dnl of -1
        counts = np.bincount(codes, minlength=256)
        levels = ramp[0] - step / 2 + step * np.cumsum(counts)[:-1]
        return np.concatenate([[levels[0] - measure.LSB], levels])

    def linearity(self):
        dnl, inl = measure.dnl_inl(self.transitions())
        return dnl, inl


def sine(samples=4096, cycles=2047, rate=10e6, amplitude_dbfs=-0.5, phase=0.3):
    """A coherent sine record: sampling times, differential input and its slope."""
    amplitude = measure.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    frequency = cycles * rate / samples
    time = np.arange(samples) / rate
    angle = 2 * math.pi * frequency * time + phase
    return time, amplitude * np.sin(angle), amplitude * 2 * math.pi * frequency * np.cos(angle)


def ktc_rms(table, temperature, alpha):
    """Input-referred rms of the charge noise frozen on both plates."""
    kt = constants.k * (temperature + 273.15)
    return math.sqrt(sum(kt / (table.total(side) * 1e-15) for side in SIDES)) / alpha


def comparator_noise_rms(frequency, density, integration):
    """Input-referred rms of a comparator that integrates for a time, from its .noise density.

    The integration is a boxcar of that length, whose power response is sinc squared."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    response = np.sinc(frequency * integration) ** 2
    return math.sqrt(integrate.trapezoid(density ** 2 * response, frequency))
