import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from whirl import blocks, model, whole
from whirl.model import ModelError, Parameters, TemperatureCurve

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def flat_parameters(k=0.62, r=20e3, c=963e-15, g=0.0, **changes):
    values = dict(k=TemperatureCurve(k), r_load={code: TemperatureCurve(r) for code in model.CODES},
                  g_comp={code: TemperatureCurve(g) for code in model.CODES}, c_node=c, vdd=1.8)
    values.update(changes)
    return Parameters(**values)


# Frequency from R, C and k

def test_known_load_and_capacitance_give_a_known_frequency():
    # 1 / (8 x 0.62 x 20 kOhm x 963 fF) = 1 / 95.5296 ns = 10.468 MHz
    assert model.frequency(flat_parameters()) == pytest.approx(10.468e6, rel=0.005)


def test_ring_constant_returns_the_period():
    k = model.ring_constant(95.5296e-9, 20e3, 963e-15)
    assert k == pytest.approx(0.62, rel=1e-6)
    assert 1 / model.frequency(flat_parameters(k=k)) == pytest.approx(95.5296e-9, rel=1e-9)


@pytest.mark.parametrize("period, r, c", [(0, 20e3, 1e-12), (1e-7, -1, 1e-12), (1e-7, 20e3, math.nan)])
def test_ring_constant_refuses_nonsense(period, r, c):
    with pytest.raises(ModelError):
        model.ring_constant(period, r, c)


def test_frequency_follows_the_code_table():
    parameters = flat_parameters(r_load={code: TemperatureCurve(20e3 * (1.36 - 0.045 * code)) for code in model.CODES})
    assert model.frequency(parameters, 15) / model.frequency(parameters, 0) == pytest.approx(1.36 / (1.36 - 0.045 * 15))
    with pytest.raises(ModelError, match="code 16"):
        model.frequency(parameters, 16)


# Temperature, compensation and supply terms

def test_temperature_coefficients_of_a_known_quadratic():
    tc1, tc2 = 0.514e-3, 1.22e-6

    def resistance(temp):
        delta = temp - 27
        return 20e3 * (1 + tc1 * delta + tc2 * delta * delta)

    fitted = model.temperature_coefficients({temp: resistance(temp) for temp in (125.0, -40.0, 27.0)})
    assert fitted == pytest.approx((tc1, tc2), rel=1e-9)

    parameters = flat_parameters(r_load={code: TemperatureCurve(20e3, tc1, tc2) for code in model.CODES})
    assert model.load_resistance(parameters, 8, 90) == pytest.approx(resistance(90))


@pytest.mark.parametrize("c1, c2", [(8.0e-3, 2.0e-5), (-0.43e-3, 1.5e-6), (0.55e-3, -7.8e-7)])
def test_curve_through_three_runs_recovers_its_coefficients(c1, c2):
    # a conductance that rises, a head resistance that falls, a ring constant that bends down
    runs = {temp: 4e-6 * (1 + c1 * (temp - 27) + c2 * (temp - 27) ** 2) for temp in (-40.0, 27.0, 125.0)}
    curve = TemperatureCurve.through(runs)
    assert (curve.reference, curve.c1, curve.c2) == pytest.approx((4e-6, c1, c2), rel=1e-9)
    for temp, value in runs.items():
        assert curve(temp) == pytest.approx(value, rel=1e-12)


def test_curve_at_a_worked_temperature():
    # 20 kOhm (1 + 0.5e-3 x 63 + 1e-6 x 63^2) = 20 kOhm x 1.035469 at 90 C
    assert TemperatureCurve(20e3, 0.5e-3, 1e-6)(90) == pytest.approx(20709.38, rel=1e-6)
    assert TemperatureCurve(20e3, -0.5e-3, 1e-6)(90) == pytest.approx(19449.38, rel=1e-6)


