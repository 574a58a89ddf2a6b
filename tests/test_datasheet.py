import importlib.util
import re
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from test_waveform import write_wrdata
from whirl import response
from whirl.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
WAKE_CASE = CASES / "wake_clock.txt"
BURST_CASE = CASES / "wake_burst.txt"
STEP_CASE = CASES / "step_clock.txt"

# The datasheet script lives in doc/, which is no package
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

# Made-up clocks
RAMP = 0.5e-6
RAMP_END = 0.999 * RAMP
FIRST_EDGE = 0.55e-6
EDGE = 2e-9

WAKE_PERIODS_NS = [110.0, 100.4, 101.5, 100.3] + [100.0] * 45
WAKE_STARTUP_US = (FIRST_EDGE + (110.0 + 100.4 + 101.5) * 1e-9 - RAMP_END) * 1e6

# High and low phases of a burst after the first rise, shortest whole period 16 + 14 ns
BURST_PHASES_NS = [12.0, 16.0, 14.0, 18.0, 20.0, 25.0, 30.0, 40.0, 45.0, 48.0] + [50.0] * 90
BURST_RATIO = 30.0 / 100.0

STEP_UP, STEP_DOWN, STEP_EDGE, STEP_HEIGHT = 3.67e-6, 6.95e-6, 10e-9, 0.1
STEP_PERIODS_NS = [100.0] * 31 + [96.0, 101.0, 99.7] + [99.5] * 30 + [104.0, 99.0, 100.3] + [100.0] * 30
STEP_FIGURES = {
    "up_change_pct": -4.0,
    "up_recovery_periods": 2,
    "up_shift_pct": -0.5,
    "down_change_pct": (104.0 - 99.5) / 99.5 * 100,
    "down_recovery_periods": 2,
    "down_shift_pct": (100.0 - 99.5) / 99.5 * 100,
}


def made_up_clock(periods_ns, supply_time, supply_level):
    """A rail-to-rail clock of half duty on a piecewise-linear supply, sampled at every corner of both.

    The clock rises at the start of each listed period and once more after the last.
    """
    starts = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(periods_ns) * 1e-9))
    lengths = np.append(np.array(periods_ns) * 1e-9, periods_ns[-1] * 1e-9)
    corners_time, corners_share = [0.0], [0.0]
    for start, period in zip(starts, lengths):
        fall = start + period / 2
        corners_time += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_share += [0.0, 1.0, 1.0, 0.0]
    stop = corners_time[-1] + 50e-9
    corners_time.append(stop)
    corners_share.append(0.0)

    time = np.unique(np.concatenate((corners_time, [point for point in supply_time if point < stop])))
    supply = np.interp(time, list(supply_time) + [stop], list(supply_level) + [supply_level[-1]])
    clock = np.interp(time, corners_time, corners_share) * supply
    current = np.full_like(time, -100e-6)
    return {"time": time, "v(clk)": clock, "v(vdd)": supply, "i(vip)": current}


def phased_clock(phases_ns, supply_time=(0.0, RAMP), supply_level=(0.0, 1.8)):
    """A rail-to-rail clock from alternate high and low phases, the first high, on a piecewise-linear supply."""
    edges = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(phases_ns) * 1e-9))
    corners_time, corners_share = [0.0], [0.0]
    for index, edge in enumerate(edges):
        before, after = (0.0, 1.0) if index % 2 == 0 else (1.0, 0.0)
        corners_time += [edge - EDGE / 2, edge + EDGE / 2]
        corners_share += [before, after]
    stop = corners_time[-1] + 50e-9
    corners_time.append(stop)
    corners_share.append(corners_share[-1])

    time = np.unique(np.concatenate((corners_time, [point for point in supply_time if point < stop])))
    supply = np.interp(time, list(supply_time) + [stop], list(supply_level) + [supply_level[-1]])
    clock = np.interp(time, corners_time, corners_share) * supply
    current = np.full_like(time, -100e-6)
    return {"time": time, "v(clk)": clock, "v(vdd)": supply, "i(vip)": current}


def wake_clock():
    return made_up_clock(WAKE_PERIODS_NS, [0.0, RAMP], [0.0, 1.8])


def burst_clock():
    return phased_clock(BURST_PHASES_NS)


def step_clock():
    high = 1.8 + STEP_HEIGHT
    return made_up_clock(STEP_PERIODS_NS,
                         [0.0, RAMP, STEP_UP, STEP_UP + STEP_EDGE, STEP_DOWN, STEP_DOWN + STEP_EDGE],
                         [0.0, 1.8, 1.8, high, high, 1.8])


