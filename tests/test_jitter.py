import importlib.util
import math
import re
import shutil

import numpy as np
import pytest

from whirl import jitter
from whirl.jitter import JitterError, band_sigma, estimate_jitter, read_density
from whirl.spice import SpiceError, library_path

CASES = jitter.ROOT / "tests" / "cases"
FLAT = CASES / "stage_noise_flat.txt"
FLAT_ROWS = 71


def flat_copy(tmp_path):
    path = tmp_path / "stage_noise.txt"
    path.write_text(FLAT.read_text())
    return path


def single_pole(per_decade, pole=10e6, plateau=4e-16):
    frequency = 1e3 * 10 ** (np.arange(7 * per_decade + 1) / per_decade)
    return frequency, plateau / (1 + (frequency / pole) ** 2)


# Estimate from a known density

def test_flat_density_and_slew_give_the_hand_computed_jitter():
    frequency, density = read_density(FLAT, FLAT_ROWS)
    result = estimate_jitter(frequency, density, 10e6, 1e9, slew=2.5e7)

    # (10 nV/sqrt(Hz))^2 over 990 MHz is 9.9e-8 V^2
    assert result.sigma_v == pytest.approx(3.14643e-4, rel=1e-4)
    assert result.sigma_edge_ps == pytest.approx(12.5857, rel=1e-4)
    assert result.period_jitter_ps == pytest.approx(35.5978, rel=1e-4)
    assert (result.lower_hz, result.upper_hz, result.edges) == (10e6, 1e9, 8)


def test_band_edges_between_samples():
    frequency, density = read_density(FLAT, FLAT_ROWS)
    assert band_sigma(frequency, density, 12.3e6, 456e6) == pytest.approx(math.sqrt(1e-16 * (456e6 - 12.3e6)), rel=1e-9)


@pytest.mark.parametrize("per_decade", [10, 40])
def test_single_pole_matches_its_closed_form(per_decade):
    pole, plateau, lower, upper = 10e6, 4e-16, 10.44e6, 1e9
    frequency, density = single_pole(per_decade, pole, plateau)
    closed = math.sqrt(plateau * pole * (math.atan(upper / pole) - math.atan(lower / pole)))
    assert band_sigma(frequency, density, lower, upper) == pytest.approx(closed, rel=0.01)


def test_flicker_slope_of_minus_one_integrates_to_a_logarithm():
    frequency = np.logspace(3, 9, 61)
    density = 1e-10 / frequency
    assert band_sigma(frequency, density, 1e4, 1e8) == pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-9)


def test_period_jitter_grows_as_the_root_of_the_edge_count():
    frequency, density = single_pole(40)
    one = estimate_jitter(frequency, density, 10e6, 1e9, 2e7, edges=1)
    two = estimate_jitter(frequency, density, 10e6, 1e9, 2e7, edges=2)
    eight = estimate_jitter(frequency, density, 10e6, 1e9, 2e7, edges=8)
    assert one.period_jitter_ps == pytest.approx(one.sigma_edge_ps)
    assert eight.period_jitter_ps == pytest.approx(2 * two.period_jitter_ps)
    assert eight.period_jitter_ps == pytest.approx(math.sqrt(8) * eight.sigma_edge_ps)


def test_double_slew_halves_the_estimate():
    frequency, density = single_pole(40)
    slow = estimate_jitter(frequency, density, 10e6, 1e9, 1e7)
    fast = estimate_jitter(frequency, density, 10e6, 1e9, 2e7)
    assert slow.period_jitter_ps == pytest.approx(2 * fast.period_jitter_ps)


def test_printed_lines_say_estimate():
    frequency, density = single_pole(40)
    lines = estimate_jitter(frequency, density, 10e6, 1e9, 2e7).lines()
    assert "estimate" in lines[0]
    assert all(re.fullmatch(r"estimate_\w+ = \S+", line) for line in lines[1:])
    assert jitter.ASSUMPTIONS


# Refusals

@pytest.mark.parametrize("slew", [0.0, -2.5e7, float("nan"), float("inf")])
def test_slew_that_is_not_positive_fails(slew):
    frequency, density = read_density(FLAT, FLAT_ROWS)
    with pytest.raises(JitterError, match="slew"):
        estimate_jitter(frequency, density, 10e6, 1e9, slew)