def test_temperature_coefficients_need_the_reference():
    with pytest.raises(ModelError, match="three temperatures"):
        model.temperature_coefficients({-40.0: 1.0, 60.0: 1.1, 125.0: 1.2})
    with pytest.raises(ModelError, match="three temperatures"):
        model.temperature_coefficients({-40.0: 1.0, 27.0: 1.1})


@pytest.mark.parametrize("runs, message", [
    ({-40.0: 1.0, 27.0: math.nan, 125.0: 1.2}, "finite"),
    ({-40.0: 1.0, 27.0: 1.1, 125.0: math.inf}, "finite"),
    ({-40.0: 1e-7, 27.0: 0.0, 125.0: 2e-7}, "zero"),
])
def test_temperature_coefficients_refuse_garbled_runs(runs, message):
    with pytest.raises(ModelError, match=message):
        model.temperature_coefficients(runs)


def test_curves_by_code_need_every_code_at_every_temperature():
    table = {temp: {code: 20e3 * (1 + 0.5e-3 * (temp - 27)) + code for code in (0, 8)} for temp in (-40.0, 27.0, 125.0)}
    fitted = model.curves(table)
    assert sorted(fitted) == [0, 8]
    assert fitted[8].c1 == pytest.approx(0.5e-3 * 20e3 / 20008, rel=1e-9)
    del table[125.0][8]
    with pytest.raises(ModelError, match="same codes"):
        model.curves(table)


def test_effective_load_of_a_known_load_and_conductance():
    # 1 / (1 / 20 kOhm + 10 uS) = 1 / 60 uS
    assert model.effective_load(20e3, 10e-6) == pytest.approx(16666.67, rel=1e-6)
    assert model.effective_load(20e3, 0.0) == 20e3
    with pytest.raises(ModelError, match="no positive conductance"):
        model.effective_load(20e3, -60e-6)


def test_compensation_holds_the_frequency_over_temperature():
    # The resistor rises 6.2 % from 27 to 125 C, to 21.24 kOhm. A conductance of 10 % of the
    # load at 27 C that rises 1.585 times brings R_eff back to within 0.1 % of its value at 27 C.
    resistor = TemperatureCurve(20e3, 0.514e-3, 1.22e-6)
    rise = (1.585 - 1) / 98
    parameters = flat_parameters(r_load={code: resistor for code in model.CODES},
                                 g_comp={code: TemperatureCurve(5e-6, rise) for code in model.CODES})
    at_27 = 1 / (1 / 20e3 + 5e-6)
    at_125 = 1 / (1 / resistor(125) + 5e-6 * 1.585)
    assert resistor(125) == pytest.approx(21241.8, rel=1e-5)
    assert model.load(parameters, 8, 27) == pytest.approx(18181.82, rel=1e-6)
    assert model.load(parameters, 8, 125) == pytest.approx(at_125, rel=1e-9)
    assert abs(at_125 / at_27 - 1) < 0.001
    assert abs(resistor(125) / 20e3 - 1) > 0.06
    assert model.frequency(parameters, 8, 125) == pytest.approx(1 / (8 * 0.62 * at_125 * 963e-15), rel=1e-9)


def test_ring_constant_follows_temperature_and_code():
    # k rises 5 % from 27 to 125 C and 1 % from code 8 to code 15
    parameters = flat_parameters(k_code={0: 0.996, 8: 1.0, 15: 1.01})
    parameters.k = TemperatureCurve(0.6, 0.05 / 98)
    assert model.ring_constant_at(parameters, 8, 125) == pytest.approx(0.63, rel=1e-9)
    assert model.ring_constant_at(parameters, 15, 27) == pytest.approx(0.606, rel=1e-9)
    assert model.ring_constant_at(parameters, 0, 27) == pytest.approx(0.5976, rel=1e-9)
    assert model.frequency(parameters, 15, 27) == pytest.approx(1 / (8 * 0.606 * 20e3 * 963e-15), rel=1e-9)