@pytest.fixture
def run_response(post_module):
    return lambda bench, folder: post_module("whirl.response", bench, folder)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# Cases in tests/cases

def test_committed_clocks_are_the_made_up_ones(tmp_path):
    for case, columns in ((WAKE_CASE, wake_clock()), (STEP_CASE, step_clock()), (BURST_CASE, burst_clock())):
        assert case.read_text() == write_wrdata(tmp_path / case.name, columns).read_text()


# wake

def test_startup_to_the_period_that_stays_within_one_percent(tmp_path, run_response):
    shutil.copy(WAKE_CASE, tmp_path / response.WAKE_FILE)
    figures = printed(run_response("wake", tmp_path))
    assert list(figures) == ["startup_us", "freq_mhz", "first_period_ratio"]
    assert figures["startup_us"] == pytest.approx(WAKE_STARTUP_US, rel=1e-5)
    assert figures["freq_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert figures["first_period_ratio"] == pytest.approx(1.0, rel=1e-5)


def test_a_burst_of_short_periods_reads_below_the_limit(tmp_path, run_response):
    shutil.copy(BURST_CASE, tmp_path / response.WAKE_FILE)
    figures = printed(run_response("wake", tmp_path))
    assert figures["first_period_ratio"] == pytest.approx(BURST_RATIO, rel=1e-4)
    assert figures["first_period_ratio"] < 0.9


def test_a_short_first_whole_period_reads_below_the_limit():
    columns = phased_clock([50.0, 40.0, 40.0] + [50.0] * 97)
    assert response.first_period_ratio(columns) == pytest.approx(0.8, rel=1e-4)


def test_the_first_high_phase_is_left_out():
    columns = phased_clock([12.0] + [50.0] * 99)
    assert response.first_period_ratio(columns) == pytest.approx(1.0, rel=1e-4)


def test_a_late_short_period_counts():
    columns = phased_clock([50.0] * 30 + [40.0, 44.0] + [50.0] * 68)
    assert response.first_period_ratio(columns) == pytest.approx(0.9, rel=1e-4)


def test_too_few_periods_after_the_ramp_raise():
    # The supply ramps until 2.2 us, so seven periods follow it, while the last 40 % of the
    # record still holds the eight that the final period needs.
    columns = phased_clock([50.0] * 50, [0.0, 2.2e-6], [0.0, 1.8])
    with pytest.raises(WaveformError, match="7 whole periods after the first rising edge"):
        response.first_period_ratio(columns)


def test_a_wake_record_with_too_few_periods_prints_no_figure(tmp_path, run_response):
    write_wrdata(tmp_path / response.WAKE_FILE, phased_clock([12.0] + [50.0] * 9))
    done = run_response("wake", tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_startup_counts_from_the_end_of_the_ramp():
    columns = read_table(WAKE_CASE)
    assert response.ramp_end(columns["time"], columns["v(vdd)"], 1.8) == pytest.approx(RAMP_END, rel=1e-9)


def test_a_clock_that_never_settles_fails(tmp_path, run_response):
    periods = WAKE_PERIODS_NS[:-1] + [101.5]
    write_wrdata(tmp_path / response.WAKE_FILE, made_up_clock(periods, [0.0, RAMP], [0.0, 1.8]))
    done = run_response("wake", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "never stays within 1%" in done.stderr


def test_wake_without_its_waveform_fails(tmp_path, run_response):
    done = run_response("wake", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "wake.txt: no such waveform file" in done.stderr


# step

def test_step_figures_of_a_known_period_step(tmp_path, run_response):
    shutil.copy(STEP_CASE, tmp_path / response.STEP_FILE)
    figures = printed(run_response("step", tmp_path))
    assert list(figures) == list(STEP_FIGURES)
    for name, value in STEP_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_step_times_come_from_the_supply():
    columns = read_table(STEP_CASE)
    up, up_start, down_start = response.step_times(columns["time"], columns["v(vdd)"])
    assert up == pytest.approx(RAMP_END, rel=1e-9)
    assert up_start == pytest.approx(STEP_UP + 0.1 * STEP_EDGE, rel=1e-9)
    assert down_start == pytest.approx(STEP_DOWN + 0.1 * STEP_EDGE, rel=1e-9)


def test_recovery_counts_a_period_that_leaves_the_band_again():
    periods = np.array([96.0, 99.6, 101.0, 99.5, 99.5])
    assert response.settled_within(periods, 99.5, 0.005) == 3


def test_a_flat_supply_is_no_step(tmp_path, run_response):
    write_wrdata(tmp_path / response.STEP_FILE, made_up_clock([100.0] * 80, [0.0, RAMP], [0.0, 1.8]))
    done = run_response("step", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "there is no step" in done.stderr


def test_a_step_before_the_clock_settles_fails(tmp_path, run_response):
    periods = [100.0] * 31 + [96.0, 101.0, 99.7] + [99.5, 100.5] * 15 + [104.0, 99.0, 100.3] + [100.0] * 30
    high = 1.8 + STEP_HEIGHT
    write_wrdata(tmp_path / response.STEP_FILE, made_up_clock(
        periods, [0.0, RAMP, STEP_UP, STEP_UP + STEP_EDGE, STEP_DOWN, STEP_DOWN + STEP_EDGE],
        [0.0, 1.8, 1.8, high, high, 1.8]))
    done = run_response("step", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "has not settled before the step down" in done.stderr


def test_a_truncated_step_waveform_fails(tmp_path, run_response):
    text = STEP_CASE.read_text()
    (tmp_path / response.STEP_FILE).write_text(text[:-30])
    done = run_response("step", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "truncated" in done.stderr


# values.csv

VALUES = """\
row,where,value,unit,netlist
freq,tt,10.5,MHz,schematic
freq,ss,8.5,MHz,schematic
freq,ff,12.5,MHz,schematic
spread,tt temp=-40 vdd=1.8,0.9,%,schematic
spread,ss temp=-40 vdd=1.8,1.1,%,schematic
spread,ff temp=-40 vdd=1.8,0.7,%,schematic
spread,tt temp=125 vdd=1.8,0.8,%,schematic
spread,ss temp=125 vdd=1.8,0.6,%,schematic
spread,ff temp=125 vdd=1.8,1.0,%,schematic
sigma,"tt, sigma/mean of 3 samples",0.003,,schematic
duty_samples,tt sample 1,50,%,schematic
duty_samples,tt sample 2,48,%,schematic
duty_samples,tt sample 3,53,%,schematic
"""

EXPECTED = {
    ("freq", ""): ("MHz", 8.5, "ss", 10.5, "tt", 12.5, "ff"),
    ("spread", "temp=-40 vdd=1.8"): ("%", 0.7, "ff", 0.9, "tt", 1.1, "ss"),
    ("spread", "temp=125 vdd=1.8"): ("%", 0.6, "ss", 0.8, "tt", 1.0, "ff"),
    ("sigma", "sigma/mean of 3 samples"): ("", 0.003, "tt", 0.003, "tt", 0.003, "tt"),
    ("duty_samples", ""): ("%", 48.0, "tt sample 2", 151 / 3, "mean of 3 samples", 53.0, "tt sample 3"),
}


def summaries_of(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    found = {}
    for item in datasheet.summarize(datasheet.read_values(path), path):
        found[item.row, item.condition] = (item.unit, item.minimum, item.minimum_at, item.typical, item.typical_at,
                                           item.maximum, item.maximum_at)
    return found


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_minimum_typical_and_maximum_with_their_corners(tmp_path, order):
    header, *lines = VALUES.splitlines()
    if order == "reversed":
        lines.reverse()
    found = summaries_of("\n".join([header, *lines]) + "\n", tmp_path)
    assert set(found) == set(EXPECTED)
    for key, (unit, least, least_at, typical, typical_at, greatest, greatest_at) in EXPECTED.items():
        assert found[key] == (unit, pytest.approx(least), least_at, pytest.approx(typical), typical_at,
                              pytest.approx(greatest), greatest_at), key


def test_sample_numbers_from_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert datasheet.sample_numbers(datasheet.read_values(path)) == [1, 2, 3]


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv: no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_truncated_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES[:-12])
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv: the last line has no end, so the file is truncated"):
        datasheet.read_values(path)


@pytest.mark.parametrize("line, message", [
    ("freq,sf,nan,MHz,schematic", "line 15: nan is not finite"),
    ("freq,sf,fast,MHz,schematic", "line 15: 'fast' is not a number"),
    ("freq,sf,10.1,MHz", "line 15 has 4 fields where 5 are expected"),
    ("freq,sf at 27 C,10.1,MHz,schematic", "line 15: can't read the place 'sf at 27 C'"),
    ("freq,tt,10.6,MHz,schematic", "row freq has two values at tt"),
    ("freq,sf,10.1,kHz,schematic", "row freq has the units MHz, kHz"),
])
def test_bad_value_lines_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.summarize(datasheet.read_values(path), path)


def test_a_row_without_tt_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfreq,ss,8.5,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="row freq has no value at tt"):
        datasheet.summarize(datasheet.read_values(path), path)


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("row,where", "row,place", 1))
    with pytest.raises(datasheet.DatasheetError, match="the header is row,place"):
        datasheet.read_values(path)


# post.log and tables

def test_figures_of_a_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("freq_mhz = 10.4643\nduty_pct = 50.1927\n")
    assert datasheet.read_figures(path, ["freq_mhz"]) == {"freq_mhz": 10.4643, "duty_pct": 50.1927}


@pytest.mark.parametrize("text, message", [
    ("duty_pct = 50.1\n", "post.log: no freq_mhz"),
    ("freq_mhz = 10.46\nduty_pct = 50.1", "truncated"),
    ("freq_mhz = inf\n", "line 1: inf is not finite"),
    ("freq_mhz: 10.46\n", "line 1 is not 'name = number'"),
    ("freq_mhz = 10.46\nfreq_mhz = 10.47\n", "line 2 repeats freq_mhz"),
    ("", "post.log: the file is empty"),
])
def test_bad_post_logs_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.read_figures(path, ["freq_mhz"])


def test_codes_of_a_trim_search_in_code_order(tmp_path):
    path = tmp_path / "trim_search.txt"
    path.write_text("code freq_mhz error_pct\n8 10.46 0.23\n4 8.87 -15.07\n9 10.95 4.85\n")
    codes, frequency = datasheet.read_codes(path)
    assert list(codes) == [4, 8, 9]
    assert list(frequency) == [8.87, 10.46, 10.95]


@pytest.mark.parametrize("text, message", [
    ("code freq\n8 10.46\n", "the header has no column freq_mhz"),
    ("code freq_mhz\n8 10.46\n4\n", "line 3 has 1 fields where the header names 2"),
    ("code freq_mhz\n8 10.46\n4 8.8", "truncated"),
    ("code freq_mhz\n8 10.46\n8 10.47\n", "a code appears twice"),
    ("code freq_mhz\n16 10.46\n", "a code is not one of 0 to 15"),
    ("code freq_mhz\n", "a header and no rows"),
])
def test_bad_code_tables_fail(tmp_path, text, message):
    path = tmp_path / "model_codes.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.read_codes(path)


# Whole script on a made-up run

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def made_up_run(folder):
    spec = folder / "spec"
    write(folder / "report.json", '{"name": "whirl"}\n')
    write(spec / "values.csv", VALUES)
    write(spec / "osc" / "tt" / "cells.spice", "* The cells of bench osc\n* whirl_core, extracted by Magic\n")
    for index, corner in enumerate(datasheet.CORNERS):
        for temp in datasheet.SUPPLY_TEMPS:
            lines = [f"freq_{name}_mhz = {10 + index + volts / 10:.4f}" for name, volts in
                     (("1v62", 1.62), ("1v71", 1.71), ("1v8", 1.8), ("1v89", 1.89), ("1v98", 1.98))]
            write(spec / "supply" / f"{corner}_temp_{temp}_vdd_1.8" / "post.log", "spread_pct = 1\n" + "\n".join(lines) + "\n")
        lines = [f"freq_{name}c_mhz = {11 + index - celsius / 100:.4f}" for name, celsius in
                 (("m40", -40), ("m10", -10), ("27", 27), ("60", 60), ("90", 90), ("125", 125))]
        write(spec / "temp" / f"{corner}_temp_27_vdd_1.8" / "post.log", "spread_pct = 13\n" + "\n".join(lines) + "\n")
    for number, duty in ((1, 50), (2, 48), (3, 53)):
        write(spec / "osc" / f"tt_sample_{number}" / "post.log", f"freq_mhz = {10.4 + number / 100}\nduty_pct = {duty}\n")
    for corner in datasheet.TRIM_CORNERS:
        write(spec / "trim" / f"{corner}_temp_27_vdd_1.8" / "trim_search.txt",
              "code freq_mhz error_pct\n8 10.46 0.2\n4 8.87 -15\n9 10.95 4.8\n")
    return folder


def run_script(run, tmp_path, benches=None, uncompensated=None):
    out = tmp_path / "png"
    arguments = [str(run), "--benches", str(benches or tmp_path / "no_benches"),
                 "--uncompensated", str(uncompensated or tmp_path / "no_uncompensated"), "--out", str(out)]
    status = datasheet.main(arguments)
    return status, out


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_script_draws_four_plots_and_prints_its_table(tmp_path, capsys):
    status, out = run_script(made_up_run(tmp_path / "run"), tmp_path)
    printed_text = capsys.readouterr().out
    assert status == 0
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == ["datasheet_mismatch.png", "datasheet_supply.png", "datasheet_temperature.png", "datasheet_trim.png"]
    assert all(png_size(out / name) == (600, 400) for name in names)
    assert "| freq |  | MHz | 8.5 | ss | 10.5 | tt | 12.5 | ff |" in printed_text
    assert "Model curves: none." in printed_text


def residual_run(folder, broken=None):
    for corner in datasheet.TRIM_CORNERS:
        text = "code freq_mhz\n" + "".join(f"{code} {8 + code / 4}\n" for code in range(16))
        if corner == broken:
            text = "code freq_mhz\n0 8.0\n1 8."
        write(folder / "spec" / "model" / f"{corner}_temp_27.0_vdd_1.8" / "model_codes.txt", text)
    return folder


def test_script_draws_the_model_from_the_residual_run(tmp_path, capsys):
    run = made_up_run(tmp_path / "run")
    residual = residual_run(tmp_path / "residual")
    status = datasheet.main([str(run), "--benches", str(tmp_path / "no_benches"), "--uncompensated", str(tmp_path / "no_uncompensated"), "--residual", str(residual), "--out", str(tmp_path / "png")])
    assert status == 0
    assert "Model curves: tt, ss, ff." in capsys.readouterr().out


def test_script_fails_on_an_unreadable_model(tmp_path, capsys):
    run = made_up_run(tmp_path / "run")
    residual = residual_run(tmp_path / "residual", broken="ss")
    status = datasheet.main([str(run), "--benches", str(tmp_path / "no_benches"), "--uncompensated", str(tmp_path / "no_uncompensated"), "--residual", str(residual), "--out", str(tmp_path / "png")])
    assert status == 1
    assert not (tmp_path / "png").exists()
    assert re.search(r"ss_temp_27\.0_vdd_1\.8/model_codes\.txt: the last line has no end", capsys.readouterr().err)


def test_script_fails_without_a_named_residual_run(tmp_path, capsys):
    run = made_up_run(tmp_path / "run")
    status = datasheet.main([str(run), "--benches", str(tmp_path / "no_benches"), "--uncompensated", str(tmp_path / "no_uncompensated"), "--residual", str(tmp_path / "none"), "--out", str(tmp_path / "png")])
    assert status == 1
    assert "`make residual` makes it" in capsys.readouterr().err


@pytest.mark.parametrize("missing", [
    "spec/supply/ff_temp_125_vdd_1.8/post.log",
    "spec/temp/sf_temp_27_vdd_1.8/post.log",
    "spec/osc/tt_sample_2/post.log",
    "spec/trim/ss_temp_27_vdd_1.8/trim_search.txt",
    "spec/osc/tt/cells.spice",
    "report.json",
])
def test_script_fails_naming_a_missing_file(tmp_path, capsys, missing):
    run = made_up_run(tmp_path / "run")
    (run / missing).unlink()
    status, _ = run_script(run, tmp_path)
    assert status == 1
    assert f"{missing}: no such file" in capsys.readouterr().err


def test_script_fails_on_a_missing_supply_point(tmp_path, capsys):
    run = made_up_run(tmp_path / "run")
    path = run / "spec" / "supply" / "tt_temp_-40_vdd_1.8" / "post.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "1v89" not in line) + "\n")
    status, _ = run_script(run, tmp_path)
    assert status == 1
    assert "tt_temp_-40_vdd_1.8/post.log: no freq_1v89_mhz" in capsys.readouterr().err


def test_script_fails_on_a_sample_that_values_do_not_name(tmp_path, capsys):
    run = made_up_run(tmp_path / "run")
    write(run / "spec" / "osc" / "tt_sample_4" / "post.log", "freq_mhz = 10.4\nduty_pct = 50\n")
    status, _ = run_script(run, tmp_path)
    assert status == 1
    assert "sample folders 4 have no values in values.csv" in capsys.readouterr().err


def test_script_without_its_run_fails(tmp_path, capsys):
    status, _ = run_script(tmp_path / "nothing", tmp_path)
    assert status == 1
    assert "no such run folder" in capsys.readouterr().err


def made_up_benches(folder):
    spec = folder / "spec"
    for bench in ("wake", "step"):
        write(spec / bench / "tt" / "run.sp", "* run at tt, 1.8 V, 27 C\n")
        write(spec / bench / "tt" / "cells.spice", "* whirl_core, extracted by Magic\n")
    write(spec / "wake" / "tt" / "post.log", f"startup_us = {WAKE_STARTUP_US:.6g}\nfreq_mhz = 10\n")
    write(spec / "step" / "tt" / "post.log", "".join(f"{name} = {value:.6g}\n" for name, value in STEP_FIGURES.items()))
    shutil.copy(STEP_CASE, spec / "step" / "tt" / response.STEP_FILE)
    return folder


def test_script_draws_the_step_where_the_benches_ran(tmp_path, capsys):
    benches = made_up_benches(tmp_path / "benches")
    status, out = run_script(made_up_run(tmp_path / "run"), tmp_path, benches)
    printed_text = capsys.readouterr().out
    assert status == 0
    assert png_size(out / "datasheet_step.png") == (600, 400)
    assert "| wake.startup_us | 0.3624 | tt |" in printed_text
    assert "| step.up_recovery_periods | 2 | tt |" in printed_text


def test_script_fails_when_a_bench_of_the_folder_is_missing(tmp_path, capsys):
    benches = made_up_benches(tmp_path / "benches")
    (benches / "spec" / "wake" / "tt" / "post.log").unlink()
    status, _ = run_script(made_up_run(tmp_path / "run"), tmp_path, benches)
    assert status == 1
    assert "wake/tt/post.log: no such file" in capsys.readouterr().err


def test_script_fails_on_a_step_record_without_a_step(tmp_path, capsys):
    benches = made_up_benches(tmp_path / "benches")
    write_wrdata(benches / "spec" / "step" / "tt" / response.STEP_FILE, wake_clock())
    status, _ = run_script(made_up_run(tmp_path / "run"), tmp_path, benches)
    assert status == 1
    assert "step.txt: the supply rises only" in capsys.readouterr().err


if __name__ == "__main__":
    # `PYTHONPATH=. python3 tests/test_datasheet.py` rewrites the made-up clocks in tests/cases
    write_wrdata(WAKE_CASE, wake_clock())
    write_wrdata(STEP_CASE, step_clock())


def test_relative_to_27_c():
    celsius = np.array(datasheet.TEMPS)
    sweep = np.array([11.0, 10.5, 10.0, 9.5, 9.0, 8.0])
    assert datasheet.relative_pct(celsius, sweep) == pytest.approx([10.0, 5.0, 0.0, -5.0, -10.0, -20.0])


def uncompensated_run(folder, skip=None):
    for index, corner in enumerate(datasheet.CORNERS):
        if corner == skip:
            continue
        lines = [f"freq_{name}c_mhz = {11 + index - celsius / 50:.4f}" for name, celsius in
                 (("m40", -40), ("m10", -10), ("27", 27), ("60", 60), ("90", 90), ("125", 125))]
        write(folder / "spec" / "temp_off" / f"{corner}_temp_27.0_vdd_1.8" / "post.log",
              "spread_pct = 26\n" + "\n".join(lines) + "\n")
    return folder


def test_script_draws_the_curves_with_compensation_off(tmp_path, capsys):
    status, out = run_script(made_up_run(tmp_path / "run"), tmp_path, uncompensated=uncompensated_run(tmp_path / "off"))
    printed_text = capsys.readouterr().out
    assert status == 0
    assert (out / "datasheet_temperature.png").is_file()
    assert "| frequency against temperature, compensation off | temp_off post.log, 5 sweeps |" in printed_text


def test_script_fails_on_a_missing_corner_with_compensation_off(tmp_path, capsys):
    off = uncompensated_run(tmp_path / "off", skip="sf")
    status, _ = run_script(made_up_run(tmp_path / "run"), tmp_path, uncompensated=off)
    assert status == 1
    assert "temp_off" in capsys.readouterr().err


def test_blocks_of_a_run_read_from_its_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f"* {cell}, extracted by Magic\n" for cell in datasheet.BLOCKS))
    assert datasheet.core_of(cells) == "every block extracted"
    cells.write_text("* whirl_conv, extracted by Magic\n* whirl_core, extracted by Magic\n")
    assert datasheet.core_of(cells) == "extracted core"
    cells.write_text("* whirl_conv, extracted by Magic\n")
    assert datasheet.core_of(cells) == "schematic core"