@pytest.mark.parametrize("lower, upper", [(500.0, 1e9), (10e6, 20e9), (1e9, 10e6), (0.0, 1e9)])
def test_band_outside_the_data_fails(lower, upper):
    frequency, density = read_density(FLAT, FLAT_ROWS)
    with pytest.raises(JitterError, match="band"):
        band_sigma(frequency, density, lower, upper)


@pytest.mark.parametrize("edges", [0, -8, 2.5])
def test_edge_count_that_is_not_a_count_fails(edges):
    frequency, density = read_density(FLAT, FLAT_ROWS)
    with pytest.raises(JitterError, match="edge count"):
        estimate_jitter(frequency, density, 10e6, 1e9, 2e7, edges=edges)


@pytest.mark.parametrize("value, message", [(-1e-16, "negative"), (0.0, "zero"), (float("nan"), "not finite"),
                                            (float("inf"), "not finite")])
def test_bad_density_value_fails(value, message):
    frequency, density = single_pole(10)
    density[30] = value
    with pytest.raises(JitterError, match=message):
        band_sigma(frequency, density, 10e6, 1e9)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such waveform file"):
        read_density(tmp_path / "stage_noise.txt")


def test_file_cut_inside_a_line_fails(tmp_path):
    path = flat_copy(tmp_path)
    path.write_text(path.read_text()[:-30])
    with pytest.raises(JitterError, match="truncated"):
        read_density(path)


def test_file_cut_at_a_line_end_fails(tmp_path):
    path = flat_copy(tmp_path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-12]))
    with pytest.raises(JitterError, match="59 rows where the sweep has 71, so the file is truncated"):
        read_density(path, FLAT_ROWS)


@pytest.mark.parametrize("row, old, new, message", [
    (41, " 1.0000000000e-08", "-1.0000000000e-08", "negative at 1e\\+07 Hz"),
    (20, "1.0000000000e-08", "nan", "not finite"),
])
def test_file_with_a_bad_density_fails(tmp_path, row, old, new, message):
    path = flat_copy(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[row] = lines[row].replace(old, new)
    path.write_text("".join(lines))
    with pytest.raises(JitterError, match=message):
        read_density(path)


def test_file_without_the_noise_column_fails(tmp_path):
    path = flat_copy(tmp_path)
    path.write_text(path.read_text().replace("onoise_spectrum", "inoise_spectrum", 1))
    with pytest.raises(JitterError, match="no column onoise_spectrum"):
        read_density(path)


# Decks

def test_stage_deck_holds_the_crossing_and_the_code():
    deck = "\n".join(jitter.stage_deck(CASES / "stand_in_header.spice", 1.8, 0.75, 0.4, 5))
    assert "\n.options sparse\n" in deck
    assert "\nset num_threads=1\n" in deck
    assert "vinp inp 0 dc 1.6 ac 1\n" in deck and "vinn inn 0 dc 1.6\n" in deck
    assert "vtail vtail 0 0.75\n" in deck
    assert re.search(r"vtrim0 trim_n0 0 0\.0\nvtrim1 trim_n1 0 1\.8\nvtrim2 trim_n2 0 0\.0\nvtrim3 trim_n3 0 1\.8\n", deck)
    assert "noise v(outp,outn) vinp dec 40 1000 1e+10" in deck
    includes = re.findall(r'^\.include "([^"]+)"$', deck, re.M)
    assert [include.rsplit("/", 1)[-1] for include in includes] == ["stand_in_header.spice", "whirl_load.spice", "whirl_stage.spice",
                                                                    "whirl_tempco.spice"]
    assert all(include.startswith("/") for include in includes)


# Compensation in the decks

COMPENSATED = {"whirl_ring": "comp", "whirl_stage": "comp", "whirl_replica": "comp"}


def cell_ports():
    ports = {}
    for path in jitter.CELLS.glob("*.spice"):
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.M):
            ports[match[1]] = match[2].split()
    return ports