def test_quadratic_through_three_points():
    def known(x):
        return 1 + 0.002 * (x - 8) - 3e-5 * (x - 8) ** 2

    points = {x: known(x) for x in (15, 0, 8)}
    assert [model.through_three(points, x) for x in (3, 11, 15)] == pytest.approx([known(x) for x in (3, 11, 15)], rel=1e-12)
    with pytest.raises(ModelError, match="three points"):
        model.through_three({0: 1.0, 8: 1.0}, 4)


def test_supply_term_interpolates_and_refuses_outside():
    ratios = {1.62: 1.004, 1.8: 1.0, 1.98: 0.998}
    assert model.supply_term(ratios, 1.8, 1.8) == 1.0
    assert model.supply_term(ratios, 1.8, 1.71) == pytest.approx(1.002)
    with pytest.raises(ModelError, match="outside"):
        model.supply_term(ratios, 1.8, 2.0)


def test_supply_moves_both_the_load_and_the_ring_constant():
    parameters = flat_parameters(r_supply={1.62: 1.004, 1.8: 1.0, 1.98: 0.998}, k_supply={1.62: 0.99, 1.8: 1.0, 1.98: 1.003})
    assert model.frequency(parameters, vdd=1.62) == pytest.approx(model.frequency(parameters) / (1.004 * 0.99))
    assert model.frequency(parameters, vdd=1.98) == pytest.approx(model.frequency(parameters) / (0.998 * 1.003))

    # a corner at 1.62 V reaches 1.8 V through the same ratios, taken at its own supply
    corner = flat_parameters(vdd=1.62, r_supply={1.62: 1.0, 1.8: 0.996}, k_supply={1.62: 1.0, 1.8: 1.01})
    assert model.frequency(corner, vdd=1.8) == pytest.approx(model.frequency(corner) / (0.996 * 1.01))


# Agreement and worst-case picks

@pytest.mark.parametrize("model_hz, circuit_hz", [(10.2e6, 10.0e6), (9.8e6, 10.0e6)])
def test_error_is_a_magnitude_in_percent_of_the_circuit(model_hz, circuit_hz):
    assert model.error_pct(model_hz, circuit_hz) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [((10.3e6, 10.0e6), (9.6e6, 10.0e6)), ((9.6e6, 10.0e6), (10.3e6, 10.0e6))])
def test_worst_error_on_unequal_values_in_both_orders(first, second):
    name, error = model.worst_error({"m40c": first, "code15": second})
    expected = "m40c" if abs(first[0] - 10e6) > abs(second[0] - 10e6) else "code15"
    assert name == expected
    assert error == pytest.approx(4.0)


def test_worst_error_refuses_a_missing_point():
    with pytest.raises(ModelError, match="no point"):
        model.worst_error({})
    with pytest.raises(ModelError, match="positive and finite"):
        model.worst_error({"m40c": (10.1e6, 10.0e6), "125c": (10.1e6, math.nan)})


def test_error_refuses_a_missing_frequency():
    with pytest.raises(ModelError):
        model.error_pct(10e6, math.nan)
    with pytest.raises(ModelError):
        model.error_pct(0.0, 10e6)


@pytest.mark.parametrize("low, high", [(10.30e6, 10.50e6), (10.50e6, 10.30e6)])
def test_best_code_on_unequal_values_in_both_orders(low, high):
    frequencies = {7: low, 9: high}
    expected = 7 if abs(low - 10.44e6) < abs(high - 10.44e6) else 9
    assert model.best_code(frequencies) == expected


def test_best_code_tie_goes_nearer_code_8():
    assert model.best_code({6: 10.34e6, 9: 10.54e6, 3: 10.54e6}) == 9


def test_residual_is_signed():
    error, code = model.residual_pct({0: 10.1e6, 1: 10.9e6})
    assert code == 0
    assert error == pytest.approx((10.1 / 10.44 - 1) * 100)


# Interpolation and the residual sweep

def test_interpolation_meets_the_corners():
    assert [model.interpolate(1.0, 2.0, 5.0, x) for x in (-1, 0, 1)] == [1.0, 2.0, 5.0]
    with pytest.raises(ModelError):
        model.interpolate(1.0, 2.0, 3.0, 1.5)


