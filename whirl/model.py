"""Frequency model of the ring, f = 1 / (2 N k R_L C_N), with its supply, temperature, trim and mismatch terms."""

import math
from dataclasses import dataclass, field

STAGES = 4
CODES = range(16)
NOMINAL_CODE = 8
REFERENCE_TEMP = 27.0
TARGET_MHZ = 10.44

# Mismatch of one load is taken at code 8, where bit 3's switch shorts segment 3.
NOMINAL_PATH = ("seg2", "seg1", "seg0", "fixed_a", "fixed_b")


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """One corner's parameters, each from a block run at that corner."""

    # ring constant, from the period of four schematic stages at their own replica's bias
    k: float

    # chord resistance of the extracted replica load at the replica's swing, ohm, 27 C, every code
    r_load: dict

    # temperature coefficients of that load at code 8, fitted to its runs at -40, 27 and 125 C
    tc1: float
    tc2: float

    # mean node capacitance of the eight ring nodes of the extracted core, F, from an AC run with the tails off
    c_node: float

    # corner supply, and the code-8 load at other supplies over the load at the corner supply,
    # from the same load runs (the switches' gates swing with vdd)
    vdd: float
    supply_ratio: dict = field(default_factory=dict)

    # relative sigma of one load and of one node capacitor, from the kit's Pelgrom coefficients
    load_sigma: float = 0.0
    cap_sigma: float = 0.0


def ring_constant(period, r_load, c_node, stages=STAGES):
    """k from a ring's period: each of the 2 N half-period delays is k R_L C_N."""
    for name, value in (("period", period), ("r_load", r_load), ("c_node", c_node)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, not {value}")
    return period / (2 * stages * r_load * c_node)


def temperature_coefficients(r_by_temp, reference=REFERENCE_TEMP):
    """tc1 and tc2 of R(T) = R(T0) (1 + tc1 dT + tc2 dT^2) through three temperatures, one of them T0."""
    if len(r_by_temp) != 3 or reference not in r_by_temp:
        raise ModelError(f"three temperatures including {reference} C are needed, not {sorted(r_by_temp)}")
    r0 = r_by_temp[reference]
    (t1, r1), (t2, r2) = [(t - reference, r) for t, r in sorted(r_by_temp.items()) if t != reference]
    y1, y2 = r1 / r0 - 1, r2 / r0 - 1

    # two equations in tc1 and tc2
    determinant = t1 * t2 * t2 - t2 * t1 * t1
    if determinant == 0:
        raise ModelError("the temperatures must differ")
    tc1 = (y1 * t2 * t2 - y2 * t1 * t1) / determinant
    tc2 = (t1 * y2 - t2 * y1) / determinant
    return tc1, tc2


def load_resistance(parameters, code, temp):
    if code not in parameters.r_load:
        raise ModelError(f"no load resistance for code {code}")
    delta = temp - REFERENCE_TEMP
    return parameters.r_load[code] * (1 + parameters.tc1 * delta + parameters.tc2 * delta * delta)


def supply_term(parameters, vdd):
    """R_L at vdd over R_L at the corner's supply, interpolated between the load runs."""
    points = dict(parameters.supply_ratio)
    points.setdefault(parameters.vdd, 1.0)
    if vdd in points:
        return points[vdd]
    supplies = sorted(points)
    if not supplies[0] <= vdd <= supplies[-1]:
        raise ModelError(f"{vdd} V lies outside the supplies of the load runs, {supplies[0]} to {supplies[-1]} V")
    upper = next(index for index, volts in enumerate(supplies) if volts > vdd)
    low, high = supplies[upper - 1], supplies[upper]
    share = (vdd - low) / (high - low)
    return points[low] + share * (points[high] - points[low])


def frequency(parameters, code=NOMINAL_CODE, temp=REFERENCE_TEMP, vdd=None):
    """Clock frequency in Hz, f = 1 / (2 N k R_L(code, T, vdd) C_N)."""
    vdd = parameters.vdd if vdd is None else vdd
    r_load = load_resistance(parameters, code, temp) * supply_term(parameters, vdd)
    return 1 / (2 * STAGES * parameters.k * r_load * parameters.c_node)


def error_pct(model_hz, circuit_hz):
    """Magnitude of the model's departure from the circuit, in percent of the circuit."""
    if not (math.isfinite(circuit_hz) and circuit_hz > 0 and math.isfinite(model_hz) and model_hz > 0):
        raise ModelError(f"frequencies must be positive and finite, not {model_hz} and {circuit_hz}")
    return abs(model_hz - circuit_hz) / circuit_hz * 100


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
                frequencies = {code: 1 / (2 * STAGES * ring * loads[code] * capacitance) for code in CODES}
                error, code = residual_pct(frequencies, target_mhz)
                if worst is None or abs(error) > abs(worst.error_pct):
                    worst = Residual(error, code, mos, resistor, capacitor)
    return worst
