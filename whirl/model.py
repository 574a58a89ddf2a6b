"""Frequency model of the ring, f = 1 / (2 N k R_eff C_N), with its supply, temperature, trim and mismatch terms."""

import math
from dataclasses import dataclass, field
from pathlib import Path

STAGES = 4
CODES = range(16)
NOMINAL_CODE = 8
REFERENCE_TEMP = 27.0
TARGET_MHZ = 10.44

# Mismatch of one load is taken at code 8, where bit 3's switch shorts segment 3.
NOMINAL_PATH = ("seg2", "seg1", "seg0", "fixed_a", "fixed_b")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class TemperatureCurve:
    """X(T) = X(27) (1 + c1 dT + c2 dT^2), with dT = T - 27 C."""

    reference: float
    c1: float = 0.0
    c2: float = 0.0

    @classmethod
    def through(cls, by_temp):
        """The curve through three block runs, one of them at 27 C."""
        c1, c2 = temperature_coefficients(by_temp)
        return cls(by_temp[REFERENCE_TEMP], c1, c2)

    def __call__(self, temp):
        delta = temp - REFERENCE_TEMP
        return self.reference * (1 + self.c1 * delta + self.c2 * delta * delta)


@dataclass
class Parameters:
    """One corner's parameters, each from a block run at that corner."""

    # ring constant of four schematic stages at their own replica's bias, code 8, over temperature
    k: TemperatureCurve

    # chord resistance of the extracted replica load at the loop's swing, with its compensating
    # device off, by code, over temperature
    r_load: dict

    # conductance that the compensating device adds at the loop's swing and vcomp, by code, over temperature
    g_comp: dict

    # mean node capacitance of the eight ring nodes of the extracted core, F, from an AC run with the tails off
    c_node: float

    # corner supply, and the code-8 load and ring constant at other supplies over their values at
    # the corner supply, at the corner's temperature (the switches' gates, the compensation's gate
    # and the junction capacitances move with vdd)
    vdd: float
    r_supply: dict = field(default_factory=dict)
    k_supply: dict = field(default_factory=dict)

    # relative sigma of one load and of one node capacitor, from the kit's Pelgrom coefficients
    load_sigma: float = 0.0
    cap_sigma: float = 0.0

    # ring constant at three codes over that at code 8, from rings at the corner's temperature
    k_code: dict = field(default_factory=dict)


def ring_constant(period, r_load, c_node, stages=STAGES):
    """k from a ring's period: each of the 2 N half-period delays is k R_eff C_N."""
    for name, value in (("period", period), ("r_load", r_load), ("c_node", c_node)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, not {value}")
    return period / (2 * stages * r_load * c_node)


def temperature_coefficients(r_by_temp, reference=REFERENCE_TEMP):
    """tc1 and tc2 of R(T) = R(T0) (1 + tc1 dT + tc2 dT^2) through three temperatures, one of them T0."""
    if len(r_by_temp) != 3 or reference not in r_by_temp:
        raise ModelError(f"three temperatures including {reference} C are needed, not {sorted(r_by_temp)}")
    values = list(r_by_temp.values())
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"every value must be finite, not {values}")
    r0 = r_by_temp[reference]
    if r0 == 0:
        raise ModelError(f"the value at {reference} C is zero, so no relative coefficient exists")
    (t1, r1), (t2, r2) = [(t - reference, r) for t, r in sorted(r_by_temp.items()) if t != reference]
    y1, y2 = r1 / r0 - 1, r2 / r0 - 1

    # two equations in tc1 and tc2
    determinant = t1 * t2 * t2 - t2 * t1 * t1
    if determinant == 0:
        raise ModelError("the temperatures must differ")
    tc1 = (y1 * t2 * t2 - y2 * t1 * t1) / determinant
    tc2 = (t1 * y2 - t2 * y1) / determinant
    return tc1, tc2