def test_biquadratic_meets_the_table():
    table = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    for i, x in enumerate((-1, 0, 1)):
        for j, y in enumerate((-1, 0, 1)):
            assert model.biquadratic(table, x, y) == pytest.approx(table[i][j])


def test_residual_sweep_on_a_geometric_table_stays_within_half_a_step():
    # steps of 4 % in ratio, so no point can lie more than about 2 % from its nearest code
    step = 1.04
    base = 1 / (2 * model.STAGES * 0.62 * 963e-15 * 10.44e6)
    r_load = [{code: base * step ** (8 - code) * scale for code in model.CODES} for scale in (0.85, 1.0, 1.15)]
    k = [[0.62] * 3] * 3
    worst = model.residual_sweep(k, r_load, [963e-15] * 3, points=11)
    assert abs(worst.error_pct) <= (math.sqrt(step) - 1) * 100 + 0.01
    assert abs(worst.error_pct) > 1.5


def test_residual_sweep_finds_the_far_corner():
    # A range too short for the slow passive corner leaves it the worst
    base = 1 / (2 * model.STAGES * 0.62 * 963e-15 * 10.44e6)
    r_load = [{code: base * (1.0 - 0.01 * (code - 8)) * scale for code in model.CODES} for scale in (0.95, 1.0, 1.3)]
    worst = model.residual_sweep([[0.62] * 3] * 3, r_load, [963e-15] * 3, points=5)
    assert worst.resistor == 1.0 and worst.error_pct < -10
    assert worst.code == 15


def test_residual_sweep_refuses_a_short_table():
    with pytest.raises(ModelError, match="lack codes"):
        model.residual_sweep([[0.62] * 3] * 3, [{0: 1.0}] * 3, [1e-12] * 3)


# Mismatch term

def test_mismatch_of_one_strip_and_of_the_ring():
    # body 1000 ohm at 2 % / sqrt(4 um2) = 10 ohm, head 200 ohm at 6 % / sqrt(1 um) = 12 ohm
    assert model.strip_sigma(1.0, 4.0, 1000.0, 200.0, 0.02, 0.06) == pytest.approx(math.hypot(10, 12))

    # eight nodes of 0.24 % each give 0.24 / sqrt(8) %
    assert model.mismatch_sigma(0.0024, 0.0) == pytest.approx(0.0024 / math.sqrt(8))


def test_mismatch_of_the_load_from_its_strips():
    coefficients = {"body_coefficient": 0.0206, "head_coefficient": 0.063, "cap_coefficient": 0.0047,
                    "ohm_per_um": 230.0, "head_ohm": 300.0}
    load, cap = blocks.mismatch_sigmas(coefficients)

    # five strips of 1.41 um at code 8, worked out strip by strip
    strips = [16.53, 9.57, 5.90, 24.07, 24.07]
    variance = sum((230 * length * 0.0206 / (1.41 * length) ** 0.5) ** 2 + (300 * 0.063 / 1.41 ** 0.5) ** 2 for length in strips)
    assert load == pytest.approx(variance ** 0.5 / sum(230 * length + 300 for length in strips))
    assert blocks.load_width() == 1.41
    assert cap == pytest.approx(0.0047 / 21.5, rel=1e-6)


# Block runs and their output

NETLIST = """* two-port stand-in of an extracted core
.subckt whirl_core vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn vcomp
R1 outp xring_p1 1k
R2 xring_p1 xring_n1 1k
R3 xring_n1 xring_p2 1k
R4 xring_p2 xring_n2 1k
R5 xring_n2 xring_p3 1k
R6 xring_p3 xring_n3 1k
R7 xring_n3 outn 1k
.ends
"""