def compensation_of(lines):
    """The tail gate and compensation line of each compensated cell, and what drives the line."""
    ports = cell_ports()
    cells, tempcos = [], {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in ports:
            assert len(fields) - 2 == len(ports[fields[-1]]), f"wrong node count: {line}"
            nets = dict(zip(ports[fields[-1]], fields[1:-1]))
            if fields[-1] == "whirl_tempco":
                tempcos[nets["vcomp"]] = nets["vtail"]
            elif fields[-1] in COMPENSATED:
                cells.append((nets["vtail"], nets[COMPENSATED[fields[-1]]]))
    return cells, tempcos


def transient_script():
    spec = importlib.util.spec_from_file_location("jitter_transient", jitter.ROOT / "sizing" / "jitter_transient.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("deck", ["stage", "replica", "ring", "impedance"])
def test_every_deck_biases_the_loads_from_a_tempco_on_the_same_tail_gate(deck):
    header = CASES / "stand_in_header.spice"
    script = transient_script()
    lines = {
        "stage": lambda: jitter.stage_deck(header, 1.8, 0.75, 0.4, 8),
        "replica": lambda: jitter.replica_deck(header, 1.8, 0.4, 8),
        "ring": lambda: script.ring_deck(header, 1.8, 0.75, 8, 3000.0),
        "impedance": lambda: script.impedance_deck(header, 1.8, 0.75, 0.4, 8),
    }[deck]()
    cells, tempcos = compensation_of(lines)
    assert cells
    for vtail, line in cells:
        assert tempcos.get(line) == vtail
    includes = [line.rsplit("/", 1)[-1] for line in lines if line.startswith(".include")]
    assert 'whirl_tempco.spice"' in includes


@pytest.mark.parametrize("code", [-1, 16, 8.0])
def test_code_outside_four_bits_fails(code):
    with pytest.raises(JitterError, match="trim code"):
        jitter.stage_deck(CASES / "stand_in_header.spice", 1.8, 0.75, 0.4, code)


def test_missing_header_fails(tmp_path):
    with pytest.raises(JitterError, match="no such file to include"):
        jitter.stage_deck(tmp_path / "header.spice", 1.8, 0.75, 0.4, 8)


def test_sweep_rows_of_a_dec_sweep():
    assert jitter.sweep_rows(1e3, 10e9, 40) == 281
    assert jitter.sweep_rows(1e3, 10e9, 10) == FLAT_ROWS


# Resistor noise in ngspice

@pytest.fixture
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH, and the resistor noise check can't run without it")


def test_kit_res_high_po_makes_thermal_noise(ngspice, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt models\n.lib {library_path()} tt\n.temp 27\n.param vdd=1.8\n")
    result = jitter.check_resistor_noise(header, tmp_path)
    assert result.temperature_c == 27.0
    assert 5000 < result.resistance_ohm < 7000
    assert result.ratio == pytest.approx(1.0, abs=0.02)


def test_thermal_noise_follows_the_header_temperature(ngspice, tmp_path):
    result = jitter.check_resistor_noise(CASES / "stand_in_resistor.spice", tmp_path)
    assert result.temperature_c == 85.0
    assert result.resistance_ohm == pytest.approx(5548.05, rel=1e-5)
    assert result.thermal_v == pytest.approx(1.04755e-8, rel=1e-5)
    assert result.ratio == pytest.approx(1.0, abs=1e-4)


def test_silent_resistor_fails(ngspice, tmp_path):
    with pytest.raises(JitterError, match="makes no noise"):
        jitter.check_resistor_noise(CASES / "stand_in_silent_resistor.spice", tmp_path)


def test_resistor_far_from_thermal_noise_fails(ngspice, tmp_path):
    with pytest.raises(JitterError, match=r"0\.707 times sqrt\(4kTR\)"):
        jitter.check_resistor_noise(CASES / "stand_in_half_noisy_resistor.spice", tmp_path)


def test_run_on_klu_fails(monkeypatch, tmp_path):
    log = "Using KLU as Direct Linear Solver\nresistance_ohm = 5548.0\ndensity_v = 1e-8\n"
    monkeypatch.setattr(jitter.spice, "run", lambda folder, name, lines: log)
    with pytest.raises(JitterError, match="ran on KLU solver, not Sparse alone"):
        jitter.check_resistor_noise(CASES / "stand_in_resistor.spice", tmp_path)