def curves(by_temp_and_code):
    """A TemperatureCurve for each code, from {temp: {code: value}} at three temperatures."""
    codes = [set(values) for values in by_temp_and_code.values()]
    if not codes or any(found != codes[0] for found in codes):
        raise ModelError("every temperature needs the same codes")
    return {code: TemperatureCurve.through({temp: values[code] for temp, values in by_temp_and_code.items()})
            for code in sorted(codes[0])}


def curve_of(table, code, name):
    if code not in table:
        raise ModelError(f"no {name} for code {code}")
    return table[code]


def through_three(points, x):
    """The quadratic through three points {x: y}, at x."""
    if len(points) != 3:
        raise ModelError(f"a quadratic needs three points, not {len(points)}")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points.items())
    if x0 == x1 or x1 == x2:
        raise ModelError("the three points must differ in x")
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def ring_constant_at(parameters, code, temp):
    """k(code, T) = k(8, T) kappa(code), kappa quadratic in the code through the ring runs' codes."""
    ratio = through_three(parameters.k_code, code) if parameters.k_code else 1.0
    return parameters.k(temp) * ratio


def load_resistance(parameters, code, temp):
    """R_L(code, T) = R_L(code, 27) (1 + tc1 dT + tc2 dT^2)."""
    return curve_of(parameters.r_load, code, "load resistance")(temp)


def compensation_conductance(parameters, code, temp):
    """G_comp(code, T) = G_comp(code, 27) (1 + g1 dT + g2 dT^2)."""
    return curve_of(parameters.g_comp, code, "compensation conductance")(temp)


def effective_load(r_load, g_comp):
    """R_eff = 1 / (1 / R_L + G_comp)."""
    conductance = 1 / r_load + g_comp
    if not (math.isfinite(conductance) and conductance > 0):
        raise ModelError(f"a load of {r_load:.4g} ohm with {g_comp:.4g} S beside it has no positive conductance")
    return 1 / conductance


def load(parameters, code, temp):
    """R_eff(code, T) of one ring node at the corner's supply."""
    return effective_load(load_resistance(parameters, code, temp), compensation_conductance(parameters, code, temp))


def supply_term(ratios, corner_vdd, vdd):
    """A value at vdd over its value at the corner's supply, interpolated between the runs at other supplies."""
    points = dict(ratios)
    points.setdefault(corner_vdd, 1.0)
    if vdd in points:
        return points[vdd]
    supplies = sorted(points)
    if not supplies[0] <= vdd <= supplies[-1]:
        raise ModelError(f"{vdd} V lies outside the supplies of the load runs, {supplies[0]} to {supplies[-1]} V")
    upper = next(index for index, volts in enumerate(supplies) if volts > vdd)
    low, high = supplies[upper - 1], supplies[upper]
    share = (vdd - low) / (high - low)
    return points[low] + share * (points[high] - points[low])


def ring_frequency(k, r_load, c_node, stages=STAGES):
    """f = 1 / (2 N k R_eff C_N), in Hz."""
    return 1 / (2 * stages * k * r_load * c_node)


def read_parameters(path):
    """{name: value} of a model_parameters.txt record, one name and one number a line; lines
    that begin with # are comments."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}: line {number} is not a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}: line {number} has no number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number} is not finite")
        values[fields[0]] = value
    return values


def frequency(parameters, code=NOMINAL_CODE, temp=REFERENCE_TEMP, vdd=None):
    """Clock frequency in Hz, f = 1 / (2 N k(code, T, vdd) R_eff(code, T, vdd) C_N)."""
    vdd = parameters.vdd if vdd is None else vdd
    ring = ring_constant_at(parameters, code, temp) * supply_term(parameters.k_supply, parameters.vdd, vdd)
    r_load = load(parameters, code, temp) * supply_term(parameters.r_supply, parameters.vdd, vdd)
    return ring_frequency(ring, r_load, parameters.c_node)


def error_pct(model_hz, circuit_hz):
    """Magnitude of the model's departure from the circuit, in percent of the circuit."""
    if not (math.isfinite(circuit_hz) and circuit_hz > 0 and math.isfinite(model_hz) and model_hz > 0):
        raise ModelError(f"frequencies must be positive and finite, not {model_hz} and {circuit_hz}")
    return abs(model_hz - circuit_hz) / circuit_hz * 100