def test_probed_core_brings_the_inner_nodes_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    path, ports, inner = blocks.probed_core(netlist, tmp_path)
    assert ports[-3:] == ["outp", "outn", "vcomp"]
    assert inner == ["xring_p1", "xring_n1", "xring_p2", "xring_n2", "xring_p3", "xring_n3"]
    lines = path.read_text().splitlines()
    assert lines[1].split()[1:] == ["whirl_core_probed", *ports, *inner]
    assert lines[-1] == ".ends whirl_core_probed"


def test_probed_core_refuses_a_schematic_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("xring_p2", "xring.p2"))
    with pytest.raises(blocks.BlockError, match="no net xring_p2"):
        blocks.probed_core(netlist, tmp_path)
    netlist.write_text("* nothing\n")
    with pytest.raises(blocks.BlockError, match="no subcircuit whirl_core"):
        blocks.probed_core(netlist, tmp_path)


def test_printed_values_must_all_be_there_and_finite():
    assert blocks.values("vtail = 0.75\nrep = 1.4\n", ("vtail", "rep"), "the loop run") == {"vtail": 0.75, "rep": 1.4}
    with pytest.raises(blocks.BlockError, match="rep is missing from the loop run"):
        blocks.values("vtail = 0.75\n", ("vtail", "rep"), "the loop run")
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.values("vtail = nan\nrep = 1.4\n", ("vtail", "rep"), "the loop run")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.values("vtail = 0.7E\nrep = \n", ("vtail",), "the loop run")


def test_codes_are_four_bits():
    assert blocks.bits(8) == [0, 0, 0, 1]
    assert blocks.bits(5) == [1, 0, 1, 0]
    with pytest.raises(blocks.BlockError):
        blocks.bits(16)


# Decks of the block runs, written without ngspice

COMPENSATED = {"whirl_core": "vcomp", "whirl_core_probed": "vcomp", "whirl_ring": "comp", "whirl_stage": "comp",
               "whirl_replica": "comp", "whirl_load": "comp"}


def subcircuit_ports(*paths):
    ports = {}
    for path in [*(ROOT / "cells").glob("*.spice"), *paths]:
        for line in Path(path).read_text().splitlines():
            match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.I)
            if match:
                ports[match[1]] = match[2].split()
    return ports


def instances(lines, ports):
    """Each instance of a project cell, as its cell and its nets by port, once its node count is checked."""
    found = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in ports:
            assert len(fields) - 2 == len(ports[fields[-1]]), f"wrong node count: {line}"
            found.append((fields[-1], dict(zip(ports[fields[-1]], fields[1:-1]))))
    return found


