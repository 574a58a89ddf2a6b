import math
import subprocess
import sys
from pathlib import Path

import pytest

from whirl import blocks, model
from whirl.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def flat_parameters(k=0.62, r=20e3, c=963e-15, **changes):
    values = dict(k=k, r_load={code: r for code in model.CODES}, tc1=0.0, tc2=0.0, c_node=c, vdd=1.8)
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
    parameters = flat_parameters(r_load={code: 20e3 * (1.36 - 0.045 * code) for code in model.CODES})
    assert model.frequency(parameters, 15) / model.frequency(parameters, 0) == pytest.approx(1.36 / (1.36 - 0.045 * 15))
    with pytest.raises(ModelError, match="code 16"):
        model.frequency(parameters, 16)


# Temperature and supply terms

def test_temperature_coefficients_of_a_known_quadratic():
    tc1, tc2 = 0.514e-3, 1.22e-6

    def resistance(temp):
        delta = temp - 27
        return 20e3 * (1 + tc1 * delta + tc2 * delta * delta)

    fitted = model.temperature_coefficients({temp: resistance(temp) for temp in (125.0, -40.0, 27.0)})
    assert fitted == pytest.approx((tc1, tc2), rel=1e-9)

    parameters = flat_parameters(tc1=tc1, tc2=tc2)
    assert model.load_resistance(parameters, 8, 90) == pytest.approx(resistance(90))


def test_temperature_coefficients_need_the_reference():
    with pytest.raises(ModelError, match="three temperatures"):
        model.temperature_coefficients({-40.0: 1.0, 60.0: 1.1, 125.0: 1.2})


def test_supply_term_interpolates_and_refuses_outside():
    parameters = flat_parameters(supply_ratio={1.62: 1.004, 1.8: 1.0, 1.98: 0.998})
    assert model.supply_term(parameters, 1.8) == 1.0
    assert model.supply_term(parameters, 1.71) == pytest.approx(1.002)
    assert model.frequency(parameters, vdd=1.62) == pytest.approx(model.frequency(parameters) / 1.004)
    with pytest.raises(ModelError, match="outside"):
        model.supply_term(parameters, 2.0)


# Agreement and worst-case picks

@pytest.mark.parametrize("model_hz, circuit_hz", [(10.2e6, 10.0e6), (9.8e6, 10.0e6)])
def test_error_is_a_magnitude_in_percent_of_the_circuit(model_hz, circuit_hz):
    assert model.error_pct(model_hz, circuit_hz) == pytest.approx(2.0)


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
    assert cap == pytest.approx(0.0047 / 21.4, rel=1e-6)


# Block runs and their output

NETLIST = """* two-port stand-in of an extracted core
.subckt whirl_core vdd vss vtail trim0 trim1 trim2 trim3 rep outp outn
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
    assert ports[-2:] == ["outp", "outn"]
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
        lines = ["k 0.62", "c_node_f 9.63e-13"] + [f"r_load_code{code}_temp27_ohm {20e3 * (1.36 - 0.045 * code):.6g}" for code in range(16)]
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    done = run_residual(tmp_path, tmp_path / "report.md")
    assert done.returncode == 0, done.stderr
    assert "worst_residual_pct" in done.stdout

    (tmp_path / "tt_temp_27.0_vdd_1.8" / "model_parameters.txt").write_text("k 0.62\nc_node_f\n")
    done = run_residual(tmp_path, tmp_path / "report.md")
    assert done.returncode == 1
    assert "line 2 is not a name and a value" in done.stderr