def worst_error(points):
    """The point where the model lies farthest from the circuit, and that distance in percent.

    points maps a name to a pair of frequencies, the model's and the circuit's.
    """
    if not points:
        raise ModelError("no point to compare")
    errors = {name: error_pct(*pair) for name, pair in points.items()}
    name = max(errors, key=errors.get)
    return name, errors[name]


def strip_sigma(width, length, body_ohm, head_ohm, body_coefficient, head_coefficient):
    """Sigma in ohm of one res_high_po strip, from its body and head terms as the kit writes them."""
    body = body_ohm * body_coefficient / math.sqrt(width * length)
    head = head_ohm * head_coefficient / math.sqrt(width)
    return math.hypot(body, head)


def mismatch_sigma(load_sigma, cap_sigma, stages=STAGES):
    """Relative sigma of f when every node's R_L C_N varies on its own.

    The period is the sum of 2 N node delays, so each node carries 1 / 2N of it.
    """
    nodes = 2 * stages
    return math.sqrt((load_sigma ** 2 + cap_sigma ** 2) / nodes)


def interpolate(value_low, value_typical, value_high, x):
    """Quadratic through three corners at x = -1, 0 and +1."""
    if not -1 <= x <= 1:
        raise ModelError(f"x = {x} lies outside the corners")
    slope = (value_high - value_low) / 2
    curve = (value_high + value_low) / 2 - value_typical
    return value_typical + slope * x + curve * x * x


def best_code(frequencies_hz, target_mhz=TARGET_MHZ):
    """The code whose frequency lies nearest the target, and on a tie the one nearer code 8."""
    if not frequencies_hz:
        raise ModelError("no code to pick from")
    target = target_mhz * 1e6
    return min(frequencies_hz, key=lambda code: (abs(frequencies_hz[code] - target), abs(code - NOMINAL_CODE), code))


def residual_pct(frequencies_hz, target_mhz=TARGET_MHZ):
    """Signed error in percent at the best code, and that code."""
    code = best_code(frequencies_hz, target_mhz)
    return (frequencies_hz[code] / (target_mhz * 1e6) - 1) * 100, code


@dataclass
class Residual:
    error_pct: float
    code: int
    mos: float
    resistor: float
    capacitor: float


def biquadratic(table, x, y):
    """Quadratic in x through each row of a 3 x 3 table, then in y through the results.

    table[i][j] holds the value at x = -1, 0, +1 (i) and y = -1, 0, +1 (j).
    """
    return interpolate(*[interpolate(*column, x) for column in zip(*table)], y)


def residual_sweep(k, r_load, c_node, points=21, target_mhz=TARGET_MHZ):
    """Worst trim residual over process between the corners, and where it falls.

    k[i][j] is the ring constant at MOS corner i (ss, tt, ff) and passive corner j (low, typical, high).
    r_load[j] maps each code to its load at passive corner j, and c_node[j] is the node capacitance there.
    The resistor and the capacitor move on their own, and k follows their mean position.
    """
    if points < 2:
        raise ModelError("the sweep needs at least two points an axis")
    missing = [code for code in CODES for corner in r_load if code not in corner]
    if missing:
        raise ModelError(f"the loads lack codes {sorted(set(missing))}")
    axis = [-1 + 2 * index / (points - 1) for index in range(points)]

    worst = None
    for mos in axis:
        for resistor in axis:
            loads = {code: interpolate(r_load[0][code], r_load[1][code], r_load[2][code], resistor) for code in CODES}
            for capacitor in axis:
                ring = biquadratic(k, mos, (resistor + capacitor) / 2)
                capacitance = interpolate(*c_node, capacitor)
                frequencies = {code: ring_frequency(ring, loads[code], capacitance) for code in CODES}
                error, code = residual_pct(frequencies, target_mhz)
                if worst is None or abs(error) > abs(worst.error_pct):
                    worst = Residual(error, code, mos, resistor, capacitor)
    return worst