def check_compensation(lines, ports, tails_on):
    """Every compensated cell takes its gate line from a whirl_tempco, on the cell's own tail gate when the tails run."""
    found = instances(lines, ports)
    tempcos = {nets["vcomp"]: nets["vtail"] for cell, nets in found if cell == "whirl_tempco"}
    compensated = [(cell, nets) for cell, nets in found if cell in COMPENSATED]
    assert compensated and tempcos
    for cell, nets in compensated:
        line = nets[COMPENSATED[cell]]
        if line == "vdd" and not tails_on:
            continue
        assert line in tempcos, f"{cell} takes {line}, which no whirl_tempco drives"
        if tails_on and "vtail" in nets:
            assert tempcos[line] == nets["vtail"]
    return found


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """Block runs that write every echoed value as 0.4, or as changes say, without simulating."""
    decks, changes = {}, {}

    def run(folder, name, lines):
        decks[name] = lines
        names = re.findall(r'^echo "(\w+) = \$&\S+" >> values\.txt$', "\n".join(lines), re.M)
        text = "".join(f"{name} = {changes.get(name, 0.4)}\n" for name in names if changes.get(name) != "missing")
        (Path(folder) / blocks.VALUES_FILE).write_text(text)
        return ""

    monkeypatch.setattr(blocks.spice, "run", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    settings = {"SIGNOFF_HEADER": str(CASES / "stand_in_header.spice"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    return settings, decks, changes


def test_block_decks_bias_every_load_from_a_tempco(fake_ngspice, tmp_path):
    settings, decks, _ = fake_ngspice
    operating = blocks.loop(settings, 1.62, -40.0)
    loads = blocks.loads(settings, 1.62, -40.0, operating)
    blocks.node_capacitance(settings, 1.62, -40.0, operating)
    rings = blocks.ring(settings, operating, [(8, -40.0, 1.62), (0, -40.0, 1.62), (8, -40.0, 1.8)])
    ports = subcircuit_ports(tmp_path / "model_core_probed.spice")

    for name, tails_on in (("model_loop", True), ("model_ring", True), ("model_loads", False), ("model_capacitance", False)):
        check_compensation(decks[name], ports, tails_on)

    # every code at each temperature at the corner's supply, and code 8 at the other supplies
    points = [(code, temp, 1.62) for temp in (-40.0, 27.0, 125.0) for code in model.CODES]
    points += [(8, -40.0, 1.8), (8, -40.0, 1.98)]
    assert list(operating.extracted) == points == list(operating.schematic) == list(loads.effective)
    assert sorted(rings) == [(0, -40.0, 1.62), (8, -40.0, 1.62), (8, -40.0, 1.8)]

    # each temperature and supply is set once, in order
    control = decks["model_loop"][decks["model_loop"].index(".control"):]
    assert [line for line in control if line.startswith("option temp")] == ["option temp=-40", "option temp=27", "option temp=125", "option temp=-40"]
    assert [line for line in control if line.startswith("alter vsupply")] == ["alter vsupply dc=1.62", "alter vsupply dc=1.8", "alter vsupply dc=1.98"]


def test_loop_that_has_not_started_fails(fake_ngspice):
    settings, _, changes = fake_ngspice
    changes["swing_schematic_code15_temp125_vdd1v8"] = 0.02
    with pytest.raises(blocks.BlockError, match="schematic code 15, 125 C, 1.8 V swing at 0.02 V"):
        blocks.loop(settings, 1.8, 27.0)


def test_missing_block_value_fails(fake_ngspice):
    settings, _, changes = fake_ngspice
    changes["vcomp_code0_tempm40_vdd1v8"] = "missing"
    with pytest.raises(blocks.BlockError, match="vcomp_code0_tempm40_vdd1v8 is missing from the loop run"):
        blocks.loop(settings, 1.8, 27.0)


def test_ring_that_has_not_settled_fails(fake_ngspice):
    settings, _, changes = fake_ngspice
    operating = blocks.loop(settings, 1.8, 27.0)
    changes["late_code15_temp27_vdd1v8"] = 0.41
    with pytest.raises(blocks.BlockError, match="at code 15, 27 C and 1.8 V, so it has not settled"):
        blocks.ring(settings, operating, [(8, 27.0, 1.8), (15, 27.0, 1.8)])


def test_block_run_without_its_values_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.spice, "run", lambda folder, name, lines: "")
    settings = {"SIGNOFF_HEADER": str(CASES / "stand_in_header.spice"), "SIGNOFF_NETLIST": str(CASES / "stand_in_cells.spice"),
                "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(blocks.BlockError, match="replica loops: the run wrote no values.txt"):
        blocks.loop(settings, 1.8, 27.0)


# The whole IP at other conditions

def whole_settings(folder, **changes):
    settings = {"SIGNOFF_HEADER": str(CASES / "stand_in_header.spice"), "SIGNOFF_NETLIST": str(CASES / "stand_in_cells.spice"),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    settings.update(changes)
    return settings


def stand_in_whole(settings, temp=None, vdd=None, osc_deck=CASES / "stand_in_osc.sp"):
    return whole.frequency("whole", "whole.txt", "whole IP", 8, settings, CASES / "stand_in_top.spice", osc_deck, temp, vdd)


def test_whole_ip_runs_at_another_temperature_and_supply(tmp_path):
    # The stand-in runs at 9.9 MHz at code 8 and 27 C, 0.1 % faster for each degree colder
    settings = whole_settings(tmp_path)
    assert stand_in_whole(settings) == pytest.approx(9.9, rel=0.002)
    assert stand_in_whole(settings, temp=-40.0, vdd=1.62) == pytest.approx(9.9 * 1.067, rel=0.002)
    deck = (tmp_path / "whole.sp").read_text().splitlines()
    assert deck[0].endswith("corner tt, 1.62 V, -40 C")
    assert deck[3:5] == [".temp -40", ".param vdd=1.62"]
    assert stand_in_whole(settings, temp=125.0) == pytest.approx(9.9 * 0.902, rel=0.002)


def test_whole_ip_at_the_wrong_temperature_fails(tmp_path):
    deck = tmp_path / "warm_osc.sp"
    deck.write_text((CASES / "stand_in_osc.sp").read_text().replace("tran 1n", "option temp=60\ntran 1n"))
    with pytest.raises(whole.WholeError, match="analysed at 60 C, not at -40 C"):
        stand_in_whole(whole_settings(tmp_path), temp=-40.0, osc_deck=deck)


def test_whole_ip_off_the_asked_supply_fails(tmp_path):
    deck = tmp_path / "fixed_osc.sp"
    deck.write_text((CASES / "stand_in_osc.sp").read_text().replace("200n {vdd})", "200n 1.8)"))
    with pytest.raises(whole.WholeError, match="not at the asked 1.62 V"):
        stand_in_whole(whole_settings(tmp_path), temp=27.0, vdd=1.62, osc_deck=deck)


# The command bench

@pytest.fixture
def run_bench(command_bench):
    return lambda folder, **changes: command_bench("benches/model.py", folder, **changes)


def test_bench_fails_when_a_block_run_fails(tmp_path, run_bench):
    # The stand-in netlist has no bias, op-amp or core, so the first block run stops in ngspice
    done = run_bench(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "model bench failed: replica loops: ngspice" in done.stderr


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The model bench as a module, its block runs and whole-IP runs replaced by known answers."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, value in whole_settings(tmp_path, SIGNOFF_NETLIST=str(CASES / "stand_in_cells.spice")).items():
        monkeypatch.setenv(name, value)

    # The model gives 1 / (8 x 0.62 x 20 kOhm x 963 fF) = 10.468 MHz at every point
    parameters = flat_parameters(r_supply={1.62: 1.0, 1.8: 1.0, 1.98: 1.0}, k_supply={1.62: 1.0, 1.8: 1.0, 1.98: 1.0})
    monkeypatch.setattr(module, "fit", lambda settings: (parameters, {"swing_v": 0.4}))
    monkeypatch.setattr(module, "estimate_jitter", lambda settings, record, model_hz: type("Estimate", (), {"period_jitter_ps": 25.0})())
    monkeypatch.setattr(module, "write_parameters", lambda folder, parameters, record: None)
    asked = []
    circuit = {}

    def frequency(name, kept_name, title, code, settings, temp=None, vdd=None):
        asked.append((code, temp, vdd))
        value = circuit.get((code, temp, vdd), FLAT_MHZ)
        if value is None:
            raise whole.WholeError(f"code {code}: the run wrote no osc.txt")
        return value

    monkeypatch.setattr(module.whole, "frequency", frequency)
    return module, asked, circuit


FLAT_MHZ = 1 / (8 * 0.62 * 20e3 * 963e-15) / 1e6


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("cold, code_zero", [(10.2, 10.3), (10.3, 10.2)])
def test_bench_picks_the_worst_point_in_both_orders(bench, capsys, cold, code_zero):
    module, asked, circuit = bench
    circuit[8, -40.0, 1.8] = cold
    circuit[15, None, None] = FLAT_MHZ * 1.01
    circuit[0, None, None] = code_zero
    assert module.main() == 0
    figures = printed_figures(capsys.readouterr().out)

    # the corner's own run, then both temperature ends at 1.8 V and code 8, then both code ends
    assert asked == [(8, None, None), (8, -40.0, 1.8), (8, 125.0, 1.8), (0, None, None), (15, None, None)]
    assert figures["freq_mhz"] == pytest.approx(10.468, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["worst_error_pct"] == pytest.approx((FLAT_MHZ - 10.2) / 10.2 * 100, rel=1e-4)
    assert figures["model_m40c_mhz"] == figures["model_code0_mhz"] == figures["freq_mhz"]
    assert (figures["circuit_m40c_mhz"], figures["circuit_code0_mhz"]) == (cold, code_zero)

    rows = (Path(os.environ["SIGNOFF_DIR"]) / "model_points.txt").read_text().splitlines()
    assert rows[0].split() == ["point", "code", "temp_c", "vdd_v", "model_mhz", "circuit_mhz", "error_pct"]
    assert rows[1].split()[:4] == ["m40c", "8", "-40", "1.8"] and rows[4].split()[:4] == ["code15", "15", "27", "1.8"]


@pytest.mark.parametrize("point", [(8, 125.0, 1.8), (15, None, None)])
def test_bench_fails_when_one_whole_run_fails(bench, capsys, point):
    module, _, circuit = bench
    circuit[point] = None
    assert module.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model bench failed: code" in captured.err


def test_bench_fails_on_a_frequency_that_is_not_a_number(bench, capsys):
    module, _, circuit = bench
    circuit[8, -40.0, 1.8] = math.nan
    assert module.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "positive and finite" in captured.err


def test_bench_without_its_settings_fails(tmp_path, run_bench):
    done = run_bench(tmp_path, SIGNOFF_NETLIST="")
    assert done.returncode == 2
    assert "SIGNOFF_NETLIST not set" in done.stderr


def test_bench_with_a_missing_netlist_fails(tmp_path, run_bench):
    done = run_bench(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert done.returncode == 1
    assert "names no file" in done.stderr


# The residual sweep's reader

def run_residual(run, report):
    return subprocess.run([sys.executable, "sizing/trim_residual.py", str(run), "--report", str(report)], cwd=ROOT,
                          capture_output=True, text=True)


def test_residual_without_its_runs_fails(tmp_path):
    done = run_residual(tmp_path, tmp_path / "report.md")
    assert done.returncode == 1
    assert "model_parameters.txt is missing; run `make residual`" in done.stderr
    assert not (tmp_path / "report.md").exists()


def test_residual_on_a_truncated_parameter_file_fails(tmp_path):
    names = ["ss_rc_low", "ss_rc_typical", "ss", "tt_rc_low", "tt", "tt_rc_high", "ff", "ff_rc_typical", "ff_rc_high"]
    for name in names:
        folder = tmp_path / f"{name}_temp_27.0_vdd_1.8"
        folder.mkdir()
        lines = ["k 0.62", "c_node_f 9.63e-13"] + [f"r_eff_code{code}_temp27_ohm {20e3 * (1.36 - 0.045 * code):.6g}" for code in range(16)]
        lines += [f"k_code{code}_temp27 0.62" for code in range(16)]
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    done = run_residual(tmp_path, tmp_path / "report.md")
    assert done.returncode == 0, done.stderr
    assert "worst_residual_pct" in done.stdout

    (tmp_path / "tt_temp_27.0_vdd_1.8" / "model_parameters.txt").write_text("k 0.62\nc_node_f\n")
    done = run_residual(tmp_path, tmp_path / "report.md")
    assert done.returncode == 1
    assert "line 2 is not a name and a value" in done.stderr


def test_parameter_record_skips_comments_and_refuses_bad_lines(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("# made by a test\nk 0.6\nc_node_f 1e-12\n")
    assert model.read_parameters(path) == {"k": 0.6, "c_node_f": 1e-12}
    path.write_text("k 0.6\nc_node_f inf\n")
    with pytest.raises(model.ModelError, match="line 2 is not finite"):
        model.read_parameters(path)


def test_ring_frequency_is_the_model_equation():
    assert model.ring_frequency(0.6, 20e3, 1e-12) == pytest.approx(1 / (2 * 4 * 0.6 * 20e3 * 1e-12))
